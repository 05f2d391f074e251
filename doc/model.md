# Real-number model

The model of pon-trim is real-number SystemVerilog around the synthesisable SAR logic and trim decoder. Each capacitor array is a charge model whose top plate follows charge conservation from the sampling instant, and the comparator decides on the differential top-plate voltage against a threshold of OFFSET + STEP * code, half a step lower while trim_search is asserted, with a seeded Gaussian noise draw of SIGMA rms at every decision. A first-order memory term adds MEMORY times the previous evaluation's residue (inp - inn at that evaluation) to the threshold. The residue is cleared while the converter tracks, and the priming evaluation of cycle 4, whose decision the logic drops, sets it to the top plates' difference as the top switch opens, which is close to zero. The first comparison after tracking has a threshold of its own, FIRST_OFFSET above that of the nine later ones (section 7). Every parameter comes from block simulations of the same corner and mismatch sample, made by pon_trim/blocks.py through the header and netlist that signoff hands the model bench, so nothing is passed between benches or cached.

Every figure below is from the model with parameters from block runs in which the preamp, latch and trim DAC are extracted from their layouts and the arrays, top switch and booster are schematic. Run times are wall-clock times on a shared machine with two runs at a time.

## 1 Parameters

The table lists the block run behind each parameter.

| parameter | block run | content |
|---|---|---|
| CP9 to CP0, CPD, CN9 to CN0, CND | AC run at 1 MHz of two cdac instances, top plates driven at vref plus and minus 0.5 V, each bottom-plate group held by its own 0 V source | capacitance of each group from its source current, with the kit's per-unit MIM mismatch of the sample |
| CPT, CNT | the same run, top-plate current less the group currents | array top route (50 fF estimated), comparator input with the latch in reset and the trim at code 15, top switch off |
| (printed) preamp_input_p_ff, preamp_input_n_ff | the same run, current of the sense sources at the comparator inputs | the preamplifier's small-signal input capacitance on P and on N, part of CPT and CNT |
| OFFSET, STEP | trim search as the trim bench does it (pon_trim.trim.search on latch decisions at 1.8 V and 27 C), then the first comparison's thresholds at the corner at the searched code and its neighbour, and a later comparison's threshold at the code, bisected to 25 uV and the later one to 6.25 uV (section 8) | STEP is the first comparison's difference per code and OFFSET is the later threshold(code) - code * STEP, both differential at the comparator inputs with trim_search low |
| FIRST_OFFSET | the same session at the same code | the first comparison's threshold less the later comparison's |
| MEMORY | the same session at the same code, or its copy in the model bench (section 8.5): thresholds one 16 MHz clock period after a first comparison at +0.6 V and at -0.6 V, with the inputs through 10 Ohm so that the first input is stepped away by the falling clock edge | the threshold's move between the two over the move of the first input (1.2 V) |
| SIGMA | the noise bench's method (pon_trim/noise_bench.py) at the corner, its decision point in the comparator's session or its copy | comparator input-referred noise, an estimate from .noise |
| SEED | SIGNOFF_SEED of the run | 1 in a run without mismatch |

Every threshold behind these parameters is the decision of an evaluation that follows earlier ones at the converter's 16 MHz clock and 50% duty, one for the first comparison (the priming evaluation) and two for a later comparison, so it includes the latch's own offset divided by the gain that the preamplifier reaches at the decision. The block runs print MEMORY, the thresholds after each first input, the preamplifier's input capacitance, the first comparison's threshold, FIRST_OFFSET and the number of comparator decisions in every bench that makes them, the model bench and the converter bench.

The comparator input in CPT and CNT is its small-signal capacitance, which includes the preamplifier's Miller multiplication. The model bench prints it as preamp_input_p_ff and preamp_input_n_ff. With the earlier preamp layout they were 121.1 to 123.9 fF on the P input and 87.1 to 89.3 fF on the N input in the 16 samples of `make model_typical` (tt, extracted preamp), while the schematic gives 99.6 fF on both (tt_high, no mismatch, `--schematic`). The preamp layout now routes the pair's inputs symmetrically, and the converter bench's array run in the CI run of commit a755888 gave 110.98 and 110.46 fF at tt, 108.53 and 107.67 fF at ss_hot, 118.19 and 117.40 fF at ss_cold and 114.79 and 114.54 fF at ff_cold, within 0.80% of each other.

## 2 SNDR at the typical corner

The model bench converts a sine of 4013 cycles in 8192 conversions at 1 MS/s (489.87 kHz) at -0.5 dBFS, where full scale is plus or minus vref differential. The SNDR is taken from an FFT of the codes without a window, with DC excluded and the signal bin checked to be the largest. The spectrum of each run is written to spectrum.csv in its run folder. The ideal model gives 61.46 dB on the same record.

