# pon-trim layouts

The comparator's three leaf blocks, preamp, latch and trim_dac, are drawn by
short Magic Tcl scripts in layout/ from the kit's device generators
(sky130::*_draw). Each script reads its block's schematic in spice/, so the
layout takes every device size and every connection from the netlist that
sign-off compares it with. `make layout` writes build/layout/NAME.gds, which
signoff/NAME.toml judges with DRC, LVS, extraction and the block's bench.

## 1 Blocks

The table gives the drawn size of each block and its area as signoff reports
it (CELL.area_um2).

| block | script | size (um) | area (um2) | picture |
|---|---|---|---|---|
| latch | layout/latch.tcl | 59.74 x 66.90 | 3996.6 | doc/layout/latch.png |
| preamp | layout/preamp.tcl | 47.58 x 150.24 | 7148.4 | doc/layout/preamp.png |
| trim_dac | layout/trim_dac.tcl | 208.86 x 287.32 | 60010 | doc/layout/trim_dac.png |

## 2 Construction

The preamplifier and the trim DAC draw every device with its own guard ring,
an nfet or resistor ring on vss and a pfet ring in its n-well on the pfet's
bulk net. The
latch draws its transistors without rings, to keep its inner nets short, and
places substrate and n-well taps at both ends of every half row. Each block
therefore ties its wells and the substrate inside itself, with vss as its one
substrate ground. A schematic device may be drawn as several equal parts in
parallel, and a dummy is a copy of a neighbour with every terminal on its
rail, which LVS drops. The scripts refuse a schematic in which a device is
not drawn exactly once.

Devices are placed in rows centred on the block's vertical centre line. Gates
are brought up and sources, drains and rings down in metal1 to metal2 tracks
in the channel beside the row. A net that reaches several channels gets a
metal3 column, either outside the rows or in the spine, a gap kept free on the
centre line of every row. A net on one row's two sides crosses that row in
metal3 at one of its gates. A net with a column on each side of the centre
line is routed as two mirrored halves, which are joined by a tie track below a
chosen row. Differential nets are given mirrored tracks, so the wiring of each
half of a symmetric block is the mirror image of the other.

