# Latch decision biased by the held state

The first latch drove its NAND set-reset pair straight from the StrongARM outputs sp and sn. With -10 mV at its input at tt (1.80 V, 27 C) it kept outp high from the previous state, in a private ngspice transient of the schematic.
The cause is the Miller charge of the NAND input whose output must change. It loads only one of the two StrongARM outputs, so the latch favours the decision it already holds.
Two inverters per side now sit between sp, sn and the NAND pair. Both StrongARM outputs then see identical loads in reset whatever is held, and benches/latch.sp decides 0.1 mV of either sign correctly at all four corners (schematic).
