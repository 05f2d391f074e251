# Crossing corners

Each block's shortest bench was run once at the crossings that the ranges
allow beyond the four corners of the macro: ff at 1.62 V and 85 C, and each
process with the passives at the other extreme. The runs are outside CI, by
`make crossings JOBS=3` (crossings/crossings.toml, no mismatch, commit cdcb595, which holds the equaliser as built, about 20 minutes). The
preamplifier, latch and trim DAC are their extracted layouts; the switches
and drivers are schematic with estimated wire loads.

## 1 Corners

The table gives the crossing corners.

| corner | process | vdd (V) | temp (C) | resistors and capacitors |
|---|---|---|---|---|
| ff_hot | ff | 1.62 | 85 | low |
| tt_high | tt | 1.80 | 27 | high |
| tt_low | tt | 1.80 | 27 | low |
| ss_hot_low | ss | 1.62 | 85 | low |
| ss_cold_low | ss | 1.62 | -40 | low |
| ff_cold_high | ff | 1.98 | -40 | high |

## 2 Results

Every block met its row at every crossing. The table gives the worst figure
of each row and where it fell.

| row | bench | limit | worst | at | range over the six |
|---|---|---|---|---|---|
| switch_ron | switch_ron | at most 300 Ohm | 139.8 Ohm | ss_hot_low | 58.0 to 139.8 Ohm |
| msb_driver | switch_driver | at least 150 uA | 1338 uA | ss_cold_low | 1338 to 4780 uA |
| preamp_gain | preamp | at least 16 | 19.20 | ss_hot_low | 19.20 to 31.82 |
| latch_decision | latch | at most 5 ns | 2.67 ns | ss_cold_low | 0.88 to 2.67 ns |
| trim_dac_monotonic | trim_dac | 1 | 1 | every crossing | 1 |
| trim_monotonic | trim_sweep | 1 | 1 | every crossing | 1 |
| trim_step | trim_sweep | at most 1.6 mV | 1.426 mV | tt_high | 1.390 to 1.426 mV |
| trim_reach | trim_sweep | at least 18 mV | 21.33 mV | ss_cold_low | 21.33 to 21.93 mV |
| comparator_memory | memory | at most 1.17 mV | 0.758 mV | ff_cold_high | 0.102 to 0.758 mV |

The switch_ron and msb_driver rows are the first-cut targets of the
sampling switch and the MSB driver. The others hold the specification's
limits or the drawn blocks' own rows.

The trim_sweep figures above are steps and reaches between DC nulls, from the
deck of that run. The trim_sweep bench now reads them at the decision, about
3% larger (Comparator runs, section 13), and the crossings have not been run
again with it.

## 3 Preamplifier settling

The preamplifier bench also prints the output pole with the extracted trim
DAC and latch as load, which no row holds. With the mirrored preamp layout it
lay at 4.34 to 5.79 MHz in the run above, a time constant of 27.5 to 36.7 ns,
against the 31 ns that the array gives each comparison. Before the fix a large
residue left enough behind to move the next threshold by 12.7 to 19.2 mV at
the macro's four corners, as the failure note "Extracted comparator
remembers its last decision" records.

The latch now equalises the preamplifier outputs after every decision, so
each residue starts from equal outputs. The table gives the memory bench's
shifts in the run above.

| corner | code 0, +0.6 / -0.6 V (mV) | code 15 (mV) | code 31 (mV) | shift_mv |
|---|---|---|---|---|
| ff_hot | -0.117 / -0.008 | -0.055 / +0.039 | -0.008 / +0.117 | 0.117 |
| tt_high | -0.258 / +0.164 | -0.195 / +0.211 | -0.164 / +0.273 | 0.273 |
| tt_low | -0.211 / +0.148 | -0.164 / +0.180 | -0.148 / +0.227 | 0.227 |
| ss_hot_low | -0.102 / -0.023 | -0.023 / +0.039 | +0.008 / +0.102 | 0.102 |
| ss_cold_low | -0.258 / +0.180 | -0.211 / +0.211 | -0.195 / +0.273 | 0.273 |
| ff_cold_high | -0.742 / +0.633 | -0.680 / +0.680 | -0.633 / +0.758 | 0.758 |

The bisection resolves 16 uV. In the same run the latch's own threshold lay
between +0.02 and +1.93 mV (ff_cold_high), which is under 0.2 mV at the
comparator input at the gain the preamplifier reaches by the decision. The
preamplifier's input capacitances at 1 MHz, extracted, were equal within
0.71% at every crossing (100.4 and 101.1 fF at ss_hot_low the widest apart).
