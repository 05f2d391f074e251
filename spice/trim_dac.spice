* =============================================================================
* trim_dac.spice   thermometer trim DAC with gm replica unit current
* =============================================================================
.subckt trim_dac outp outn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 search vref nbias vdd vss

* -----------------------------------------------------------------------------
* Replica gate divider
* -----------------------------------------------------------------------------
* 48 equal segments of vref: gp 41/48 (1.025 V), gn 39/48 (0.975 V), dV = 50 mV
* 1.41 x 28.2 um segments, a kit width, 0.32% sigma on dV, 3.6 uA from vref
xr01 vref ru1  vss sky130_fd_pr__res_high_po w=1.41 l=28.2
xr02 ru1  ru2  vss sky130_fd_pr__res_high_po w=1.41 l=28.2
xr03 ru2  ru3  vss sky130_fd_pr__res_high_po w=1.41 l=28.2
xr04 ru3  ru4  vss sky130_fd_pr__res_high_po w=1.41 l=28.2
xr05 ru4  ru5  vss sky130_fd_pr__res_high_po w=1.41 l=28.2
xr06 ru5  ru6  vss sky130_fd_pr__res_high_po w=1.41 l=28.2
xr07 ru6  gp   vss sky130_fd_pr__res_high_po w=1.41 l=28.2
xr08 gp   tm   vss sky130_fd_pr__res_high_po w=1.41 l=28.2
xr09 tm   gn   vss sky130_fd_pr__res_high_po w=1.41 l=28.2
xr10 gn   rl1  vss sky130_fd_pr__res_high_po w=1.41 l=28.2
xr11 rl1  rl2  vss sky130_fd_pr__res_high_po w=1.41 l=28.2
xr12 rl2  rl3  vss sky130_fd_pr__res_high_po w=1.41 l=28.2
xr13 rl3  rl4  vss sky130_fd_pr__res_high_po w=1.41 l=28.2
xr14 rl4  rl5  vss sky130_fd_pr__res_high_po w=1.41 l=28.2
xr15 rl5  rl6  vss sky130_fd_pr__res_high_po w=1.41 l=28.2
xr16 rl6  rl7  vss sky130_fd_pr__res_high_po w=1.41 l=28.2
xr17 rl7  rl8  vss sky130_fd_pr__res_high_po w=1.41 l=28.2
xr18 rl8  rl9  vss sky130_fd_pr__res_high_po w=1.41 l=28.2
xr19 rl9  rl10 vss sky130_fd_pr__res_high_po w=1.41 l=28.2
xr20 rl10 rl11 vss sky130_fd_pr__res_high_po w=1.41 l=28.2
xr21 rl11 rl12 vss sky130_fd_pr__res_high_po w=1.41 l=28.2
xr22 rl12 rl13 vss sky130_fd_pr__res_high_po w=1.41 l=28.2
xr23 rl13 rl14 vss sky130_fd_pr__res_high_po w=1.41 l=28.2
xr24 rl14 rl15 vss sky130_fd_pr__res_high_po w=1.41 l=28.2
xr25 rl15 rl16 vss sky130_fd_pr__res_high_po w=1.41 l=28.2
xr26 rl16 rl17 vss sky130_fd_pr__res_high_po w=1.41 l=28.2
xr27 rl17 rl18 vss sky130_fd_pr__res_high_po w=1.41 l=28.2
xr28 rl18 rl19 vss sky130_fd_pr__res_high_po w=1.41 l=28.2
xr29 rl19 rl20 vss sky130_fd_pr__res_high_po w=1.41 l=28.2
xr30 rl20 rl21 vss sky130_fd_pr__res_high_po w=1.41 l=28.2
xr31 rl21 rl22 vss sky130_fd_pr__res_high_po w=1.41 l=28.2
xr32 rl22 rl23 vss sky130_fd_pr__res_high_po w=1.41 l=28.2
xr33 rl23 rl24 vss sky130_fd_pr__res_high_po w=1.41 l=28.2
xr34 rl24 rl25 vss sky130_fd_pr__res_high_po w=1.41 l=28.2
xr35 rl25 rl26 vss sky130_fd_pr__res_high_po w=1.41 l=28.2
xr36 rl26 rl27 vss sky130_fd_pr__res_high_po w=1.41 l=28.2
xr37 rl27 rl28 vss sky130_fd_pr__res_high_po w=1.41 l=28.2
xr38 rl28 rl29 vss sky130_fd_pr__res_high_po w=1.41 l=28.2
xr39 rl29 rl30 vss sky130_fd_pr__res_high_po w=1.41 l=28.2
xr40 rl30 rl31 vss sky130_fd_pr__res_high_po w=1.41 l=28.2
xr41 rl31 rl32 vss sky130_fd_pr__res_high_po w=1.41 l=28.2
xr42 rl32 rl33 vss sky130_fd_pr__res_high_po w=1.41 l=28.2
xr43 rl33 rl34 vss sky130_fd_pr__res_high_po w=1.41 l=28.2
xr44 rl34 rl35 vss sky130_fd_pr__res_high_po w=1.41 l=28.2
xr45 rl35 rl36 vss sky130_fd_pr__res_high_po w=1.41 l=28.2
xr46 rl36 rl37 vss sky130_fd_pr__res_high_po w=1.41 l=28.2
xr47 rl37 rl38 vss sky130_fd_pr__res_high_po w=1.41 l=28.2
xr48 rl38 vss  vss sky130_fd_pr__res_high_po w=1.41 l=28.2

