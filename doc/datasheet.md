# pon-trim datasheet

pon-trim is a 10-bit, 1 MS/s fully differential SAR ADC hard macro on
SKY130. The input is sampled on the bottom plates of two binary-weighted MIM
arrays through bootstrapped transmission gates while the top plates are held
at vref, and a comparator decides one bit each clock cycle. The comparator's
offset is trimmed once at test, at 1.8 V and 27 C, by a 5-bit
current-steering DAC at the preamplifier output. The trim step is set by a
replica of the preamplifier's input pair, so it follows the pair's
transconductance and the code written at test holds over 1.62 to 1.98 V and
-40 to 85 C without a second trim.

## 1 Features

- 10-bit resolution at 1 MS/s from a 16 MHz clock, 16 cycles a conversion
- Full scale of plus or minus 1.2 V differential at a 0.6 V common mode, so
  1 LSB is 2.34 mV
- Bottom-plate sampling with bootstrapped NMOS gates, top plates at vref
- Comparator of an nfet preamplifier with res_high_po loads (gain 20 to 29)
  and a StrongARM latch with a set-reset output
- 5-bit thermometer trim DAC of 31 unit sinks plus a half-unit search cell,
  monotonic by construction, with a largest step of 1.51 to 1.54 mV
  input-referred at the decision
- Residual offset after trim within 0.90 mV at every corner over the
  mismatch set, on the first comparison of a conversion and on the later ones
- Power of 0.30 mW at 1.8 V, 27 C and 1 MS/s, reference and logic included
- Preamplifier, latch and trim DAC drawn in Magic, common-centroid input and
  replica pairs, DRC and LVS clean

## 2 Pins

The macro has the pins listed below. Levels are CMOS at vdd unless stated.

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| vref | input | 1.2 V reference for the bottom-plate levels and the top-plate common mode |
| ibias | input | 10 uA bias current, sunk into a diode-connected nfet |
| vinp, vinn | input | differential input, 0.6 V common mode, full scale plus or minus 1.2 V differential |
| clk | input | 16 MHz conversion clock, high for 45 to 55% of each period |
| rst_n | input | asynchronous reset, low for at least 100 ns, released synchronously |
| trim[4:0] | input | trim code, written once at test, held in operation |
| trim_search | input | high while the trim code is searched, low in operation |
| data[9:0] | output | conversion result in offset binary, 512 at zero input |
| valid | output | high for one clock cycle when data[9:0] is new |

## 3 Conversion timing

A conversion takes 16 cycles of the 16 MHz clock (62.5 ns each). The table
gives the schedule in clock cycles, where x.5 is a falling edge.

| cycle | action |
|---|---|
| 15.0 to 4.0 | tracking, with the top plates at vref, the bottom plates on the input through the transmission gates and the bottom-plate drivers disabled |
| 4.0 | top switch opens, which is the sampling instant, and the latch makes a priming evaluation whose decision is dropped |
| 4.5 | transmission gates open, then the drivers are enabled in the MSB test state |
| 5.0 to 14.0 | one bit a cycle, MSB first, the comparator evaluating on the rising edge and the decision registered on the falling edge |
| x.0 + decision to x.5 + 15 ns | preamplifier outputs equalised by the latch, the pull-ups to vdd released 2.6 to 5.7 ns and the short 7.0 to 14.7 ns after the falling edge (x = 4 to 13) |
| 15.0 | result registered, valid asserted for one cycle, tracking starts again |

The equaliser is timed by the latch itself: it turns on once the latch has
decided and lets go after the latch clock falls, so it needs no phase from
the logic. The preamplifier then amplifies the next residue from equal
outputs for 16.6 to 24.3 ns (release times from the extracted latch in the
comparator, `make release`, four corners). The priming evaluation in cycle 4
exists for the first comparison: without it the latch would be held in reset
through tracking and the first comparison would decide from the
preamplifier's DC state, on a threshold up to 1.3 mV away from the other
nine (doc/failures/first_comparison_threshold.md). Every comparison, the MSB
included, is given 31 ns of array settling. The
input must settle by the sampling instant, 312 ns after tracking starts, which
is 24 time constants of a 1 kOhm source and the switch into 9.5 pF. Note that
vref must be driven below about 100 Ohm, because the MSB settles in 3 ns.

The ideal code is floor(vin / LSB) + 512, clamped to 0 and 1023, since the
thresholds lie at (D - 512) LSB.

