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
| comparator_memory | memory | at most 1.17 mV | 0.051 mV | tt_low, ss_hot_low and ff_cold_high | 0.022 to 0.051 mV |

The switch_ron and msb_driver rows are the first-cut targets of the
sampling switch and the MSB driver. The others hold the specification's
limits or the drawn blocks' own rows.

## 3 Preamplifier settling

The preamplifier bench also prints the output pole with the extracted trim
DAC and latch as load, which no row holds. In the run above it lay at 5.4 to
7.3 MHz, a time constant of 21.9 to 29.2 ns (tt_high the slowest), against
the 31 ns that the array gives each comparison. The mirrored preamp layout
has since lowered it to 4.93 MHz at tt (the macro's configuration, preamp,
latch and trim DAC extracted). Before the fix a large
residue left enough behind to move the next threshold by 12.7 to 19.2 mV at
the macro's four corners, as the failure note "Extracted comparator
remembers its last decision" records.

The latch now equalises the preamplifier outputs after every decision, so
each residue starts from equal outputs. The comparator_memory row comes from
a later run of the memory bench alone, `signoff sim crossings/crossings.toml
memory --corner ff_hot,tt_high,tt_low,ss_hot_low,ss_cold_low,ff_cold_high
--samples 0 -j 3` at commit 4b71056 (11.8 min for the six with three at
once), whose shifts are given below.

| corner | code 0, +0.6 / -0.6 V (mV) | code 15 (mV) | code 31 (mV) | shift_mv |
|---|---|---|---|---|
| ff_hot | -0.007 / +0.022 | -0.007 / +0.007 | +0.022 / -0.022 | 0.022 |
| tt_high | -0.007 / +0.022 | +0.007 / +0.007 | +0.007 / -0.022 | 0.022 |
| tt_low | +0.022 / +0.051 | -0.007 / -0.007 | -0.007 / -0.051 | 0.051 |
| ss_hot_low | +0.007 / +0.051 | -0.007 / +0.007 | -0.007 / -0.051 | 0.051 |
| ss_cold_low | -0.022 / +0.037 | -0.007 / +0.007 | -0.007 / -0.007 | 0.037 |
| ff_cold_high | +0.007 / +0.051 | -0.007 / +0.007 | -0.007 / -0.051 | 0.051 |

The bisection resolves 15 uV, so every shift is within four steps of zero.
The preamp and latch benches were rerun on the equalised latch and the
mirrored preamp layout, `signoff sim crossings/crossings.toml preamp latch
--corner` (the six) `-j 2` at commit f5e172d (4.6 min). The gain was
unchanged at 19.20 (ss_hot_low) to 31.82 (ff_cold_high), the latch decided in
0.72 to 2.37 ns (ss_cold_low the slowest), and the output pole lay at 4.43
(tt_high) to 5.92 MHz, a time constant of 26.9 to 35.9 ns. The two inputs'
capacitances matched within 0.72% (ss_hot_low the worst). The latch's own
threshold lay between -0.45 and +1.37 mV (ff_cold_high), equal from both held
states, which is at most 43 uV at the comparator input. The switch, driver,
trim DAC and trim sweep rows have not been rerun.
