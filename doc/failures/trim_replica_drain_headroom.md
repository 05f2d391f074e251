# Replica drains below the preamplifier drains at ss_cold

The replica drains were meant to sit near the preamplifier drains, about vdd - 0.6 V.
A pfet diode at 20 uA needs 1.14 V (200/1) to 1.16 V (400/2) at ss, -40 C, because the pfet threshold there is about 1 V, so the drains sit near 0.45 V with the replica sources at 0.22 V, and the replica pair has 0.22 V of drain-source voltage (replica_vds_min_v, trim sweep, schematic, ss_cold).
Bringing the diode down to 1.0 V would take a W/L of several thousand at about 60 mV a decade of current density, and a resistor load gives no current to mirror without a servo.
The equal diodes still keep the two drains within 40 mV of each other, and the replica stays in saturation. Its compression is 0.976 at ss_cold against 0.984 at tt, and the step is 1.41 mV at ss_cold against 1.44 mV at tt at zero mismatch.
The trim sweep prints replica_vds_min_v at every corner so that a drop into triode shows at once.