### 3.1 Reset

rst_n resets the logic asynchronously. While it is low, top, sample and
boost are held low and the drivers are enabled in the MSB test state, as
during every conversion. In that state the charge pfet of every booster, the
top switch's included, holds its capacitor at vdd, and the bottom plates are
driven, so the open top plates do not follow an input that moves during
reset. The release passes a two-flop synchroniser. Top and sample rise on
the second rising clock edge after it, which stands for 15.0 of the first
conversion, so the first conversion tracks and samples with the same phases
as every later one. It samples on the seventh rising edge after the release and
is strobed by valid on the eighteenth, and every conversion after it follows
16 cycles apart. rst_n must be held low for at least 100 ns with the clock
running.

The least reset length was shown at every corner on the transistor
converter with the bootstrap capacitors of both sample switches and of the
top switch empty (0 V on both plates) at the start, rst_n low for the first
100 ns and the clock running (reset run). The table gives the first
conversion after that reset, read at valid, and the time in which the last
of the three capacitors reached 99% of vdd. The inputs lie at both ends of
the range, where the bootstrapped gates matter most, and 4 LSB short of the
transitions at plus and minus 0.6 V, which lie exactly on a threshold, so a
code 1 LSB below is as near as the code itself.

| corner | +0.590625 V (ideal 764) | -0.590625 V (ideal 260) | +1.19 V (ideal 1019) | -1.19 V (ideal 4) | charge to 99% of vdd |
|---|---|---|---|---|---|
| tt | 763 | 259 | 1019 | 4 | 4.7 ns |
| ss_hot | 763 | 259 | 1019 | 4 | 7.2 ns |
| ss_cold | 763 | 259 | 1019 | 4 | 7.4 ns |
| ff_cold | 763 | 259 | 1019 | 4 | 3.3 ns |

Every first conversion gave the code of the same input in a later
conversion of the conv run. The conv run starts each of its three runs from
the operating point, so its first conversions of +5 mV, +0.290625 V and
-0.890625 V (513, 635 and 131 at every corner) are first conversions too,
and they equal the codes that the same inputs gave as the second conversion
of a run at commit 6ea53bd.

Before the top switch's booster was charged in reset, the first conversion
from empty capacitors was 27 LSB off at plus and minus 0.590625 V
(doc/failures/top_booster_reset.md).

## 4 Electrical characteristics

### 4.1 Runs

Every figure in this datasheet comes from one of the runs below. The
preamplifier, latch and trim DAC are simulated from their extracted layouts in
every run, except that a block's own configuration extracts that block alone.
The sampling switches, arrays and logic are schematic with estimated wire
loads. Mismatch samples use the fixed seeds 1 to 16 unless stated. The runs
marked with an earlier commit than the CI run's were made before the logic's
priming evaluation or before the trim bench judged the first and later
comparisons, as the notes below the characteristics say. Commit e6e38f6
holds new pull-ups of the switch and driver pfet gates
(doc/failures/plate_turn_off_undershoot.md), so the model16 run was made with
the earlier pull-ups.

| run | command | commit | record |
|---|---|---|---|
| CI | `.ci/run` in a clean clone with an empty HOME, `signoff run` on every configuration | 89cf8b8 | README results table |
| sweep | `signoff sim signoff/pon_trim.toml trim_sweep --corner tt,ss_hot,ss_cold,ff_cold --samples 0` | 33246a9 | doc/records/trim_sweep_corners.csv |
| sweep16 | the same with `--samples 16` | 33246a9 | doc/records/trim_sweep_samples.csv |
| trim16 | `signoff sim signoff/pon_trim.toml trim --corner C --samples 16`, once for each corner | 33246a9 | doc/records/trim_tt.csv, trim_ss_hot.csv, trim_ss_cold.csv, trim_ff_cold.csv |
| seed7 | `signoff sim signoff/pon_trim.toml trim --corner ff_cold --samples 16 --seed 7` | 4f12693 | doc/comparator_runs.md, section 9 |
| blocks | `signoff run signoff/NAME.toml -j 2` for preamp, latch and trim_dac, each passing | e2920b1 | doc/records/preamp.csv, latch.csv, trim_dac.csv |
| model16 | `make model_records` (the model bench at tt with the ramp, at ss_hot, ss_cold and ff_cold with 16 samples, and at the crossing corners) | 5870685 | doc/model.md, doc/records/model_spectrum.csv, model_linearity.csv |
| data9 | `make trim_data9 DATA9_SAMPLES=2 DATA9_OFFSETS=0` | bd715b8 | doc/records/trim_data9.csv |
| duty | `make trim_duty` (tt and ss_cold, 16 samples) | cf0f760 | doc/records/trim_duty.csv |
| release | `make release` (four corners, no mismatch) | 42c8980 | doc/comparator_runs.md, section 11 |
| first | `make first_comparison` | 04fd53e | doc/failures/first_comparison_threshold.md |
| reset | `CONVERTER_FIRST=empty signoff sim signoff/pon_trim.toml converter --corner C`, once for each corner | 287fcf5 | section 3.1 |
| conv | `signoff sim signoff/pon_trim.toml converter --corner C`, once for each corner, every conversion read | 0790cde | section 4.2 |