The records of this section were made at commit 12ae70d, on the first cut of the equaliser (low-threshold pfets released 2 to 3 ns after the reset) and the earlier preamp layout; they have not been repeated on the equaliser as built, whose model_sndr in the CI run of commit a755888 was 60.96 to 61.07 dB over the 16 samples. The table gives the 16 samples of the model_sndr row from `make model_typical` (`MODEL_RECORDS=sine,ramp signoff sim signoff/pon_trim.toml model --corner tt -j 2`), on the comparator with its equaliser and the model with its memory term, 156 to 185 s a run with the ramp on a busy machine, of which 101 to 128 s were the block runs. A run of the sine alone (`signoff sim signoff/pon_trim.toml model --corner tt --samples 2 -j 1`) gave the same SNDR in samples 1 and 2 and took about 115 s each. Section 8 gives the run time of the present block runs.

| sample | code | OFFSET (mV) | STEP (mV) | threshold at code (mV) | SIGMA (mV rms) | MEMORY | SNDR (dB) | SFDR (dB) |
|---|---|---|---|---|---|---|---|---|
| 1 | 14 | -21.119 | 1.4542 | -0.760 | 0.1492 | -2.1e-06 | 61.217 | 83.66 |
| 2 | 13 | -19.072 | 1.4418 | -0.329 | 0.1477 | -1.0e-05 | 61.257 | 84.52 |
| 3 | 15 | -20.418 | 1.3905 | +0.439 | 0.1489 | -6.2e-06 | 61.243 | 83.88 |
| 4 | 13 | -19.578 | 1.4744 | -0.410 | 0.1489 | -2.1e-06 | 61.222 | 84.47 |
| 5 | 16 | -21.579 | 1.3528 | +0.066 | 0.1482 | +1.9e-05 | 61.257 | 84.20 |
| 6 | 15 | -21.691 | 1.4152 | -0.464 | 0.1502 | -6.2e-06 | 61.221 | 84.33 |
| 7 | 16 | -22.773 | 1.4157 | -0.123 | 0.1470 | -1.0e-05 | 61.217 | 84.01 |
| 8 | 14 | -20.959 | 1.4729 | -0.338 | 0.1494 | -6.2e-06 | 61.233 | 84.56 |
| 9 | 16 | -23.230 | 1.4364 | -0.247 | 0.1485 | +2.1e-06 | 61.251 | 85.90 |
| 10 | 18 | -26.239 | 1.4729 | +0.273 | 0.1489 | -6.3e-06 | 61.252 | 86.29 |
| 11 | 15 | -21.285 | 1.4390 | +0.300 | 0.1461 | +2.1e-06 | 61.255 | 85.09 |
| 12 | 17 | -23.983 | 1.4377 | +0.458 | 0.1484 | -2.1e-06 | 61.262 | 84.25 |
| 13 | 14 | -20.633 | 1.4329 | -0.572 | 0.1491 | -1.0e-05 | 61.220 | 82.90 |
| 14 | 16 | -22.875 | 1.4463 | +0.266 | 0.1501 | -6.3e-06 | 61.238 | 84.54 |
| 15 | 15 | -21.378 | 1.3804 | -0.672 | 0.1468 | -2.1e-06 | 61.228 | 85.00 |
| 16 | 14 | -20.107 | 1.4391 | +0.041 | 0.1461 | -6.3e-06 | 61.212 | 83.78 |

The worst sample gives 61.21 dB against the specification's 57 dB. MEMORY stays within 2e-5 of zero, so the largest residue moves the next threshold by 11 uV at most. SIGMA, which refers both noise shares through the gain reached at the decision, is 0.15 mV rms, and noise and unit mismatch together cost about 0.25 dB against the ideal model. doc/records/model_spectrum.csv holds the spectrum of sample 16, the lowest.

Before the equaliser, the same block runs gave MEMORY of -0.0253 and -0.0260 in samples 1 and 2 and an SNDR of 55.41 and 55.08 dB. The term is linear in the residue and taken at plus and minus 0.6 V, where the preamplifier is clamped. On that comparator a first comparison at +20 mV moved the next threshold by -8.2 mV, a share of -0.42 (tt, sample 1, a trial outside the benches), so a term taken at 0.6 V understates the memory of small residues by an order of magnitude. No run here has measured the memory of small residues with the equaliser.

## 3 Linearity at the typical corner

