* =============================================================================
* cells_no_switch.spice   array run's cells with the top switch left out
* =============================================================================
.subckt cdac top b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bd
c9  top b9 512f
c8  top b8 256f
c7  top b7 128f
c6  top b6 64f
c5  top b5 32f
c4  top b4 16f
c3  top b3 8f
c2  top b2 4f
c1  top b1 2f
c0  top b0 1f
cd  top bd 1f
.ends
