* =============================================================================
* cdac_driver.spice   tri-state bottom-plate driver of one group
* =============================================================================
* The parameter units is the group weight (512 for b9 down to 1 for b0 and bd).
.subckt cdac_driver out d en vref vdd vss units=512

* widths
.param wout_p = {max(0.42, 85*units/512)}
.param wout_n = {max(0.42, 12*units/512)}
.param wbuf_p = {max(0.84, 8*units/512)}
.param wbuf_n = {max(0.42, 4*units/512)}

* enable inverter
xenp  enb  en   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xenn  enb  en   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* pull-up path, nand(d, en), an inverter and a follower
* Each stack's inner node gets a tie device gated by d, so it is driven to a
* rail whenever d opens the stack. Left floating, it was pumped 0.15 V past
* the rail by the en edge.
xuap  upa  d    vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xubp  upa  en   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xuan  upa  en   upm  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xubn  upm  d    vss  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xutp  upm  d    vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xucp  upb  upa  vdd  vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
xucn  upb  upa  vss  vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xudu  vdd  upa  pgate vss  sky130_fd_pr__nfet_01v8 w={wbuf_p} l=0.15 ad={0.29*wbuf_p} as={0.29*wbuf_p} pd={2*(wbuf_p+0.29)} ps={2*(wbuf_p+0.29)}
xudn  pgate upb vss  vss  sky130_fd_pr__nfet_01v8 w={wbuf_n} l=0.15 ad={0.29*wbuf_n} as={0.29*wbuf_n} pd={2*(wbuf_n+0.29)} ps={2*(wbuf_n+0.29)}

* pull-down path, nor(d, enb) then two inverters
xdap  dnm  d    vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xdbp  dna  enb  dnm  vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xdtn  dnm  d    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdan  dna  d    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdbn  dna  enb  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdcp  dnb  dna  vdd  vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
xdcn  dnb  dna  vss  vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xddp  ngate dnb vdd  vdd  sky130_fd_pr__pfet_01v8 w={wbuf_p} l=0.15 ad={0.29*wbuf_p} as={0.29*wbuf_p} pd={2*(wbuf_p+0.29)} ps={2*(wbuf_p+0.29)}
xddn  ngate dnb vss  vss  sky130_fd_pr__nfet_01v8 w={wbuf_n} l=0.15 ad={0.29*wbuf_n} as={0.29*wbuf_n} pd={2*(wbuf_n+0.29)} ps={2*(wbuf_n+0.29)}

* output stage
* The pfet gate is pulled up by the nfet follower xudu to about vdd - Vt,
* above its vref source, which holds it off. A gate at the full vdd put more
* than 1.98 V on the pfet whenever the plate floated below ground.
xoutp out  pgate vref vref sky130_fd_pr__pfet_01v8 w={wout_p} l=0.15 ad={0.29*wout_p} as={0.29*wout_p} pd={2*(wout_p+0.29)} ps={2*(wout_p+0.29)}  $ 1.3 mA at 1.2 V drive, MSB settles in 13 ns, ss_cold
xoutn out  ngate vss  vss  sky130_fd_pr__nfet_01v8 w={wout_n} l=0.15 ad={0.29*wout_n} as={0.29*wout_n} pd={2*(wout_n+0.29)} ps={2*(wout_n+0.29)}  $ matches the pfet slew with vdd drive

* estimated wire loads
cwout out  vss  {5f + 0.01f*units}   $ estimated wire load, route to the plate group
.ends