The same runs convert a ramp from 4 LSB below to 4 LSB above full scale, 64 conversions a code (66048 conversions), at the searched trim code. DNL is each code's count over the mean count of codes 1 to 1022, less one, and INL is the end-point sum of the DNL. The count resolution is 1/64 LSB. The table summarises the 16 samples of `make model_typical`.

| figure | least | greatest |
|---|---|---|
| largest DNL magnitude (LSB) | 0.094 | 0.141 |
| largest INL magnitude (LSB) | 0.087 | 0.166 |
| missing codes | 0 | 0 |

doc/records/model_linearity.csv holds sample 4, the largest INL.

## 4 SNDR at the stretch corners

The runs of this section were made before the comparator had its equaliser and the model its memory term. Of them only ss_cold has been repeated since, with both (`signoff sim signoff/pon_trim.toml model --corner ss_cold -j 2`, 16 samples, about 20 minutes). In that run 6 of the 16 samples gave 61.27 to 61.32 dB, with STEP 1.315 to 1.437 mV, SIGMA 0.126 to 0.128 mV rms and MEMORY within 1.1e-5 of zero. The other 10 failed in the noise bench's method as described below. ss_hot and ff_cold have not been repeated.

The model bench was run at the other corners of the stretch rows, with the row's 16 samples (`make model_corners`, that is `signoff sim signoff/pon_trim.toml model --corner ss_hot,ss_cold,ff_cold -j 2`, 31 to 62 s a run). The table gives the results.

| corner | runs | SNDR (dB) | codes | STEP (mV) | SIGMA (mV rms) | threshold at code (mV) |
|---|---|---|---|---|---|---|
| ss_hot | 16 of 16 | 61.343 to 61.381 | 13 to 18 | 1.363 to 1.454 | 0.092 to 0.093 | -0.69 to +0.66 |
| ss_cold | 4 of 16 | 61.384 to 61.394 | 15 to 17 | 1.329 to 1.397 | 0.077 | -0.00 to +0.59 |
| ff_cold | 16 of 16 | 61.356 to 61.403 | 13 to 18 | 1.348 to 1.462 | 0.082 to 0.083 | -0.82 to +0.64 |

At ss_cold, 12 of the 16 runs failed in the noise bench's method, before the model ran. Its integration time ends when the latch's sp and sn common mode falls one pfet threshold (0.90 V) below vdd, and in those samples the latch decided with its common mode still above that level (0.80 V at the lowest in sample 2), so the measurement found no crossing within 4 ns. The SNDR of those samples is therefore not measured. The noise row itself is judged at ss_hot without mismatch, where the method runs. The noise bench now takes the latch's bias at the input common mode of the decision, 0.38 V above the DC one at ss_cold (noise bench, ss_cold, no mismatch, commit 03af38f), and its method ran through in samples 1 and 2 at ss_cold in the runs of section 7. The other 14 samples have not been rerun.

## 5 SNDR at the crossings

The crossing corners of crossings/crossings.toml were run without mismatch (`make model_crossings`, the model bench added to that configuration, `--samples 0 -j 2`, about 6 minutes for the six), on the comparator with its equaliser and the model with its memory term. The table gives the results.

| crossing | process, supply, temperature, passives | SNDR (dB) | code | STEP (mV) | SIGMA (mV rms) | threshold at code (mV) | MEMORY | preamp input P / N (fF) |
|---|---|---|---|---|---|---|---|---|
| ff_hot | ff, 1.62 V, 85 C, low | 61.214 | 15 | 1.412 | 0.165 | -0.402 | -6.2e-06 | 110.7 / 82.4 |
| tt_high | tt, 1.80 V, 27 C, high | 61.265 | 15 | 1.412 | 0.151 | -0.398 | -2.1e-06 | 130.1 / 92.3 |
| tt_low | tt, 1.80 V, 27 C, low | 61.275 | 15 | 1.415 | 0.145 | -0.403 | -6.2e-06 | 113.9 / 83.6 |
| ss_hot_low | ss, 1.62 V, 85 C, low | 61.204 | 15 | 1.401 | 0.170 | -0.411 | -2.1e-06 | 105.2 / 78.1 |
| ss_cold_low | ss, 1.62 V, -40 C, low | 61.319 | 15 | 1.377 | 0.124 | -0.381 | -2.1e-06 | 120.1 / 86.8 |
| ff_cold_high | ff, 1.98 V, -40 C, high | 61.313 | 15 | 1.396 | 0.129 | -0.368 | -2.1e-06 | 146.5 / 102.5 |

## 6 Planted array fault

tests/faults/cdac_bit5.patch leaves one unit out of group b5 of spice/cdac.spice, so bit 5 of both arrays has 31 units. The AC run then reads CP5 and CN5 at 286.4 to 286.8 fF in place of 295.6 to 296.1 fF, and the model's SNDR falls below the limit in every sample. The table gives the runs on a patched copy of the project.