The corners are those of the specification.

| corner | process | vdd (V) | temp (C) | resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.80 | 27 | typical |
| ss_hot | ss | 1.62 | 85 | high |
| ss_cold | ss | 1.62 | -40 | high |
| ff_cold | ff | 1.98 | -40 | low |
| ff_hot (drawn blocks only) | ff | 1.62 | 85 | low |

### 4.2 Characteristics

The table gives every figure at its corner with the run that made it. A
figure over mismatch is the worst of the 16 samples unless it is a sigma or a
range. The limit is the specification's, or for the drawn blocks the row of
their own configuration.

| parameter | corner | figure | limit | run, netlist |
|---|---|---|---|---|
| Resolution | | 10 bits | | design |
| Conversion rate | | 1 MS/s at 16 MHz | | design |
| Code error, thirteen DC inputs from -1.19 to +1.19 V, six of them 4 LSB short of the major transitions, trim code 15 | tt | 1 LSB | at most 2 LSB | CI, converter, extracted comparator, no mismatch |
| Code error, as above | ss_hot, ss_cold, ff_cold | 1 LSB at each | at most 2 LSB | CI, converter, extracted comparator, no mismatch |
| Power, reference and logic included | tt | 0.303 mW | at most 0.6 mW | CI, converter, extracted comparator, no mismatch |
| Power, as above | ss_hot, ss_cold, ff_cold | 0.272, 0.271, 0.336 mW | | CI, converter, as above |
| Code error, as above, every conversion read, the first after reset included | tt, ss_hot, ss_cold, ff_cold | 1 LSB at each, every code as in the same bench at commit 6ea53bd | at most 2 LSB | conv, extracted comparator, no mismatch |
| Power, as above | tt, ss_hot, ss_cold, ff_cold | 0.303, 0.272, 0.270, 0.335 mW | at most 0.6 mW at tt | conv, as above |
| Comparator offset before trim, sigma | tt | 1.74 mV | at most 4 mV (stretch) | CI, trim, extracted |
| Trim code found, searched on the first comparison | tt | 13 to 17 | | CI, trim, extracted |
| Residual offset after trim, worse of the first and a later comparison | tt | 0.688 mV | at most 1.1 mV | CI, trim, extracted |
| Residual offset with the code written at 1.8 V, 27 C, as above | tt, ss_hot, ss_cold, ff_cold | 0.688, 0.733, 0.901, 0.751 mV | at most 2.3 mV (1.1 mV stretch) | CI, trim, extracted |
| First and later comparisons' thresholds at the written code, difference | tt, ss_hot, ss_cold, ff_cold | at most 0.02 mV at each, one bisection step | at most 0.25 mV (own row) | CI, trim, extracted |
| Residual offset at 45% and 55% clock duty, code written at 50% | tt, ss_cold | 0.741 mV (45%), 0.724 mV (55%) at tt; 0.964 mV (45%), 0.809 mV (55%) at ss_cold | | duty, extracted |
| Residual offset, another draw of samples | ff_cold | 0.719 mV | at most 2.3 mV | seed7, extracted |
| Trim monotonic | every corner | 1 in every sample | 1 | CI, trim_sweep, extracted |
| Largest trim step at the decision | tt, ss_hot, ss_cold, ff_cold | 1.543, 1.530, 1.514, 1.537 mV | at most 1.6 mV | CI, trim_sweep, extracted |
| Smallest trim step, between DC nulls | tt, ss_hot, ss_cold, ff_cold | 1.346, 1.343, 1.309, 1.326 mV | | sweep16, extracted |
| Trim step without mismatch, between DC nulls | tt, ss_hot, ss_cold, ff_cold | 1.408 to 1.425, 1.402 to 1.415, 1.373 to 1.393, 1.393 to 1.416 mV | | sweep, extracted |
| Trim reach from midscale at the decision, smaller side | tt, ss_hot, ss_cold, ff_cold | 21.56, 21.48, 21.03, 21.26 mV | at least 18 mV | CI, trim_sweep, extracted |
| Search cell shift, in steps | every corner | 0.448 to 0.496 | | sweep16, extracted |
| Latch share of the threshold at the decision, input-referred | every corner | -2.23 to +1.24 mV | | CI, trim, extracted |
| Comparator input-referred noise | ss_hot | 0.293 mV rms, estimate from .noise with both shares divided by the gain reached at the decision and the latch at the input common mode of the decision (1.35 V), an upper bound | at most 0.45 mV rms | CI, noise, extracted |
| Threshold shift 31 ns after a 0.6 V residue, codes 0, 15 and 31 | tt, ss_hot, ss_cold, ff_cold | 0.250, 0.109, 0.313, 0.625 mV | at most 1.17 mV (own row) | CI, memory, extracted |
| Threshold shift, as above | ff, 1.62 V, 85 C | 0.117 mV | | `signoff sim` memory, commit a755888, extracted |
| Preamplifier gain reached at the decision | tt, ss_hot, ss_cold, ff_cold | 8.0 to 9.3, 6.5 to 7.5, 10.7 to 12.3, 10.0 to 11.8 over 16 samples | | CI, trim, extracted |
| Equaliser release after the falling clock edge, pull-ups and short | tt, ss_hot, ss_cold, ff_cold | 3.56 and 10.13, 4.89 and 14.70, 5.75 and 13.63, 2.64 and 6.98 ns | | release, extracted, no mismatch |
| Preamplifier gain | tt, ss_hot, ss_cold, ff_cold, ff_hot | 24.70, 24.25, 29.27, 25.04, 20.07 | at least 16 | blocks, preamp, extracted |
| Latch decision 0.1 mV past threshold, with the equaliser | tt, ss_hot, ss_cold, ff_cold, ff_hot | 1.24, 2.51, 3.46, 0.85, 1.30 ns | at most 5 ns | `signoff run signoff/latch.toml`, commit a755888, extracted |
| Trim DAC monotonic, 32 codes, search cell low and high | tt, ss_hot, ss_cold, ff_cold, ff_hot | 1 at each | 1 | blocks, trim_dac, extracted |
| Trim DAC unit current | tt, ss_hot, ss_cold, ff_cold, ff_hot | 178.4, 158.1, 199.9, 208.1, 162.1 nA | | blocks, trim_dac, extracted |
| Model SNDR, -0.5 dBFS sine near Nyquist (489.87 kHz) | tt | 60.83 dB, worst of 16 samples (60.83 to 61.03) | at least 57 dB | CI, model, parameters from extracted comparator and schematic arrays |
| Model's first-comparison offset, FIRST_OFFSET | tt | -9.4 to +21.9 uV over 16 samples | | CI, model, as above |
| Model SNDR, as above | ss_hot, ff_cold | 61.34 to 61.38 dB, 61.36 to 61.40 dB over 16 samples | | model16, as above |
| Model SNDR, as above | six crossing corners | 61.37 to 61.41 dB | | model16, as above, no mismatch |
| Model against transistors, thirteen DC inputs, trim code 15, memory term and first-comparison offset included | tt, ss_hot, ss_cold, ff_cold | 1, 1, 1, 0 LSB | at most 1 LSB | CI, converter, model against extracted comparator and trim DAC |
| Largest DNL magnitude, ramp of 64 conversions a code | tt | 0.094 to 0.141 LSB over 16 samples, no missing codes | | `make model_typical`, commit 12ae70d, first cut of the equaliser, memory term |
| Largest INL magnitude, end-point | tt | 0.087 to 0.166 LSB over 16 samples | | as above |
| Logic bench failures, 26 cases | | 0 | 0 | CI, logic, RTL and model with ideal parameters |
| Logic output bits unknown after reset | | 0 of 36 | 0 | CI, logic, RTL |
| Routing violations of the logic, DRC and antenna | | 0 | 0 | CI, flow, sky130hd |
| Setup slack of the logic, slow and fast, 5% derate | ss_n40C_1v60, ff_n40C_1v95 | 0.262 ns, 2.622 ns | at least 0 ns | CI of 2259d41, flow, sky130hd |
| Hold slack of the logic, slow and fast, 5% derate | ss_n40C_1v60, ff_n40C_1v95 | 0.951 ns, 0.223 ns | at least 0 ns | CI of 2259d41, flow, sky130hd |

