# Comparator runs

The comparator is an nfet pair preamplifier, a StrongARM latch and a 5-bit trim DAC with its gm replica. Eleven 2/2 pfet units a side carry most of the pair current, so the res_high_po loads can be four 0.69 x 64 um segments and the gain is 20 or more. A pair of diode-connected nfets between the preamplifier outputs limits their swing after a saturating comparison. The latch's cross-coupled nfets are the size of its input pair. The trim DAC's steering switches have their gates driven between vss and vref, so the on switch holds its unit sink's drain steady. Once the latch has decided, pfets in the latch pull the preamplifier outputs to vdd and short them together. The pull-ups let go 2.6 to 5.7 ns after the latch resets and the short 7.0 to 14.7 ns after it (section 11), so every residue starts from equal outputs.

Every figure below comes from schematic netlists with estimated wire loads and no mismatch unless samples are named. Run times are wall-clock times on a shared machine with two ngspice processes at a time.

## 1 Latch decision time

The latch bench finds the latch's own threshold from each held state by bisection, then times the decisions 0.1 mV past each threshold. Its source is the preamplifier's load resistors carrying 5 uA, the highest load current of the preamplifier at these corners, so the common mode is 0 to 0.12 V below the preamplifier's own. The table gives the figures of benches/latch.sp (`signoff run signoff/latch.toml -j 2`, 243 s for the five corners).

| corner | input common mode (V) | source (kOhm) | thresholds (mV) | decision (ns) |
|---|---|---|---|---|
| tt | 1.187 | 122.7 | +0.008, -0.008 | 0.42 |
| ss_hot | 0.910 | 142.0 | +0.008, -0.008 | 1.31 |
| ss_cold | 0.952 | 133.6 | +0.008, -0.008 | 1.87 |
| ff_cold | 1.464 | 103.3 | -0.008, +0.008 | 0.22 |
| ff_hot | 1.071 | 109.8 | +0.008, -0.008 | 0.49 |

The thresholds are zero within the 16 uV resolution of the search, as the symmetric schematic requires. The limit is 5 ns.

## 2 Preamplifier gain

The preamplifier bench loads the outputs with the latch in reset, the trim DAC at code 16 and the comparator's wire loads. The table gives the figures of benches/preamp.sp (`signoff run signoff/preamp.toml -j 1`, 4 s).

| corner | gain | pole (MHz) | time constant (ns) | output common mode (V) |
|---|---|---|---|---|
| tt | 24.70 | 29.9 | 5.33 | 1.267 |
| ss_hot | 24.25 | 24.9 | 6.39 | 1.032 |
| ss_cold | 29.27 | 26.8 | 5.95 | 0.955 |
| ff_cold | 25.04 | 37.8 | 4.21 | 1.498 |
| ff_hot | 20.07 | 34.6 | 4.60 | 1.149 |

The limit is a gain of 16.

## 3 Trim DAC monotonicity

The trim DAC bench holds both outputs at the preamplifier's output common mode and reads the differential current from the holding sources at all 32 codes, with the search cell low and high. The table gives the figures of benches/trim_dac.sp (`signoff run signoff/trim_dac.toml -j 1`, 37 s).

| corner | monotonic | unit current (nA) | largest step (nA) | smallest step (nA) | search shift (steps) |
|---|---|---|---|---|---|
| tt | 1 | 178.4 | 356.8 | 356.8 | 0.474 |
| ss_hot | 1 | 158.0 | 316.0 | 316.0 | 0.466 |
| ss_cold | 1 | 199.7 | 399.4 | 399.4 | 0.484 |
| ff_cold | 1 | 208.1 | 416.3 | 416.3 | 0.482 |
| ff_hot | 1 | 162.1 | 324.1 | 324.1 | 0.466 |

## 4 Threshold after a full-scale comparison

The unit line bench bisects the comparator threshold 31 ns after a full-scale comparison, at codes 0 and 31 with the full-scale input on the side that holds every unit sink, and at code 15, where the two sides cancel. The shift is taken from the DC null of the preamplifier outputs. The table gives the figures of benches/unit_line.sp at ss_hot (`signoff sim ... unit_line --corner ss_hot --schematic`) for each step of the fix.

| design | code 0 (mV) | code 15 (mV) | code 31 (mV) | run time |
|---|---|---|---|---|
| gates at vdd, no output clamp | -3.84 | -0.18 | beyond +3.98 | 7.6 min |
| gates on a 1.0 V rail, no output clamp | -2.98 | not run | +3.26 | 6.3 min |
| gates on a 1.0 V rail, output clamp | -0.555 | -0.383 | +0.570 | 8.5 min |
| gates at vref, output clamp | -0.336 | -0.289 | +0.336 | 10.2 min |

The preamplifier in every row is the present one with 2/2 pfet units. The code 15 column is the preamplifier's own recovery. What is left of the unit line at codes 0 and 31 is the difference, about 0.05 mV.

## 5 Replica diagnostics

The replica bench reads the replica pair and the unit sinks at code 15 by device name, so it runs on the schematic only. The table gives the figures of benches/replica.sp (`signoff sim ... replica --corner C --schematic`, about 10 s each).

| corner | drain-source p (V) | drain-source n (V) | difference (mV) | tail (V) | compression | unit current (nA) | unit current over gm dV / K | unit sink drain (V) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.491 | 0.530 | -39.2 | 0.265 | 0.984 | 178.4 | 0.979 | 0.494 |
| ss_hot | 0.396 | 0.436 | -39.7 | 0.271 | 0.986 | 158.0 | 0.980 | 0.463 |
| ss_cold | 0.225 | 0.261 | -36.2 | 0.223 | 0.976 | 199.7 | 0.961 | 0.360 |
| ff_cold | 0.577 | 0.614 | -37.0 | 0.252 | 0.977 | 208.1 | 0.972 | 0.502 |

