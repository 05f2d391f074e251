* =============================================================================
* preamp.spice   resistively loaded nfet preamplifier
* =============================================================================
.subckt preamp inp inn outp outn nbias vdd vss

* bias diode and 4x tail mirror
xmb  nbias nbias vss   vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 10 uA unit, 0.2 V overdrive keeps the tail saturated at 0.4 V
xmt1 tail  nbias vss   vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt2 tail  nbias vss   vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt3 tail  nbias vss   vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt4 tail  nbias vss   vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair, two 4 um fingers a side
* 8/1 a side, the trim replica is this pair scaled by four
xm1a outn inp  tail  vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1b outn inp  tail  vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2a outp inn  tail  vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2b outp inn  tail  vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* loads, four 1.41 x 32 um segments a side
* about 30 kOhm, 0.6 V drop at 20 uA
xr1a vdd  rn1  vss sky130_fd_pr__res_high_po w=1.41 l=40
xr1b rn1  rn2  vss sky130_fd_pr__res_high_po w=1.41 l=40
xr1c rn2  rn3  vss sky130_fd_pr__res_high_po w=1.41 l=40
xr1d rn3  outn vss sky130_fd_pr__res_high_po w=1.41 l=40
xr2a vdd  rp1  vss sky130_fd_pr__res_high_po w=1.41 l=40
xr2b rp1  rp2  vss sky130_fd_pr__res_high_po w=1.41 l=40
xr2c rp2  rp3  vss sky130_fd_pr__res_high_po w=1.41 l=40
xr2d rp3  outp vss sky130_fd_pr__res_high_po w=1.41 l=40
.ends
