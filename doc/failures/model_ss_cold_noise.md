# Model SIGMA not measured at ss_cold with mismatch

The model bench at ss_cold with the 16 mismatch samples stopped in 12 of them before the model ran, with "integration: Error: measure a_end_s when(WHEN) : out of interval" from the noise bench's method, which gives the model its SIGMA.
The method ends the latch's integration time when the common mode of sp and sn falls one pfet threshold below vdd, 0.72 V at ss_cold where the threshold is 0.90 V. With mismatch, one of the two latches of the integration deck decided while its common mode was still above that level (0.80 V at the lowest in sample 2, read from the deck of that run), so the measurement had no crossing within its 4 ns transient.
The noise row is judged at ss_hot without mismatch, where the method runs, so no row fails. The model's ss_cold figures stand on the four samples that ran, and the other twelve are recorded as not measured in doc/model.md. No fix is made here, because the method belongs to the noise bench.