The compression is the replica's current difference over gm dV, with gm interpolated at the mean current.

## 6 Trim sweep

The trim sweep was run as it stands on the present comparator, 16 samples at each corner with one process. The table gives the figures of the DC deck of that time, benches/trim_sweep.sp, which pon_trim/trim_sweep.py has since replaced (section 13), run as `signoff sim signoff/pon_trim.toml trim_sweep --corner C -j 1`.

| corner | monotonic | largest step (mV) | reach (mV) | offset sigma at midscale (mV) | run time |
|---|---|---|---|---|---|
| ss_hot | 1 | 1.402 to 1.488 | 21.24 to 22.32 | 2.68 | 5.6 min |
| ss_cold | 1 | 1.379 to 1.471 | 20.90 to 21.93 | 2.65 | 6.0 min |
| ff_cold | 1 | 1.408 to 1.499 | 21.25 to 22.29 | 2.65 | 11.6 min |

The limits are 1.6 mV for the step and 18 mV for the reach. At ss_cold the unit current over gm dV / K ranges from 0.938 to 0.985 over the samples.

## 7 Trim and noise

The trim bench searches the code at 1.8 V and 27 C and measures the residual there and at the corner in the same run. The table gives the figures of pon_trim/trim_bench.py at ff_cold, where the latch share drifted most with the former preamplifier (`signoff sim signoff/pon_trim.toml trim --corner ff_cold -j 2 --samples 16`, 10.3 min), and at ss_hot (the same with `--corner ss_hot -j 1`, 21.1 min).

| figure | ff_cold, worst of 16 samples | ss_hot, worst of 16 samples | limit |
|---|---|---|---|
| residual at 1.8 V, 27 C (mV) | 0.718 | 0.688 | at most 1.1 |
| residual at the corner with that code (mV) | 0.776 | 0.688 | at most 2.3 |
| offset sigma before trim (mV) | 2.18 | 2.16 | at most 4 (stretch) |

The noise bench gives 0.159 mV rms at the input at ss_hot, of which the latch share is 0.011 mV rms at a gain of 24.3 (`signoff sim signoff/pon_trim.toml noise --corner ss_hot`, an estimate from .noise). Its latch integration time still assumes a 40 kOhm source, against 110 to 142 kOhm now.

## 8 Open items

The preamplifier now recovers from a saturating comparison with a time constant of 4.2 to 6.4 ns, against 1.7 to 2.7 ns at the former gain of 8, and leaves about 0.3 mV 31 ns later at ss_hot. The whole-converter bench has not been run on this comparator.

## 9 Another draw of samples at ff_cold

The first cut met residual_corners only on the fixed seeds: on another draw of 16 samples at ff_cold one sample drifted to 2.53 mV. The same check on the drawn comparator, `signoff sim signoff/pon_trim.toml trim --corner ff_cold --samples 16 --seed 7` (extracted preamp, latch and trim DAC, commit 4f12693), gave a worst residual of 0.719 mV at ff_cold with the code written at 1.8 V and 27 C, codes 13 to 17, and a latch share of -0.46 to +0.53 mV at the corner at a gain of 24.5 to 25.4.

## 10 Threshold after a large residue

The memory bench gives a first comparison a residue of +0.6 or -0.6 V, steps the input to the test value when the latch resets, and bisects the threshold of the second decision 31 ns later about a reference whose first comparison is at the test value itself. In the runs of this section each bisection started within 1 mV of its centre and widened to 60 mV either side when both ends of the narrow one decided alike (section 16 gives the present search). It runs the converter's timing, a 16 MHz clock through a kit clock buffer with the latch clock high for half a cycle. The input comes through 1 kOhm into 1.5 pF a side, so the step settles with a 1.5 ns time constant, slower than the converter's top plates after a bit change. The bisection resolves 16 uV. The table gives the figures of benches/memory.sp on the equalised comparator (`signoff sim signoff/pon_trim.toml memory --corner C --samples 0`, preamp, latch and trim DAC extracted, commit a755888; ff_hot is `--corner ff_cold --at vdd=1.62 --at temp=85`). The shifts before the fix are in the failure note "Extracted comparator remembers its last decision".

| corner | code 0, +0.6 / -0.6 V (mV) | code 15 (mV) | code 31 (mV) | shift_mv |
|---|---|---|---|---|
| tt | -0.242 / +0.164 | -0.180 / +0.195 | -0.164 / +0.242 | 0.242 |
| ss_hot | -0.102 / -0.008 | -0.039 / +0.023 | +0.008 / +0.117 | 0.117 |
| ss_cold | -0.305 / +0.211 | -0.242 / +0.242 | -0.195 / +0.336 | 0.336 |
| ff_cold | -0.617 / +0.523 | -0.570 / +0.570 | -0.523 / +0.617 | 0.617 |
| ff_hot | -0.117 / -0.008 | -0.055 / +0.039 | -0.008 / +0.117 | 0.117 |

The limit is 1.17 mV at tt, ss_hot, ss_cold and ff_cold. Each run takes about 80 transients and 3 to 4 minutes of CPU.

