* =============================================================================
* preamp.spice   nfet pair with pfet sources and resistive loads
* =============================================================================
.subckt preamp inp inn outp outn nbias vdd vss

* bias diode and 4x tail mirror
xmb   nbias nbias vss   vss  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 10 uA unit, 0.2 V overdrive keeps the tail saturated at 0.4 V
xmt1  tail  nbias vss   vss  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt2  tail  nbias vss   vss  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt3  tail  nbias vss   vss  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt4  tail  nbias vss   vss  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair, two 4 um fingers a side
* 8/1 a side, the trim replica is this pair scaled by four
xm1a  outn  inp   tail  vss  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1b  outn  inp   tail  vss  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2a  outp  inn   tail  vss  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2b  outp  inn   tail  vss  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pfet source bias, 10 uA into six diode units
xmbp  pbias nbias vss   vss  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd1  pbias pbias vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd2  pbias pbias vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd3  pbias pbias vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd4  pbias pbias vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd5  pbias pbias vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd6  pbias pbias vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pfet sources, 11 units a side, 18.3 uA
* They carry the pair current less about 4 uA, so the loads can be long.
* 2/2 units hold their overdrive at 0.25 to 0.3 V within the 0.47 V left at ff_hot,
* their gm stays under half the pair's, and their small drains add little
* to the output capacitance.
xsp01 outp  pbias vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp02 outp  pbias vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp03 outp  pbias vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp04 outp  pbias vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp05 outp  pbias vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp06 outp  pbias vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp07 outp  pbias vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp08 outp  pbias vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp09 outp  pbias vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp10 outp  pbias vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp11 outp  pbias vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn01 outn  pbias vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn02 outn  pbias vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn03 outn  pbias vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn04 outn  pbias vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn05 outn  pbias vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn06 outn  pbias vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn07 outn  pbias vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn08 outn  pbias vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn09 outn  pbias vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn10 outn  pbias vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn11 outn  pbias vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* loads, four 0.69 x 64 um segments a side
* about 110 kOhm at low sheet resistance, gain 20 at ff_hot
xr1a vdd   rn1   vss sky130_fd_pr__res_high_po w=0.69 l=64
xr1b rn1   rn2   vss sky130_fd_pr__res_high_po w=0.69 l=64
xr1c rn2   rn3   vss sky130_fd_pr__res_high_po w=0.69 l=64
xr1d rn3   outn  vss sky130_fd_pr__res_high_po w=0.69 l=64
xr2a vdd   rp1   vss sky130_fd_pr__res_high_po w=0.69 l=64
xr2b rp1   rp2   vss sky130_fd_pr__res_high_po w=0.69 l=64
xr2c rp2   rp3   vss sky130_fd_pr__res_high_po w=0.69 l=64
xr2d rp3   outp  vss sky130_fd_pr__res_high_po w=0.69 l=64

* output clamp, off at balance
* A full-scale input otherwise pulls one output to 0.1 V, which puts the pair
* and the trim DAC's unit sinks on that side in triode. Their charge then kicks
* the unit gate line, and the threshold 31 ns later moves by millivolts.
* Diode-connected between the outputs, 2/0.5 limits the swing to about 0.9 V
* and holds the low output near 0.45 V at ss_hot.
xcl1  outp  outp  outn  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcl2  outn  outn  outp  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
