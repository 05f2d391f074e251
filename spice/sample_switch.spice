* =============================================================================
* sample_switch.spice   bootstrapped bottom-plate transmission gates, one side
* =============================================================================
.subckt sample_switch vin b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bd sample boost vdd vss

* gate drives
* The pfet gates are pulled up by an nfet follower, so they stop near
* vdd - Vt rather than at vdd. That still clears the 0 to 1.2 V input range,
* and it keeps the pfets within 1.98 V while turn-off charge holds the plates
* below ground at ff_cold.
xboost vin gate off sample boost vdd vss booster
xsbu   vdd off sampleb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsbn   sampleb sample vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* transmission gates
* Widths follow the group weight so that every plate settles with one time
* constant. Groups b5 to bd stop at the minimum width and settle faster.
xnb9  vin  gate    b9   vss  sky130_fd_pr__nfet_01v8 w=4     l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58  $ about 280 Ohm into 4.7 pF, ss_cold
xpb9  vin  sampleb b9   vdd  sky130_fd_pr__pfet_01v8 w=4     l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58
xnb8  vin  gate    b8   vss  sky130_fd_pr__nfet_01v8 w=2     l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
xpb8  vin  sampleb b8   vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
xnb7  vin  gate    b7   vss  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xpb7  vin  sampleb b7   vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xnb6  vin  gate    b6   vss  sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
xpb6  vin  sampleb b6   vdd  sky130_fd_pr__pfet_01v8 w=0.5   l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
xnb5  vin  gate    b5   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xpb5  vin  sampleb b5   vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xnb4  vin  gate    b4   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xpb4  vin  sampleb b4   vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xnb3  vin  gate    b3   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xpb3  vin  sampleb b3   vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xnb2  vin  gate    b2   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xpb2  vin  sampleb b2   vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xnb1  vin  gate    b1   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xpb1  vin  sampleb b1   vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xnb0  vin  gate    b0   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xpb0  vin  sampleb b0   vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xnbd  vin  gate    bd   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xpbd  vin  sampleb bd   vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42

* estimated wire loads
cwin   vin     vss  20f   $ estimated wire load, input line along eleven switches
cwsb   sampleb vss  10f   $ estimated wire load, pfet gate line
.ends
