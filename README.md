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
latch. The trim DAC injects at the preamplifier output through steering
switches whose gates swing to vref, so every unit sink stays saturated.

```
 vinp ─1k─┬─[TG x11]── bottom plates P ─┤cdac P├─ top P ──┬───────────────┐
          │ bootstrap                                     [top switch]     ├─ preamp ─┬─ StrongARM ─ SR ─ decision
 vinn ─1k─┴─[TG x11]── bottom plates N ─┤cdac N├─ top N ──┴── vref         │ (R load, │
                                                                           │  clamp)  ├─ trim DAC ← trim[4:0], trim_search
 clk ── sar_logic ── sample, boost, top, drivers P/N, latch clock, data[9:0], valid   └─ gm replica ← vref, ibias
 trim[4:0] ── trim_decoder ── 31 thermometer lines to the trim DAC
```

## 1 Results

The table gives every row of the specification with the run that made its
figure. The preamplifier, latch and trim DAC are drawn, and every transistor
row simulates their extracted layouts; the sampling switches, arrays and logic
stay schematic with estimated wire loads. RESULTS_RUN

RESULTS_TABLE

Items not yet met or built stand in signoff/pending, which CI prints, each
with its reason. The comparator's block figures are in
doc/comparator_runs.md, the crossing corners in doc/crossings.md, the CI time
bench by bench in doc/ci_time.md, and the review findings with their fixes
in doc/design_review.rst.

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
| preamp | 43.98 x 129.66 | 5,702 | preamp.gain at least 16 | doc/layout/preamp.png |
| latch | 41.38 x 52.39 | 2,168 | latch.decision_ns at most 5 | doc/layout/latch.png |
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
Magic, Netgen, KLayout, Python 3 with pip, and the SKY130 kit under
`PDK_ROOT`. The make targets install the Python packages of
requirements.txt. Only a run whose last line is `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is on the pending list,
signoff/pending, which CI prints.

The main job, the whole converter on transistors at the typical corner:

    make converter

The tests, which run the pytest tests and then `signoff run` on every
configuration in signoff/:

    make test

Other targets run what CI does not and whose results are recorded in doc/.

| target | runs |
|---|---|
| make layout | the three layouts, into build/layout |
| make crossings | each block's shortest bench at the crossing corners (doc/crossings.md) |
| make replica | the gm replica's bias point and unit current, schematic (doc/comparator_runs.md) |
| make unit_line | the threshold 31 ns after a full-scale comparison at ss_hot (doc/comparator_runs.md) |

## 5 Layout of the repository

| path | contents |
|---|---|
| spice/ | one hand-written subcircuit a block; cdac.spice is typed out by tools/gen_cdac.py |
| rtl/ | sar_logic.sv and trim_decoder.sv |
| layout/ | Magic Tcl scripts of the drawn blocks and their shared procedures |
| tools/ | synthesis script, the Verilog-to-SPICE netlister of the logic, the array generator, the layout pictures |
| benches/ | ngspice decks run by signoff |
| pon_trim/ | trim procedure, noise budget, converter code check, ngspice drivers |
| tests/ | pytest tests, their inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| crossings/ | the configuration of the crossing corners, run outside CI |
| doc/ | design review, comparator and layout notes, CI time, crossing results, notes on design failures |
