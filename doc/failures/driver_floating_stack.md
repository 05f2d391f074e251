# Driver stack node pumped past the rail

In the NAND and NOR stacks of cdac_driver the inner node was left floating whenever d held the rail device off. The en edge coupled it through the gate of the device next to the output to 0.155 V below vss, for a Vds of 2.135 V on xuan (test_device_voltage, step_down, ff_cold, schematic).
Fix: a minimum tie device gated by d drives each inner node to the opposite rail whenever d opens the stack (xutp to vdd, xdtn to vss), which is the level the node takes anyway once the stack conducts. The node never floats, and xuan and xdbp no longer appear in the list. The tie devices then carry only the 17 mV, 100 ps logic overshoot that every inverter at 1.98 V shows.
