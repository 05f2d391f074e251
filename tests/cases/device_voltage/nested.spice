* nested subcircuits for the netlist flattening test
.subckt inv in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15   $ inline comment
.ends

.subckt outer a b vss
xinv a mid b vss inv
xload b mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xcap a b sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends
