# CI time of the pon-trim benches

A clean-clone CI run of the first cut took 84 to 110 minutes on 8 cores and about 418 CPU minutes. CI must finish within 30 minutes on 8 cores and within 120 minutes on 2, with the comparator and trim DAC extracted, and should take at most about 160 CPU minutes. Every row, corner, sample and check stays. The time comes out of the method of each bench.

## 1 Method

The trim bench bisects each threshold on latch decisions from a bracket placed at the preamplifier's DC null. The null and the preamplifier gain come from four operating points with the latch clock low, read on xcmp.pop and xcmp.pon. The bracket is 0.3 mV either side of the null, or 0.08 mV either side of the null plus the latch share once the share is known at the same supply and temperature, and it is doubled outward only while the decisions at its ends agree. Bisection stops at 20 uV. The offset before trim and the residual at the trim condition are measured at tt alone, where their rows read them, and at tt the corner residual is the same measurement. At the other corners the threshold at the trim condition is read to 40 uV, from a bracket 0.4 mV either side of zero, for the latch share alone. A decision is read 2.3 ns after the clock edge and counts only once sp and sn have split and the set-reset pair agrees with them (doc/failures/trim_decision_held_level.md). Every run prints the preamplifier gain, its null and the latch share at the trim condition and at the corner.

The trim sweep finds each code's offset by secant steps on operating points from the offset predicted by the previous two codes, in place of DC sweeps (doc/failures/trim_sweep_dense_dc.md). It reads no device by name.

The converter bench converts its seven DC inputs in three ngspice batch runs from reset, one thread each, all at once. The split is (+5 mV, -5 mV, 0), (+0.3 V, -1.19 V) and (+1.19 V, +0.6 V), and the last run measures power over its last two conversions as before. The logic gives no valid strobe for the first conversion after reset, so each run converts once more than it has inputs, as the single run did, and the three runs simulate 10.75 us where the single run simulated 8.25 us. Subcircuit expansion took 10 to 13 s a run here, so repeating it costs little. KLU replaces the sparse solver and more than pays for the two extra conversions.

## 2 Where the converter's time goes

The table gives the split of one run of the first-cut converter bench at tt (schematic, no mismatch, one run alone on a machine shared with other work), from `rusage all`.

| item | value |
|---|---|
| netlist parsing | 4.5 s |
| subcircuit and parameter expansion | 13.2 s |
| transient time points, accepted and rejected | 18,195 for 8.25 us |
| Newton iterations | 69,133 |
| device evaluation (matrix load) | 738 s |
| matrix factoring, sparse solver | 352 s |
| whole run | 1,312 s |

A 700 ns trial of the same deck took 95.9 s with the sparse solver and 45.8 s with KLU, on the same 1,353 time points and 4,773 iterations. A 2 ns largest step was tried on the three runs. It gave the same codes at tt and ff_cold (first run) and at ss_hot (all three) with 20% fewer time points, but it saved only 4 to 14% of the time at ss_hot, where each point took more iterations. The step stays at 1 ns, because a long step let the latch regenerate the wrong way in an earlier trial (doc/failures/latch_regeneration_steps.md).

The time of a run depends on its inputs and corner. The table gives the three runs at tt, at ss_cold and at ff with 1.62 V and 85 C (schematic, no mismatch), at tt one after another and at the other two two at once. Every run converted within 1 LSB.

| run | inputs | simulated | tt | ss_cold | ff, 1.62 V, 85 C |
|---|---|---|---|---|---|
| 1 | +5 mV, -5 mV, 0 | 4.25 us | 434 s, 9,285 time points | 462 s, 9,407 time points | 355 s |
| 2 | +0.3 V, -1.19 V | 3.25 us | 300 s, 7,055 time points | 367 s, 7,244 time points | 255 s |
| 3 | +1.19 V, +0.6 V, power | 3.25 us | 278 s, 7,020 time points | 305 s, 7,174 time points | 288 s |

The runs took 78 to 113 s a simulated microsecond. At ss_hot they took 371, 285 and 297 s through the bench, and the first run at ff_cold 536 s, each two at once, and every code was within 1 LSB. Every code matched the single run of the first cut at tt (513, 509, 511, 639, 4, 1019, 767, worst error 1 LSB), and power at tt was 0.293963 mW in both.

## 3 Runs and times

