* The cells of bench trim
* preamp, extracted by Magic
.subckt preamp inp inn outp outn nbias vdd vss
.ends
