# Crossing corners

Each block's shortest bench was run once at the crossings that the ranges
allow beyond the four corners of the macro: ff at 1.62 V and 85 C, and each
process with the passives at the other extreme. The runs are outside CI, by
`make crossings` (crossings/crossings.toml, no mismatch, commit 75dc6d7). The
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
| latch_decision | latch | at most 5 ns | 2.35 ns | ss_cold_low | 0.67 to 2.35 ns |
| trim_dac_monotonic | trim_dac | 1 | 1 | every crossing | 1 |
| trim_monotonic | trim_sweep | 1 | 1 | every crossing | 1 |
| trim_step | trim_sweep | at most 1.6 mV | 1.426 mV | tt_high | 1.390 to 1.426 mV |
| trim_reach | trim_sweep | at least 18 mV | 21.33 mV | ss_cold_low | 21.33 to 21.93 mV |

The switch_ron and msb_driver rows are the first-cut targets of the
sampling switch and the MSB driver. The others hold the specification's
limits or the drawn blocks' own rows.

## 3 Preamplifier settling

The preamplifier bench also prints the output pole with the extracted trim
DAC and latch as load, which no row holds. It lies at 5.4 to 7.3 MHz, a time
constant of 21.9 to 29.2 ns (tt_high the slowest), against the 31 ns that
the array gives each comparison. The output clamp limits what a large
residue leaves behind, and the whole converter stayed within 1 LSB at
ss_hot and ss_cold (converter bench, extracted comparator, same layouts),
but this settling is the comparator's smallest margin.
