# CI time of the pon-trim benches

CI runs `make test` in a clean clone with ../shared beside it and an empty HOME. It must finish within 30 minutes on 8 cores and within 120 minutes on 2, so its benches should take at most about 200 CPU minutes. Every row, corner, sample, input and planted fault is run, and the time comes out of the method of each bench. The history of the earlier methods and their CI runs is in git.

## 1 Order of the run

pytest runs beside the sign-off, and its log is printed before the sign-off's, so the verdicts stay the last lines. The drawn blocks' configurations (latch, preamp, trim_dac) run one after another beside the macro's configuration. signoff starts the macro's runs in the order of the rows that read them, so the 64 trim runs and the 64 trim_sweep runs take the cores first, and the converter's four corners start once the last of them has started. The model, memory, noise, logic and flow runs fill the cores beside the converter. The planted faults follow the spec check side by side, each fault's corners or samples two at a time.

## 2 Method of each bench

The table gives the method of each bench and the work of one run.

| bench | runs in CI | method |
|---|---|---|
| trim | 4 corners x 16 samples | One libngspice session with KLU. A decision is one transient halted at checks 0.6, 1.0 and 1.7 ns after the edge and at the 2.3 ns read, with time marks only after the edge of the evaluation that counts. Each threshold is stepped out from an estimate (the DC null, or a known threshold plus 1.034 times the null's move) and halved to 20 uV, and the later comparison's threshold is proven on the first one's last bracket. At tt, search trials are taken from the operating point where the estimate clears zero by 0.1 mV plus 10% of the null's move, and the threshold at the trim condition is bisected for offset_mv and residual_mv. 13 to 16 decisions a run (doc/comparator_runs.md, section 16). |
| trim_sweep | 4 corners x 16 samples | Every code's DC null by secant steps on operating points, and the nulls at the decision at codes 0 and 31 from four transients, in the trim bench's session. |
| noise | ss_hot | The decision point in a trim bench session, then four batch decks with .noise. |
| converter | 4 corners | Every conversion after reset is strobed and read. The thirteen inputs run as three ngspice batch runs from reset, two at once: seven inputs in one place, and the model's block runs followed by two runs of three in the other. A corner simulates 13.75 us. |
| model | tt x 16 samples | The comparator session is loaded once and forked, so a helper session takes the noise decision point, the neighbour's threshold and the memory runs while the main session searches the code and bisects the first and later thresholds. One thread runs the array's AC run and the noise decks. One Icarus run of 8,192 conversions. At most three processes a sample (doc/model.md, section 8). |
| memory | 4 corners | Codes 0, 15 and 31 as three ngspice runs at once, each stepping every threshold out from its own DC null and halving it to 15.6 uV (doc/comparator_runs.md, section 17). |
| logic, flow | one run each | Icarus on the RTL and the model, and the stock OpenROAD flow on one thread. |

Every command bench prints `run took X s of CPU`, its own time and that of its children which have ended. tools/run_times.py reads those lines and the run folders' file times into the table of section 3. The decks of the drawn blocks' configurations print no CPU time.

## 3 Clean-clone CI

The figures of this section are filled from the clean-clone CI run of the commit named in it.

A clean clone of commit 89cf8b8 with ../shared beside it and an empty HOME ran `.ci/run` on 8 cores in 1,851 s (30.9 minutes) and exited 0. Every configuration gave SIGNOFF PASS, pytest gave 573 passed and 5 listed misses, and all five planted faults were caught. That is 51 s over the 30 minutes aimed at, and 2,866 s less than the run of commit 21ccc6b (4,717 s). The table gives the macro's runs bench by bench, from `python3 tools/run_times.py build/signoff/pon_trim` and the same on each fault's run folder. Times are minutes from the start of the macro's configuration, 6 s into the run, and every run shared the cores with the others.

| step | runs | from, min | to, min | one run, s | run minutes | CPU minutes |
|---|---|---|---|---|---|---|
| trim | 64 | 0.0 | 6.2 | 23 to 68 | 47.2 | 31.8 |
| trim_sweep | 64 | 5.8 | 7.8 | 8 to 29 | 12.9 | 11.0 |
| noise | 1 | 7.4 | 7.5 | 9 | 0.1 | 0.1 |
| converter | 4 corners | 7.4 | 26.5 | 967 to 1,140 | 69.9 | 113.1 |
| model | 16 | 7.5 | 11.6 | 48 to 61 | 14.4 | 12.7 |
| memory | 4 corners | 11.1 | 14.0 | 83 to 113 | 6.2 | 8.8 |
| logic | 1 | 11.1 | 11.1 | 1 | 0.0 | 0.0 |
| flow | 1 | 11.1 | 14.4 | 200 | 3.3 | 1.9 |
| fault, bit 5 of the arrays (model) | 16 | 26.6 | 30.6 | 26 to 35 | 7.8 | 11.3 |
| fault, equaliser gate (memory) | 4 corners | 26.6 | 29.4 | 71 to 98 | 5.6 | 13.9 |
| fault, decision into the next bit (logic) | 1 | 26.6 | 26.6 | 1 | 0.0 | 0.0 |

The spec check took 1,596 s and the faults 247 s. pytest (212 s) and the drawn blocks' configurations (latch, preamp and trim_dac, about 5 minutes together, of which the latch's five bench runs took 167 to 183 s each) ended within the first 5 minutes, beside the trim runs. The macro's benches took 205 CPU minutes, the converter 113 of them. The decks of the drawn blocks print no CPU time, and their runs took about 19 run minutes.

The converter sets the length of the run. Its corners start once the last trim_sweep run has started, 7.4 minutes in, and each ends with its run of seven inputs (974 to 1,140 s), which finished 27 to 46 s after the block runs and the two runs of three in the other place. Until minute 14 the model, memory and flow runs shared the cores with the eight converter runs, and memory use reached 21 of the machine's 24 GB. Three runs at once a corner would need about 25 GB for the converter alone, so the two places stay. The faults then take 4 minutes, set by the model's 16 samples two at a time.

The run of commit 21ccc6b took 4,717 s, with the spec check at 3,114 s and the faults at 1,444 s. The table gives where the time came out, from the same two runs.

| bench | before | after | change of method |
|---|---|---|---|
| trim | 13.8 minutes for 64 runs, 72 to 95 s of CPU a run | 6.2 minutes, about 30 s of CPU a run | KLU, halted transients, marks after the counting edge, stepped brackets, settled search trials at tt |
| trim_sweep | 4.2 minutes, 13 to 58 s a run | 2.0 minutes, 8 to 29 s a run | the trim bench's session with KLU |
| converter | 35.9 minutes, runs of 741 to 1,281 s, 18 us a corner | 19.1 minutes, 13.75 us a corner | first conversion after reset strobed, every conversion read, three runs |
| model | 24.0 minutes, 283 to 404 s a sample | 4.1 minutes, 48 to 61 s a sample | fewer decisions from narrower brackets, a forked helper session and batch decks beside it, the model's array sum written out |
| memory | 8.8 minutes | 2.9 minutes | KLU, stepped brackets, three codes at once |
| faults | 1,444 s | 247 s | the shorter model and memory benches |

A 2-core machine was not tried. The benches' 205 CPU minutes, with pytest and the drawn blocks' runs, come to about 110 minutes of work for two cores, close to the 120 minutes a CI run may take. The runs would be slowed less there than here, where eight converter runs share the memory bandwidth, but a converter corner still runs two ngspice processes at once.

### 3.1 Run of commit 2259d41

Commit 2259d41 holds sample low in reset with the drivers enabled (doc/failures/top_booster_reset.md), which changes no simulated microsecond of any bench. A clean clone of it ran `.ci/run` on the same 8 cores in 2,172 s (36.2 minutes) and exited 0, every configuration SIGNOFF PASS, pytest 573 passed and 5 listed misses, every planted fault caught. Every figure equals that of the run above, the converter's 52 codes included, except power at tt (0.3033 against 0.3028 mW) and the flow's slacks (0.262, 0.951, 2.622 and 0.223 ns), which follow the changed logic. The table gives the same benches from that run.

| step | runs | from, min | to, min | one run, s | run minutes | CPU minutes |
|---|---|---|---|---|---|---|
| trim | 64 | 0.0 | 6.4 | 25 to 68 | 49.3 | 34.0 |
| trim_sweep | 64 | 6.1 | 8.8 | 8 to 43 | 17.8 | 15.2 |
| noise | 1 | 8.2 | 8.4 | 12 | 0.2 | 0.2 |
| converter | 4 corners | 8.2 | 31.7 | 1,193 to 1,397 | 85.3 | 132.5 |
| model | 16 | 8.4 | 14.0 | 63 to 94 | 20.2 | 17.5 |
| memory | 4 corners | 13.5 | 18.1 | 118 to 201 | 10.7 | 14.7 |
| logic | 1 | 13.2 | 13.2 | 1 | 0.0 | 0.0 |
| flow | 1 | 13.2 | 18.2 | 299 | 5.0 | 2.6 |
| fault, bit 5 of the arrays (model) | 16 | 31.8 | 35.9 | 25 to 36 | 8.1 | 11.8 |
| fault, equaliser gate (memory) | 4 corners | 31.8 | 34.7 | 77 to 96 | 5.8 | 14.2 |
| fault, decision into the next bit (logic) | 1 | 31.8 | 31.8 | 1 | 0.0 | 0.0 |

The work was the same as in the run above, but every bench took more CPU time for it, from 7% (trim) to 67% (memory), and the converter 132.5 CPU minutes against 113.1. Nothing else of this project ran on the machine during either run, so the difference is taken to be the machine's own load, which this workplace does not show. The two runs together put CI at 31 to 36 minutes on 8 cores with the benches as they are, over the 30 minutes aimed at.