* -----------------------------------------------------------------------------
* gm replica
* -----------------------------------------------------------------------------
* 40 uA tail, same 4/2 unit and 4x ratio as the preamp tail
xmt1 tail nbias vss  vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt2 tail nbias vss  vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt3 tail nbias vss  vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt4 tail nbias vss  vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pair 32/4 a side, the preamp pair with W and L four times larger
* Eight 4 um fingers a side keep the finger width of the preamp pair. With
* 16 um fingers the model bin gave the replica 3% more gm than the pair.
xrpa dp gp tail vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrpb dp gp tail vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrpc dp gp tail vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrpd dp gp tail vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrpe dp gp tail vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrpf dp gp tail vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrpg dp gp tail vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrph dp gp tail vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrna dn gn tail vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrnb dn gn tail vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrnc dn gn tail vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrnd dn gn tail vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrne dn gn tail vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrnf dn gn tail vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrng dn gn tail vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrnh dn gn tail vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* -----------------------------------------------------------------------------
* Drain loads and difference current
* -----------------------------------------------------------------------------
* Both drains sit on equal pfet diodes, which keeps them within 40 mV of each
* other at every corner. A plain mirror load would leave them 0.3 V apart.
* 400/2, 1.16 V at 20 uA and ss_cold, area for 1.3% sigma on the unit current
xld dp   dp   vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=2 ad=116 as=116 pd=800.58 ps=800.58
xln dn   dn   vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=2 ad=116 as=116 pd=800.58 ps=800.58
xcp unit dp   vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=2 ad=116 as=116 pd=800.58 ps=800.58
xcn low  dn   vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=2 ad=116 as=116 pd=800.58 ps=800.58

* low-side copy subtracted at node unit
* 9/5 sits at the unit diode's gate voltage, so both pfet copies see one drain voltage
xml low  low  vss vss sky130_fd_pr__nfet_01v8 w=9 l=5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xms unit low  vss vss sky130_fd_pr__nfet_01v8 w=9 l=5 ad=2.61 as=2.61 pd=18.58 ps=18.58

* -----------------------------------------------------------------------------
* Unit diode, K = 69
* -----------------------------------------------------------------------------
* 0.5/16 unit, gm/I about 8 at 0.2 uA, about 1% sigma a unit
xd01 unit unit vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd02 unit unit vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd03 unit unit vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd04 unit unit vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd05 unit unit vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd06 unit unit vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd07 unit unit vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd08 unit unit vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd09 unit unit vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd10 unit unit vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd11 unit unit vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd12 unit unit vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd13 unit unit vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd14 unit unit vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd15 unit unit vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd16 unit unit vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd17 unit unit vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd18 unit unit vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd19 unit unit vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd20 unit unit vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd21 unit unit vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd22 unit unit vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd23 unit unit vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd24 unit unit vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd25 unit unit vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd26 unit unit vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd27 unit unit vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd28 unit unit vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd29 unit unit vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd30 unit unit vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd31 unit unit vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd32 unit unit vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd33 unit unit vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd34 unit unit vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd35 unit unit vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd36 unit unit vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd37 unit unit vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd38 unit unit vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd39 unit unit vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd40 unit unit vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd41 unit unit vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd42 unit unit vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd43 unit unit vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd44 unit unit vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd45 unit unit vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd46 unit unit vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd47 unit unit vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd48 unit unit vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd49 unit unit vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd50 unit unit vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd51 unit unit vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd52 unit unit vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd53 unit unit vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd54 unit unit vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd55 unit unit vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd56 unit unit vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd57 unit unit vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd58 unit unit vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd59 unit unit vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd60 unit unit vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd61 unit unit vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd62 unit unit vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd63 unit unit vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd64 unit unit vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd65 unit unit vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd66 unit unit vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd67 unit unit vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd68 unit unit vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd69 unit unit vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58

