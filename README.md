# pon-trim

pon-trim is a 10-bit, 1 MS/s fully differential SAR ADC hard macro for a
SKY130 microcontroller. Its comparator offset is trimmed once at test, at
1.8 V and 27 C, by a 5-bit current-steering DAC whose step tracks the
transconductance of the preamplifier pair, so the trimmed offset holds over
1.62 to 1.98 V and -40 to 85 C without a second trim.

The converter samples on the bottom plates of two binary-weighted MIM arrays
through bootstrapped transmission gates, with the top plates held at vref.
An nfet preamplifier, whose pair current comes mostly from pfet sources so
that its res_high_po loads give a gain of 20 or more, drives a StrongARM
latch. Once the latch has decided, it pulls the preamplifier outputs to vdd
and shorts them together until the array has settled to the next residue, so
every residue starts from equal outputs. The logic also clocks the latch once
as the top switch opens and drops that decision, so the first comparison of a
conversion follows the same release as the nine after it and sees the
threshold that the tester trims. The trim DAC injects at the
preamplifier output through steering switches whose gates swing to vref, so
every unit sink stays saturated.

```
 vinp ─1k─┬─[TG x11]── bottom plates P ─┤cdac P├─ top P ──┬───────────────┐
          │ bootstrap                                     [top switch]     ├─ preamp ─┬─ StrongARM ─ SR ─ decision
 vinn ─1k─┴─[TG x11]── bottom plates N ─┤cdac N├─ top N ──┴── vref         │ (R load, │
                                                                           │  clamp)  ├─ trim DAC ← trim[4:0], trim_search
 clk ── sar_logic ── sample, boost, top, drivers P/N, latch clock, data[9:0], valid   └─ gm replica ← vref, ibias
 trim[4:0] ── trim_decoder ── 31 thermometer lines to the trim DAC
```

## 1 Results

The table gives every row of the specification, and the project's own
comparator_memory and comparison_gap rows, with the run that made its figure.
The preamplifier, latch and trim DAC are drawn, and every transistor row
simulates their extracted layouts; the sampling switches, arrays and logic
stay schematic with estimated wire loads. Every figure comes from the
clean-clone CI run of commit 89cf8b8 unless the table names another run. The
datasheet, doc/datasheet.md, gives the electrical characteristics with their
corners and runs, the trim procedure and the main curves.

| row | figure | limit | result | run |
|---|---|---|---|---|
| residual_trimmed | trim.residual_mv | at most 1.1 mV | 0.688 mV, worst of 16 samples, the worse of the first and a later comparison | trim, tt, extracted, 16 samples |
| residual_corners | trim.residual_corner_mv | at most 2.3 mV | 0.688 (tt), 0.733 (ss_hot), 0.901 (ss_cold), 0.751 mV (ff_cold), as above | trim, every corner, extracted, 16 samples |
| comparison_gap (own row) | trim.comparison_gap_mv | at most 0.25 mV | 0.02 mV at every corner, one bisection step (0 in most samples) | trim, every corner, extracted, 16 samples |
| trim_monotonic | trim_sweep.monotonic | 1 | 1 in every sample | trim_sweep, every corner, extracted, 16 samples |
| trim_step | trim_sweep.max_step_mv | at most 1.6 mV | 1.543 (tt), 1.530 (ss_hot), 1.514 (ss_cold), 1.537 mV (ff_cold), at the decision | trim_sweep, every corner, extracted, 16 samples |
| trim_reach | trim_sweep.reach_mv | at least 18 mV | 21.56 (tt), 21.48 (ss_hot), 21.03 (ss_cold), 21.26 mV (ff_cold), at the decision | trim_sweep, every corner, extracted, 16 samples |
| noise | noise.input_mv_rms | at most 0.45 mV rms | 0.293 mV rms, estimate from .noise, both shares divided by the gain reached at the decision (7.2 of 24.3), latch biased at the decision's input common mode (1.35 V) | noise, ss_hot, extracted |
| converter_typical | converter.max_error_lsb | at most 2 LSB | 1 LSB over 13 DC inputs | converter, tt, extracted comparator, schematic switches, arrays and logic |
| converter_corners | converter.max_error_lsb | at most 2 LSB | 1 LSB at each of tt, ss_hot, ss_cold and ff_cold | converter, every corner, as above |
| power | converter.power_mw | at most 0.6 mW | 0.303 mW (0.272 at ss_hot, 0.270 at ss_cold, 0.335 at ff_cold) | converter, tt, as above |
| model_sndr | model.sndr_db | at least 57 dB | 60.83 dB, worst of 16 samples (60.83 to 61.03) | model, tt, parameters from block runs, extracted comparator, 16 samples |
| model_agreement | converter.model_diff_lsb | at most 1 LSB | 1 LSB at tt, ss_hot and ss_cold, 0 at ff_cold, 13 inputs | converter, model with its memory term and first-comparison offset against the transistor converter |
| comparator_memory (own row) | memory.shift_mv | at most 1.17 mV | 0.250 (tt), 0.109 (ss_hot), 0.313 (ss_cold), 0.625 mV (ff_cold) | memory, every corner, extracted |
| logic_bench | logic.failures | 0 | 0 of 26 cases | logic, RTL in Icarus around the model with ideal parameters |
| logic_reset | logic.reset_unknown_outputs | 0 | 0 of 36 output bits | logic, RTL in Icarus |
| flow_routing | flow.route_violations | 0 | 0 | flow, stock OpenROAD flow, sky130hd |
| flow_setup_slow, flow_hold_slow | flow.*_slack_slow_ns | at least 0 ns | 0.262 ns setup, 0.951 ns hold (ss_n40C_1v60, 5% derate) | flow, as above, CI of commit 2259d41 |
| flow_setup_fast, flow_hold_fast | flow.*_slack_fast_ns | at least 0 ns | 2.622 ns setup, 0.223 ns hold (ff_n40C_1v95, 5% derate) | flow, as above, CI of commit 2259d41 |
| offset_sigma (stretch) | trim.offset_mv | sigma at most 4 mV | 1.74 mV | trim, tt, extracted, 16 samples |
| residual_corners_stretch | trim.residual_corner_mv | at most 1.1 mV | 0.901 mV (ss_cold), met | trim, every corner, extracted, 16 samples |