The table gives, for each bench that a row reads, the runs in CI, the time of one run alone and the CPU minutes of all its runs, before (commit c32785b) and after (commit 04b77f1). All runs are schematic, made with `signoff sim signoff/pon_trim.toml BENCH --corner C` or the analog configuration, on this machine while other work ran on it. CPU minutes are runs times the time of one run alone, so they leave out the slowdown under full load.

| bench | runs in CI | one run alone, before | one run alone, after | CPU minutes, before | CPU minutes, after |
|---|---|---|---|---|---|
| trim | 4 corners x 16 samples | 57 s and 110 s of CPU (tt), 48 s and 90 s of CPU (ss_hot), 61 decisions | 14 to 16 s (tt, 24 decisions); 14 to 18 s (ss_hot, ss_cold, ff_cold, samples 1 and 2, 19 to 21 decisions) | 105 | 17 |
| trim_sweep | 4 corners x 16 samples, and again under the planted trim fault | 12 s (ss_hot, samples 1 and 2) | 4 to 5 s (ss_cold, samples 1 and 2) | 26 | 10 |
| noise | ss_hot | 6 s | 4 s | 0.1 | 0.1 |
| converter | 4 corners, three runs a corner | 21.9 min (tt, 1,309 s of CPU) | 7.2 min (tt, longest of three runs, 17 min of CPU in all); 6.2 min (ss_hot, 16 min); 7.7 min (ss_cold, 19 min) | 87 | 72 |
| preamp (signoff/preamp.toml) | 5 corners | 1 s, stops at an unknown subcircuit | same | 0 | 0 |
| latch (signoff/latch.toml) | 5 corners | 21 s for all five | same | 0.4 | 0.4 |
| trim_dac (signoff/trim_dac.toml) | 5 corners | 1 s, its deck is missing | same | 0 | 0 |
| total | | | | 219 | 100 |

The trim bench of the first cut ran its ngspice library on two threads (doc/failures/trim_session_settings.md), so its CPU minutes count two cores a run.

The first cut's 219 CPU minutes alone took 418 in its CI run, a factor of 1.9. At the same factor the benches now take about 190 CPU minutes in CI, above the 160 aimed at, and 8 busy cores need about 24 minutes for them. The factor is likely lower now, because the first cut's trim runs each kept two cores busy. The converter holds 72 of the 100 minutes alone. Its longest run, about 15 minutes under load, is the longest single run in CI, so CI can stay within 30 minutes on 8 cores if the converter starts early. On 2 cores the 100 to 190 CPU minutes take 50 to 95 minutes.

## 4 Time-outs

A bench's `minutes` must be at least three times its slowest run with all cores busy, and runs slow down by a factor of two to three under full load. The table gives the time-outs against the slowest run alone.

| bench | slowest run alone | three times, under full load | minutes |
|---|---|---|---|
| trim | 18 s (ff_cold) | 2.7 min | 4 |
| trim_sweep | 5 s | 0.8 min | default |
| noise | 6 s | 0.9 min | default |
| converter | 8.9 min (ff_cold, its first run, two at once) | 80 min | 90 |

The converter's time-out has since been set from runs under load, in section 7.3.

## 5 Clean-clone CI

A clean clone of commit a0635e9 with ../shared beside it and an empty HOME ran `.ci/run` on 8 cores in 1,256 s (20.9 minutes) and exited 0, with every drawn block extracted. The table gives its time bench by bench, from the run's log and the run folders' file times. Times under load are wall-clock times of one run while the other runs of the same configuration shared the cores.

| step | runs | one run under load | total |
|---|---|---|---|
| packages, logic synthesis, layouts | 1 | | about 40 s |
| pytest | 144 tests | | 107 s |
| signoff/latch.toml | DRC, LVS, extraction, latch bench at 5 corners | | about 90 s |
| signoff/pon_trim.toml, spec | 64 trim, 64 trim_sweep, 1 noise, 4 converter | | 996 s |
| trim | 4 corners x 16 samples | 19 to 39 s | 26 min of runs |
| trim_sweep | 4 corners x 16 samples | 5 to 19 s | 9 min of runs |
| noise | ss_hot | about 15 s | |
| converter | 4 corners, two ngspice runs at once each | 10.0 min (ss_hot) to 12.0 min (ff_cold) | 44 min of runs |
| signoff/preamp.toml | DRC, LVS, extraction, gain at 5 corners, pair-finger fault | | about 15 s |
| signoff/trim_dac.toml | DRC, LVS, extraction, monotonic at 5 corners, swapped-unit fault | | about 80 s |