| run | samples | SNDR (dB) | SFDR (dB) | row |
|---|---|---|---|---|
| `signoff sim signoff/pon_trim.toml model --corner tt --samples 2 -j 2`, patched copy | 2 | 55.363 to 55.551 | 66.14 to 66.41 | missed |
| `signoff sim signoff/pon_trim.toml model --corner tt -j 2`, patched copy, 279 s | 16 | 55.246 to 55.551 | 65.91 to 66.60 | missed in 16 of 16 |

The ideal model with 31 units in bit 5 gives 55.30 dB (tests/test_model.py).

## 7 First comparison after tracking

The latch evaluates once more in cycle 4, as the top switch opens, and the logic drops that decision, so the equaliser releases before the first comparison as it does before every later one. The first comparison still follows a single evaluation after the reset held through tracking, where a later one follows at least two, and its threshold can differ from theirs. The model carries the difference as FIRST_OFFSET, which is added to the threshold of the first comparison alone. The comparator model counts its evaluations from the rising edge of sample, so the priming evaluation is the first after tracking and the first comparison the second. The priming evaluation's residue enters the first comparison's memory term.

FIRST_OFFSET is taken in the same session as OFFSET and STEP. The first comparison's thresholds at the searched code and its neighbour are bisected as before, which gives STEP. A later comparison's threshold at the code is then bisected near the first comparison's, widened if needed, because each of its decisions simulates one clock period more. The runs of this section bisected every threshold to 5 uV; section 8 gives the resolution and brackets used now. OFFSET is that later threshold less code * STEP, and FIRST_OFFSET is the first comparison's threshold less the later one. MEMORY is still taken on the first comparison.

The table gives the runs of `signoff sim signoff/pon_trim.toml model --corner tt --samples 2 -j 2` and `signoff sim signoff/pon_trim.toml model --corner ss_hot,ss_cold,ff_cold --samples 2 -j 2` at commit 0190664 (extracted preamp, latch and trim DAC, sine record only). The SNDR before the change is from the same tt run at commit 03af38f, where the model had one threshold for all ten comparisons.

| corner | sample | code | first comparison (mV) | later comparison (mV) | FIRST_OFFSET (mV) | SIGMA (mV rms) | SNDR (dB) | SNDR before (dB) |
|---|---|---|---|---|---|---|---|---|
| tt | 1 | 16 | +0.2242 | +0.2167 | +0.0075 | 0.221 | 61.038 | 61.031 |
| tt | 2 | 15 | -0.4166 | -0.4191 | +0.0025 | 0.253 | 60.884 | 60.885 |
| ss_hot | 1 | 16 | -0.2291 | -0.2416 | +0.0125 | 0.281 | 60.740 | |
| ss_hot | 2 | 15 | -0.5578 | -0.5603 | +0.0025 | 0.322 | 60.515 | |
| ss_cold | 1 | 16 | +0.6566 | +0.6541 | +0.0025 | 0.173 | 61.137 | |
| ss_cold | 2 | 15 | -0.2413 | -0.2338 | -0.0075 | 0.198 | 61.063 | |
| ff_cold | 1 | 16 | +0.6871 | +0.6846 | +0.0025 | 0.167 | 61.157 | |
| ff_cold | 2 | 15 | -0.2698 | -0.2623 | -0.0075 | 0.191 | 61.102 | |

FIRST_OFFSET lies within 2.5 bisection steps of zero in all eight runs, so with the priming evaluation the first comparison and the later ones share their threshold to about 12.5 uV. The extra bisection raised the CPU time of a tt run from 140 s to 175 s (two runs at a time on a shared machine), and the block runs took 171 s of it against 126 to 132 s before. The converter bench makes the same block runs in its child process, beside its converter runs. Its run at tt without mismatch at commit 315b4ab (`CONVERTER_JOBS=1 signoff sim signoff/pon_trim.toml converter --corner tt -j 2`, 33 minutes with one converter run at a time) gave FIRST_OFFSET of +0.0025 mV at code 15, a model_diff_lsb of 1 (at +0.8906 V, 892 in the model against 891) and a max_error_lsb of 1. The other corners of model_agreement have not been rerun.

## 8 Block run time

The block runs of one sample make 20 comparator decisions on one loaded comparator deck, 17 of them on the first comparison and 3 on a later one, with nine operating points beside them. In the model bench the session is forked once it is loaded, and the copy and the array's AC run and the noise method's four batch runs proceed beside the main session (section 8.5). The model then converts its sine in Icarus. The decisions take most of a run, so every threshold is bisected from a bracket that the search or a threshold already found gives. The table lists the decisions of a run at tt in which every threshold lies well inside its first bracket.

