# Latch offset drift with the input common mode

With 2/0.15 cross-coupled devices the latch's own threshold moved by -4.0 to +2.5 mV between 1.8 V, 27 C (input common mode 1.27 V) and ff_cold (1.54 V) over mismatch seeds 1 to 5, in a private ngspice bisection of the schematic latch fed from the preamplifier's load resistors. At a preamplifier gain of 7.5 that is up to 0.5 mV at the comparator input, from the trim condition to a corner.
The cross-coupled nfets carry the regeneration once the input pair has integrated, and the share of their mismatch in the decision grows with the input pair's overdrive, which follows vdd.
The cross-coupled nfets are now two 4/0.15 fingers a side, the input pair's size, and the pfets two 2/0.15 fingers. The same bisection gave a drift of -2.0 to +0.9 mV, which the new preamplifier gain of 20 or more divides to below 0.1 mV.
The old latch bench also put the input common mode at vdd - 0.9 V, 0.23 V below the present preamplifier's at ss_cold, where it took 5.72 ns. It now takes the common mode from the preamplifier's own load resistors, and the latch decides in 1.87 ns at ss_cold (benches/latch.sp, schematic).