The converter is the longest single run, so the macro configuration takes about as long as its slowest converter run plus the trim runs that do not fit beside it. An earlier clean-clone run of commit fc11aed, with three converter runs at once for each corner, finished in 1,219 s but lost one converter run at ss_hot to the kernel's out-of-memory killer (doc/failures/converter_memory.md).

The converter's 90-minute time-out is 7.5 times its slowest run under load here (12.0 minutes at ff_cold). A 2-core machine was not tried. If the work scales with the core count, it takes about four times as long there, about 85 minutes, inside the 120 minutes a CI run may take.

## 6 Clean-clone CI with the model, logic and flow

A clean clone of commit e6e38f6 with ../shared beside it and an empty HOME ran `.ci/run` on 8 cores in 1,487 s (24.8 minutes) and exited 0. It adds the model bench (16 samples at tt), the model's block runs inside the converter bench at each corner, the logic bench, the flow and the two planted faults of the model and the logic. The table gives its time bench by bench, from the run's log, the checks' times in each report.json and the run folders' file times.

| step | runs | one run under load | total |
|---|---|---|---|
| packages, logic synthesis, layouts | 1 | | about 10 s before pytest, the layouts after it |
| pytest | 285 tests | | 138 s |
| signoff/latch.toml | DRC, LVS, extraction, latch bench at 5 corners | | about 77 s |
| signoff/pon_trim.toml, spec | 64 trim, 64 trim_sweep, 1 noise, 4 converter, 16 model, 1 logic, 1 flow | | 1,066 s |
| trim | 4 corners x 16 samples | 18 to 30 s | 23 min of runs |
| trim_sweep | 4 corners x 16 samples | 5 to 21 s | 9 min of runs |
| noise | ss_hot | 6 s | |
| converter | 4 corners, two ngspice runs and the model's block runs at once each | 11.5 to 13.7 min | 50 min of runs, about 100 CPU minutes |
| model | tt x 16 samples | 45 to 71 s | 15 min of runs |
| logic | one run | 1 s | |
| flow | one run, one thread | 137 s | |
| signoff/pon_trim.toml, faults | bit 5 of the arrays (model, 16 samples), decision into the next bit (logic) | | 139 s |
| signoff/preamp.toml | DRC, LVS, extraction, gain at 5 corners, pair-finger fault | | about 7 s |
| signoff/trim_dac.toml | DRC, LVS, extraction, monotonic at 5 corners, swapped-unit fault | | about 55 s |

The converter runs started 236 s into the spec check, after the first trim runs had taken the cores, and the spec check ended with them, so the converter's start sets the time of the whole run. signoff started the trim bench first although the converter is listed first in signoff/pon_trim.toml. The benches took about 160 CPU minutes under load: 100 for the converter, 23 for trim, 15 for the model, 9 for trim_sweep, about 8 for the faults and 2.3 for the flow, with pytest and the drawn blocks' configurations beside them.

The run before it, of commit a125779 with the converter listed after the trim benches, took 1,682 s on the same machine, with the same figures. Its converter runs took 13.7 to 16.1 minutes, so most of the difference is load on the machine, not the order of the list. A 2-core machine was not tried. At that count the same work takes about 80 to 95 minutes of runs plus the serial steps, inside the 120 minutes a CI run may take, with the converter's two runs a corner holding both cores.

## 7 Converter bench with the transition inputs

The converter bench converts thirteen DC inputs at each corner: the seven above and plus and minus (0.6 V - 4 LSB), (0.3 V - 4 LSB) and (0.9 V - 4 LSB), which put a residue of 4 LSB right after a large residue of the other sign. It runs them as four ngspice batch runs from reset, one thread each, two at once. The model's block runs take a place in the same pool after the first run, so a corner never holds more than two ngspice processes and the four corners stay within about 17 GB, as the note on the converter running out of memory requires. The table gives the runs in the order they start.

| run | inputs | conversions | simulated |
|---|---|---|---|
| 0 | +5 mV, -5 mV, 0, +0.590625 V | 5 | 5.25 us |
| block runs | arrays, comparator at trim code 15 and its neighbour, noise | | about 22 s |
| 1 | +0.3 V, -1.19 V, -0.590625 V | 4 | 4.25 us |
| 2 | +0.290625 V, -0.290625 V, +0.890625 V | 4 | 4.25 us |
| 3 | -0.890625 V, +1.19 V, +0.6 V, power over the last two | 4 | 4.25 us |

