# Booster cascode node pumped above vdd

The pull-down stacks of the output gate and of the follow node had their cascode node floating while on. The boosted edge (0 to 2.5 V in 0.2 ns) pumped that node to 2.35 V at ff_cold, which put 2.38 V across the lower nfet (test_device_voltage, midscale case, ff_cold, schematic).
Fix: a minimum pfet drives each cascode node to vdd while its stack is off, so the node stays between vss and vdd.
