* =============================================================================
* top_switch.spice   bootstrapped top-plate switches to vref
* =============================================================================
.subckt top_switch topp topn vref top vdd vss

* gate drive
* The top plates are near vref when tracking starts, so this booster takes
* boost with on and needs no unboosted phase.
xboost vref gate off top top vdd vss booster

* switches
* NMOS only, because the top plates swing to 1.8 V, above vdd at 1.62 V,
* and would forward-bias a PMOS junction.
xnp  topp  gate  vref  vss  sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ about 250 Ohm at vref, ss_cold
xnn  topn  gate  vref  vss  sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* estimated wire loads
cwref  vref  vss  15f   $ estimated wire load, vref strap between the two switches
.ends