* -----------------------------------------------------------------------------
* Steered unit cells
* -----------------------------------------------------------------------------
* t high steers the unit to outp. The switch gates swing between vss and vref
* (1.2 V), so the on switch holds its sink's drain at 0.36 to 0.50 V and a
* saturated output moves it little, which keeps the unit line quiet. A 1.0 V
* rail left the sink drains at 0.20 V at ss_cold and the unit current 4% low.
* minimum switches on 0.2 uA, 0.84/0.15 pfets for balanced drivers
* The drivers' pfets sit in an nwell on vref, so their gate drive is the full
* 1.2 V at ss_cold.

xu01  s1   unit   vss  vss  sky130_fd_pr__nfet_01v8 w=0.5  l=16   ad=0.145 as=0.145 pd=1.58 ps=1.58
xsp01 outp p1   s1   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsn01 outn n1   s1   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdn01 n1   t1    vref vref sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xen01 n1   t1    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdp01 p1   n1    vref vref sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xep01 p1   n1    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

xu02  s2   unit   vss  vss  sky130_fd_pr__nfet_01v8 w=0.5  l=16   ad=0.145 as=0.145 pd=1.58 ps=1.58
xsp02 outp p2   s2   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsn02 outn n2   s2   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdn02 n2   t2    vref vref sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xen02 n2   t2    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdp02 p2   n2    vref vref sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xep02 p2   n2    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

xu03  s3   unit   vss  vss  sky130_fd_pr__nfet_01v8 w=0.5  l=16   ad=0.145 as=0.145 pd=1.58 ps=1.58
xsp03 outp p3   s3   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsn03 outn n3   s3   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdn03 n3   t3    vref vref sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xen03 n3   t3    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdp03 p3   n3    vref vref sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xep03 p3   n3    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

xu04  s4   unit   vss  vss  sky130_fd_pr__nfet_01v8 w=0.5  l=16   ad=0.145 as=0.145 pd=1.58 ps=1.58
xsp04 outp p4   s4   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsn04 outn n4   s4   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdn04 n4   t4    vref vref sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xen04 n4   t4    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdp04 p4   n4    vref vref sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xep04 p4   n4    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

xu05  s5   unit   vss  vss  sky130_fd_pr__nfet_01v8 w=0.5  l=16   ad=0.145 as=0.145 pd=1.58 ps=1.58
xsp05 outp p5   s5   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsn05 outn n5   s5   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdn05 n5   t5    vref vref sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xen05 n5   t5    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdp05 p5   n5    vref vref sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xep05 p5   n5    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

xu06  s6   unit   vss  vss  sky130_fd_pr__nfet_01v8 w=0.5  l=16   ad=0.145 as=0.145 pd=1.58 ps=1.58
xsp06 outp p6   s6   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsn06 outn n6   s6   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdn06 n6   t6    vref vref sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xen06 n6   t6    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdp06 p6   n6    vref vref sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xep06 p6   n6    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

xu07  s7   unit   vss  vss  sky130_fd_pr__nfet_01v8 w=0.5  l=16   ad=0.145 as=0.145 pd=1.58 ps=1.58
xsp07 outp p7   s7   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsn07 outn n7   s7   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdn07 n7   t7    vref vref sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xen07 n7   t7    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdp07 p7   n7    vref vref sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xep07 p7   n7    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

xu08  s8   unit   vss  vss  sky130_fd_pr__nfet_01v8 w=0.5  l=16   ad=0.145 as=0.145 pd=1.58 ps=1.58
xsp08 outp p8   s8   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsn08 outn n8   s8   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdn08 n8   t8    vref vref sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xen08 n8   t8    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdp08 p8   n8    vref vref sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xep08 p8   n8    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

xu09  s9   unit   vss  vss  sky130_fd_pr__nfet_01v8 w=0.5  l=16   ad=0.145 as=0.145 pd=1.58 ps=1.58
xsp09 outp p9   s9   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsn09 outn n9   s9   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdn09 n9   t9    vref vref sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xen09 n9   t9    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdp09 p9   n9    vref vref sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xep09 p9   n9    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

