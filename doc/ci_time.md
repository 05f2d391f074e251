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
