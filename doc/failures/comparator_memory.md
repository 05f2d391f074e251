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

The latch now equalises the preamplifier outputs itself. Once it has decided, a NOR of its buffered outputs bp and bn turns on two 4/0.15 pfet_01v8 pull-ups, one from each input to vdd, and four 4/0.15 pfets between the inputs. A second, faster copy of the NOR releases the pull-ups 3.6 ns (tt) to 5.7 ns (ss_cold) after the latch clock falls, and the slow one releases the short 10.1 ns (tt) to 14.7 ns (ss_hot) after it, once the array has settled to the next residue. These are the times for each gate to rise within 0.6 V of vdd on the extracted latch inside the comparator, in the trim bench's timing for the first comparison (the release bench, Comparator runs, section 11). The latch schematic alone, with 100 kOhm and 250 fF on its inputs, had given 1.1 to 1.7 ns and 6.2 to 8.5 ns at tt and ss_cold. The short keeps its overdrive while the outputs fall back from vdd.

The first cut used four low-threshold pfets (pfet_01v8_lvt, 4/0.35) between the inputs alone, because at the 0.95 V output common mode of ss_cold a standard nfet has no overdrive and a standard 8/0.15 pfet is 9.2 kOhm. The converter is built from nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_high_po only, so that device was replaced. The table gives the standard-device cuts that were tried on the memory bench with the latch schematic (the second row drawn) and the preamp and trim DAC extracted, and the gain that the preamplifier reached at the decision in the noise bench at ss_hot (DC gain 24.3).

| equaliser | shift at tt (mV) | shift at ss_cold (mV) | gain at the decision, ss_hot |
|---|---|---|---|
| transmission gate, two 4/0.15 pfets and four 4/0.15 nfets, released by the slow NOR | 8.59 | 11.20 | 13.6 |
| two pull-ups and two shorts, all released by the slow NOR | 0.05 | 0.05 | 3.8 |
| pull-ups released at the reset, two shorts by the slow NOR | 1.14 | 1.22 | 10.2 |
| pull-ups released by the fast NOR, four shorts by the slow NOR (as built) | 0.48 | 0.48 | 9.4 |

With the outputs held at vdd until the end, the pfet sources sat in triode and the outputs came back with the 30 ns load time constant, so the preamplifier reached only 16% of its DC gain by the next decision. Buffering the slow NOR so that the release was abrupt did not help (6.8 against 6.4 at tt), which showed that the common mode, not the edge, held the gain back.

A release at the reset was not enough either. At that moment the next residue had not yet reached the preamplifier, so the old one slewed the outputs back to 70 mV within a nanosecond, and 1.55 mV of threshold shift was left at tt. The bench first stepped its input in 1 ns through 1 kOhm with nothing but the preamplifier's input as load, which made a release 2 to 3 ns after the reset look safe. With 1.5 pF on each input, so that the step settles with a 1.5 ns time constant, the same release left 18.3 mV at tt. In the converter at ss_cold the top plates take about 4 ns after a bit change to come within 2 mV of the next residue (`signoff sim` of one conversion of +0.590625 V with the top plates saved, latch schematic), so the bench keeps the 1.5 pF loads.

With the equaliser drawn, the bench on the extracted comparator gives the shifts below (`signoff sim signoff/pon_trim.toml memory --corner C --samples 0`, preamp, latch and trim DAC extracted, commit a755888; ff_hot is `--corner ff_cold --at vdd=1.62 --at temp=85`). The bisection resolves about 16 uV.

| corner | shift_mv |
|---|---|
| tt | 0.242 |
| ss_hot | 0.117 |
| ss_cold | 0.336 |
| ff_cold | 0.617 |
| ff_hot | 0.117 |

The planted fault tests/faults/latch_equaliser_gate.patch, which takes the equaliser's gates from an inner node of the NOR, gives 33.3 mV at ss_hot on the same bench.

The converter bench on the thirteen DC inputs at tt, extracted comparator, trim code 15, gave the codes below before the fix (commit e1aaac0's comparator, the bench's own decks run in ngspice) and with the first cut of the equaliser, the low-threshold one released 2 to 3 ns after the reset (`signoff sim signoff/pon_trim.toml converter --corner tt`, commit 70e73af). The ideal code of an input on a threshold is the code above it.

| input (V) | ideal | before | first cut of the equaliser |
|---|---|---|---|
| +0.590625 | 764 | 768 | 763 |
| -0.590625 | 260 | 255 | 259 |
| +0.890625 | 892 | 896 | 891 |
| -0.890625 | 132 | 127 | 131 |
| +0.290625 | 636 | 636 | 635 |
| -0.290625 | 388 | 387 | 387 |

The converter's codes on the final comparator are those of the CI run in the README.