xu10  s10  unit   vss  vss  sky130_fd_pr__nfet_01v8 w=0.5  l=16   ad=0.145 as=0.145 pd=1.58 ps=1.58
xsp10 outp p10  s10  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsn10 outn n10  s10  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdn10 n10  t10   vref vref sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xen10 n10  t10   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdp10 p10  n10   vref vref sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xep10 p10  n10   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

xu11  s11  unit   vss  vss  sky130_fd_pr__nfet_01v8 w=0.5  l=16   ad=0.145 as=0.145 pd=1.58 ps=1.58
xsp11 outp p11  s11  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsn11 outn n11  s11  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdn11 n11  t11   vref vref sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xen11 n11  t11   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdp11 p11  n11   vref vref sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xep11 p11  n11   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

xu12  s12  unit   vss  vss  sky130_fd_pr__nfet_01v8 w=0.5  l=16   ad=0.145 as=0.145 pd=1.58 ps=1.58
xsp12 outp p12  s12  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsn12 outn n12  s12  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdn12 n12  t12   vref vref sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xen12 n12  t12   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdp12 p12  n12   vref vref sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xep12 p12  n12   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

xu13  s13  unit   vss  vss  sky130_fd_pr__nfet_01v8 w=0.5  l=16   ad=0.145 as=0.145 pd=1.58 ps=1.58
xsp13 outp p13  s13  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsn13 outn n13  s13  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdn13 n13  t13   vref vref sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xen13 n13  t13   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdp13 p13  n13   vref vref sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xep13 p13  n13   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

xu14  s14  unit   vss  vss  sky130_fd_pr__nfet_01v8 w=0.5  l=16   ad=0.145 as=0.145 pd=1.58 ps=1.58
xsp14 outp p14  s14  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsn14 outn n14  s14  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdn14 n14  t14   vref vref sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xen14 n14  t14   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdp14 p14  n14   vref vref sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xep14 p14  n14   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

xu15  s15  unit   vss  vss  sky130_fd_pr__nfet_01v8 w=0.5  l=16   ad=0.145 as=0.145 pd=1.58 ps=1.58
xsp15 outp p15  s15  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsn15 outn n15  s15  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdn15 n15  t15   vref vref sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xen15 n15  t15   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdp15 p15  n15   vref vref sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xep15 p15  n15   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

xu16  s16  unit   vss  vss  sky130_fd_pr__nfet_01v8 w=0.5  l=16   ad=0.145 as=0.145 pd=1.58 ps=1.58
xsp16 outp p16  s16  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsn16 outn n16  s16  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdn16 n16  t16   vref vref sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xen16 n16  t16   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdp16 p16  n16   vref vref sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xep16 p16  n16   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

xu17  s17  unit   vss  vss  sky130_fd_pr__nfet_01v8 w=0.5  l=16   ad=0.145 as=0.145 pd=1.58 ps=1.58
xsp17 outp p17  s17  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsn17 outn n17  s17  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdn17 n17  t17   vref vref sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xen17 n17  t17   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdp17 p17  n17   vref vref sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xep17 p17  n17   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

xu18  s18  unit   vss  vss  sky130_fd_pr__nfet_01v8 w=0.5  l=16   ad=0.145 as=0.145 pd=1.58 ps=1.58
xsp18 outp p18  s18  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsn18 outn n18  s18  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdn18 n18  t18   vref vref sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xen18 n18  t18   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdp18 p18  n18   vref vref sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xep18 p18  n18   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

xu19  s19  unit   vss  vss  sky130_fd_pr__nfet_01v8 w=0.5  l=16   ad=0.145 as=0.145 pd=1.58 ps=1.58
xsp19 outp p19  s19  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsn19 outn n19  s19  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdn19 n19  t19   vref vref sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xen19 n19  t19   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdp19 p19  n19   vref vref sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xep19 p19  n19   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

xu20  s20  unit   vss  vss  sky130_fd_pr__nfet_01v8 w=0.5  l=16   ad=0.145 as=0.145 pd=1.58 ps=1.58
xsp20 outp p20  s20  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsn20 outn n20  s20  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdn20 n20  t20   vref vref sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xen20 n20  t20   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdp20 p20  n20   vref vref sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xep20 p20  n20   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

xu21  s21  unit   vss  vss  sky130_fd_pr__nfet_01v8 w=0.5  l=16   ad=0.145 as=0.145 pd=1.58 ps=1.58
xsp21 outp p21  s21  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsn21 outn n21  s21  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdn21 n21  t21   vref vref sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xen21 n21  t21   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdp21 p21  n21   vref vref sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xep21 p21  n21   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

