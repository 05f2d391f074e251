# Trim divider taps shared names with the unit inverters

The first netlist of the trim DAC named the lower taps of the replica gate divider tb1 to tb38, the same names as the local inverter outputs of the steered unit cells.
The divider was thereby tied to the trim lines, so the replica gates sat at 1.60 V and 1.72 V instead of 1.025 V and 0.975 V, and the trim sweep at tt with mismatch printed a reach of 0.002 mV and a unit current of 0.5 nA.
The taps were renamed ru1 to ru6 above gp and rl1 to rl38 below gn.
The trim sweep prints the replica gate split (replica_split_mv), which shows such a fault at once as a value far from 50 mV.
