* =============================================================================
* booster.spice   bootstrapped NMOS gate drive, two-phase
* =============================================================================
.subckt booster vin gate onb on boost vdd vss

* control inverters
* onb is also a port, the pull-up drive of the sample switch's pfet gates.
xonp   onb    on     vdd    vdd    sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xonn   onb    on     vss    vss    sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
xbstp  boostb boost  vdd    vdd    sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
xbstn  boostb boost  vss    vss    sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ drives xdisch and xfoff

* pull-down delay
xdl1p  offa   onb    vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xdl1n  offa   onb    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xdlc   vss    offa   vss    vss    sky130_fd_pr__nfet_01v8 w=0.5  l=0.5  ad=0.145 as=0.145 pd=1.58  ps=1.58  $ 2 fF gate load, holds off the pull-down
xdl2p  offen  offa   vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
xdl2n  offen  offa   vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42

* on, referred to the bottom plate
* Its low level is cbot rather than vss, so the release pfet below never sees
* more than the capacitor voltage while ctop is still boosted.
xoncp  onc    onb    vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
xoncn  onc    onb    cbot   vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42

* bootstrap capacitor
* 1.15 pF, twenty times the gate load with wire
* At 0.52 pF the charge shared with the gate line left ctop 0.27 to 0.34 V
* below vdd after turn-off at ff_cold, which forward-biased xcharge's drain.
xcap   ctop   cbot   sky130_fd_pr__cap_mim_m3_1 w=24 l=24

* charge and bottom-plate paths
* The charge pfet is gated by the follow node, not by the output gate, so it
* keeps ctop at vdd, and the output at vdd, while on is high and boost low.
xcharge vdd   follow ctop   ctop   sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58  $ recharges ctop within 1 ns of turn-off
xdisch  cbot  boostb vss    vss    sky130_fd_pr__nfet_01v8 w=6    l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58 $ holds cbot at vss while the gate line charges from ctop
xlift   vin   follow cbot   vss    sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ lifts cbot to vin in about 1 ns

* output gate: on phase
xpass   gate  ctl    ctop   ctop   sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58  $ 11 switch gates, about 40 fF
xstart  ctl   on     cbot   vss    sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ must beat xrelease at turn-on
xhold   ctl   follow cbot   vss    sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
xrelease ctl  gate   ctop   ctop   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42

* output gate: release ahead of the pull-down
* The pass pfet is turned off from onc and follow, which fall before the
* heavy gate line, so the pull-down never drains the capacitor through it.
* The hold nfet is gated by follow for the same reason.
xbreak  bmid  onc    ctop   ctop   sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xbreak2 ctl   follow bmid   ctop   sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

* output gate: pull-down, cascoded against the boosted level
* The cascode node is driven high while on, because left floating it is
* pumped above vdd by the fast boosted edge.
xprot   gate  vdd    gmid   vss    sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xoff    gmid  offen  vss    vss    sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xkeep   gmid  offen  vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42

* follow node: boost phase
* A copy of the output stage gated by boost drives xlift and xcharge. Gating
* xlift from the output gate instead would short vin to vss through xdisch
* while on is high and boost low.
xfpass  follow fctl  ctop   ctop   sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xfstart fctl  boost  cbot   vss    sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
xfhold  fctl  follow cbot   vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xfrel   fctl  follow ctop   ctop   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xfprot  follow vdd   fmid   vss    sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58
xfoff   fmid  boostb vss    vss    sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58  $ follow falls before offen rises
xfkeep  fmid  boostb vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42

* estimated wire loads
cwtop   ctop   vss  10f   $ estimated wire load, nwells of four pfets and strap
cwbot   cbot   vss  55f   $ estimated wire load, MIM bottom plate to substrate
cwgate  gate   vss  15f   $ estimated wire load, gate line along eleven switches
.ends