A bus net (the trim DAC's outp and outn) is given its own track in every
channel it reaches, next to the row, with a vss shield track on each side and
a pitch of 1.5 um. The bus tracks of one channel share one span, and their order
is reversed from one bus channel to the next, so both outputs have equal
tracks and equal stubs. Their columns run in the spine, 2 um either side of
the centre line.

## 3 Placement and matching

The preamplifier's input pair is four 4/1 fingers as a cross-coupled quad,
AB over BA, in two rows with a dummy at each row end. Each row is its own
mirror image with inp and inn exchanged, which a single common-centroid row
cannot be. The output clamps have a row of their own above the pair, which
keeps the load resistors' inner nodes away from the gate tracks. The inputs
and outputs are routed as tied halves, and the column order (inputs, vss,
first output, vdd, second output) shields the inputs from the outputs and
the outputs from each other. The loads are the eight 0.69 x 64 um res_high_po
segments in the order ABBAABBA with a dummy resistor at each end, each chain
drawn in series up and down the row. The tail mirror is placed around its bias diode,
and the 22 pfet sources follow ABBA order over four rows, with their six bias
diodes at the row ends. The trim DAC's replica pair is two rows of eight 4/4
fingers, ABBAABBA over BAABBAAB, with a dummy at each row end, and its four
400/2 pfets are drawn as four parts each, interleaved in two rows. The 31
steered units and the half-unit search cell occupy a common-centroid grid of
eight rows of four. The search cell and unit 1 take two centre places that
mirror each other through the centre, and the later units follow outwards in
thermometer order, in pairs that mirror each other the same way. The 69 unit
diodes are drawn in nine rows of seven or eight, one between each two rows of
cells and one at each end, split at the spine. Each cell has its output
switches at the end nearer the centre line. The cells left of the centre are
mirror images of those on the right with outp and outn exchanged. The latch
is mirrored about its centre line. Its input pair, cross-coupled pair and
precharge devices face their mirrors, sp, sn, xp and xn have mirrored columns
in the spine, and the halves of sp and sn are tied between rails. The
set-reset pair sits in the bottom rows, away from sp and sn. The equaliser's
NOR shares those rows, each half beside its own side of the set-reset pair,
and so does its faster copy for the pull-ups. The six equaliser pfets, a
pull-up to vdd and two fingers of the short on each side, form the top row.

## 4 Ports and probes

Every port is labelled on metal2 in the top cell. The inner nets that a bench
drives or reads are labelled as well, as listed below.

| block | labelled inner nets | bench |
|---|---|---|
| latch | sp, sn, xp, xn | noise |

## 5 Sign-off

The table gives the result of `signoff run signoff/NAME.toml -j 2` on each
block, with the figure of its row on the extracted netlist.

| block | drc | lvs | pex | row | figure (extracted, no mismatch) |
|---|---|---|---|---|---|
| latch | pass | pass | pass | latch.decision_ns at most 5 ns | 1.24 (tt), 2.51 (ss_hot), 3.46 (ss_cold), 0.85 (ff_cold), 1.30 (ff_hot), with the equaliser, from `signoff run signoff/latch.toml` at commit a755888 |
| preamp | pass | pass | pass | preamp.gain at least 16 | 24.7 (tt), 24.3 (ss_hot), 29.3 (ss_cold), 25.0 (ff_cold), 20.1 (ff_hot), from `signoff run signoff/preamp.toml -j 1` at commit 6370ee4 |
| trim_dac | pass | pass | pass | trim_dac.monotonic | 1 at every corner, steps of 316 (ss_hot) to 416 nA (ff_cold) |

The latch's own threshold, which the latch bench finds from each held state,
moved from within 8 uV of zero to +0.21 (tt), -0.13 (ss_hot), -0.30
(ss_cold), +0.62 (ff_cold) and +0.51 mV (ff_hot) when the equaliser was
drawn, equal from both held states. Divided by the preamplifier gain it is at
most 31 uV at the comparator input, within the trim's reach.

The preamplifier bench also prints the input capacitance of each side at
1 MHz, Miller effect included, with the latch in reset and the trim DAC at
code 16 as loads. The table gives it for the same run. The ABBA pair of the
earlier layout gave 124.4 fF on inp and 89.6 fF on inn at tt.

| corner | inp (fF) | inn (fF) | mismatch (%) | pole (MHz) |
|---|---|---|---|---|
| tt | 111.5 | 112.2 | 0.64 | 9.46 |
| ss_hot | 109.1 | 109.8 | 0.64 | 8.32 |
| ss_cold | 118.9 | 119.6 | 0.62 | 8.95 |
| ff_cold | 115.1 | 116.0 | 0.77 | 11.32 |
| ff_hot | 105.3 | 106.3 | 0.88 | 10.72 |

The mirrored output columns cost output capacitance. With the preamp alone
extracted, the pole at tt fell from 12.85 MHz with the ABBA pair to 9.46 MHz,
and with the preamp, latch and trim DAC extracted (`signoff sim` of the same
bench in the macro's configuration) from 6.08 to 4.93 MHz, a time constant of
32 ns. The equaliser removes the memory that this slower pole would cause.

## 6 Trim DAC output loads

The trim DAC's outputs load the preamplifier's outputs, so their wiring sets
the preamplifier's pole. The table gives the wiring capacitance of each
output in the extracted netlist of `signoff run signoff/trim_dac.toml -j 2`
(build/signoff/trim_dac/spec/trim_dac/tt/cells.spice, the sum of the
capacitors on the net), before and after the outputs were drawn as shielded
buses, with the pole and settling time of
`signoff sim crossings/crossings.toml preamp --corner ff_cold_high` (extracted
preamp and trim DAC, no mismatch).

| figure | before | after |
|---|---|---|
| outp total (fF) | 427.8 | 130.8 |
| outn total (fF) | 295.9 | 130.9 |
| outp to vss, outn to vss (fF) | 226.4, 101.0 | 91.4, 90.2 |
| outp to unit, outn to unit (fF) | 180.3, 25.2 | 2.2, 2.2 |
| outp to vref, outn to vref (fF) | 1.4, 68.3 | 3.4, 3.4 |
| outp to outn (fF) | 1.1 | 4.4 |
| preamp pole at ff_cold_high (MHz) | 3.02 | 5.62 |
| preamp settling time constant at ff_cold_high (ns) | 52.7 | 28.3 |

The array gives each comparison 31 ns. Each bus track spans the two inner
cells of its row (80 um, 99 um in the row of the search cell), and the rest of
each output is its column (150 um), its stubs and its switches' drains. Each
output also couples by less than 1 fF to every sink drain (s1 to s31 and sh,
19.7 fF and 19.5 fF summed) and to every switch gate net (p1 to p31, n1 to
n31, hp and hn), and not at all to dp, dn, gp, gn and tail.

## 7 Planted faults

Three planted faults test the drawn blocks. Each is a patch that signoff applies
to a copy of the project before it rebuilds the layout.

| patch | block | slip | caught by |
|---|---|---|---|
| tests/faults/preamp_pair_finger.patch | preamp | the drain of finger xm1b of the input pair wired to outp | lvs |
| tests/faults/trim_unit_swapped.patch | trim_dac | unit 20 steered to the opposite outputs, in the schematic and so in the layout | trim_dac.monotonic |
| tests/faults/latch_equaliser_gate.patch | latch | the equaliser's gates on ep, an inner node of the NOR, in the schematic and so in the layout | comparator_memory (25.7 mV at tt with the memory bench of commit a39e1be, 29.3 mV at ss_hot and 24.0 mV at ss_cold with that of commit 532b21c, extracted) |

## 8 Exceptions

The replica gate divider of the trim DAC is 48 res_high_po segments 1 um wide,
a width for which the kit has no generator. They are drawn by the 1.41 um
generator with its width set to 1 um. Magic extracts them as res_high_po of
1 um width, both DRC decks pass them and LVS matches them, but the width is
not one of the kit's fixed P+ poly resistor widths (0.35, 0.69, 1.41, 2.85 and
5.73 um).

The driver pfets of the trim DAC's steering switches sit in n-wells on vref,
so their wells are tied to vref by their own rings and are bridged only to
neighbouring wells on the same net.

## 9 Pictures

tools/layout_png.py renders a GDS to a PNG with KLayout's Python module, for
example `$PYTHON_EXE tools/layout_png.py build/layout/*.gds --out doc/layout`.
The pictures in doc/layout/ are generated that way and committed with the
script.