The trim still works on the equalised comparator. `signoff sim signoff/pon_trim.toml trim --corner tt --samples 2 -j 1` (extracted, commit 6370ee4, 1.0 min) gave residuals of 0.112 and 0.340 mV at code 15, with latch shares of -0.73 and +0.09 mV, and `signoff sim signoff/pon_trim.toml trim_sweep --corner ss_cold --samples 2 -j 1` gave monotonic transfers with largest steps of 1.418 and 1.447 mV and reaches of 21.32 and 21.62 mV. The noise bench at ss_hot gives 0.087 mV rms at the input (`signoff sim signoff/pon_trim.toml noise --corner ss_hot`, extracted, commit f5e172d, an estimate from .noise at the DC gain of 24.3).

## 11 Equaliser release on the extracted latch

The release bench (pon_trim/release_bench.py, `make release`) runs the trim bench's deck and latch clock with one evaluation before the one that counts, as the converter's first comparison has since the priming evaluation. It holds code 16 with the input shorted and runs at the corner's supply and temperature without mismatch. A gate counts as released once it is within 0.6 V of vdd, and the time is taken from the falling clock edge before the counting evaluation. The pull-ups' gate is the latch node eqf and the short's gate is eqb.

The table gives the figures of `make release` (`signoff sim signoff/pon_trim.toml release --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 2`, preamp, latch and trim DAC extracted, commit 42c8980, about 15 s a run). The last column is the time that the preamplifier has between the short's release and the next rising clock edge, 31.25 ns after the falling one.

| corner | pull-ups released (ns) | short released (ns) | left to amplify (ns) |
|---|---|---|---|
| tt | 3.56 | 10.13 | 21.1 |
| ss_hot | 4.89 | 14.70 | 16.6 |
| ss_cold | 5.75 | 13.63 | 17.6 |
| ff_cold | 2.64 | 6.98 | 24.3 |

The latch schematic alone, with 100 kOhm and 250 fF on its inputs, had given 1.1 to 1.7 ns for the pull-ups and 6.2 to 8.5 ns for the short at tt and ss_cold. The extracted latch inside the comparator releases two to three times later, so the short is still on for up to 14.7 ns of the 31.25 ns half cycle. The two runs differ in both the netlist and the load on the latch inputs, and the share of each has not been separated.


## 12 Trim through data[9] against the trim bench

The tester's search through data[9] was run on the transistor converter at tt with the input shorted and compared with the trim bench, which searches with the first comparison's timing. The table gives the codes written. The converter runs are `make trim_data9 DATA9_SAMPLES=2 DATA9_OFFSETS=0` (record doc/records/trim_data9.csv, commit bd715b8, 1,224 s) and, without mismatch, `TRIM_DATA9_OFFSETS=0 signoff sim signoff/pon_trim.toml trim_data9 --corner tt --samples 0 -j 1` (commit 7233fcb, about 20 minutes). The trim bench runs are `signoff sim signoff/pon_trim.toml trim --corner tt --samples 16 -j 2` (commit 04fd53e) and the same with `--samples 0` (commit 7233fcb). All have the preamp, latch and trim DAC extracted.

| run | trim bench code | trim bench residual (mV) | trim bench latch share (mV) | code through data[9] |
|---|---|---|---|---|
| no mismatch | 15 | -0.482 | -0.077 | 15 |
| sample 1 | 16 | +0.221 | -1.792 | 16 |
| sample 2 | 15 | -0.410 | -0.618 | 16 |

Sample 1 has the largest latch share of the 16 samples at tt. signoff sim runs no single sample, so samples 1 and 2 were run together. Without mismatch the two searches agree, so the converter around the comparator moves the search by less than a code.

A sample number does not name the same comparator in both benches. The kit's models draw each device's mismatch from one seeded stream in the order in which the instances are expanded, and the converter's netlist holds the logic, switches and arrays as well as the comparator. A two-instance deck run with ngspice alone on the trim bench's header of sample 1 showed this: the same 1/0.15 nfet at 0.6 V on its gate drew 0.856 uA alone and 0.263 uA with another instance before it. The converter's samples also carry the arrays' mismatch in the MSB test state. The one-code difference of sample 2 is therefore no measure of the trim bench's error, and the latch share of a trim bench sample says nothing about the converter's sample of the same number.

## 13 Trim step at the decision

