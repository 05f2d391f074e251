# Logic verification

The SAR logic (rtl/sar_logic.sv) runs a conversion in 16 cycles of the 16 MHz clock. A counter and a rising-edge phase register set the top switch, a falling-edge copy of that phase sets the boost and, with it, the gates, and a falling-edge phase (evaluate) gates the clock onto compare from 4.0 to 14.0. The latch therefore evaluates eleven times a conversion. The evaluation at 4.0, as the top switch opens, primes the latch and its decision is dropped, so the equaliser releases on the falling edge before the first comparison exactly as it does before every later one. Each decision is registered into the trial register on the falling edge that ends its comparison, and the trial register drives both arrays (drive_n is its complement). Every conversion's result is registered at 15.0 with one cycle of valid, the first one after reset included.

In reset the logic holds top and boost low and sample high, with the drivers disabled. Boost low lets each sample switch's booster charge its capacitor to vdd, and top low does the same for the top switch's booster, which takes boost with on and so charges only while top is low. Reset is released through a two-flop synchroniser, and top rises on the second rising clock edge after the release, which stands for 15.0 of the first conversion, so the first conversion tracks for as long as every later one. Top was high in reset before, which left the top switch's booster empty after power-up (doc/failures/top_booster_reset.md). The first conversion after reset on the transistor converter, from empty bootstrap capacitors, is in the datasheet, section 3.1.

The thermometer decoder (rtl/trim_decoder.sv) is static. Both are verified in three ways: a reset test in Icarus, a self-checking bench around the real-number model, and the kit's stock OpenROAD flow on sky130hd.

The figures below come from RTL simulation and static timing. None comes from transistors.

## 1 Reset test

The reset test (tests/logic/reset_test.sv) starts sar_logic with its clock, reset and decision unknown, asserts rst_n while the clock and decision are still unknown, then drives the clock and the decision to known values (the decision from a seeded random sequence) and releases reset between clock edges. Every output bit is checked at each change and on a 1 ns grid that misses every clock edge, from 0.1 ns after reset is asserted to the end of six conversions. An output bit that is unknown at any check counts once.

The table gives the result of `signoff sim signoff/pon_trim.toml logic` (tt, no corners, Icarus 13.0, commit d3456be, which holds top low in reset), whose whole run took about 0.8 s.

| figure | value | limit |
|---|---|---|
| logic.reset_unknown_outputs | 0 of 36 output bits | at most 0 |

A copy of sar_logic whose data register has no reset gives 10, one for each data bit.

## 2 Self-checking bench

The bench (tests/logic/logic_bench.sv) runs the model (model/pon_trim_model.sv) with its ideal parameters (model/ideal/model_params.svh), trim code 0 and trim_search low. It anchors the schedule at the first opening of the top switch after reset, samples the model's inner signals a quarter cycle after every clock edge, and records every rising edge of compare. It runs 11 conversions: the first one after reset with the input shorted, then one conversion for each DC input. Every case is printed with pass or fail, and logic.failures counts the failing cases.

The schedule cases are listed in the table below. Times are in clock cycles from the start of a conversion, and x.5 is a falling edge.

| case | check, in every conversion |
|---|---|
| reset_state | top, sample, boost, compare and valid low and enable high in reset, top and sample rising on the second rising edge after the release and top opening five cycles later, with enable and valid low from the rise until then |
| tracking_15_to_4 | top and sample high and enable low from 15.0 to 4.0 |
| top_opens_4_0 | top low from 4.0 to 15.0 |
| gates_open_4_5 | sample still high and enable still low at 4.0, sample low from 4.5 to 15.0 |
| drivers_enabled_4_5 | enable high from 4.5 to 15.0 |
| msb_test_state | drive_p = 10_0000_0000 and drive_n = 01_1111_1111 once the drivers are enabled |
| no_compare_4_5_to_5_0 | no rising edge of compare from 4.5 to 5.0 |
| priming_compare_4_0 | one rising edge of compare at 4.0, from the second conversion on |
| compare_5_0_to_14_0 | one rising edge of compare at each of 5.0 to 14.0, and none elsewhere but 4.0 |
| one_bit_per_cycle | after the falling edge of cycle c, bit 14 - c holds the decision and the next lower bit is set |
| decision_on_falling_edge | drive_p does not change on a rising edge |
| drive_n_complement | drive_n is the complement of drive_p while the drivers are enabled |
| result_at_15_0 | data at 15.0 equals the final trial value and holds until the next 4.0 |
| valid_one_cycle | valid high from 15.0 to 16.0 and low elsewhere, from the second conversion on |
| first_valid_strobed | valid high from 15.0 to 16.0 in the first conversion after reset, as in every later one |
| balanced_msb_shorted | with the input shorted, the two top plates equal within 1 nV in the MSB test state |

The DC conversions use inputs in the middle of a code, so each has exactly one ideal code, floor(vin / LSB) + 512 with an LSB of 2.34375 mV at vref = 1.2 V. The table gives them with the codes of the same run.

