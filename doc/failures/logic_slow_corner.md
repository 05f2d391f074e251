# Logic slow corner taken hot

The flow was first given sky130_fd_sc_hd__ss_100C_1v60 as its slow Liberty, and met the 3 ns output budget there with 0.14 ns to spare. Timed on the same routed design, sky130_fd_sc_hd__ss_n40C_1v60 gave -0.31 ns, because at 1.6 V the kit's cells are slower cold than hot. The converter runs down to -40 C, so the slow corner of the flow is now ss_n40C_1v60. The fast corner is ff_n40C_1v95, whose hold slack was 0.01 ns below that of ff_100C_1v95.