The converter uses the trim step where the latch decides, and there the preamplifier has not settled: the design review's W2 found steps 3.1 to 3.3% larger at the decision than between DC nulls. The trim_sweep bench (pon_trim/trim_sweep.py, a command bench since commit 1d41a1d; benches/trim_sweep.sp is gone) therefore keeps the DC sweep of every code and adds the nulls at the decision at codes 0 and 31: the input at which the preamplifier's differential output is zero at the rising edge of the evaluation that counts, after one earlier evaluation at the same input (the first comparison's timing, history FIRST, 50% duty), from two transients 0.5 mV either side of the DC null. Every step is the DC step times the ratio of the two spans from code 0 to code 31, and the printed transfer (offset_codeK_mv) is the DC one mapped through both nulls at the decision. The reach is the smaller of the scaled reach and the one read directly from the nulls at the decision at codes 0 and 31 against the DC midscale. The DC sweep's own figures are printed as dc_*. All of it runs in one ngspice session at the corner's supply and temperature.

`make trim_sweep_check` (outside CI) runs the same bench with TRIM_SWEEP_CHECK=1, which also reads all 32 codes at the decision, each from two transients about its scaled null, and compares the steps so read with the scaled ones. The record is doc/records/trim_sweep_check.csv (tt and ss_cold, samples 1 to 6, extracted preamp, latch and trim DAC, run with no margin in the bench).

| figure | tt, 6 samples | ss_cold, 6 samples |
|---|---|---|
| span ratio, decision over DC | 1.0280 to 1.0343 | 1.0306 to 1.0372 |
| largest step, DC (mV) | 1.405 to 1.477 | 1.367 to 1.447 |
| largest step, scaled, no margin (mV) | 1.452 to 1.519 | 1.417 to 1.491 |
| largest step, every code read at the decision (mV) | 1.453 to 1.517 | 1.423 to 1.488 |
| most by which a scaled step fell short of the step read | 4.6 to 6.4 uV | 4.9 to 6.9 uV |
| largest step read less the largest scaled | -5.3 to +4.4 uV (+4.4 in sample 5) | -5.6 to +5.2 uV (+5.2 in sample 5) |
| reach, bench as in CI (mV) | 21.56 to 22.77 | 21.03 to 22.34 |
| reach, every code read at the decision, from its own midscale (mV) | 21.56 to 22.88 | 21.04 to 22.43 |
| most by which the bench's reach exceeded the one read | 0.2 uV (sample 5) | 0.1 uV (sample 5) |
| null at codes 0 and 31 read again from the scaled centre | within 1.1 uV | within 1.6 uV |
| monotonic, every code read at the decision | 1 in every sample | 1 in every sample |

The worst difference between a scaled step and the step read at the decision is 6.9 uV (ss_cold, sample 1), and the scaled step can understate the real one: in every sample some step read at the decision is 4.6 to 6.9 uV larger than its scaled value, and in sample 5 at both corners the largest scaled step is 4.4 and 5.2 uV short of the largest step read. The bench therefore adds 0.01 mV to max_step_mv (STEP_MARGIN_MV, printed as step_margin_mv), which covers the worst understatement seen with 3 uV to spare, and takes 0.001 mV from reach_mv (REACH_MARGIN_MV), which covers the 0.2 uV by which the reach can be overstated. The nulls read twice agree within 1.6 uV, so about 2 uV of each difference is the reading itself. The check covers the first comparison's timing at 50% duty only.

Each check run took 88 to 118 s of CPU (about 68 transients). The bench as CI runs it takes 12.8 to 15.9 s of CPU a run at ss_hot (16 samples, `signoff sim signoff/pon_trim.toml trim_sweep --corner ss_hot --samples 16 -j 1`, 240 s wall with up to 8 other processes on the machine): load 1.2 s, 37 to 42 operating points about 8 s, four transients about 4.5 s. Its figures at ss_hot: monotonic in every sample, largest step 1.454 to 1.530 mV (sample 13, 1.475 mV between DC nulls), reach 21.48 (sample 3) to 22.85 mV, span ratio 1.0296 to 1.0338.

## 14 Residual at 45% and 55% duty of the latch clock

The design review's W4 found that the threshold moves with the latch clock's high time, because the preamplifier has not settled by the decision, while the tester writes the code at one duty cycle. `make trim_duty` (outside CI) runs pon_trim/trim_duty.py, bench trim_duty in signoff/pon_trim.toml, read by no row: the code is searched as the trim bench searches it, at 1.8 V and 27 C on the first comparison's decisions at 50% duty, then at the corner's supply and temperature the threshold is bisected after one earlier evaluation (first comparison) and after two (later comparisons) at 50%, 45% and 55% high time, in the same session and so on the same mismatch sample. The high time moves the falling edge that resets the latch, and with it the equaliser's release and the time the preamplifier has to build the residue before the next rising edge. A residual is the larger magnitude of the two thresholds, as in the trim bench. The record is doc/records/trim_duty.csv (tt and ss_cold, samples 1 to 16, extracted preamp, latch and trim DAC, commit cf0f760, `-j 2`, 2,419 s wall, 120 to 171 s of CPU a run). In that run the later comparison's bracket was 0.04 mV either side of the first comparison's threshold, so each gap reads 0.01 mV when the two thresholds lie within 0.02 mV of each other; every gap read 0.01 mV but one (0.03 mV, ss_cold sample 3 at 45%).

| corner | worst residual, 50% (mV) | worst residual, 45% (mV) | worst residual, 55% (mV) | first comparison's threshold at 45% less at 50% (mV) | at 55% less at 50% (mV) |
|---|---|---|---|---|---|
| tt | 0.694 (sample 6) | 0.741 (sample 4) | 0.724 (sample 6) | -0.13 to +0.21 | -0.29 to +0.17 |
| ss_cold | 0.894 (sample 4) | 0.964 (sample 4) | 0.809 (sample 5) | -0.09 to +0.15 | -0.19 to +0.11 |

The thresholds are read to 20 uV, so each shift is within 0.02 mV. The shift has the sign of the latch's share: a 5-point change of high time moves the threshold by at most 0.29 mV (tt, sample 1, 55%), and the worst residual at either end of 45 to 55% is 0.741 mV at tt and 0.964 mV at ss_cold, within the 1.1 mV of residual_trimmed and the 2.3 mV of residual_corners (and the 1.1 mV stretch). Codes 13 to 17 were written, sample by sample the codes that the trim bench writes at tt and ss_hot (section 15).

## 15 First and later comparisons at the written code

The trim bench searches the code on the first comparison's decisions, as the tester does through data[9]: each decision is the evaluation that follows one earlier evaluation at the same input (history FIRST). At the written code it bisects the threshold after one earlier evaluation and after two (history LATER, every later comparison of a conversion), at the trim condition at tt, where residual_trimmed reads it, and at the corner's supply and temperature. residual_mv and residual_corner_mv are the larger magnitude of the two, the signed thresholds are printed as residual_first_mv, residual_later_mv, residual_corner_first_mv and residual_corner_later_mv, and comparison_gap_mv is |later - first| at the corner's condition, read by the project's own row comparison_gap (at most 0.25 mV, every corner, 16 samples). The later comparison's bracket starts as the first comparison's last one, 20 uV wide, and is doubled outward only while its ends agree, so it takes two more decisions when both thresholds lie in it and four when they are one resolution apart; the gap is therefore read in steps of 20 uV. In the runs of this section the first comparison's threshold at the trim condition was still read to 40 uV away from tt for the latch share alone. Section 16 gives the present search.

The table gives `signoff sim signoff/pon_trim.toml trim --corner C --samples 16 -j 3` at commit d5b349c (extracted preamp, latch and trim DAC).

| figure | tt, 16 samples | ss_hot, 16 samples | limit |
|---|---|---|---|
| code written | 13 to 17 | 13 to 17 | |
| residual_mv, worse of first and later | 0.691 mV (sample 6, both -0.691) | not read away from tt | at most 1.1 mV |
| residual_corner_mv | 0.691 mV (sample 6) | 0.743 mV (sample 6, both -0.743) | at most 2.3 mV (1.1 stretch) |
| comparison_gap_mv | 0 in 12 samples, 0.02 in samples 3, 11, 13 and 16 | 0 in 14 samples, 0.02 in samples 4 and 16 | at most 0.25 mV |
| residual where the later comparison is the worse | sample 3 (-0.561 against -0.541), 11, 13 | sample 16 (+0.035 against +0.015) | |
| offset sigma before trim | 1.74 mV | | at most 4 mV (stretch) |
| gain reached at the decision, corner | 7.97 to 9.32 | 6.52 to 7.49 | |
| latch share at the decision, corner | -1.79 to +1.01 mV | -2.23 to +1.24 mV | |
| decisions, of them after two earlier evaluations | 24 to 30, 2 to 4 | 21 to 25, 2 to 4 | |
| CPU a run, three at once | 62 to 102 s, mean 78 s | 58 to 77 s, mean 64 s | |

The same samples on commit 04fd53e's trim bench, three at once beside nothing else of this session's: tt samples 1 to 3 took 66 to 75 s of CPU (24 to 26 decisions) against 78 to 86 s now, and ss_hot samples 1 to 3 took 58 to 59 s against 62 to 64 s now. Each decision after two earlier evaluations costs about 5 s of CPU at tt, against 2 s for one after one, because its transient runs through the first comparison's fine time marks and 62.5 ns more. The wall time was 483 s for the 16 tt runs and 392 s for the 16 ss_hot runs.

## 16 Trim and memory benches with fewer and shorter simulations

The 64 trim runs start before the converter in CI, and the memory bench and its planted fault run on the same path, so their length sets when CI ends. Both benches now reach the same codes and thresholds with fewer decisions, each of them cheaper. The decision rule and read times of the failure note "Trim decision read from the held level", the clock timing (16 MHz at 50% duty, FIRST = 1, LATER = 2) and the 50 ps marks and 0.5 ns settling step of the trim bench, and the 250 ps step of the memory bench, are unchanged.

### 16.1 Trim decision

A trim decision is one transient, which differs from the earlier one in four ways:

- The deck uses the KLU solver, which took about a third less CPU for the same six decisions within 30 uV of the threshold (tt, sample 2, code 15). No noise analysis runs on the deck, because KLU breaks .noise.
- The 50 ps marks follow only the rising edge of the evaluation that counts. The earlier evaluations run without them, as the priming one already did, so a decision after two earlier evaluations takes about 580 time points where it took 1,150 (tt, sample 2, codes 15 and 16).
- The transient runs to the last read, 6.8 ns after the edge, and is halted at checks 0.6, 1.0 and 1.7 ns after it and at the read at 2.3 ns. Once the latch meets the decision rule at a check, the marks still to come are moved past the end of the transient. A latch still undecided at 2.3 ns is resumed to 6.8 ns rather than simulated again from the start. A decision that goes to 0 now takes about 275 time points and one that goes to 1 about 360, against 400 before. Decisions that go to 1 take longer because the set-reset pair, holding the other level, flips 1.2 to 1.6 ns after the edge.
- The marks are moved between the counting edges by the PWL delay of their source (failure note "Trim bench marks lost to a truncated alter").

On the deck of commit 951e8f7 the halted transient gave the same decision as transients run afresh to each read in each of 24 trials, at tt (sample 2, code 15) and at ss_cold (sample 2, code 15, at the corner), with one and two earlier evaluations and inputs 3 to 30 uV either side of the threshold. At ss_cold 8 of them needed the read at 6.8 ns. The KLU solver gave the same six decisions as the sparse one at tt.

### 16.2 Trim search

Each threshold of the first comparison is stepped out from an estimate. The decision at the estimate gives the side, steps that double from the first one go that way until the decision changes, and the last step's bracket is halved to 20 uV. The later comparison's threshold is proven on the first one's last bracket as before, so comparison_gap_mv is still read in steps of 20 uV. The trim step at the decision is 2.8 to 3.7% larger than between DC nulls (section 13), so a threshold at another code is estimated as a known one plus 1.034 times the DC null's move. The table gives the estimates.

| threshold | corner | estimate | first step |
|---|---|---|---|
| code 15, for the offset before trim | tt | DC null | 0.32 mV |
| code 16 while searching, for the offset before trim | tt | code 15's threshold moved with the DC null | 20 uV |
| written code at 1.8 V and 27 C | tt | code 15's threshold moved with the DC null, or code 15's own when 15 is written | 20 uV |
| written code at the corner | ss_hot, ss_cold, ff_cold | the corner's DC null less the DC null at 1.8 V and 27 C | 0.32 mV |

At tt the search's first trial, code 16 while searching, follows from that code's proven bracket. Every other trial is taken from the operating point when code 16's threshold, moved with the DC null, clears zero by 0.1 mV plus 10% of the null's move, and is a timed decision otherwise. In the runs below 4 or 5 of the 5 trials were taken so at tt, and every code equals the fully timed search's. Away from tt there is no known threshold before the search, so every trial is a timed decision.

The offset before trim and the residual at 1.8 V and 27 C are read at tt alone, where their rows read them, so away from tt the threshold at 1.8 V and 27 C is no longer bisected. There the run no longer prints decision_gain_trim, decision_null_trim_mv or latch_share_trim_mv. gain_trim and null_trim_mv are still printed at every corner, as are the gain, nulls, decision gain and latch share at the corner.

### 16.3 Trim bench before and after

The tables give `signoff sim signoff/pon_trim.toml trim --corner C --samples 4 -j 2` before (commit 6ea53bd, in a clean clone; ff_cold and ss_hot with `-j 1`) and after (commit 951e8f7; ss_hot with `-j 1` at commit 647fb3c, whose bench is the same), extracted preamp, latch and trim DAC. Each cell gives before / after. The machine was shared with three other workers at a load average of 6 to 7.5 on 8 cores, so the CPU times are under nearly full load. No run was made on an idle machine.

At tt, first and later are the thresholds at 1.8 V and 27 C, where the corner's condition is the trim condition.

| sample | code | offset_mv | residual_mv | first (mV) | later (mV) | comparison_gap_mv | decisions | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| 1 | 16 / 16 | -0.874 / -0.876 | 0.221 / 0.225 | +0.221 / +0.225 | +0.221 / +0.225 | 0.00 / 0.00 | 28 / 16 | 86 / 28 |
| 2 | 15 / 15 | -0.042 / -0.043 | 0.410 / 0.424 | -0.410 / -0.424 | -0.410 / -0.424 | 0.00 / 0.00 | 26 / 14 | 89 / 23 |
| 3 | 16 / 16 | -1.589 / -1.588 | 0.561 / 0.537 | -0.541 / -0.537 | -0.561 / -0.537 | 0.02 / 0.00 | 28 / 15 | 90 / 27 |
| 4 | 15 / 15 | -0.259 / -0.264 | 0.636 / 0.633 | -0.636 / -0.633 | -0.636 / -0.633 | 0.00 / 0.00 | 26 / 14 | 82 / 25 |

At ss_cold, first and later are the thresholds at the corner.

| sample | code | first (mV) | later (mV) | comparison_gap_mv | decisions | CPU (s) |
|---|---|---|---|---|---|---|
| 1 | 16 / 16 | +0.663 / +0.650 | +0.663 / +0.650 | 0.00 / 0.00 | 23 / 15 | 81 / 32 |
| 2 | 15 / 15 | -0.246 / -0.237 | -0.226 / -0.237 | 0.02 / 0.00 | 25 / 13 | 96 / 29 |
| 3 | 16 / 16 | -0.254 / -0.263 | -0.254 / -0.263 | 0.00 / 0.00 | 25 / 13 | 90 / 27 |
| 4 | 15 / 15 | -0.900 / -0.901 | -0.880 / -0.881 | 0.02 / 0.02 | 25 / 16 | 110 / 31 |

At ff_cold, first and later are the thresholds at the corner.

| sample | code | first (mV) | later (mV) | comparison_gap_mv | decisions | CPU (s) |
|---|---|---|---|---|---|---|
| 1 | 16 / 16 | +0.692 / +0.686 | +0.692 / +0.686 | 0.00 / 0.00 | 23 / 15 | 80 / 32 |
| 2 | 15 / 15 | -0.277 / -0.263 | -0.257 / -0.263 | 0.02 / 0.00 | 23 / 13 | 96 / 25 |
| 3 | 16 / 16 | -0.566 / -0.550 | -0.566 / -0.570 | 0.00 / 0.02 | 23 / 15 | 81 / 26 |
| 4 | 15 / 15 | -0.747 / -0.751 | -0.747 / -0.751 | 0.00 / 0.00 | 23 / 15 | 72 / 27 |

At ss_hot, first and later are the thresholds at the corner.

| sample | code | first (mV) | later (mV) | comparison_gap_mv | decisions | CPU (s) |
|---|---|---|---|---|---|---|
| 1 | 16 / 16 | -0.235 / -0.230 | -0.235 / -0.250 | 0.00 / 0.02 | 23 / 13 | 65 / 24 |
| 2 | 15 / 15 | -0.563 / -0.554 | -0.563 / -0.554 | 0.00 / 0.00 | 23 / 15 | 62 / 25 |
| 3 | 16 / 16 | -0.590 / -0.582 | -0.590 / -0.602 | 0.00 / 0.02 | 23 / 15 | 67 / 27 |
| 4 | 15 / 15 | -0.492 / -0.484 | -0.472 / -0.484 | 0.02 / 0.00 | 25 / 15 | 83 / 25 |

Every code is unchanged. The gains and DC nulls are equal, the decision gains are within 0.008 and the latch shares move with their thresholds. Every threshold moved by less than the 20 uV step, except the later one of tt sample 3, which moved from -0.561 to -0.537 mV. Its earlier bracket, -0.571 to -0.551 mV, rested on a decision at -0.5513 mV that went to 1. With the earlier evaluations marked as before, decisions at -0.5525, -0.5513 and -0.5500 mV go to 1 while those at -0.5540 and -0.5490 mV go to 0, so there the later decision is not monotonic in the input over about 4 uV. With the marks after the counting edge alone, every decision from -0.5713 to -0.5466 mV goes to 0, with KLU or the sparse solver alike. The same sample's later threshold is therefore -0.547 to -0.527 mV now, in the first one's bracket, and its residual_mv is the first one's. comparison_gap_mv moved by one 20 uV step in tt sample 3, ss_cold sample 2, ff_cold samples 2 and 3 and ss_hot samples 1, 3 and 4, where the brackets' grid moved.

A run took 23 to 28 s of CPU at tt, 27 to 33 s at ss_cold, 25 to 33 s at ff_cold and 24 to 27 s at ss_hot, against 82 to 90 s, 81 to 110 s, 72 to 96 s and 62 to 83 s before. The four samples of a corner took 60 s (tt), 72 s (ss_cold) and 69 s (ff_cold) of wall time two at a time, against 184 s and 222 s at tt and ss_cold before, and 111 s at ss_hot one at a time, against 287 s.

### 16.4 Memory bench

Each threshold of the memory bench is stepped out from an estimate in the same way and halved to 15.6 uV, the deck uses the KLU solver, and it prints its count of decisions. The steps start at 62.5 uV, or at a 32nd of an estimated shift where that is larger. Code 0's reference is estimated as its DC null times 1.034 and code 15's from code 0's with the same ratio, and code 31's lies on the line through the two. The shift after +0.6 V at code 0 has no estimate and starts with 0.25 mV steps. The one after -0.6 V is estimated as minus it, code 15 takes code 0's shifts, and code 31 extends the line through both. A step beyond 64 mV of its estimate voids the figure, as the end of the 60 mV bracket did before. The step stays at 250 ps: with a 0.5 ns largest step, with or without 50 ps marks about the second decision, four decisions at 22.740 to 22.764 mV (ss_cold, code 31, after -0.6 V) all went to 1, where the 250 ps step put the threshold between 22.748 and 22.756 mV.

The table gives `signoff sim signoff/pon_trim.toml memory --corner C --samples 0` before (commit 6ea53bd) and after (commit 951e8f7 at tt and ss_cold, 418958f with the same deck at ss_hot and ff_cold), extracted preamp, latch and trim DAC, no mismatch, under the same load as above. CPU is the user time of the whole command.

| corner | run | code 0, +0.6 / -0.6 V (mV) | code 15 (mV) | code 31 (mV) | shift_mv | transients | CPU |
|---|---|---|---|---|---|---|---|
| ss_cold | before | -0.305 / +0.211 | -0.242 / +0.242 | -0.195 / +0.336 | 0.336 | 81 | 236 s |
| ss_cold | after | -0.305 / +0.203 | -0.234 / +0.242 | -0.214 / +0.307 | 0.307 | 46 | 117 s |
| tt | before | -0.242 / +0.164 | -0.180 / +0.195 | -0.164 / +0.242 | 0.242 | 81 | 189 s |
| tt | after | -0.242 / +0.156 | -0.203 / +0.180 | -0.169 / +0.244 | 0.244 | 40 | 79 s |
| ss_hot | before | -0.102 / -0.008 | -0.039 / +0.023 | +0.008 / +0.117 | 0.117 | 81 | 189 s |
| ss_hot | after | -0.117 / -0.016 | -0.047 / +0.039 | +0.005 / +0.121 | 0.121 | 44 | 91 s |
| ff_cold | before | -0.617 / +0.523 | -0.570 / +0.570 | -0.523 / +0.617 | 0.617 | 81 | 215 s |
| ff_cold | after | -0.602 / +0.531 | -0.563 / +0.570 | -0.529 / +0.620 | 0.620 | 42 | 91 s |

Each of the 36 thresholds lies within one 15.6 uV step of the earlier one (at most 14.7 uV apart), and each shift, the difference of two thresholds, within two. The largest change is ss_cold's shift at code 31 after -0.6 V, 0.336 to 0.307 mV: its reference moved from 22.433 to 22.447 mV and its shifted threshold from 22.769 to 22.754 mV.

### 16.5 Planted equaliser fault

tests/faults/latch_equaliser_gate.patch was applied to a clean clone of commit 88994cf, whose memory deck differs from that of commit 951e8f7 in one comment's wrapping, and the latch was rebuilt with `make build/layout/latch.gds`. `signoff sim signoff/pon_trim.toml memory --corner ss_hot --samples 0` then printed shift_mv = 33.16 mV (code 0 -33.16 / +31.41 mV, code 15 -32.02 / +31.84 mV, code 31 -31.52 / +33.05 mV), and the row comparator_memory missed its 1.17 mV. The run took 87 decisions, 176 s of CPU and 177 s of wall time under the same load. The other corners of the fault were not run.

## 17 Memory bench as three runs at once

The memory bench is now a command bench, pon_trim/memory_bench.py, that runs benches/memory.sp once for each of codes 0, 15 and 31 at the same time, one ngspice process of one thread each, so a corner takes about as long as its slowest code. Each run sets its trim lines from trim_code, finds its DC null, and then finds its reference threshold and its thresholds after a +0.6 V and a -0.6 V first residue, stepped out from an estimate and halved to 15.6 uV as in section 16.4. shift_mv is the largest shift of either sign at any of the three codes, and decisions is the sum of the three runs' counts. A run that fails, a threshold not bracketed within 64 mV of its estimate, or a figure missing from any of the three logs fails the bench with no figure.

No run takes an estimate from another code. The table gives the estimates that changed.

| threshold | section 16.4 | now |
|---|---|---|
| reference, code 15 | code 0's reference moved by 1.034 times the DC null's move | the code's own DC null times 1.034 |
| reference, code 31 | on the line through codes 0 and 15 | the code's own DC null times 1.034 |
| after +0.6 V, codes 15 and 31 | code 0's shift, or the line through codes 0 and 15 | the reference, with 0.25 mV steps |
| after -0.6 V, codes 15 and 31 | code 0's shift, or the line through codes 0 and 15 | minus the code's own shift after +0.6 V |

Every estimate is rounded to the 15.6 uV grid before the first decision, so every probe and bracket end lies on that grid and a threshold is found in the same bracket whatever its estimate (failure note "Memory shift moved with its threshold estimates"). A shift is therefore a whole number of 15.6 uV steps.

### 17.1 Figures before and after

The table gives `signoff sim signoff/pon_trim.toml memory --corner C --samples 0` before (commit f9662a6, the deck of section 16.4) and after (commit 3a9aa9d), extracted preamp, latch and trim DAC, no mismatch. Each cell gives before / after.

| corner | code | reference (mV) | shift after +0.6 V (mV) | shift after -0.6 V (mV) |
|---|---|---|---|---|
| tt | 0 | -22.3666 / -22.3672 | -0.2422 / -0.2344 | +0.1563 / +0.1563 |
| tt | 15 | -0.4611 / -0.4609 | -0.2031 / -0.2031 | +0.1797 / +0.1875 |
| tt | 31 | +22.8997 / +22.8984 | -0.1693 / -0.1563 | +0.2438 / +0.2500 |
| ss_cold | 0 | -21.8493 / -21.8516 | -0.3047 / -0.3125 | +0.2031 / +0.2031 |
| ss_cold | 15 | -0.4286 / -0.4297 | -0.2344 / -0.2344 | +0.2422 / +0.2500 |
| ss_cold | 31 | +22.4468 / +22.4453 | -0.2141 / -0.2188 | +0.3073 / +0.3125 |

shift_mv went from 0.2438 to 0.2500 mV at tt and from 0.3073 to 0.3125 mV at ss_cold, 6.3 and 5.2 uV apart. Each of the 18 thresholds (the references and the references plus their shifts) lies within one 15.6 uV step of the earlier one, at most 11.8 uV apart (tt, code 31, after +0.6 V). The runs took 50 and 52 decisions against 40 and 46, because codes 15 and 31 now find their shifts from a plain first step. ss_hot and ff_cold were not run on the clean design.

### 17.2 Planted equaliser fault

tests/faults/latch_equaliser_gate.patch was applied to a git worktree of commit 3a9aa9d and the latch rebuilt with `make build/layout/latch.gds`. The table gives `signoff sim signoff/pon_trim.toml memory --corner C --samples 0` there, extracted, against the run of section 16.5.

| corner | run | code 0, +0.6 / -0.6 V (mV) | code 15 (mV) | code 31 (mV) | shift_mv | decisions |
|---|---|---|---|---|---|---|
| ss_hot | section 16.5 | -33.16 / +31.41 | -32.02 / +31.84 | -31.52 / +33.05 | 33.16 | 87 |
| ss_hot | commit 3a9aa9d | -33.17 / +31.41 | -32.02 / +31.81 | -31.53 / +33.05 | 33.17 | 112 |
| ff_cold | commit 3a9aa9d | -24.11 / +23.33 | -23.28 / +23.27 | -22.89 / +24.45 | 24.45 | 106 |

The row comparator_memory missed its 1.17 mV at both corners, and tt and ss_cold were not run under the fault. Under the fault code 15's reference at ss_hot depends on where the search starts: it was -0.317 mV when the estimate was not rounded (commit 01c58b4) and -0.477 mV when it was, and both of its shifts moved by up to 0.16 mV with it.

### 17.3 Run times

Times are those of one corner alone with `signoff sim`, beside the other workers' runs at a load average of 4 to 7 on 8 cores, so they are under partial load. No run was made on an idle machine. The wall time of the whole command is from `/usr/bin/time`, each code's from the bench's own print, and the CPU time is the user and system time of the three ngspice runs as the bench prints it.

| run | corner | wall time | slowest code | CPU | decisions |
|---|---|---|---|---|---|
| before, commit f9662a6 | tt | 76 s | one run | not printed | 40 |
| before, commit f9662a6 | ss_cold | 116 s | one run | not printed | 46 |
| after, commit 3a9aa9d | tt | 52 s | 44 s | 127 s | 50 |
| after, commit 3a9aa9d | ss_cold | 64 s | 56 s | 146 s | 52 |
| fault, section 16.5 | ss_hot | 177 s | one run | 176 s | 87 |
| fault, commit 3a9aa9d | ss_hot | 107 s | 99 s | 269 s | 112 |
| fault, commit 3a9aa9d | ff_cold | 113 s | 105 s | 284 s | 106 |

The earlier runs' wall times are those of the ngspice run alone, from its deck's and its log's file times, and leave out the 8 to 10 s that signoff takes before it. Under the fault a code takes 35 to 39 decisions, most of them stepping out from 0.25 mV to a shift of about 32 mV and halving the last 32 mV bracket.
