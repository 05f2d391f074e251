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

* loads, four 1.41 x 38 um segments a side
* about 36 kOhm, gain 8 at ff_cold with the low sheet resistance
xr1a vdd  rn1  vss sky130_fd_pr__res_high_po w=1.41 l=38
xr1b rn1  rn2  vss sky130_fd_pr__res_high_po w=1.41 l=38
xr1c rn2  rn3  vss sky130_fd_pr__res_high_po w=1.41 l=38
xr1d rn3  outn vss sky130_fd_pr__res_high_po w=1.41 l=38
xr2a vdd  rp1  vss sky130_fd_pr__res_high_po w=1.41 l=38
xr2b rp1  rp2  vss sky130_fd_pr__res_high_po w=1.41 l=38
xr2c rp2  rp3  vss sky130_fd_pr__res_high_po w=1.41 l=38
xr2d rp3  outp vss sky130_fd_pr__res_high_po w=1.41 l=38

* trim common-mode return, 4 uA into each output
* The trim DAC sinks about 8 uA from the outputs at every code. Returning it
* here keeps the pair out of triode at ss_hot with the high sheet resistance.
* long pfets, so their noise and mismatch stay small beside the pair
xmbp pbias nbias vss  vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd1 pbias pbias vdd  vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmd2 pbias pbias vdd  vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmd3 pbias pbias vdd  vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmd4 pbias pbias vdd  vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmd5 pbias pbias vdd  vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 2 of 5 units, 4 uA a side
xms1 outp  pbias vdd  vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms2 outp  pbias vdd  vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms3 outn  pbias vdd  vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms4 outn  pbias vdd  vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends
