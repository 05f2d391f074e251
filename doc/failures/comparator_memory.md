# Extracted comparator remembers its last decision

Once the preamp and the trim DAC were drawn, each preamplifier output carried about 190 fF (131 fF of trim DAC output bus and 57 fF of preamp wiring) on its 110 to 140 kOhm load. The preamp bench with the extracted trim DAC and latch as load put the output pole at 6.08 MHz at tt, a time constant of 26 ns, against 31 ns between a residue and its decision (5.4 to 7.3 MHz over the crossing corners, Crossing corners, section 3). After a saturating comparison the output clamp still held about 0.7 V across the outputs, and a third of it was left at the next decision.
benches/memory.sp gives a first comparison a residue of +0.6 or -0.6 V and bisects the threshold of the second, 31 ns later, at codes 0, 15 and 31. On the extracted comparator of commit e1aaac0 the threshold moved by the following amounts (`signoff sim signoff/pon_trim.toml memory --corner C --samples 0`, extracted preamp, latch and trim DAC, no mismatch).

| corner | code 0, +0.6 / -0.6 V (mV) | code 15 (mV) | code 31 (mV) | shift_mv | run time |
|---|---|---|---|---|---|
| tt | -16.50 / +16.05 | -16.00 / +16.02 | -15.97 / +16.47 | 16.50 | 4.0 min |
| ss_hot | -19.21 / +18.54 | -18.57 / +18.64 | -18.41 / +19.24 | 19.24 | 4.2 min |
| ss_cold | -15.40 / +14.66 | -14.66 / +14.76 | -14.54 / +15.51 | 15.51 | 4.6 min |
| ff_cold | -12.66 / +12.39 | -12.28 / +12.25 | -12.37 / +12.63 | 12.66 | 4.4 min |

The limit is half an LSB, 1.17 mV. The pon-trim design review (section 5, review of the built converter) found the same fault with a comparator bench and a converter run at tt on the extracted comparator, which converted +0.59 V to 768 and -0.59 V to 255, where 763 and 260 are ideal. The schematic comparator, with 8 fF of estimated wire load, decided those cases correctly.

The latch now equalises the preamplifier outputs itself. A NOR of its buffered outputs bp and bn turns on four low-threshold 4/0.35 pfets between its inputs once it has decided, and turns them off when it resets. With the switch on, a saturating residue still pushes about 20 uA through it, which leaves about 10 mV across the outputs at tt instead of 0.7 V.
A release at the reset was not enough. At that moment the next residue had not yet reached the preamplifier, so the old one slewed the outputs back to 70 mV within a nanosecond, and 1.55 mV of threshold shift was left at tt (latch schematic, preamp and trim DAC extracted). The NOR's pull-ups are now long 0.42/1 pfets, which hold the switch on for 2 to 3 ns after the reset, and the shift fell to 0.081 mV at ss_cold (same netlists). Minimum-length 0.42/0.15 pull-ups also left less than 0.06 mV at tt and ss_hot (extracted), but the longer hold also covers a residue that reaches the preamplifier more slowly than the bench's 1 ns edge.
An nfet or transmission-gate switch was not used because at the 0.95 V output common mode of ss_cold, with 1.62 V supply, a standard nfet has no overdrive and a standard 8/0.15 pfet is 9.2 kOhm, against 2.0 kOhm for an 8/0.35 low-threshold pfet (a short DC deck at ss_cold with 20 uA through the switch).

With the equaliser drawn, the same bench on the extracted comparator gives shift_mv of 0.039 mV at tt, 0.023 mV at ss_hot, 0.039 mV at ss_cold, 0.055 mV at ff_cold and 0.023 mV at ff_hot (commit 532b21c), of which the bisection's own resolution is 16 uV. Comparator runs, section 10, has every shift.

The converter's codes at +0.590625 V and -0.590625 V on the equalised comparator go in the table below; they have not been run yet.

| input (V) | code on the equalised comparator | run |
|---|---|---|
| +0.590625 | not yet run | converter, tt, extracted comparator |
| -0.590625 | not yet run | converter, tt, extracted comparator |
