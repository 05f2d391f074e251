# Single-phase boost overstresses the sample switches

With boost raised together with sample at 15.0, the booster lifts the switch gates to vin + vdd while some bottom plates still hold the 0 V left by the last conversion. The device-voltage check at ff_cold (input held at 1.2 V, plates left at the midscale code) measured a held Vgs of 2.17 V on the b6 switch nfet, against the 1.98 V limit.
Fix: two-phase tracking. The gates sit at vdd from 15.0 and are boosted from 15.5, after the plates have followed the input. The same case then peaks at 1.86 V on every switch nfet (test_device_voltage, ff_cold, schematic).