| step | bracket | resolution | decisions |
|---|---|---|---|
| trim search at 1.8 V and 27 C | five trial codes at shorted input | one code | 5 |
| first comparison at the code | 0.8 mV either side of zero after the search, or of the DC null where the code is given | 25 uV | 6 |
| first comparison at the neighbour | from the first threshold plus the DC null's move between the two codes to 0.1 mV beyond it | 25 uV | 2 |
| later comparison at the code | 25 uV either side of the first threshold | 6.25 uV | 3 |
| first comparison after +0.6 V and after -0.6 V | 25 uV either side of the first threshold, each | 25 uV | 4 |

A bracket is halved down to its resolution first, and an end is decided only where no halving moved it, so a bracket 25 uV either side of a threshold already found costs two decisions at 25 uV. An end that decides the wrong way starts a bracket twice as wide beyond it, doubled until its far end decides the other way (pon_trim/blocks.py, bisected). The search leaves the threshold at its code within half a step of zero, and the latch share keeps the threshold within about 0.5 mV of the DC null (doc/records/trim_*.csv), so the first bracket holds it. The decisions see the DC null's move between two codes 2.8% to 3.4% larger (make trim_sweep_check, span ratio), which sets the neighbour's bracket. The later threshold lay within 0.02 mV of the first one at every corner in the last CI run.

A threshold bisected to 25 uV is known to within 12.5 uV. At the comparator an LSB is about 2.31 mV after the top plates' attenuation, so 12.5 uV is 0.005 LSB and about a twentieth of SIGMA at tt. The later threshold sets nine comparisons of ten, and it is halved to 6.25 uV because the model's code at an input that lies exactly on a code transition moved with 3 uV of it (section 8.3). The resolution of each parameter follows from these.

| parameter | resolution | effect on the model's codes |
|---|---|---|
| threshold at the code, OFFSET + code * STEP | 3.1 uV | moves every transition of the nine later comparisons by at most 0.0014 LSB |
| STEP | 25 uV (1.7%) | none, because the model converts at the measured code |
| OFFSET | 3.1 uV plus code times 25 uV (0.4 mV at code 16) | none beyond the threshold at the code |
| FIRST_OFFSET | 15.6 uV | moves the first comparison's transition by at most 0.007 LSB |
| MEMORY | 2.1e-5 | moves a threshold by at most 25 uV after the largest residue (1.2 V) |

MEMORY is now the threshold's move from the first input at -0.6 V to the one at +0.6 V over the 1.2 V between them. The earlier method also bisected the threshold after a first comparison at the input itself and took the mean of each sign's share about it. That reference cancels in the mean to within its ratio to 0.6 V, below 0.1%, and in the runs before the change the two forms agreed within 0.5% in every sample (-2.083e-6 against -2.081e-6 in sample 1), so the reference threshold is no longer bisected.

The noise method's decision point runs on the comparator's loaded deck, which has the same seed, in place of a second session. SIGMA was the same to every printed digit in every run below, and the noise row's own bench still gives 0.292756 mV rms (`signoff sim signoff/pon_trim.toml noise --corner ss_hot --samples 0`, commit c539b42). In the model, the array's charge sum in model/cdac_model.sv is written out term by term in the same order, and the trim units are counted with $countones. A sine record of 8192 conversions took 6.5 to 6.9 s of Icarus before and takes 1.5 to 1.6 s, with the same 8192 codes (tt, sample 2, and tests/test_model_run.py).

### 8.1 Figures before and after

The table compares the block runs and SNDR of `signoff sim signoff/pon_trim.toml model --corner tt --samples 4 -j 2` at commit 6ea53bd (before, every threshold bisected to 5 uV) and at commit db874f5 (after), both extracted (preamp, latch and trim DAC; arrays, top switch and booster schematic). Each cell gives before / after.

| sample | code | first threshold (mV) | later threshold (mV) | STEP (mV) | OFFSET (mV) | FIRST_OFFSET (mV) | MEMORY | SIGMA (mV rms) | SNDR (dB) |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 16 / 16 | 0.2242 / 0.2375 | 0.2167 / 0.2156 | 1.4653 / 1.4501 | -23.228 / -22.986 | +0.0075 / +0.0219 | -2.1e-06 / 0 | 0.2213 / 0.2213 | 61.038 / 61.038 |
| 2 | 15 / 15 | -0.4166 / -0.4125 | -0.4191 / -0.4156 | 1.4972 / 1.4919 | -22.877 / -22.795 | +0.0025 / +0.0031 | -2.1e-06 / 0 | 0.2532 / 0.2532 | 60.884 / 60.891 |
| 3 | 16 / 16 | -0.5407 / -0.5375 | -0.5532 / -0.5531 | 1.3851 / 1.3799 | -22.715 / -22.631 | +0.0125 / +0.0156 | +2.1e-06 / 0 | 0.2528 / 0.2528 | 60.870 / 60.870 |
| 4 | 15 / 15 | -0.6300 / -0.6375 | -0.6275 / -0.6219 | 1.4655 / 1.4803 | -22.610 / -22.827 | -0.0025 / -0.0156 | +2.1e-06 / 0 | 0.2383 / 0.2383 | 60.925 / 60.904 |

The first thresholds moved by at most 13.4 uV, within the 12.5 uV of the new bisection plus the 2.5 uV of the old. The later thresholds moved by at most 5.66 uV (sample 4), 0.04 uV more than the two half-resolutions together, so decisions this close to a threshold do not repeat exactly between brackets. STEP, OFFSET, FIRST_OFFSET and MEMORY moved within their resolutions above. The capacitances and SIGMA come from unchanged runs and did not move. The SNDR moved by 0.021 dB at most (sample 4), against a spread of 0.17 dB between samples. The model's noise draws are seeded and unchanged, so a code changes only where a comparison's input and noise lie within the few microvolts by which its threshold moved.

### 8.2 Run time

The table gives the run times that the model bench prints (blocks_s, run_s and, from commit ccfba89, its CPU time cpu_s). In the runs with -j 1 no other run of this bench was under way. The machine's load average was 6 to 9 on its 8 cores during every run, most of it other work, so none of them ran on an idle machine, though each run had a core of its own (cpu_s equals run_s).

| commit | run | samples | blocks (s) | run (s) | CPU (s) |
|---|---|---|---|---|---|
| 6ea53bd | `--samples 4 -j 2` | 1 to 4 | 156.9 to 192.8 | 164.3 to 200.0 | not printed |
| db874f5 | `--samples 4 -j 2` | 1 to 4 | 67.9 to 73.5 | 69.5 to 75.2 | 69.7 to 75.3 |
| 6ea53bd | `--samples 2 -j 1` | 1, 2 | 148.2, 137.0 | 154.7, 143.1 | not printed |
| db874f5 | `--samples 2 -j 1` | 1, 2 | 73.8, 74.6 | 75.7, 76.5 | 75.8, 76.7 |

Timed call by call in one process (tt, samples 1 and 3, two at once), a run at commit 6ea53bd spent 110 to 127 s on 44 to 46 first-comparison decisions (2.5 to 2.8 s each), 30 to 32 s on 5 later ones (6.0 to 6.4 s each), 2 s on 12 operating points, 3 s on loading two sessions, 11 s on the noise method and 7 s in Icarus. The later decisions cost more because they simulate one clock period more with the corners that hold the step short at both evaluations. At commit 012838b the same samples spent 48 to 49 s on 18 first-comparison decisions and 10 to 11 s on 2 later ones, 7.5 to 9 s on the noise method and 1.6 s in Icarus. The decisions therefore hold about 60 s of a 75 s run, and the rest is about 14 s (noise method, array run, operating points, session load and Icarus). A run reaches 30 s only once a first-comparison decision costs about 0.7 s and a later one twice that.

The model's sine record of 8192 conversions is what model_sndr reads, and it now costs 1.6 s, so a shorter record would gain little. The ramp of 64 conversions a code is read by no row and runs only with MODEL_RECORDS=sine,ramp.

### 8.3 Model codes of the converter check

The converter bench makes the same block runs at trim code 15 without mismatch and converts its thirteen inputs on the model. pon_trim.converter.model_codes was called in one process at each corner, with the header and netlist that `signoff sim signoff/pon_trim.toml model --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 2` handed the model bench, at commit 6ea53bd and at commit db874f5. The converter's transistor runs were not repeated.

| corner | later threshold before / after (mV) | FIRST_OFFSET before / after (mV) | decisions before / after | block runs and model (s) | codes |
|---|---|---|---|---|---|
| tt | -0.4904 / -0.4860 | +0.0025 / +0.0031 | 42 / 15 | 154 / 54 | equal |
| ss_hot | -0.5096 / -0.5090 | -0.0025 / -0.0031 | 42 / 15 | 153 / 54 | equal |
| ss_cold | -0.4441 / -0.4447 | -0.0025 / +0.0031 | 42 / 15 | 204 / 70 | equal |
| ff_cold | -0.4456 / -0.4450 | -0.0025 / -0.0031 | 42 / 15 | 138 / 55 | equal |

With the later threshold at 25 uV (commit ccfba89) it was -0.4356 mV at ff_cold, and the model gave 892 in place of 891 at +0.8906 V, an input that lies exactly on a code transition. Sweeping the later threshold in the model with every other parameter held put that change at -0.4425 mV, 3 uV above the value before, which is why the later threshold is now halved to 6.25 uV.

### 8.4 Planted array fault

The planted fault tests/faults/cdac_bit5.patch, applied to a copy of the project at commit db874f5, gave 55.440 and 55.237 dB in samples 1 and 2 (`signoff sim signoff/pon_trim.toml model --corner tt --samples 2 -j 2`, 77.4 and 71.7 s a run), so model_sndr is missed in both, as it was at 55.18 to 55.44 dB before.

### 8.5 Runs beside each other

The model bench loads the comparator deck once and then forks the process, so a helper session holds the same circuit and mismatch draw without loading the deck again. The helper takes the noise method's decision point at once. The main session searches the code and bisects the first threshold at the code, then hands both to the helper, which takes the DC null and its shift to the neighbour, the memory run and the neighbour's threshold, while the main session bisects the later threshold. A later decision simulates one clock period more and took about twice as long as a first one (2.4 to 3.1 s against 1.1 to 1.5 s, tt, sample 1, extracted, commit 1ab2691, timed by the same kind of script), so the three or four later decisions balance the helper's six. One thread runs the batch decks one at a time: the array's AC run and the preamplifier's noise deck first, then, once the helper has the latch's input common mode at the decision, the trip point, integration time and latch noise decks. A sample therefore holds three processes at most. A failure in the helper or in any batch run fails the whole block run, and a helper that ends early is read as the end of its pipe.

The sine and ramp records run beside each other in Icarus when both are asked for (MODEL_RECORDS=sine,ramp). model_sndr reads the sine alone, so a CI run makes one Icarus run. The converter bench calls the same block runs without the helper and threads, one after another in its own process, so its count of ngspice processes at a corner is unchanged.

