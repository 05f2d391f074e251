# Replica mirror mismatch widened the trim step

With 200/1 pfet diodes and copies on the replica drains, the unit current over the ideal gm dV / K (unit_ratio) had a sigma of 2.2% over the 16 mismatch samples, and the largest step reached 1.525 mV at tt (trim sweep, schematic), against the 1.6 mV limit.
Each pfet copy carries about 20 uA and passes its Vt mismatch times gm/I (about 20 per volt) into a difference current of only 13 to 15 uA.
The four pfets are now 400/2, at the same W/L and so the same diode voltage, which brought the sigma to 1.35% and the largest step at tt to 1.515 mV (1.541 mV at ss_hot).