A corner simulates 18 us where it simulated 10.75 us. Longer runs pay the conversion after reset less often, but a run of five inputs would take more than 13 minutes under full load, and three runs of up to five inputs leave one pool place idle for a whole run. With four runs each pool place holds about 9.5 us.

### 7.1 Solver options

Each option was tried for time on one conversion of +0.590625 V (2.25 us simulated) at tt with the extracted comparator before its equaliser, three trials at once. The table gives the trials.

| options beside gear and KLU | time points | Newton iterations | analysis time | code |
|---|---|---|---|---|
| none | 4,902 | 18,546 | 244 s | 768 |
| bypass=1 | 4,912 | 18,735 | 197 s | 768 |
| trtol=14 | 4,171 | 15,817 | 212 s | 768 |
| bypass=1 trtol=14 | 4,173 | 15,901 | 157 s | 768 |
| bypass=1 trtol=14 abstol=1e-10 vntol=1e-5 | 4,185 | 15,809 | 148 s | 768 |
| bypass=1 trtol=14 chgtol=1e-13 | 3,244 | 12,276 | 124 s | 768 |

One code is not enough to judge an option, so the candidates were run on whole runs and compared with the defaults. Device bypass converted +5 mV, -5 mV and 0 all to 512 (the defaults gave 513, 510 and 512 there), because it skips a device whose voltages moved by less than reltol times their value, which hides the preamplifier's sub-millivolt steps. The table gives run 1 at tt under each remaining option, before and after the equaliser.

| comparator | options | +0.3 V | -1.19 V | -0.590625 V | time points | elapsed |
|---|---|---|---|---|---|---|
| before the equaliser | none | 639 | 3 | 255 | 9,344 | 447 s |
| before the equaliser | trtol=14 | 638 | 3 | 255 | 7,875 | 428 s |
| before the equaliser | chgtol=1e-13 | 638 | 64 | 255 | 6,427 | 347 s |
| before the equaliser | trtol=14 chgtol=1e-13 | 638 | 3 | 255 | 6,078 | 307 s |
| with the equaliser | none | 639 | 4 | 259 | 9,448 | 471 s |
| with the equaliser | trtol=14 | 639 | 4 | 259 | 7,998 | 386 s |

trtol = 14 was then run on all four runs at tt and on runs 0 and 1 at ss_cold, with the equaliser, three at once. It kept 12 of the 13 codes at tt and all 7 at ss_cold, and took 15 to 17% fewer time points, but it converted +0.6 V to 768 where the defaults gave 767 at tt.

chgtol = 1e-13 let a decision go the wrong way at -1.19 V. It lifts the charge bound of the truncation-error test above the whole charge of the latch nodes, so their regeneration is no longer followed. trtol = 14 moved a code that lies on a threshold, so no option left every code unchanged and the deck keeps the defaults. Before the equaliser the codes moved by 1 LSB with the stop time alone (run 0 gave 513, 510 and 512 for +5 mV, -5 mV and 0, where the three-input run of section 6 gave 513, 509 and 511), because decisions a bit after a saturating residue were then decided by the tail of the settling.

### 7.2 Runs and times

The table gives the four runs and the block runs at tt and ss_cold, extracted comparator with its equaliser, no mismatch, made with `signoff sim signoff/pon_trim.toml converter --corner C` at commit 70e73af, which holds the equaliser. They ran two at once beside one more run of the same size and the other work on the machine, whose load average stood at about 8 on 8 cores, so the times are under full load. CPU time was read from /proc every 5 s. No run was made alone, because the machine was never idle.

| run | tt, elapsed | tt, CPU | tt, time points | ss_cold, elapsed | ss_cold, CPU | ss_cold, time points |
|---|---|---|---|---|---|---|
| 0 | 572 s | 544 s | 11,665 | 797 s | 690 s | 11,958 |
| block runs | 22 s | | | 31 s | | |
| 1 | 471 s | 441 s | 9,448 | 625 s | 544 s | 9,647 |
| 2 | 454 s | 450 s | 9,456 | 672 s | 568 s | 9,634 |
| 3 | 438 s | 436 s | 9,427 | 681 s | 557 s | 9,620 |
| bench, start to end | 16.9 min | 31.5 min | | 24.6 min | 39.8 min | |

