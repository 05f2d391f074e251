* The cells of bench trim_sweep
* preamp, extracted by Magic
.subckt preamp inp inn outp outn nbias vdd vss
.ends
* latch, extracted by Magic
.subckt latch inp inn clk outp outn vdd vss
.ends
