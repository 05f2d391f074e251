# First comparison of a conversion decides on another threshold

The logic clocked the latch only inside the comparison window (compare = clk & window), so the latch was held in reset for about 406 ns while the arrays tracked. The first comparison of every conversion therefore decided from the preamplifier's DC state, at a latch input common mode of 1.27 V (tt) with the DC gain of about 24. Each later comparison followed the equaliser, which pulls the preamplifier outputs to vdd once the latch has decided and releases them after the next reset, so it decided at a higher common mode with a gain of 8 to 10 reached by the edge. The latch's own offset is divided by different gains at the two bias points, so the two thresholds differ. The tester trims on data[9], which is the first comparison, while the trim bench trimmed the later ones.

The table gives the thresholds with no earlier evaluation (H = 0, the first comparison as it was), one earlier evaluation (H = 1) and two (H = 2, a later comparison), bisected at the trim bench's code and the code below (`make first_comparison`, commit 04fd53e, pon_trim/first_comparison.py, preamp, latch and trim DAC extracted). The code is searched at 1.8 V and 27 C after one earlier evaluation, and the thresholds are read at the corner. The offset rows put 18 mV in series with the latch's inp, about the latch share of the worst sample in CI, with no mismatch. The bisection resolves about 8 uV.

| case | code | H = 0 (mV) | H = 1 (mV) | H = 2 (mV) | code below, H = 0 / 1 / 2 (mV) |
|---|---|---|---|---|---|
| tt, sample 1 | 16 | +1.383 | +0.219 | +0.211 | -0.031 / -1.242 / -1.250 |
| tt, sample 2 | 15 | +0.055 | -0.422 | -0.414 | -1.375 / -1.883 / -1.891 |
| tt, 18 mV latch offset | 17 | +1.695 | +0.703 | +0.695 | +0.281 / -0.758 / -0.766 |
| ss_hot, 18 mV latch offset | 16 | +0.258 | -0.984 | -1.008 | -1.141 / -2.445 / -2.453 |

On sample 1 a search on the first comparison as it was sees +1.383 mV at code 16 and -0.031 mV at code 15, so the tester writes 15, where every later comparison sees -1.25 mV, beyond the 1.1 mV of residual_trimmed on a sample that the trim bench passed at +0.39 mV. The first and later thresholds lay 0.48 to 1.21 mV apart at tt and 1.24 to 1.30 mV apart at ss_hot in these runs.

The logic now clocks the latch once more in cycle 4, as the top switch opens, and drops that decision (rtl/sar_logic.sv, compare = clk & evaluate). The equaliser fires on that priming evaluation and releases on the falling edge before the first comparison, as it does before every later one. The first comparison is then the H = 1 column, and it lies within 23 uV of the later ones (H = 2) in every case of the table. The cost is one latch evaluation a conversion.

The review also suggested a third input on both equaliser NORs, held by the logic while tracking. It was not built, because the NOR would then release from another node and after another delay than before every later comparison, and the latch layout would have to be redrawn. The priming evaluation gives the first comparison the same latch decision, equaliser and release as the others.

The equalised state still depends on how long the equaliser holds the outputs. With the priming evaluation's clock high 10 ns instead of the converter's 31.25 ns, the H = 1 threshold of sample 1 at code 16 read +1.055 mV against +0.227 mV (TrimBench at tt with its high time set to 10 ns and to 31.25 ns, commit 04fd53e, extracted). The trim bench's first evaluation had been held 10 ns to save time, so every trim bench now keeps the converter's 50% duty cycle.
