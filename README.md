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

The table gives every figure of the specification with the run that made
it. All transistor figures are from schematic netlists with estimated wire
loads; nothing is drawn or extracted yet.

RESULTS

## 2 Use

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

## 3 Layout of the repository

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