The runs took 103 to 111 s a simulated microsecond at tt and 147 to 160 s at ss_cold under this load. At ss_cold the machine held more runs than cores, so CPU time fell short of elapsed time. The same four runs before the equaliser (defaults, three at once) took 447 to 574 s, and with bypass, trtol = 14 and chgtol = 1e-13 they took 233 to 289 s but gave wrong codes.

The table gives the same bench at ff_cold, two runs at once, and at ss_hot, one run at a time (CONVERTER_JOBS=1), made together beside the other work on the machine.

| run | ff_cold, elapsed | ff_cold, CPU | ss_hot, elapsed | ss_hot, CPU |
|---|---|---|---|---|
| 0 | 677 s | 663 s | 543 s | 537 s |
| block runs | 25 s | | 33 s | |
| 1 | 553 s | 544 s | 417 s | 406 s |
| 2 | 549 s | 538 s | 421 s | 417 s |
| 3 | 538 s | 536 s | 403 s | 399 s |
| bench, start to end | 20.3 min | 38.4 min | 30.3 min | 29.9 min |

The longest run under load was run 0 at ss_cold, 13.3 minutes, about the 13 minutes aimed at. The four corners used 139.6 CPU minutes (31.5 at tt, 29.9 at ss_hot, 39.8 at ss_cold and 38.4 at ff_cold), against about 100 for the seven inputs in the CI run of section 6. That aim is not met, because the work rose from 10.75 to 18 us a corner and no solver option that was tried left every code unchanged.

A corner's bench took 16.9 minutes at tt and 24.6 minutes at ss_cold under load, against 11.5 to 13.7 minutes in section 6. Two runs at once cannot take less than about 9 us of simulation a corner, and a third run for each corner would need about 25 GB. The converter runs started 236 s into the spec check in section 6 and end it, so the spec check grows from 1,066 s to about 1,710 s and CI from 1,487 s to about 2,130 s (35 minutes) on 8 cores, over the 30 minutes allowed. CI was not run. The remaining time has to come from the simulation of each microsecond, which device evaluation dominates (75% of the analysis time in the trials, 5,380 MOSFETs of which 3,966 are kit-cell logic).

### 7.3 Time-outs

The converter's `minutes` is 75, three times its slowest bench under load (24.6 minutes at ss_cold), and each of its ngspice runs has 40 minutes, three times its slowest run under load (13.3 minutes, run 0 at ss_cold).

## 8 Clean-clone CI with the equaliser and the transition inputs

A clean clone of commit a755888 with ../shared beside it and an empty HOME ran `.ci/run` on 8 cores in 3,761 s (62.7 minutes) and exited 0, every configuration SIGNOFF PASS. That is more than twice the 30 minutes aimed at, and inside the 120 minutes a CI run may take. The drawn blocks' configurations now run beside the macro's. The table gives the time bench by bench, from the run's log and the run folders' file times.

| step | runs | wall time | when, from the start of the macro's configuration |
|---|---|---|---|
| packages, logic synthesis, layouts | 1 | about 10 s before pytest | |
| pytest | 331 tests | 140 s | before it |
| signoff/latch.toml, preamp.toml, trim_dac.toml | DRC, LVS, extraction, rows at 5 corners, faults | about 5 min together | beside it |
| trim | 4 corners x 16 samples, every decision timed as in the converter | 10.8 min | 0 to 10.8 min |
| trim_sweep | 4 corners x 16 samples | 1.4 min | 10.6 to 12.0 min |
| converter | 4 corners, 4 runs of 13 inputs a corner, two at once, the model's block runs in the pool | 31.4 min (runs of 666 to 1,170 s) | 11.8 to 43.2 min |
| model | tt x 16 samples | 16.8 min | 12.0 to 28.8 min |
| memory | 4 corners | 9.0 min | 27.7 to 36.7 min |
| noise, logic, flow | one run each | under 4 min each | |
| faults | equaliser gate (memory, 4 corners), bit 5 of the arrays (model, 16 samples), decision into the next bit (logic) | 1,022 s | 43.2 to 60.2 min |

The spec check took 2,589 s. The converter's four corners, 139 to 160 CPU minutes, set its length, and signoff started them only after the 64 trim runs had held the cores for about 12 minutes. The planted faults follow the spec check and add 17 minutes, most of it the memory bench at four corners under the equaliser fault and the model at 16 samples under the array fault.

