* =============================================================================
* cells.spice   ideal stand-ins for the array run's cells
* =============================================================================
* Group values differ from a binary series, so a bit read from the wrong
* source shows. Bottom-plate loads must not reach the weights.
.subckt cdac top b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bd
c9  top b9 512f
c8  top b8 256f
c7  top b7 128f
c6  top b6 64f
c5  top b5 31f
c4  top b4 16f
c3  top b3 8f
c2  top b2 4f
c1  top b1 2f
c0  top b0 1f
cd  top bd 1.5f
cw  top 0  50f
cb9 b9  0  155f
cb0 b0  0  2f
.ends

.subckt top_switch topp topn vref top vdd vss
cp topp vss 4f
cn topn vss 3f
.ends
