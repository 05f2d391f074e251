# Latch decisions lost to the integration step

The first whole-converter run at ff_cold (schematic) missed by 4 LSB: +5 mV and -5 mV both converted to 512, and +1.19 V to 1015. The same corner's latch decides 45 mV at its input correctly in its own bench, so the step control was suspected.
A trial on the trim bench's comparator at tt confirmed it. With the trapezoidal rule and a 1 ns largest step, every decision at plus and minus 5 mV and 1 mV came out inverted, while Gear integration, reltol = 1e-4 or trtol = 1 each gave the right sign. The StrongARM starts from a balanced state, and the trapezoidal rule rings through its regeneration when the steps around the clock edge are long.
The converter bench now runs with Gear integration, and the trim bench keeps a 20 ps largest step.
