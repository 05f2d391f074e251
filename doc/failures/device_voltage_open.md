# Device-voltage check still fails at ff_cold

test_device_voltage fails in all five cases at ff_cold (schematic). The sample and top switch nfets stay within 1.98 V. The devices over the limit are these:
- Booster charge pfet: ctop drops 0.5 V below vdd at the end of tracking, because the output pull-down drains the capacitor through the still-open pass pfet. The fix to try is releasing the pass pfet from a signal that leads the pull-down.
- Booster discharge nfet: its drain undershoots vss by up to 0.1 V as boost falls, for a Vgd of 2.08 V.
- Driver NAND and NOR stacks: an inner node left floating by d is pumped about 0.15 V past a rail, for a Vds of 2.13 V.
- Logic at the rails: many inverters hold 1 to 30 mV above 1.98 V for 100 ps after an edge.
