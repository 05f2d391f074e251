# Device-voltage check still fails at ff_cold

test_device_voltage fails in all five cases at ff_cold (schematic) and is marked as a strict expected failure. The sample and top switch nfets stay within 1.98 V, and the driver stacks pass since their inner nodes are tied. The devices over the limit are these:
- Booster bottom plate: cbot undershoots vss by 0.1 V as boost falls, for 2.08 V on xdisch and on the onc inverter (xoncn, xoncp).
- Booster charge pfet: ctop falls 0.27 V (sample) to 0.34 V (top) below vdd at turn-off, against the 0.3 V junction limit.
- Switch pfets and driver output pfets: the plates sit up to 50 mV below ground with the pfet gates at vdd, for 2.03 V.
- Logic at the rails: inverters and tie devices hold 1 to 30 mV past 1.98 V for 100 ps after an edge.
No sized change for the last two was tried.
