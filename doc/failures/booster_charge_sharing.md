# Booster capacitor too small for its gate line

At ff_cold the bootstrap capacitor (0.52 pF) lost about 15% of its charge to the gate line and the nwells on ctop, so after turn-off ctop sat 0.27 V (sample) to 0.34 V (top) below vdd and forward-biased the drain junction of xcharge. At turn-on the gate line charged from ctop through a 2 um xdisch, which let cbot dip 0.12 V below vss (2.08 V on xdisch and on the onc inverter). At turn-off the gate pull-down began before follow had fallen, so the pass pfet was still on and dragged ctop and cbot down with the gate line.
Fix: a 1.15 pF capacitor with a 4 um xcharge, a 6 um xdisch driven by a stronger boost inverter, a 1.5 um follow pull-down, and a 2 fF load on offa that holds the gate pull-down until follow has fallen (test_device_voltage, all five cases, ff_cold, schematic: booster devices at most 2.00 V, junctions at most 0.1 V forward). A stacked nfet in the delay inverter was tried first and pumped its inner nodes 0.39 V below ground, and a long pull-up on offen let offa's edge kick offen to -0.35 V.