The converter's thirteen DC inputs are +5 mV, -5 mV, 0, +0.3 V, -1.19 V,
+1.19 V and +0.6 V, and plus and minus (0.6 V - 4 LSB), (0.3 V - 4 LSB) and
(0.9 V - 4 LSB), which put a residue of 4 LSB right after a large residue of
the other sign. The memory row holds the comparator's threshold 31 ns after
a 0.6 V residue of either sign at trim codes 0, 15 and 31; at ff with 1.62 V
and 85 C it is 0.117 mV (`signoff sim`, commit a755888). The drawn
preamplifier's input capacitances in the model's array run differ by 0.47%
(110.98 and 110.46 fF at tt) and by at most 0.80% at the four corners.

The drawn blocks' own rows are judged in their configurations of kind
analog, on the extracted layouts at tt, ss_hot, ss_cold, ff_cold and ff_hot
(ff, 1.62 V, 85 C), in the same CI run.

| configuration | row | limit | result |
|---|---|---|---|
| signoff/preamp.toml | preamp.gain | at least 16 | 20.1 (ff_hot) to 29.3 (ss_cold), DRC and LVS clean |
| signoff/latch.toml | latch.decision_ns | at most 5 ns | 0.85 (ff_cold) to 3.46 ns (ss_cold), DRC and LVS clean |
| signoff/trim_dac.toml | trim_dac.monotonic | 1 | 1 at every corner, DRC and LVS clean |

The trim bench searches the code on the first comparison's timing, as the
tester does through data[9]: a priming evaluation, the latch's reset, and the
evaluation that counts 31.25 ns later, at the converter's 50% clock duty. At
the written code it bisects the threshold after that one earlier evaluation
and after two (a later comparison), and residual_mv and residual_corner_mv
are the worse of the two. The trim sweep reads every code's DC null and
scales the steps by the spans read at the decision at codes 0 and 31, where
they are 2.8 to 3.7% larger, with 0.01 mV added for the most by which a
scaled step fell short of one read at the decision (doc/comparator_runs.md,
section 13). In the same run the DC gain lay between 24.0 and 29.7, the gain
reached at the decision between 6.5 (ss_hot) and 12.3 (ss_cold), and the
latch share between -2.23 and +1.24 mV, over the four corners and 16
samples. The first comparison's threshold in the model's block runs lay
between 9.4 uV below and 21.9 uV above a later one's.

All five planted faults are caught in the same run: the preamp pair finger
(LVS), the swapped trim unit (trim_dac.monotonic), bit 5 of both arrays
built from 31 units (model_sndr, 55.21 to 55.43 dB), a decision registered
into the next bit (logic_bench) and the equaliser's gates on an inner node
of its NOR (comparator_memory, 24.5 to 33.2 mV). The one item that
signoff/pending still holds, which CI prints, is the project's own
device-voltage test at ff_cold, whose five cases are listed misses on logic
held past the rails after its input edges. The comparator's block figures
are in doc/comparator_runs.md, the crossing corners in doc/crossings.md, the
CI time bench by bench in doc/ci_time.md, and the review findings with their
fixes in doc/design_review.rst.

The clean-clone CI run of commit 89cf8b8 took 1,851 s on 8 cores, 51 s more
than the 30 minutes aimed at, and its benches took 205 CPU minutes. The run
of commit 2259d41, the same benches with sample held low in reset, took
2,172 s with every figure but power and the flow's slacks the same
(doc/ci_time.md, section 3). The converter's four corners set its length.

## 2 Trim

The tester shorts the input, asserts trim_search, and searches the five trim
bits MSB first on comparator decisions (pon_trim/trim.py). A bit is kept
while the threshold is still below zero, which the decisions show as
follows.

