# pon-trim

pon-trim is a 10-bit, 1 MS/s fully differential SAR ADC hard macro for a
SKY130 microcontroller. Its comparator offset is trimmed once at test, at
1.8 V and 27 C, by a 5-bit current-steering DAC whose step tracks the
transconductance of the preamplifier pair, so the trimmed offset holds over
1.62 to 1.98 V and -40 to 85 C without a second trim.

The converter samples on the bottom plates of two binary-weighted MIM arrays
through bootstrapped transmission gates, with the top plates held at vref.
A resistively loaded nfet preamplifier drives a StrongARM latch, and the
trim DAC injects at the preamplifier output.

```
 vinp ─1k─┬─[TG x11]── bottom plates P ─┤cdac P├─ top P ──┬───────────────┐
          │ bootstrap                                     [top switch]     ├─ preamp ─┬─ StrongARM ─ SR ─ decision
 vinn ─1k─┴─[TG x11]── bottom plates N ─┤cdac N├─ top N ──┴── vref         │ (R load) │
                                                                           │          ├─ trim DAC ← trim[4:0], trim_search
 clk ── sar_logic ── sample, boost, top, drivers P/N, latch clock, data[9:0], valid   └─ gm replica ← vref, ibias
 trim[4:0] ── trim_decoder ── 31 thermometer lines to the trim DAC
```

## 1 Results

The table gives every row of the specification with the run that made its
figure. Every transistor figure comes from schematic netlists with estimated
wire loads, because nothing is drawn or extracted yet, so rows that the
specification sets on extracted layouts are met on the schematic only.

| row | figure | limit | result | run |
|---|---|---|---|---|
| residual_trimmed | trim.residual_mv | at most 1.1 mV | 0.66 mV, worst of 16 samples | trim, tt, schematic, 16 samples |
| residual_corners | trim.residual_corner_mv | at most 2.3 mV | 2.21 mV (ff_cold, worst of 16 samples) | trim, every corner, schematic, 16 samples |
| trim_monotonic | trim_sweep.monotonic | 1 | 1 in every sample | trim_sweep, every corner, schematic, 16 samples |
| trim_step | trim_sweep.max_step_mv | at most 1.6 mV | 1.54 mV (ff_cold) | trim_sweep, every corner, schematic, 16 samples, CI run |
| trim_reach | trim_sweep.reach_mv | at least 18 mV | 21.1 mV (ss_cold) | trim_sweep, every corner, schematic, 16 samples, CI run |
| noise | noise.input_mv_rms | at most 0.45 mV rms | 0.218 mV rms, estimate from .noise | noise, ss_hot, schematic |
| converter_typical | converter.max_error_lsb | at most 2 LSB | 1 LSB | converter, tt, schematic |
| converter_corners | converter.max_error_lsb | at most 2 LSB | 1 LSB at each of tt, ss_hot, ss_cold and ff_cold | converter, every corner, schematic |
| power | converter.power_mw | at most 0.6 mW | 0.294 mW | converter, tt, schematic |
| model_sndr | model.sndr_db | at least 57 dB | not built | pending |
| model_agreement | converter.model_diff_lsb | at most 1 LSB | not built | pending |
| logic_bench, logic_reset | logic.* | 0 | not built | pending |
| flow_* | flow.* | no violation, no negative slack | not built | pending |
| offset_sigma (stretch) | trim.offset_mv | sigma at most 4 mV | 2.25 mV | trim, tt, schematic, 16 samples |
| residual_corners_stretch | trim.residual_corner_mv | at most 1.1 mV | 2.21 mV (ff_cold), stretch missed | trim, every corner, schematic, 16 samples |

Items not yet met or built stand in signoff/pending, which CI prints, each
with its reason.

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

## 3 Use

The project needs `signoff`, the sign-off command installed on the design
machines, together with Yosys (with read_slang), ngspice 45 with libngspice,
Python 3 with pytest and numpy, and the SKY130 kit under `PDK_ROOT`. Only a
run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that everything that failed is on the pending list, signoff/pending, which CI
prints.

The main job, the whole converter on transistors at the typical corner:

    make converter

The tests, which run the pytest tests and then `signoff run` on every
configuration in signoff/:

    make test

## 4 Layout of the repository

| path | contents |
|---|---|
| spice/ | one hand-written subcircuit a block; cdac.spice is typed out by tools/gen_cdac.py |
| rtl/ | sar_logic.sv and trim_decoder.sv |
| tools/ | synthesis script and the Verilog-to-SPICE netlister of the logic, the array generator |
| benches/ | ngspice decks run by signoff |
| pon_trim/ | trim procedure, noise budget, converter code check, ngspice drivers |
| tests/ | pytest tests, their inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review table and notes on design failures |
