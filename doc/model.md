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
| OFFSET, STEP | trim search as the trim bench does it (pon_trim.trim.search on latch decisions at 1.8 V and 27 C), then the first comparison's thresholds at the corner at the searched code and its neighbour, and a later comparison's threshold at the code, bisected to 5 uV | STEP is the first comparison's difference per code and OFFSET is the later threshold(code) - code * STEP, both differential at the comparator inputs with trim_search low |
| FIRST_OFFSET | the same session at the same code | the first comparison's threshold less the later comparison's |
| MEMORY | the same session at the same code: thresholds one 16 MHz clock period after a first comparison at +0.6 V and at -0.6 V, and after a first comparison at the input itself, with the inputs through 10 Ohm so that the first input is stepped away by the falling clock edge | each threshold's move over the move of the first input, the mean of both signs |
| SIGMA | the noise bench's method (pon_trim/noise_bench.py) at the corner | comparator input-referred noise, an estimate from .noise |
| SEED | SIGNOFF_SEED of the run | 1 in a run without mismatch |

Every threshold behind these parameters is the decision of an evaluation that follows earlier ones at the converter's 16 MHz clock and 50% duty, one for the first comparison (the priming evaluation) and two for a later comparison, so it includes the latch's own offset divided by the gain that the preamplifier reaches at the decision. The block runs print MEMORY, the share of each sign, the preamplifier's input capacitance, the first comparison's threshold and FIRST_OFFSET in every bench that makes them, the model bench and the converter bench.

The comparator input in CPT and CNT is its small-signal capacitance, which includes the preamplifier's Miller multiplication. The model bench prints it as preamp_input_p_ff and preamp_input_n_ff. With the earlier preamp layout they were 121.1 to 123.9 fF on the P input and 87.1 to 89.3 fF on the N input in the 16 samples of `make model_typical` (tt, extracted preamp), while the schematic gives 99.6 fF on both (tt_high, no mismatch, `--schematic`). The preamp layout now routes the pair's inputs symmetrically, and the converter bench's array run in the CI run of commit a755888 gave 110.98 and 110.46 fF at tt, 108.53 and 107.67 fF at ss_hot, 118.19 and 117.40 fF at ss_cold and 114.79 and 114.54 fF at ff_cold, within 0.80% of each other.

## 2 SNDR at the typical corner

The model bench converts a sine of 4013 cycles in 8192 conversions at 1 MS/s (489.87 kHz) at -0.5 dBFS, where full scale is plus or minus vref differential. The SNDR is taken from an FFT of the codes without a window, with DC excluded and the signal bin checked to be the largest. The spectrum of each run is written to spectrum.csv in its run folder. The ideal model gives 61.46 dB on the same record.

The records of this section were made at commit 12ae70d, on the first cut of the equaliser (low-threshold pfets released 2 to 3 ns after the reset) and the earlier preamp layout; they have not been repeated on the equaliser as built, whose model_sndr in the CI run of commit a755888 was 60.96 to 61.07 dB over the 16 samples. The table gives the 16 samples of the model_sndr row from `make model_typical` (`MODEL_RECORDS=sine,ramp signoff sim signoff/pon_trim.toml model --corner tt -j 2`), on the comparator with its equaliser and the model with its memory term, 156 to 185 s a run with the ramp on a busy machine, of which 101 to 128 s were the block runs. A run of the sine alone (`signoff sim signoff/pon_trim.toml model --corner tt --samples 2 -j 1`) gave the same SNDR in samples 1 and 2 and took about 115 s each. The time-out is 10 minutes a run, three times the slowest run with the ramp.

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

FIRST_OFFSET is taken in the same session as OFFSET and STEP. The first comparison's thresholds at the searched code and its neighbour are bisected as before, which gives STEP. A later comparison's threshold at the code is then bisected to 5 uV from a bracket of plus and minus 20 uV about the first comparison's, widened if needed, because each of its decisions simulates one clock period more. OFFSET is that later threshold less code * STEP, and FIRST_OFFSET is the first comparison's threshold less the later one. MEMORY is still taken on the first comparison.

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