| signal | level at shorted input when the code is still too small |
|---|---|
| latch outp (comparator bench) | 1 |
| data[9] (converter) | 0, because bottom-plate sampling puts the larger input on the lower top plate |
| kept code bit | 1 |

A code k sinks k units from the preamplifier's outp, which raises the
threshold by one step per code. While trim_search is high the half unit
sinks from outn, and in operation from outp, so the search ends within half
a step of zero in operation. The residuals that the trim bench prints are
magnitudes, and offset_mv is signed. The procedure can take the majority of
an odd number of decisions a bit, which a noisy comparator on silicon needs.

## 3 Layout

The three leaf blocks of the comparator are drawn by Magic Tcl scripts in
layout/ from the kit's device generators, and each passes DRC, LVS and its
own row in its configuration of kind analog. The table gives their sizes.

| block | size (um) | area (um2) | own row | picture |
|---|---|---|---|---|
| preamp | 47.58 x 150.24 | 7,148 | preamp.gain at least 16 | doc/layout/preamp.png |
| latch | 59.74 x 66.90 | 3,997 | latch.decision_ns at most 5 | doc/layout/latch.png |
| trim_dac | 208.86 x 287.32 | 60,010 | trim_dac.monotonic | doc/layout/trim_dac.png |

The input pair and the replica pair are common-centroid with dummies, the
loads are interdigitated, the latch is mirrored about its centre line, and
the 31 trim units with the half cell sit on a common centroid with the unit
diodes in rows between them. doc/layout.md describes the placement and
routing.

![preamp](doc/layout/preamp.png) ![latch](doc/layout/latch.png) ![trim_dac](doc/layout/trim_dac.png)

## 4 Use

The project needs `signoff`, the sign-off command installed on the design
machines, together with Yosys (with read_slang), ngspice 45 with libngspice,
Magic, Netgen, KLayout, Icarus Verilog, the OpenROAD flow scripts under
`FLOW_HOME`, Python 3 with pip, and the SKY130 kit under `PDK_ROOT`. The make targets install the Python packages of
requirements.txt. Only a run whose last line is `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is on the pending list,
signoff/pending, which CI prints.

The main job, the whole converter on transistors at the typical corner:

    make converter

The tests, which run the pytest tests beside `signoff run` on every
configuration in signoff/ and print the sign-off's verdicts last:

    make test

Other targets run what CI does not and whose results are recorded in doc/.

| target | runs |
|---|---|
| make layout | the three layouts, into build/layout |
| make crossings | each block's shortest bench at the crossing corners (doc/crossings.md) |
| make replica | the gm replica's bias point and unit current, schematic (doc/comparator_runs.md) |
| make unit_line | the threshold 31 ns after a full-scale comparison at ss_hot (doc/comparator_runs.md) |
| make trim_data9 | the tester's trim search through data[9] on the transistor converter at tt, with mismatch samples through DATA9_SAMPLES (doc/datasheet.md, section 5.1) |
| make first_comparison | thresholds after 0, 1 and 2 earlier evaluations, samples 1 and 2 at tt and 18 mV of latch offset at tt and ss_hot (doc/failures/first_comparison_threshold.md) |
| make release | the equaliser's release times on the extracted latch in the comparator (doc/comparator_runs.md) |
| make trim_sweep_check | every trim code read at the decision against the scaled DC sweep (doc/comparator_runs.md) |
| make trim_duty | the residual at 45% and 55% clock duty with the code written at 50% (doc/comparator_runs.md) |
| make model_records | the model's SNDR, INL and DNL at tt, the stretch corners and the crossing corners (doc/model.md) |
| make flow, make logic_bench | the OpenROAD flow and the logic's bench and reset test alone (doc/logic.md) |
| make records, make datasheet-plots | the datasheet's records and curves (doc/records/, doc/datasheet/) |

## 5 Layout of the repository

| path | contents |
|---|---|
| spice/ | one hand-written subcircuit a block; cdac.spice is typed out by tools/gen_cdac.py |
| rtl/ | sar_logic.sv and trim_decoder.sv |
| model/ | real-number SystemVerilog model around the RTL, its testbench and ideal parameters |
| flow/ | OpenROAD flow configuration and constraints of the logic |
| layout/ | Magic Tcl scripts of the drawn blocks and their shared procedures |
| tools/ | synthesis script, the Verilog-to-SPICE netlister of the logic, the array generator, the layout pictures |
| benches/ | ngspice decks run by signoff |
| pon_trim/ | trim procedure, noise budget, converter code check, model parameters from block runs, FFT and linearity, logic and flow benches, ngspice and Icarus drivers |
| tests/ | pytest tests, their inputs in tests/cases/, planted faults in tests/faults/, the logic's testbenches in tests/logic/ |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| crossings/ | the configuration of the crossing corners, run outside CI |
| doc/ | datasheet, design review, comparator, model, logic and layout notes, CI time, crossing results, run records, notes on design failures |