xu22  s22  unit   vss  vss  sky130_fd_pr__nfet_01v8 w=0.5  l=16   ad=0.145 as=0.145 pd=1.58 ps=1.58
xsp22 outp p22  s22  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsn22 outn n22  s22  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdn22 n22  t22   vref vref sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xen22 n22  t22   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdp22 p22  n22   vref vref sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xep22 p22  n22   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

xu23  s23  unit   vss  vss  sky130_fd_pr__nfet_01v8 w=0.5  l=16   ad=0.145 as=0.145 pd=1.58 ps=1.58
xsp23 outp p23  s23  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsn23 outn n23  s23  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdn23 n23  t23   vref vref sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xen23 n23  t23   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdp23 p23  n23   vref vref sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xep23 p23  n23   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

xu24  s24  unit   vss  vss  sky130_fd_pr__nfet_01v8 w=0.5  l=16   ad=0.145 as=0.145 pd=1.58 ps=1.58
xsp24 outp p24  s24  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsn24 outn n24  s24  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdn24 n24  t24   vref vref sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xen24 n24  t24   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdp24 p24  n24   vref vref sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xep24 p24  n24   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

xu25  s25  unit   vss  vss  sky130_fd_pr__nfet_01v8 w=0.5  l=16   ad=0.145 as=0.145 pd=1.58 ps=1.58
xsp25 outp p25  s25  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsn25 outn n25  s25  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdn25 n25  t25   vref vref sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xen25 n25  t25   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdp25 p25  n25   vref vref sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xep25 p25  n25   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

xu26  s26  unit   vss  vss  sky130_fd_pr__nfet_01v8 w=0.5  l=16   ad=0.145 as=0.145 pd=1.58 ps=1.58
xsp26 outp p26  s26  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsn26 outn n26  s26  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdn26 n26  t26   vref vref sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xen26 n26  t26   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdp26 p26  n26   vref vref sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xep26 p26  n26   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

xu27  s27  unit   vss  vss  sky130_fd_pr__nfet_01v8 w=0.5  l=16   ad=0.145 as=0.145 pd=1.58 ps=1.58
xsp27 outp p27  s27  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsn27 outn n27  s27  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdn27 n27  t27   vref vref sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xen27 n27  t27   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdp27 p27  n27   vref vref sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xep27 p27  n27   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

xu28  s28  unit   vss  vss  sky130_fd_pr__nfet_01v8 w=0.5  l=16   ad=0.145 as=0.145 pd=1.58 ps=1.58
xsp28 outp p28  s28  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsn28 outn n28  s28  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdn28 n28  t28   vref vref sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xen28 n28  t28   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdp28 p28  n28   vref vref sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xep28 p28  n28   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

xu29  s29  unit   vss  vss  sky130_fd_pr__nfet_01v8 w=0.5  l=16   ad=0.145 as=0.145 pd=1.58 ps=1.58
xsp29 outp p29  s29  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsn29 outn n29  s29  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdn29 n29  t29   vref vref sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xen29 n29  t29   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdp29 p29  n29   vref vref sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xep29 p29  n29   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

xu30  s30  unit   vss  vss  sky130_fd_pr__nfet_01v8 w=0.5  l=16   ad=0.145 as=0.145 pd=1.58 ps=1.58
xsp30 outp p30  s30  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsn30 outn n30  s30  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdn30 n30  t30   vref vref sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xen30 n30  t30   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdp30 p30  n30   vref vref sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xep30 p30  n30   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

xu31  s31  unit   vss  vss  sky130_fd_pr__nfet_01v8 w=0.5  l=16   ad=0.145 as=0.145 pd=1.58 ps=1.58
xsp31 outp p31  s31  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsn31 outn n31  s31  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdn31 n31  t31   vref vref sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xen31 n31  t31   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdp31 p31  n31   vref vref sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xep31 p31  n31   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* -----------------------------------------------------------------------------
* Half-unit search cell
* -----------------------------------------------------------------------------
* Two unit devices in series give 0.93 to 0.97 of half a unit over the corners.
* search high steers it to outn, which moves the threshold down by half a step.
xh1   sh   unit   hm   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=16   ad=0.145 as=0.145 pd=1.58 ps=1.58
xh2   hm   unit   vss  vss  sky130_fd_pr__nfet_01v8 w=0.5  l=16   ad=0.145 as=0.145 pd=1.58 ps=1.58
xhn   outn hn     sh   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhp   outp hp     sh   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdhp  hp   search vref vref sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xehp  hp   search vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdhn  hn   hp     vref vref sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xehn  hn   hp     vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends
