===============================
pon-trim design review findings
===============================

1 Plan review
=============

The plan was reviewed before design by reviewers who had the specification,
the plan and the locked limits only. Each finding below is a failing case
worked through the plan, with the change it caused and the run that covers
it. Findings P1 to P3 came up while the plan was written.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - P1
     - A plain transmission gate (nfet 4/0.15, pfet 8/0.15) at ss, -40 C,
       1.62 V has 257 kOhm at 0.9 V, far too slow for 9.5 pF.
     - serious
     - NMOS gate bootstrapped, one booster a side for the eleven gates.
     - converter at ss_cold with +0.6 V differential (0.9 V on one side)
   * - P2
     - Neither pair type works at a 0.6 V common mode on 1.62 V at ss_cold.
     - serious
     - Top plates held at vref, so the nfet pair sits at 1.2 V.
     - converter and noise at ss_cold and ss_hot
   * - P3
     - A decision-only binary search can leave a whole step (above
       1.1 mV) of residual.
     - serious
     - Half-unit search cell while trim_search is high.
     - trim.residual_mv (residual_trimmed)
   * - R1
     - The MSB was compared on the edge that opened the gates, with the top
       plates still at vref.
     - serious
     - Top switch opens at 4.0, gates at 4.5, first comparison at 5.0.
     - converter inputs of +5 mV, -5 mV, +0.3 V and -1.19 V
   * - R2
     - A bottom-plate driver left on while tracking pulls vinp from 0.75 V
       to about 0.18 V through the 1 kOhm source.
     - serious
     - Tri-state drivers, enabled only while the gates are open.
     - converter inputs of +0.3 V and -1.19 V
   * - R3
     - A quarter-area replica with dV = 26 mV moves the step by 15% a sigma
       (1.70 mV or 14 mV of reach at the worst of 16 samples).
     - serious
     - Replica at W and L four times the pair's, dV = 50 mV, K = 69, reach
       from code 15.5.
     - trim_step and trim_reach, 16 samples, every corner
   * - R4
     - The replica's pfet mirror put it in triode at ss_cold.
     - serious
     - Replica gates at about 1.0 V from the vref divider.
     - trim_sweep at ss_cold, which prints the replica drain-source voltages
   * - R5
     - Binary trim groups make the 15 to 16 step swap all 31 units.
     - serious
     - Thermometer decoder and 31 steered unit cells.
     - trim_monotonic and trim_step, 16 samples
   * - R6
     - Switching the half unit on gives a quarter step, not half a step.
     - serious
     - The half unit is steered between outn and outp.
     - residual_trimmed, tests/test_trim.py at plus and minus (k + 0.25)
       steps
   * - R7
     - An MSB pfet sized for 3 ns slews for 30 to 180 ns at ss_cold.
     - serious
     - MSB pfet sized for 150 uA at 1.2 V gate drive at ss_cold, nwell on
       vref.
     - benches/switch_driver.sp, converter at ss_cold
   * - R8
     - A bootstrapped gate sits 3.18 V above its bulk at ff_cold.
     - serious as reported
     - No fix. The thin-oxide rule is on Vgs, Vgd and Vds, and an inverted
       channel carries the source potential.
     - tests/test_device_voltage.py at ff_cold, whose five cases are
       listed misses today (logic held past the rail after the bench's
       input edges, see signoff/pending); the plates' dip below ground no
       longer stresses the switch and driver pfets, whose gates are now
       pulled up by nfet followers
   * - R9
     - One missing unit in bit 9 leaves the model's SNDR above 57 dB.
     - serious
     - The planted array fault is bit 5 of both arrays built from 31 units.
     - fault_cdac_bit5 in signoff/pon_trim.toml, caught by model_sndr
       (55.25 to 55.55 dB over 16 samples at tt, doc/model.md section 6)
   * - R10
     - A complementary N code leaves 1.17 mV in the MSB test state.
     - minor
     - Exactly balanced MSB test state (dummy units included).
     - converter inputs of +5 mV and -5 mV; logic bench case
       balanced_msb_shorted (top plates equal within 1 nV, doc/logic.md)
   * - R11
     - .noise cannot give the latch's share at a latched point.
     - minor
     - Latch share from .noise at its trip point over 1 / (2 T_int).
     - noise bench, tests/test_noise.py against 4kTR
   * - R12
     - The bootstrap capacitors start empty after power-up.
     - minor
     - Reset holds top, sample and boost low with the drivers enabled, so
       all three boosters charge while the bottom plates are driven, and the
       first conversion is strobed like every later one (least reset length
       100 ns, datasheet section 3.1).
     - converter bench with CONVERTER_FIRST=empty at four corners
       (doc/failures/top_booster_reset.md); logic bench case
       first_valid_strobed
   * - R13
     - Decisions near the threshold are noisy on silicon.
     - minor
     - Majority of an odd number of decisions a bit.
     - tests/test_trim.py with a seeded noisy comparator
   * - R14
     - The CPU plan left out the planted faults' reruns.
     - minor
     - Counted.
     - the CI time recorded in its log
   * - R15
     - A pfet mirror leaves the replica drains 0.3 V apart, with the step
       16 to 29% low at ss_cold.
     - serious
     - Equal loads on both replica drains, K as a count of unit devices.
     - trim_sweep at every corner, which prints the unit current against
       gm dV / K
   * - R16
     - The ideal code was undefined, and rounding charges 1 LSB of the
       2 LSB allowance.
     - minor
     - Ideal code floor(vin / LSB) + 512, clamped to 0 and 1023.
     - pon_trim/converter.py and tests/test_converter.py
   * - R17
     - The MSB settles in 3 ns only below about 100 Ohm of vref source.
     - minor
     - Benches drive vref through a stated 10 Ohm.
     - converter bench

2 Second review of the plan
===========================

Three further cases were found by reading the plan. Each is entered here
with its resolution.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - S1
     - With the half unit on outp while searching, every residual lands 0.5
       to 1.5 steps off on one side (2.0 mV for an offset of +1.4 Iu), and a
       signed negative residual would pass a max row.
     - serious
     - The half unit sinks from outn while searching and from outp in
       operation. A bit is kept when the latch says outp = 1 at shorted
       input. residual_mv and residual_corner_mv are magnitudes, offset_mv
       is signed.
     - tests/test_trim.py (known offsets, and the swapped polarity shown to
       fail), trim bench
   * - S2
     - Bottom-plate sampling inverts the decision, so a search proven on
       the latch and run through data[9] writes the wrong end of the range.
     - serious
     - One polarity table in pon_trim/trim.py: keep a bit on latch outp = 1
       or on data[9] = 0. The converter decision is the latch's outn.
     - tests/test_trim.py (both routes agree, the wrong route mistrims);
       tests/test_trim_data9.py (the search through data[9] on the model,
       offsets of each sign, the wrong polarity mistrims); make trim_data9
       on the transistor converter at tt
   * - S3
     - At midscale, ff_cold, the boosted gates reach about 2.4 V while half
       the bottom plates are still at ground from the last conversion.
     - serious
     - Two-phase tracking: the gates sit at vdd from 15.0 and are boosted
       from 15.5, after the plates have followed the input.
     - tests/test_device_voltage.py with plates left by a conversion at
       midscale and after full-scale steps. The switch nfets stay within
       1.98 V there (1.96 V worst, first cut), while single-phase tracking
       gave 2.17 V.
       The booster's own devices now stay within 2.00 V as well. The cases
       still miss on logic held past the rail after the bench's input
       edges, and are listed in signoff/pending

3 Review of the first cut
=========================

The first cut on transistors was read as a designer would, one bench at a
time, and its CI run was repeated in a clean clone. Each finding below is
entered with the change it caused and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - T1
     - On ff dies at 1.8 V, 27 C the preamplifier gain was 7.4 to 7.7, so
       the latch's offset share equalled the pair's, and from the trim
       condition to ff_cold the latch share moved by -1.7 to +1.3 mV
       because the latch input common mode follows vdd.
     - serious
     - Pfet current sources carry most of the pair current, so the
       res_high_po loads are 110 to 140 kOhm and the gain is 20 to 29 at
       the five corners of the drawn block. The latch's cross-coupled
       nfets are the input pair's size, which cut the drift of its own
       threshold with the common mode to -2.0 to +0.9 mV before the gain
       divides it. The latch is drawn mirror-symmetric.
     - preamp.gain (signoff/preamp.toml, extracted), residual_corners, and
       the trim bench, which prints the gain and the latch share at the
       trim condition and at the corner for every sample
   * - T2
     - trim_sweep read replica currents and gm by device name, which an
       extracted netlist renumbers, and the noise bench drove latch inner
       nets that an unlabelled layout would leave floating.
     - serious
     - trim_sweep reads only the preamplifier outputs at the level above
       the drawn blocks. The replica diagnostics are a schematic-only make
       target (make replica). sp, sn, xp and xn are labelled in the latch
       layout, and the noise bench checks every bias it sets there between
       the rails, and that driving the net moved it, before it uses it.
     - trim_sweep and noise on the extracted blocks in CI;
       tests/test_noise.py with a renamed net, which must fail
   * - T3
     - CI took 88 to 110 minutes on 8 cores and about 418 CPU minutes, and
       a run under load failed when eight trim runs passed their time-out.
     - serious
     - Trim brackets from the preamplifier's DC null, figures computed only
       at the corners whose rows read them, decisions read 2.3 ns after the
       clock edge, trim sweep offsets from operating points, the converter's
       DC inputs in three groups from reset, two at once, with KLU, and the
       trim fault moved to the drawn trim DAC's own 5-corner bench. A clean
       clone ran CI in 21 minutes on 8 cores.
     - the CI time recorded bench by bench in doc/ci_time.md
   * - T4
     - At ss_hot a saturating comparison at code 0 or 31 pulled one
       preamplifier output low, the unit sinks on that side left saturation
       and kicked the shared unit gate line, which moved the threshold 31 ns
       later by about 0.5 mV (by more than 3 mV with the higher-gain
       preamplifier).
     - minor
     - Steering switch gates swing between vss and vref, so the on switch
       is a cascode on its sink, and a pair of diode-connected nfets between
       the preamplifier outputs limits their swing to about 0.9 V.
     - make unit_line (benches/unit_line.sp at ss_hot, codes 0, 15 and 31),
       recorded in doc/comparator_runs.md

4 Review of the built converter
===============================

The converter as built, with the comparator and trim DAC drawn, was read as
a designer would, with short runs of the extracted comparator at four
corners and one whole-converter run at tt on inputs chosen for the case.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - V1
     - About 190 fF of trim DAC bus and preamp wiring on each extracted
       preamplifier output put its pole at 5.4 to 7.3 MHz, a time constant
       of 22 to 29 ns against 31 ns between decisions. After a 0.6 V
       residue the next threshold moved by 12.7 to 19.2 mV at the four
       corners, and the converter at tt gave 768 for +0.59 V and 255 for
       -0.59 V, where 763 and 260 are ideal.
     - serious
     - Once the latch has decided, pfet_01v8 devices in the latch pull the
       preamplifier outputs to vdd and short them together. The pull-ups
       let go 2.6 to 5.7 ns after the latch resets, and the short 7.0 to
       14.7 ns after it (extracted latch, four corners), once the array
       has settled to the next residue, so every
       residue starts from equal outputs. The trim bench decides with the
       same timing. The shift is 0.12 to 0.62 mV at the five block corners
       (doc/failures/comparator_memory.md).
     - comparator_memory (benches/memory.sp at every corner, extracted),
       the planted equaliser fault, converter_typical and converter_corners
       on the transition inputs, make crossings
   * - V2
     - No figure in CI could see a threshold that depends on the previous
       residue. The seven DC inputs never put a small residue right after a
       large one of the other sign, the model's comparator had a fixed
       threshold, the trim benches decided from operating points, and the
       unit-line run was schematic.
     - moderate
     - The converter also converts plus and minus (0.6 V - 4 LSB),
       (0.3 V - 4 LSB) and (0.9 V - 4 LSB) at every corner. The model's
       comparator adds a fraction of the previous residue to its threshold,
       measured in the comparator's own run at the corner. The memory bench
       runs the extracted blocks at every corner in CI.
     - converter_typical, converter_corners and model_agreement on the
       thirteen inputs; comparator_memory
   * - V3
     - The noise estimate divided the latch's share by the preamplifier's
       DC gain, but at ss_hot the preamplifier reaches only about 60% of it
       by the decision, so the estimate read low (0.093 mV rms, about
       0.155 mV with the gain reached).
     - minor
     - The noise bench takes the gain reached at the decision from a
       transient with the converter's timing and divides the latch's share
       by it. It divides the preamplifier's output noise by the same gain,
       because the equaliser restarts the output every cycle, so the figure
       is an upper bound, and the bench says so.
     - noise (ss_hot, extracted)

5 Review of the equalised comparator
====================================

The comparator with its self-timed equaliser was read as a designer would,
with short runs of the extracted preamp, latch and trim DAC at tt, ss_hot and
ff_cold. The first comparison of a conversion was found to decide on another
threshold than the nine after it. Each finding is given with the change it
caused and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - W1
     - The latch was held in reset for about 406 ns while tracking, so the
       first comparison decided from the preamplifier's DC state and every
       later one after the equaliser's release. On sample 1 at tt the
       first comparison saw +1.383 mV at code 16 and -0.031 mV at code 15,
       so a search through data[9] wrote 15, where the later comparisons
       see -1.250 mV. The two thresholds lay 0.48 to 1.21 mV apart at tt
       and 1.24 to 1.30 mV apart at ss_hot with 18 mV in series with the
       latch input (make first_comparison,
       doc/failures/first_comparison_threshold.md).
     - serious
     - The logic clocks the latch once more in cycle 4, as the top switch
       opens, and drops that decision, so the equaliser releases before
       the first comparison as it does before every later one. The trim
       bench searches on the first comparison's timing and judges the
       written code on the first and the later comparison alike. The two
       thresholds now lie within 23 uV in every case of the failure note.
     - residual_trimmed and residual_corners on the worse of the two,
       comparison_gap (own row, 0.25 mV, every corner, 16 samples), the
       logic bench's case priming_compare_4_0
   * - W2
     - trim_step and trim_reach were read between DC nulls, but the
       comparisons see a step 3.1 to 3.3% larger.
     - moderate
     - trim_sweep keeps the DC null of every code and scales it by the
       ratio of the spans read at the decision at codes 0 and 31, plus
       0.01 mV on the step for the 6.9 uV by which a scaled step fell
       short of one read at the decision (make trim_sweep_check, tt and
       ss_cold, six samples, Comparator runs, section 13).
     - trim_step, trim_reach and trim_monotonic
   * - W3
     - The equaliser's release times came from the latch schematic (1.1
       to 1.7 ns and 6.2 to 8.5 ns).
     - moderate
     - Measured on the extracted latch inside the comparator in the first
       comparison's timing: the pull-ups let go 2.6 to 5.7 ns and the short
       7.0 to 14.7 ns after the falling edge, at the four corners (make
       release, Comparator runs, section 11). The records, the latch's
       comments and the datasheet give these figures.
     - make release (not in CI)
   * - W4
     - The threshold moves with the latch clock's high time, and the
       datasheet stated no duty-cycle range.
     - moderate
     - The datasheet accepts 45 to 55%. With the code written at 50%, the
       worst residual at the ends is 0.741 mV at tt and 0.964 mV at
       ss_cold over 16 samples, and five points of duty move a threshold
       by at most 0.29 mV (make trim_duty, Comparator runs, section 14).
     - make trim_duty (not in CI)
   * - W5
     - The preamplifier reaches a gain of 7 to 13 at the decision against
       24 to 29 at DC, because each output carries about 190 fF, 131 fF of
       it the trim DAC's output bus, on 110 to 140 kOhm. The latch's share
       of the threshold reaches -2.2 to +1.2 mV.
     - moderate
     - Open. The fix is a shorter trim DAC output bus when the trim DAC is
       redrawn with the rest of the macro. The latch share is trimmed out
       at test and every residual row is met with it.
     - the gain and latch share printed by the trim bench for every sample
   * - W6
     - The noise bench biased the latch at the DC output common mode, 0.27
       to 0.38 V below the one at the decision.
     - moderate
     - The latch's trip point, integration time and .noise are taken at the
       input common mode that the latch sees at the decision edge, read in
       the transient that gives the gain there (1.35 V at ss_hot against
       1.03 V at DC). The noise rose from 0.292 to 0.293 mV rms at ss_hot.
     - noise (ss_hot, extracted)
   * - W7
     - The model had one threshold for all ten comparisons, so model_sndr
       and model_agreement could not see a first-comparison offset.
     - moderate
     - The model's comparator counts its evaluations since tracking and
       adds FIRST_OFFSET, the first comparison's threshold less a later
       one's from the block runs at the corner, to the first comparison
       alone. It measured -7.5 to +12.5 uV at the four corners (Model,
       section 7).
     - model_sndr, model_agreement
   * - W8
     - The data[9] record and the datasheet's section 5.1 predated the
       equaliser and claimed that the first conversion's state does not
       affect the trim.
     - moderate
     - make trim_data9 was run on the changed logic with the input shorted,
       on mismatch samples 1 and 2 and without mismatch. Without mismatch
       it writes code 15, as the trim bench does. A sample number draws
       other devices in the converter's netlist than in the trim bench's,
       so the codes of samples 1 and 2 (16 and 16, against 16 and 15 in
       the trim bench) are not a like-for-like comparison (Comparator runs,
       section 12).
     - make trim_data9 (not in CI)
   * - W9
     - A tester that reads the first valid after writing a trial code
       decides on the previous code and can end several steps off.
     - serious
     - Datasheet section 5: read the second valid after each write.
     - documents only, no run