| input (LSB) | input (V) | ideal code | code |
|---|---|---|---|
| +0.5 | +0.001172 | 512 | 512 |
| -0.5 | -0.001172 | 511 | 511 |
| +170.5 | +0.399609 | 682 | 682 |
| -170.5 | -0.399609 | 341 | 341 |
| +256.5 | +0.601172 | 768 | 768 |
| -256.5 | -0.601172 | 255 | 255 |
| +510.5 | +1.196484 | 1022 | 1022 |
| -510.5 | -1.196484 | 1 | 1 |
| +511.5 | +1.198828 | 1023 | 1023 |
| -511.5 | -1.198828 | 0 | 0 |

The table gives the result of the same run (`signoff sim signoff/pon_trim.toml logic`, tt, no corners, model with ideal parameters).

| figure | value | limit |
|---|---|---|
| logic.failures | 0 of 26 cases | at most 0 |
| top_p - top_n in the MSB test state, input shorted | 0.000 V | within 1 nV |

## 3 Planted fault

The fault decision_next_bit (tests/faults/decision_next_bit.patch) makes the bit index of the trial register one short, so each decision is registered into the next lower bit. Its [[fault]] entry fails spec:logic_bench. `signoff run signoff/pon_trim.toml --only faults` first runs a clean copy of every row of the specification, the converter and the trim benches included, so it was stopped. The fault was shown instead with `signoff sim signoff/pon_trim.toml logic` on a copy of commit 0790cde in /tmp, patched by hand with `patch -p1`, which applied without offset.

The table gives that run (tt, no corners, model with ideal parameters, 0.4 s).

| figure | value | row |
|---|---|---|
| logic.failures | 8 | logic_bench missed |
| logic.reset_unknown_outputs | 0 | logic_reset met |

The failing cases were one_bit_per_cycle and the DC conversions at +0.5, -0.5, +170.5, -170.5, -256.5, -510.5 and -511.5 LSB. Every negative input converted to 512, because the MSB keeps its test value.

## 4 Stock OpenROAD flow

The flow bench (pon_trim/flow_bench.py) runs the stock OpenROAD flow ($FLOW_HOME, platform sky130hd) on one top (flow/pon_trim_logic.sv) that holds sar_logic and trim_decoder, with flow/config.mk and flow/constraint.sdc, on one thread and into the run's own folder. After the flow, flow/timing.tcl loads the routed design with its extracted parasitics and one corner's Liberty at a time, checks that no endpoint is unconstrained, and reports the worst setup and hold slack and the antenna check. The route violations are the detailed router's last count, which must equal the entries of its DRC report, plus the nets with antenna violations.

The flow settings are given in the table below.

| setting | value |
|---|---|
| clock | 62.5 ns, 0.25 ns uncertainty |
| CORNERS | slow fast |
| SLOW_LIB_FILES | sky130_fd_sc_hd__ss_n40C_1v60.lib |
| FAST_LIB_FILES | sky130_fd_sc_hd__ff_n40C_1v95.lib |
| derate | set_timing_derate -early 0.95 -late 1.05 |
| HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN | 0.2 ns |
| CORE_UTILIZATION, PLACE_DENSITY | 30%, 0.55 |

The slow Liberty is the cold one, because the kit's cells are slower at -40 C than at 100 C at 1.6 V (doc/failures/logic_slow_corner.md). The constraints are given in the table below.

| ports | constraint | reason |
|---|---|---|
| top, sample, boost, enable, compare, drive_p, drive_n, data, valid | settled within 4 ns of the launching edge, against both edges; 50 fF | the array keeps 27 ns, nine time constants, of its half cycle (doc/failures/logic_output_budget.md) |
| compare | the clock through the evaluate gate, timed as data with the same budget | the latch starts within 4 ns of the rising edge |
| decision | 12 ns after the rising edge, taken on the falling edge | compare, 5 ns of latch decision, SR latch and wire |
| rst_n | false path | released through the reset synchroniser |
| trim to line | at most 62.5 ns, at least 0 | static pins, written once at test |

The table gives the figures of `signoff sim signoff/pon_trim.toml flow` (pon_trim/flow_bench.py alone, one thread, the logic of commit 287fcf5, which strobes the first conversion and holds top and sample low in reset). The run took 1.90 minutes of CPU beside other work on the machine.

| figure | value | limit |
|---|---|---|
| flow.route_violations | 0 (0 DRC, 0 antenna) | at most 0 |
| flow.setup_slack_slow_ns | 0.262 ns | at least 0 |
| flow.hold_slack_slow_ns | 0.951 ns | at least 0 |
| flow.setup_slack_fast_ns | 2.622 ns | at least 0 |
| flow.hold_slack_fast_ns | 0.223 ns | at least 0 |

In the run of commit d3456be the worst setup path at the slow corner ended at sample, launched by the boost register, and the worst hold path at both corners at the track_rise register, launched by bit 3 of the cycle counter. The routed logic of commit d3456be had 362 cells, tap cells included, in 3,035 um² at 59% of a 5,172 um² core; that run gave 0.289, 1.144, 2.631 and 0.212 ns. Before the first conversion was strobed (commit 6ea53bd) the four slacks were 0.330, 1.091, 2.648 and 0.240 ns.