The comparator's noise is an estimate, because ngspice has no periodic noise
analysis. At ss_cold the model's SNDR was measured in 4 of the 16 samples
only (61.38 to 61.39 dB), because the noise bench's method, which gives the
model its noise, then found no end of the latch's integration time in the
other 12 (doc/model.md, section 4). The noise bench now biases the latch at
the decision's common mode, where samples 1 and 2 at ss_cold ran through, but
the 16-sample model run at ss_cold has not been repeated. The sweep, sweep16,
trim16, seed7 and model16 runs were made before the latch equalised the
preamplifier outputs and before the step was read at the decision, and their
figures that remain here (the smallest trim step and the step without
mismatch between DC nulls, the search cell shift, the seed7 residual, the
model's long records at ss_hot and ff_cold) have not been repeated. The
figures marked CI are from the run of commit 89cf8b8. The conv run's power,
over the conversions of +1.19 V and +0.6 V as in CI, lies 0.1 to 0.2% below
that of the same bench at commit 6ea53bd (0.30346, 0.27225, 0.27082 and
0.33597 mW at tt, ss_hot, ss_cold and ff_cold), whose window covered the same
two conversions 1 us further from reset. The cause of that difference was not
separated. The preamplifier's DC gain in that run's trim bench, with the extracted trim DAC and latch as its
load, lay between 24.0 and 29.7 at the four corners over the 16 samples.

The converter accepts a clock high for 45 to 55% of its period. The high time
moves the falling edge that releases the equaliser and so the time the
preamplifier has before the next decision. With the code written at 50%, the
worst residual at either end is 0.741 mV at tt and 0.964 mV at ss_cold over
16 samples, and five points of duty move a threshold by at most 0.29 mV
(duty run, Comparator runs, section 14).

## 5 Trim procedure

The trim is searched once at test, at 1.8 V and 27 C, with the converter
running and its input shorted. The tester proceeds as follows.

1. Short vinp to vinn at the 0.6 V common mode, hold rst_n low for at
   least 100 ns and release it. Every conversion is strobed, the first one
   after reset included.
2. Assert trim_search and start from code 0. As for a code in step 3, no
   decision is read before the second valid after trim_search is asserted.
3. For each bit of the code, MSB first, set that bit on top of the bits kept
   so far, and read data[9] at the second valid after the code is written,
   because the conversion under way when the code changes may have decided
   its MSB on the previous code. The conversion strobed by the second valid
   starts tracking at the first one, so it decides its MSB at least six
   cycles (375 ns) after the write. A 0 on data[9] means that the threshold
   is still below zero, so the bit is kept. A 1 clears it again.
4. After the fifth decision, write the code that is left, release
   trim_search and hold both for the life of the part.

A code k steers k units to sink from the preamplifier's outp and the other
31 - k from outn, so each code raises the threshold by one step (about
1.4 mV input-referred). With the input shorted, the balanced MSB test state
makes data[9] the sign of the comparator's offset, and bottom-plate sampling
puts the larger input on the lower top plate, so data[9] is 0 while the code
is too small.

A binary search on decisions alone ends on the largest code whose threshold
is below zero, which can leave up to one whole step of residual. The
half-unit search cell sinks from outn while trim_search is high and from outp
in operation, so every threshold seen during the search lies half a step
below the same code's threshold in operation. The searched code k thus has a
search threshold below zero and code k + 1 one at or above zero, so in
operation code k lies within half a step of zero on either side. The shift of
the search cell is measured at 0.448 to 0.496 of a step (sweep16), which
widens the negative side to at most 0.55 of a step. An offset beyond the reach
leaves the code at 0 or 31. The search at tt left at most 0.688 mV against a
half step of about 0.75 mV at the decision (CI).

On silicon a decision close to the threshold is noisy. The procedure can take
the majority of an odd number of conversions for each bit (pon_trim/trim.py),
at the cost of test time. In the trim bench the decisions are read on the
latch output, whose polarity is the opposite of data[9] (a 1 keeps the bit).

### 5.1 Search through data[9]

The procedure above, read through data[9] alone, is tested on the model in
pytest (tests/test_trim_data9.py). Eight untrimmed offsets from -21 to +21 mV
at midscale, both signs and up to the reach, each lead to the code of least
residual, within half a step of zero. The same search with the latch's
polarity on data[9] ends at the wrong end of the range, more than a step away,
and the test requires it to.

The search was run on the transistor converter at tt with the input shorted,
as the tester runs it, on mismatch samples 1 and 2 (`make trim_data9
DATA9_SAMPLES=2 DATA9_OFFSETS=0`, extracted comparator and trim DAC, logic
with the priming evaluation, commit bd715b8). Each decision was one
conversion after the first one from reset, read at valid, with the code and
trim_search set from the start of the run, so the conversion read began
after they were set. The table gives the decisions (record
doc/records/trim_data9.csv). The bench now reads the first
conversion of each run instead, since it is strobed (commit 0790cde), and
the search has not been rerun that way.

| sample | trial codes, MSB first | conversion codes | data[9] | code written |
|---|---|---|---|---|
| 1 | 16, 24, 20, 18, 17 | 511, 517, 514, 513, 512 | 0, 1, 1, 1, 1 | 16 |
| 2 | 16, 24, 20, 18, 17 | 511, 516, 514, 513, 512 | 0, 1, 1, 1, 1 | 16 |

Without mismatch the same search writes code 15 (commit 7233fcb), as does
the trim bench, which searches with the first comparison's timing. With
mismatch the trim bench writes 16 for sample 1 and 15 for sample 2. A sample
number does not name the same comparator in the two benches, because the
kit's models draw each device's mismatch in the order in which the instances
are expanded, and the converter's netlist holds more devices than the
comparator's. The converter's samples also carry the arrays' mismatch in the
MSB test state. The comparison is in Comparator runs, section 12. Each
decision run took 234 to 267 s, and the search 1,224 s with both samples at
once.

## 6 Typical performance curves

The trim transfer below gives the input-referred offset of every code at the
four corners without mismatch, over the 16 mismatch samples at tt, and the
step between adjacent codes (sweep and sweep16). Each offset is the input at
which the preamplifier outputs cross with the latch in reset, so the latch's
share of the threshold is not in it.

![trim transfer](datasheet/trim_transfer.png)

The step and the reach are shown over the 16 mismatch samples at each corner
(sweep16).

![trim step and reach](datasheet/trim_step.png)

The offset before trim and the residual after it are shown for the 16
mismatch samples, at tt and with the same code at the other corners (trim16).

![residual offset](datasheet/trim_residual.png)

The model's output spectrum is shown for the sample of lowest SNDR at tt
(sample 4, 61.35 dB), with the DC bin left out (model16).

![model spectrum](datasheet/model_spectrum.png)

The DNL and INL from the ramp are shown for the sample of largest INL at tt
(sample 13), at 1/64 LSB resolution (model16).

![model linearity](datasheet/model_linearity.png)

The curves are drawn by `make datasheet-plots` (tools/datasheet_plots.py, with
the packages of requirements-doc.txt) from the records in doc/records/, which
`make records` writes (tools/record_runs.py). Each record names its run in its
first line.

## 7 Layout

The three leaf blocks of the comparator are drawn by Magic Tcl scripts in
layout/ from the kit's device generators. The table gives their sizes and
their areas as signoff reports them (CELL.area_um2). The sampling switches,
arrays and logic are not drawn yet.

| block | size (um) | area (um2) | picture |
|---|---|---|---|
| preamp | 47.58 x 150.24 | 7,148 | doc/layout/preamp.png |
| latch | 59.74 x 66.90 | 3,997 | doc/layout/latch.png |
| trim_dac | 208.86 x 287.32 | 60,010 | doc/layout/trim_dac.png |

The input pair and the replica pair are common-centroid with dummies, the
loads are interdigitated, the latch is mirrored about its centre line, and the
31 trim units and the search cell sit on a common centroid with the unit
diodes in rows between them. Together the three blocks take 67,880 um2.

![preamp](layout/preamp.png) ![latch](layout/latch.png) ![trim_dac](layout/trim_dac.png)