The trim bench's timed decisions (a first evaluation, the reset and the evaluation 31.25 ns later) cost about three times the single evaluation of section 6: 64 runs in 10.8 minutes with eight at once, about 80 CPU minutes. Holding the first evaluation 10 ns instead of 31 ns shortens each transient by a third; it moved no decision at tt (`signoff sim`, no mismatch).

During the converter's runs the machine had less than 1 GB of its 24 GB free: eight converter runs of 2.1 GB, four converter processes that each kept about 1 GB of libngspice after the model's block runs, and three model runs of 0.5 GB. The block runs now go to a child process that ends when they do (pon_trim/converter.py), which returns that memory; a converter run at ss_hot was made that way with `signoff sim` after the CI run. No run was lost in this one.

A 2-core machine was not tried. The same work is about 330 CPU minutes under load, so on 2 cores it would take about 2.8 hours, more than the 120 minutes a CI run may take. The largest levers left are in the converter: its 18 us a corner include 5 us of conversions after reset, and 3,966 of its 5,380 MOSFETs are the kit cells of the logic and the trim decoder, which device evaluation dominates.

## 9 Clean-clone CI with the priming evaluation and the first and later comparisons

A clean clone of commit 21ccc6b with ../shared beside it and an empty HOME ran `.ci/run` on 8 cores in 4,717 s (78.6 minutes) and exited 0, every configuration SIGNOFF PASS, pytest 417 passed and 5 listed misses. That is 956 s more than the run of section 8, 8.6 minutes over the 70 minutes aimed at for this change and more than twice the 30 minutes aimed at overall, and inside the 120 minutes a CI run may take. The table gives the time bench by bench, from the run's log and the run folders' file times.

| step | runs | wall time | when, from the start of the macro's configuration |
|---|---|---|---|
| packages, logic synthesis, layouts, pytest | 417 tests | about 155 s | before it |
| signoff/latch.toml, preamp.toml, trim_dac.toml | DRC, LVS, extraction, rows at 5 corners, faults | about 5 min together | beside it |
| trim | 4 corners x 16 samples, first and later comparisons at the written code | 13.8 min (runs of 65 to 174 s, 72 to 95 s of CPU a run on average by corner) | 0 to 13.8 min |
| trim_sweep | 4 corners x 16 samples, DC nulls and four transients at the decision | 4.2 min (runs of 13 to 58 s) | 12.5 to 16.8 min |
| converter | 4 corners, 4 runs of 13 inputs a corner, two at once, the model's block runs in the pool | 35.9 min (runs of 741 to 1,281 s) | 16.0 to 51.9 min |
| model | tt x 16 samples | 24.0 min (runs of 283 to 404 s) | 16.4 to 40.4 min |
| memory | 4 corners | 8.8 min | 38.9 to 47.7 min |
| noise, logic, flow | one run each | 12 s, 1 s and 3.6 min | |
| faults | equaliser gate (memory, 4 corners, 629 s), bit 5 of the arrays (model, 16 samples, 1,444 s), decision into the next bit (logic, 2 s) | 1,444 s | 51.9 to 76.0 min |

The spec check took 3,114 s against 2,589 s in section 8, and the faults 1,444 s against 1,022 s. Three changes set the difference.

- The trim bench bisects a later comparison's threshold at the written code beside the first comparison's, and every earlier evaluation is held for the converter's 31.25 ns instead of 10 ns. Its 64 runs held the cores for 13.8 minutes against 10.8, so the converter started 4.2 minutes later.
- The model's block runs bisect a later comparison's threshold for FIRST_OFFSET, which raised a model run from about 140 s to 175 s of CPU (doc/model.md, section 7). The planted array fault reruns the model on 16 samples two at a time, eight waves of about 180 s, and set the end of the run.
- The converter ran 4.5 minutes longer than in section 8 beside the longer model runs, with the same work.

The converter still sets the spec check's length, and the model under the array fault sets the faults'. The levers named in section 8 remain, and two more follow from this run: the later comparison's threshold in the model's block runs, which FIRST_OFFSET needs only while the first and later thresholds differ by more than 0.05 mV (they differed by at most 0.02 mV at every corner in this run), and the order in which signoff starts the trim runs before the converter. A 2-core machine was not tried. Section 8 estimated 2.8 hours there for less work than this run, so a 2-core CI would not finish within 120 minutes.

After this run the trim bench's time-out was raised from 6 to 9 minutes and the model's from 10 to 20, about three times their slowest runs here (174 s and 404 s). No figure depends on them.
