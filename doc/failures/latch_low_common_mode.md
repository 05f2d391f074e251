# Slow latch at a low input common mode

With 4 um input devices and tail, the latch took 17 ns to decide 0.1 mV at ss_cold when its inputs sat at vdd - 0.95 V, in a private ngspice transient of the schematic. The input pair then has only about 0.67 V of gate drive.
The input pair and the tail are now 8 um wide, which gives 5.7 ns at vdd - 0.9 V at ss_cold and 2.2 ns at ss_hot (benches/latch.sp, schematic).
The trim current return in the preamplifier keeps the operating common mode at vdd - 0.82 V or higher, so the latch bench's low case has margin.