The decisions were not cut further. Each threshold is already bisected from the narrowest bracket that its sources give, so a trial taken from an operating point as in the trim bench would need a proven threshold at a searching code first. The latch share at code 16 was about -1.8 mV in sample 1 at tt, with trim_search low or high, far beyond the 0.8 mV half-width about the DC null, so that threshold alone would cost more decisions than the five timed search trials. Asserting trim_search also moved the threshold by 0.725 mV against 0.675 mV of DC null in sample 4 at tt (code 16, both thresholds bisected to 25 uV with pon_trim.blocks.bisected at commit f9662a6 by a one-off script, not kept, on the header and netlist of the model bench's run, extracted preamp, latch and trim DAC), a ratio of 1.07 and at least 1.04 within the resolution, more than the 3.4% that the trim bench's estimate allows between codes.

The table gives where the time of one sample went before the change, timed call by call by a one-off script, not kept, that wrapped the block runs' calls in one process (tt, sample 1, extracted, commit f9662a6, load average 4 to 5 on 8 cores); the batch decks' times are from their files' times in the run `signoff sim signoff/pon_trim.toml model --corner tt --samples 4 -j 2` of the same commit.

| step | runs | wall time (s) |
|---|---|---|
| loading the comparator deck | 1 | 1.3 |
| comparator decisions | 21 (5 search, 6 first, 2 neighbour, 4 later, 4 memory) | 35.3 |
| operating points | 9 | 0.9 |
| noise decision point | 2 transients, 4 operating points | 2.3 |
| array AC run | 1 batch deck | 2.2 |
| noise batch decks | preamplifier 1.9, trip point 0.4, integration 2.6, latch noise 0.5 | 5.4 |
| Icarus | compile, sine of 8192 conversions | 1.6 |

With the runs beside each other, a sample's wall time is the main session's load, 11 decisions, the longer of the later comparisons and the helper's work, and the sine in Icarus.

### 8.6 Figures and times before and after

The table compares `signoff sim signoff/pon_trim.toml model --corner tt --samples 4` at commit f9662a6 (before, `-j 2`) and at commit 028e4b6 (after, `-j 1`, because a sample now holds three processes), both extracted (preamp, latch and trim DAC; arrays, top switch and booster schematic). Every figure listed is the same in both runs.

| sample | code | first threshold (mV) | later threshold (mV) | STEP (mV) | OFFSET (mV) | FIRST_OFFSET (mV) | MEMORY | SIGMA (mV rms) | decisions | SNDR (dB) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 16 | 0.2375 | 0.21562 | 1.45009 | -22.98586 | +0.021875 | 0 | 0.22128 | 21 | 61.0384 |
| 2 | 15 | -0.4125 | -0.41562 | 1.49194 | -22.79467 | +0.003125 | 0 | 0.25322 | 20 | 60.8908 |
| 3 | 16 | -0.5375 | -0.54687 | 1.37989 | -22.62505 | +0.009375 | 0 | 0.25278 | 20 | 60.8648 |
| 4 | 15 | -0.6375 | -0.62813 | 1.48031 | -22.83277 | -0.009375 | 0 | 0.23834 | 20 | 60.9217 |

At ss_cold and ff_cold, `signoff sim signoff/pon_trim.toml model --corner C --samples 0` at the same two commits gave the same figures before and after, listed below. The same block runs in turn, as the converter bench calls them at code 15, gave the same parameters at ff_cold before and after as well (pon_trim.blocks.model_parameters with the header and netlist of that run, later threshold -0.4450 mV, FIRST_OFFSET -0.0031 mV, SIGMA 0.17261 mV rms).

| corner | code | first threshold (mV) | later threshold (mV) | STEP (mV) | OFFSET (mV) | FIRST_OFFSET (mV) | MEMORY | SIGMA (mV rms) | SNDR (dB) |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 15 | -0.4375 | -0.44063 | 1.41013 | -21.59250 | +0.003125 | 0 | 0.17988 | 61.1446 |
| ff_cold | 15 | -0.4375 | -0.44688 | 1.43021 | -21.90001 | +0.009375 | 0 | 0.17261 | 61.1614 |

The planted fault tests/faults/cdac_bit5.patch, applied to a copy of the project at commit b099ed0, gave 55.4395 and 55.2374 dB in samples 1 and 2 (`signoff sim signoff/pon_trim.toml model --corner tt --samples 2 -j 1`, 24.3 and 24.0 s a run at a load average of 2 to 3), so model_sndr is still missed, with the same figures as at commit f9662a6.

The table gives the times that the model bench prints (run_s and cpu_s, the latter with its children's time). The machine's load average on its 8 cores, other workers' runs included, is given for each run as read before and after it, and none of them ran on an idle machine. The runs of each pair were made one after the other.

| commit | run | samples | load average | run (s) | CPU (s) |
|---|---|---|---|---|---|
| f9662a6 | tt `--samples 2 -j 1` | 1, 2 | 2.0 to 2.2 | 42.3, 38.6 | 42.5, 38.9 |
| b099ed0 | tt `--samples 2 -j 1` | 1, 2 | 2.0 to 2.4 | 27.3, 25.3 | 45.0, 40.4 |
| f9662a6 | tt `--samples 2 -j 1` | 1, 2 | 5.4 to 6.2 | 55.0, 43.9 | 55.2, 44.2 |
| 028e4b6 | tt `--samples 2 -j 1` | 1, 2 | 4.8 to 5.4 | 30.5, 26.8 | 48.2, 42.8 |
| f9662a6 | tt `--samples 4 -j 2` | 1 to 4 | 3.2 to 4.1 | 40.5 to 45.2 | 40.7 to 45.4 |
| 028e4b6 | tt `--samples 4 -j 1` | 1 to 4 | about 4.5 | 25.2 to 31.7 | 40.1 to 53.3 |
| f9662a6 | ss_cold and ff_cold `--samples 0`, both at once | 0 | about 4.5 | 52.0, 45.2 | 51.7, 44.0 |
| 028e4b6 | ss_cold and ff_cold `--samples 0`, one at a time | 0 | about 4.5 | 33.0, 28.4 | 51.1, 44.1 |

A run now takes 24 to 33 s, against 39 to 55 s. The runs make the same decisions, operating points and batch decks as before. In the quieter pair they took 1.5 to 2.5 s more CPU than before (4 to 6%), and in the busier pair 1.4 to 7 s less, so the three processes of a run cost about as much CPU as one, within the spread of this shared machine, where a decision took 1.1 to 3.4 s of CPU depending on how many runs shared it. The model bench's time-out is unchanged, since no run of it has been measured under full load since the change.

### 8.7 First conversion after reset

The logic now strobes the first conversion after reset (doc/logic.md), so the model harness applies input k to conversion k instead of conversion k + 1. Every parameter is unchanged, and only the start of the record moves. `signoff sim signoff/pon_trim.toml model --corner tt --samples 2 -j 1` at commit 1015aee (extracted, merged with the logic change) gave 61.0337 and 60.8323 dB in samples 1 and 2, against 61.0384 and 60.8908 dB in section 8.6. The difference is the first conversion's own history, which now follows reset instead of a dropped conversion of the same input, and it is within the spread of the 16 samples.
