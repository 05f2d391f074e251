# =============================================================================
# test_model.py   block-run parameters and the model bench's sine
# =============================================================================
import math
import multiprocessing
import os
import shutil
import signal
import threading
import time
from pathlib import Path

import pytest

from pon_trim import blocks, linearity, model, model_bench, noise, noise_bench, spectrum, trim
from pon_trim.spice import SimulationError
from pon_trim.trim_bench import FIRST, LATER

CASES = Path(__file__).parent / "cases" / "model_blocks"
FEMTO = 1e-15
STEP = 1.38e-3

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice missing")
needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog missing")


# -----------------------------------------------------------------------------
# Array weights from an AC run of ideal stand-ins
# -----------------------------------------------------------------------------
@needs_ngspice
def test_array_weights_read_each_group_and_the_top_plate(tmp_path):
    params, figures = blocks.array_weights(CASES / "header.spice", CASES / "cells.spice",
                                           tmp_path, CASES)
    expected = {"9": 512, "8": 256, "7": 128, "6": 64, "5": 31, "4": 16, "3": 8,
                "2": 4, "1": 2, "0": 1, "D": 1.5}
    for side in "PN":
        for bit, units in expected.items():
            assert params[f"C{side}{bit}"] == pytest.approx(units * FEMTO, rel=1e-4)

    # wire 50 fF, comparator 100 / 60 fF, switch 4 / 3 fF
    assert params["CPT"] == pytest.approx(154 * FEMTO, rel=1e-4)
    assert params["CNT"] == pytest.approx(113 * FEMTO, rel=1e-4)
    assert figures["cpt_comparator_ff"] == pytest.approx(100, rel=1e-4)
    assert figures["cnt_comparator_ff"] == pytest.approx(60, rel=1e-4)
    assert figures["cnt_switch_ff"] == pytest.approx(3, rel=1e-4)
    assert figures["cpt_wire_ff"] == pytest.approx(50, rel=1e-3)


@needs_ngspice
def test_array_run_without_the_top_switch_fails(tmp_path):
    with pytest.raises(SimulationError):
        blocks.array_weights(CASES / "header.spice", CASES / "cells_no_switch.spice",
                             tmp_path, CASES)


def test_missing_header_fails(tmp_path):
    with pytest.raises(blocks.BlockError):
        blocks.model_parameters(tmp_path / "none.spice", CASES / "cells.spice", tmp_path,
                                CASES, "tt", 1.8, 27, 1)


# -----------------------------------------------------------------------------
# Offset and step
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("code", [0, 13, 30])
def test_offset_and_step_from_a_code_and_the_next(code):
    offset = -21.4e-3

    def threshold(k):
        return offset + STEP * k

    neighbour = blocks.neighbour_of(code)
    assert neighbour == code + 1
    found = blocks.offset_and_step(code, threshold(code), neighbour, threshold(neighbour))
    assert found == pytest.approx((offset, STEP), rel=1e-9)


def test_last_code_takes_the_one_below():
    assert blocks.neighbour_of(31) == 30
    offset, step = blocks.offset_and_step(31, 0.3e-3 + 31 * STEP, 30, 0.3e-3 + 30 * STEP)
    assert step == pytest.approx(STEP, rel=1e-9)
    assert offset == pytest.approx(0.3e-3, rel=1e-6)


def test_falling_thresholds_fail():
    with pytest.raises(blocks.BlockError):
        blocks.offset_and_step(15, 0.0, 16, -STEP)


def test_step_out_of_range_fails():
    with pytest.raises(blocks.BlockError):
        blocks.offset_and_step(15, 0.0, 16, 20 * STEP)


# -----------------------------------------------------------------------------
# Bisection from a known bracket
# -----------------------------------------------------------------------------
class Threshold:
    """Stand-in decision at a known threshold, counting its calls."""

    def __init__(self, threshold, swapped=False):
        self.threshold = threshold
        self.swapped = swapped
        self.decisions = 0

    def __call__(self, differential):
        self.decisions += 1
        above = 1 if differential > self.threshold else 0
        return 1 - above if self.swapped else above


@pytest.mark.parametrize("threshold", [0.3123e-3, -0.6871e-3, 0.0, 0.79e-3])
def test_bisection_of_a_wide_bracket_finds_a_known_threshold(threshold):
    decide = Threshold(threshold)
    found, (low, high) = blocks.bisected(decide, -0.8e-3, 0.8e-3)
    assert found == pytest.approx(threshold, abs=blocks.RESOLUTION / 2)
    assert low <= threshold <= high
    assert high - low <= blocks.RESOLUTION * (1 + 1e-9)
    # six halvings, and an end only where the threshold lies next to it
    assert 6 <= decide.decisions <= 7


def test_bracket_one_resolution_wide_costs_its_two_ends():
    decide = Threshold(10e-6)
    found, bracket = blocks.bisected(decide, 0.0, blocks.RESOLUTION)
    assert decide.decisions == 2
    assert found == pytest.approx(0.5 * blocks.RESOLUTION)
    assert bracket == (0.0, blocks.RESOLUTION)


@pytest.mark.parametrize("threshold", [-0.2013e-3, 0.2301e-3, -3.0007e-3, 4.1009e-3])
def test_threshold_outside_the_bracket_is_found_on_either_side(threshold):
    decide = Threshold(threshold)
    found, _ = blocks.bisected(decide, 0.0, blocks.RESOLUTION)
    assert found == pytest.approx(threshold, abs=blocks.RESOLUTION / 2)


def test_threshold_beyond_every_widening_fails():
    with pytest.raises(blocks.BlockError):
        blocks.bisected(Threshold(1.0), 0.0, blocks.RESOLUTION)


def test_swapped_decisions_fail():
    with pytest.raises(blocks.BlockError):
        blocks.bisected(Threshold(0.1e-3, swapped=True), -0.8e-3, 0.8e-3)


@pytest.mark.parametrize("decision", [None, 2, -1, True, "1"])
def test_garbled_decision_fails(decision):
    with pytest.raises(blocks.BlockError):
        blocks.bisected(lambda _: decision, -0.8e-3, 0.8e-3)


@pytest.mark.parametrize("low, high", [(0.0, 0.0), (1e-3, -1e-3)])
def test_empty_bracket_fails(low, high):
    with pytest.raises(blocks.BlockError):
        blocks.bisected(Threshold(0.0), low, high)


# -----------------------------------------------------------------------------
# First comparison after tracking
# -----------------------------------------------------------------------------
class HistoryComparator:
    """Stand-in bench with one threshold for each history, as the trim bench decides."""

    def __init__(self, later, first, garbled=False):
        self.thresholds = {LATER: later, FIRST: first}
        self.history = FIRST
        self.garbled = garbled
        self.decisions = 0

    def set_search(self, on):
        assert on is False

    def set_history(self, history):
        assert history in self.thresholds
        self.history = history

    def decide_at(self, differential):
        self.decisions += 1
        if self.garbled:
            return None
        return 1 if differential > self.thresholds[self.history] else 0


@pytest.mark.parametrize("later, first", [(0.2109e-3, 0.2266e-3), (0.2266e-3, 0.2109e-3),
                                          (-0.4013e-3, -0.3507e-3), (-0.3507e-3, -0.4013e-3)])
def test_later_threshold_of_a_known_comparator_in_either_order(later, first):
    bench = HistoryComparator(later, first)
    found = blocks.later_threshold(bench, first)
    assert found == pytest.approx(later, abs=blocks.LATER_RESOLUTION / 2)
    assert bench.history == FIRST
    offset = blocks.first_offset(found, first)
    assert offset == pytest.approx(first - later, abs=blocks.LATER_RESOLUTION / 2)
    assert (offset > 0) == (first > later)


@pytest.mark.parametrize("gap, decisions", [(-15e-6, 3), (15e-6, 3), (-4e-6, 3), (-23e-6, 4),
                                            (23e-6, 4)])
def test_later_threshold_near_the_first_one_costs_three_or_four_decisions(gap, decisions):
    bench = HistoryComparator(0.2266e-3 + gap, 0.2266e-3)
    found = blocks.later_threshold(bench, 0.2266e-3)
    assert bench.decisions == decisions
    assert found == pytest.approx(0.2266e-3 + gap, abs=blocks.LATER_RESOLUTION / 2)


def test_later_threshold_far_from_the_first_one_is_still_found():
    bench = HistoryComparator(-1.2011e-3, 0.0)
    assert blocks.later_threshold(bench, 0.0) == pytest.approx(-1.2011e-3,
                                                               abs=blocks.LATER_RESOLUTION / 2)


def test_garbled_later_comparison_fails_and_leaves_the_first_history():
    bench = HistoryComparator(0.1e-3, 0.0, garbled=True)
    with pytest.raises(blocks.BlockError):
        blocks.later_threshold(bench, 0.0)
    assert bench.history == FIRST


def test_first_offset_is_first_less_later():
    assert blocks.first_offset(0.2109e-3, 0.2266e-3) == pytest.approx(15.7e-6, rel=1e-6)
    assert blocks.first_offset(0.2266e-3, 0.2109e-3) == pytest.approx(-15.7e-6, rel=1e-6)


@pytest.mark.parametrize("later, first", [(None, 0.0), (0.0, float("nan")), ("1e-3", 0.0),
                                          (0.0, float("inf"))])
def test_garbled_first_offset_inputs_fail(later, first):
    with pytest.raises(blocks.BlockError):
        blocks.first_offset(later, first)


# -----------------------------------------------------------------------------
# DC shift between neighbouring codes
# -----------------------------------------------------------------------------
class LinearPreamp:
    """Stand-in bench whose DC output is gain * (input - null(code))."""

    def __init__(self, gain, null, step):
        self.gain, self.null0, self.step = gain, null, step
        self.code = 0

    def set_code(self, code):
        self.code = code

    def preamp_output(self, differential):
        return self.gain * (differential - self.null0 - self.step * self.code)

    def null(self):
        return trim.null_and_gain(self.preamp_output, 0.0, 0.5e-3)


@pytest.mark.parametrize("code, neighbour", [(15, 16), (31, 30)])
def test_dc_shift_of_a_known_preamplifier_either_way(code, neighbour):
    bench = LinearPreamp(24.6, -21.4e-3, STEP)
    null, shift = blocks.dc_shift(bench, code, neighbour)
    assert null == pytest.approx(-21.4e-3 + code * STEP, abs=1e-9)
    assert shift == pytest.approx((neighbour - code) * STEP, rel=1e-6)
    assert bench.code == code


def test_dc_shift_with_a_garbled_operating_point_fails():
    bench = LinearPreamp(24.6, -21.4e-3, STEP)
    readable = bench.preamp_output
    bench.preamp_output = lambda v: float("nan") if bench.code == 16 else readable(v)
    with pytest.raises(blocks.BlockError):
        blocks.dc_shift(bench, 15, 16)


# -----------------------------------------------------------------------------
# Memory
# -----------------------------------------------------------------------------
def test_memory_of_a_known_comparator():
    # threshold = 0.4 mV - 0.02 * first input
    def after(first):
        return 0.4e-3 - 0.02 * first

    memory = blocks.memory_slope({0.6: after(0.6), -0.6: after(-0.6)})
    assert memory == pytest.approx(-0.02, rel=1e-9)


def test_memory_keeps_its_sign_in_either_order():
    # after a positive first input the threshold falls, a negative share
    assert blocks.memory_slope({0.6: -12e-3, -0.6: 12e-3}) == pytest.approx(-0.02, rel=1e-9)
    assert blocks.memory_slope({-0.6: 12e-3, 0.6: -12e-3}) == pytest.approx(-0.02, rel=1e-9)
    assert blocks.memory_slope({0.6: 12e-3, -0.6: -12e-3}) == pytest.approx(0.02, rel=1e-9)


def test_memory_equals_the_mean_share_of_both_signs():
    # unequal shares of 0.01 and 0.03 about a reference of 0.3 mV
    reference = 0.3e-3
    shifted = {0.6: reference + 0.01 * (0.6 - reference),
               -0.6: reference + 0.03 * (-0.6 - reference)}
    assert blocks.memory_slope(shifted) == pytest.approx(0.02, rel=1e-3)


@pytest.mark.parametrize("shifted", [{}, {0.6: 0.0}, {0.6: float("nan"), -0.6: 0.0},
                                     {0.6: None, -0.6: 0.0}, {0.6: "1e-3", -0.6: 0.0},
                                     {0.6: 0.0, 0.3: 0.0}, {0.01: 0.0, -0.01: 0.0},
                                     {0.6: 0.0, -0.6: 0.0, 0.3: 0.0}])
def test_garbled_memory_run_fails(shifted):
    with pytest.raises(blocks.BlockError):
        blocks.memory_slope(shifted)


# -----------------------------------------------------------------------------
# Comparator parameters on a stand-in bench
# -----------------------------------------------------------------------------
class Session:
    def flush(self):
        pass


class KnownComparator:
    """Stand-in trim bench with known parameters, deciding as the trim bench does.

    The first comparison's threshold is OFFSET + FIRST_OFFSET + STEP * code
    + MEMORY * first input, half a step lower while searching; a later one
    has no FIRST_OFFSET. The DC null moves 3% less than the threshold a code.
    """

    def __init__(self, offset, step, first_offset=0.0, memory=0.0, share=0.3e-3):
        self.offset, self.step, self.first_offset = offset, step, first_offset
        self.memory, self.share = memory, share
        self.code, self.searching, self.history = 0, False, FIRST
        self.input, self.first = 0.0, None
        self.decisions = self.later_decisions = 0
        self.session = Session()

    def threshold(self, first=None):
        value = self.offset + self.step * self.code - 0.5 * self.step * self.searching
        if self.history == FIRST:
            value += self.first_offset
        return value + self.memory * (self.input if first is None else first)

    def set_code(self, code):
        assert 0 <= code <= trim.LARGEST
        self.code = code

    def set_search(self, on):
        self.searching = on

    def set_history(self, history):
        self.history = history

    def set_input(self, differential):
        self.input = differential

    def set_first(self, differential):
        self.first = differential

    def set_source(self, ohms):
        assert ohms in (1e3, blocks.STEP_OHMS)

    def set_condition(self, vdd, temp):
        pass

    def decide(self):
        self.decisions += 1
        self.later_decisions += self.history == LATER
        return 1 if self.input > self.threshold(self.first) else 0

    def decide_at(self, differential):
        self.set_input(differential)
        return self.decide()

    def preamp_output(self, differential):
        null = self.offset - self.share + 0.97 * self.step * self.code
        return 24.6 * (differential - null)

    def null(self):
        return trim.null_and_gain(self.preamp_output, 0.0, 0.5e-3)


@pytest.mark.parametrize("offset, first_offset, memory", [(-21.4e-3, 12e-6, -2e-5),
                                                          (-23.1e-3, -60e-6, 3e-4),
                                                          (-20.0e-3, 0.0, 0.0)])
def test_parameters_of_a_known_comparator_after_a_search(offset, first_offset, memory):
    bench = KnownComparator(offset, STEP, first_offset, memory)
    found, figures, same = blocks.comparator_parameters(None, None, None, None, 1.8, 27.0,
                                                        bench=bench)
    assert same is bench
    code = figures["code"]
    # the search leaves the threshold within half a step of zero
    assert abs(offset + first_offset + STEP * code) < 0.5 * STEP
    later = offset + STEP * code
    assert figures["threshold_mv"] == pytest.approx(1e3 * later,
                                                    abs=1e3 * blocks.LATER_RESOLUTION / 2)
    assert found["OFFSET"] + code * found["STEP"] == pytest.approx(1e-3 * figures["threshold_mv"])
    assert found["STEP"] == pytest.approx(STEP, abs=blocks.RESOLUTION)
    assert found["FIRST_OFFSET"] == pytest.approx(first_offset, abs=blocks.RESOLUTION)
    assert found["MEMORY"] == pytest.approx(memory, abs=blocks.RESOLUTION / 1.2)
    # search, first comparison, neighbour and later; memory widens if it is large
    memory_decisions = 4 if abs(memory) * 0.6 < blocks.RESOLUTION else 20
    assert figures["decisions"] <= 5 + 7 + 3 + 3 + memory_decisions
    assert figures["later_decisions"] <= (3 if abs(first_offset) < blocks.RESOLUTION else 10)
    assert bench.history == FIRST and bench.first is None


@pytest.mark.parametrize("code", [15, 31])
def test_parameters_of_a_known_comparator_at_a_given_code(code):
    offset = -21.4e-3 - STEP * (code - 15)
    bench = KnownComparator(offset, STEP, first_offset=5e-6)
    found, figures, _ = blocks.comparator_parameters(None, None, None, None, 1.62, 85.0,
                                                     code, bench)
    assert figures["searched"] == 0 and figures["code"] == code
    assert found["STEP"] == pytest.approx(STEP, abs=blocks.RESOLUTION)
    assert figures["threshold_mv"] == pytest.approx(1e3 * (offset + STEP * code),
                                                    abs=1e3 * blocks.LATER_RESOLUTION / 2)


@pytest.mark.parametrize("code", [-1, 32, 15.5])
def test_given_code_out_of_range_fails(code):
    with pytest.raises(blocks.BlockError):
        blocks.comparator_parameters(None, None, None, None, 1.8, 27.0, code,
                                     KnownComparator(-21.4e-3, STEP))


def test_block_report_needs_every_figure():
    figures = {name: 1.0 for name in blocks.REPORTED}
    lines = blocks.report(figures)
    assert "memory = 1" in lines
    del figures["preamp_input_n_ff"]
    with pytest.raises(blocks.BlockError):
        blocks.report(figures)


# -----------------------------------------------------------------------------
# Helper session
# -----------------------------------------------------------------------------
POINT = (7.21, 24.26, 1.348)


@pytest.fixture
def known_point(monkeypatch):
    """The decision point of a stand-in bench, which has no transient of its own."""
    def point(header, netlist, folder, root, vdd, temp, bench):
        assert (vdd, temp) == (1.62, 85.0) and bench is not None
        return POINT

    monkeypatch.setattr(noise_bench, "decision_point", point)


def helper_of(bench, tmp_path):
    return blocks.Helper(bench, "h.spice", "n.spice", tmp_path, tmp_path, 1.62, 85.0)


@pytest.mark.parametrize("code", [15, None])
@pytest.mark.parametrize("memory", [-2e-5, 3e-4])
def test_helper_runs_equal_the_same_runs_in_the_session(known_point, tmp_path, memory, code):
    alone = KnownComparator(-21.4e-3, STEP, 12e-6, memory)
    found, figures, _ = blocks.comparator_parameters(None, None, None, None, 1.62, 85.0, code,
                                                     alone)
    bench = KnownComparator(-21.4e-3, STEP, 12e-6, memory)
    with helper_of(bench, tmp_path) as helper:
        assert helper.point() == POINT
        beside, beside_figures, _ = blocks.comparator_parameters(None, None, None, None, 1.62,
                                                                 85.0, code, bench, helper)
    assert beside == found
    for name in ("code", "memory_threshold_plus_mv", "memory_threshold_minus_mv",
                 "first_neighbour_threshold_mv", "null_shift_mv", "decisions"):
        assert beside_figures[name] == figures[name]
    # the neighbour and memory runs were decided in the copy
    assert bench.decisions < figures["decisions"]


def test_failed_decision_point_fails_the_helper(monkeypatch, tmp_path):
    def point(*_):
        raise noise.NoiseError("garbled operating point")

    monkeypatch.setattr(noise_bench, "decision_point", point)
    with helper_of(KnownComparator(-21.4e-3, STEP), tmp_path) as helper:
        with pytest.raises(blocks.BlockError, match="garbled operating point"):
            helper.point()


def test_garbled_decision_fails_the_helper(known_point, tmp_path):
    bench = KnownComparator(-21.4e-3, STEP)
    bench.decide = lambda: None
    with helper_of(bench, tmp_path) as helper:
        helper.point()
        helper.start(15, -0.5e-3)
        with pytest.raises(blocks.BlockError, match="memory runs"):
            helper.results()


@pytest.mark.parametrize("message", ["junk", ("ok", (1.0, 2.0)), ("done", (1.0, 2.0, 3.0)),
                                     ("failed", "latch undecided")])
def test_garbled_or_failed_helper_message_fails(message):
    reader, writer = multiprocessing.Pipe(duplex=False)
    writer.send(message)
    with pytest.raises(blocks.BlockError):
        blocks._received(reader, "decision point", 3)


def test_helper_that_dies_fails(known_point, tmp_path):
    with helper_of(KnownComparator(-21.4e-3, STEP), tmp_path) as helper:
        helper.point()
        os.kill(helper.process.pid, signal.SIGKILL)
        helper.process.join()
        with pytest.raises(blocks.BlockError, match="ended"):
            helper.start(15, 0.0)
            helper.results()


# -----------------------------------------------------------------------------
# Batch runs beside the session
# -----------------------------------------------------------------------------
def test_batch_runs_return_each_result_by_name():
    with blocks.Batches(2) as batches:
        batches.start("arrays", lambda a, b: a + b, 2, 3)
        batches.start("preamp", lambda: "gain")
        found = batches.results()
    assert found == {"arrays": 5, "preamp": "gain"}
    assert set(batches.seconds) == {"arrays", "preamp"}


def test_batch_runs_keep_to_their_thread_count():
    running, most = [0], [0]
    lock = threading.Lock()

    def run():
        with lock:
            running[0] += 1
            most[0] = max(most[0], running[0])
        time.sleep(0.05)
        with lock:
            running[0] -= 1

    with blocks.Batches(2) as batches:
        for name in "abcde":
            batches.start(name, run)
        batches.results()
    assert most[0] == 2


def fails(text):
    def run():
        raise SimulationError(text)
    return run


@pytest.mark.parametrize("order", [("arrays", "latch"), ("latch", "arrays")])
def test_one_failed_batch_run_fails_the_whole_in_either_order(order):
    finished = []
    with blocks.Batches(2) as batches:
        for name in order:
            batches.start(name, fails(name) if name == "latch" else lambda: finished.append(1))
        with pytest.raises(SimulationError, match="latch"):
            batches.results()
    assert finished == [1]


@pytest.mark.parametrize("order", [("trip", "latch"), ("latch", "trip")])
def test_first_started_failure_is_the_one_raised(order):
    with blocks.Batches(2) as batches:
        for name in order:
            batches.start(name, fails(name))
        with pytest.raises(SimulationError, match=order[0]):
            batches.results()


@pytest.mark.parametrize("threads", [0, -1, True, "2", 1.5])
def test_garbled_thread_count_fails(threads):
    with pytest.raises(blocks.BlockError):
        blocks.Batches(threads)


def test_batch_run_started_twice_fails():
    with blocks.Batches() as batches:
        batches.start("arrays", lambda: 1)
        with pytest.raises(blocks.BlockError):
            batches.start("arrays", lambda: 2)


# -----------------------------------------------------------------------------
# Noise from its parts
# -----------------------------------------------------------------------------
def noise_parts(output=1e-3, own=0.5e-3):
    preamp = {"gain": 24.0, "pole": 4.3e6, "out_cm_v": 1.03, "output": output}
    latch = {"trip": 0.75, "drain": 0.92, "integration": 160e-12, "own": own}
    return (10.0, 24.0, 1.35), preamp, latch


def test_noise_of_known_parts(tmp_path):
    sigma, figures = blocks.comparator_noise(*noise_parts(), tmp_path)
    # 1 mV and 0.5 mV through a gain of 10 at the decision
    assert sigma == pytest.approx(math.hypot(0.1e-3, 0.05e-3), rel=1e-9)
    assert figures["noise_decision_gain"] == 10.0
    assert "input_mv_rms = " in (tmp_path / "noise_bench.out").read_text()


@pytest.mark.parametrize("output, own", [(float("nan"), 0.5e-3), (1e-3, float("inf"))])
def test_garbled_noise_part_fails(tmp_path, output, own):
    with pytest.raises(noise.NoiseError):
        blocks.comparator_noise(*noise_parts(output, own), tmp_path)


# -----------------------------------------------------------------------------
# Seed
# -----------------------------------------------------------------------------
def test_seed_is_the_run_seed():
    assert blocks.noise_seed({"SIGNOFF_SEED": "7"}) == 7
    assert blocks.noise_seed({"SIGNOFF_SEED": "7", "SIGNOFF_SAMPLE": "3"}) == 7003
    assert blocks.noise_seed({"SIGNOFF_SEED": "3", "SIGNOFF_SAMPLE": "7"}) == 3007


def test_run_without_mismatch_takes_the_nominal_seed():
    assert blocks.noise_seed({"SIGNOFF_SEED": ""}) == blocks.NOMINAL_SEED


@pytest.mark.parametrize("environ", [{}, {"SIGNOFF_SEED": "1.5"},
                                     {"SIGNOFF_SEED": "x"}, {"SIGNOFF_SEED": "-1"},
                                     {"SIGNOFF_SEED": str(2 ** 31)}])
def test_bad_seed_fails(environ):
    with pytest.raises(blocks.BlockError):
        blocks.noise_seed(environ)


# -----------------------------------------------------------------------------
# Sine on the model
# -----------------------------------------------------------------------------
def test_sine_is_coherent_near_nyquist_at_half_a_db_below_full_scale():
    cycles, inputs = model_bench.sine_record(1.2)
    assert len(inputs) == model_bench.RECORD
    assert spectrum.is_prime(cycles)
    assert 0.48 < cycles / model_bench.RECORD < 0.5
    assert max(inputs) == pytest.approx(1.2 * 10 ** (-0.5 / 20), rel=1e-4)


def binary_params(bit5_units=32):
    unit = 8.8e-15
    params = {}
    for side in "PN":
        for bit in range(10):
            params[f"C{side}{bit}"] = (bit5_units if bit == 5 else 2 ** bit) * unit
        params[f"C{side}D"] = unit
        params[f"C{side}T"] = 0.0
    params.update(OFFSET=0.0, FIRST_OFFSET=0.0, STEP=STEP, SIGMA=0.0, MEMORY=0.0, SEED=1)
    return params


def model_sndr(tmp_path, params):
    model.write_params(tmp_path / "model_params.svh", params, "tests/test_model.py")
    binary = model.compile_model(tmp_path, tmp_path)
    cycles, inputs = model_bench.sine_record(1.2)
    codes = model.run_model(binary, inputs, tmp_path, trim=0)
    return spectrum.analyse(codes, cycles)


@needs_icarus
def test_ideal_model_gives_the_quantiser_limit(tmp_path):
    result = model_sndr(tmp_path, binary_params())
    assert result["signal_dbfs"] == pytest.approx(-0.5, abs=0.01)
    assert result["sndr_db"] == pytest.approx(61.96 - 0.5, abs=0.05)


@needs_icarus
def test_bit_five_one_unit_short_costs_about_six_db(tmp_path):
    result = model_sndr(tmp_path, binary_params(bit5_units=31))
    assert 53 < result["sndr_db"] < 57


def model_ramp(tmp_path, params):
    model.write_params(tmp_path / "model_params.svh", params, "tests/test_model.py")
    binary = model.compile_model(tmp_path, tmp_path)
    codes = model.run_model(binary, linearity.ramp(1.2, 8), tmp_path, trim=0)
    return linearity.dnl_inl(codes)


@needs_icarus
def test_ideal_model_ramp_has_every_code_at_one_lsb(tmp_path):
    result = model_ramp(tmp_path, binary_params())
    assert result["missing"] == []
    assert result["dnl_max"] <= 1 / 8
    assert result["inl_max"] <= 1 / 8


@needs_icarus
def test_bit_five_one_unit_short_misses_a_code_at_every_bit_five_step(tmp_path):
    result = model_ramp(tmp_path, binary_params(bit5_units=31))
    assert result["missing"] == list(range(31, 1023, 64))
    # the unit goes to the code below each bit-6 step, 31 + 31 units against 64
    for code in range(63, 1023, 64):
        assert result["dnl"][code - 1] == pytest.approx(1.0, abs=1 / 8)


# -----------------------------------------------------------------------------
# Bench failures
# -----------------------------------------------------------------------------
def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main([]) == 1
    assert "model bench failed" in capsys.readouterr().err


def test_bench_with_an_unknown_record_fails():
    assert model_bench.main(["square"]) == 2


# -----------------------------------------------------------------------------
# Records beside each other
# -----------------------------------------------------------------------------
@pytest.fixture
def known_records(monkeypatch):
    def record(text):
        def run(folder, binary, figures):
            time.sleep(0.02)
            return [f"{text} = 1"]
        return run

    monkeypatch.setattr(model_bench, "RUNS", {"sine": record("sndr_db"),
                                              "ramp": record("dnl_max_lsb")})


@pytest.mark.parametrize("kinds", [["sine", "ramp"], ["ramp", "sine"], ["sine"]])
def test_records_keep_their_order(known_records, kinds):
    lines = model_bench.model_runs(None, None, None, kinds)
    names = {"sine": "sndr_db = 1", "ramp": "dnl_max_lsb = 1"}
    assert lines == [names[kind] for kind in kinds]


@pytest.mark.parametrize("kinds", [[], ["square"], ["sine", "sine"]])
def test_garbled_records_fail(known_records, kinds):
    with pytest.raises(model.ModelError):
        model_bench.model_runs(None, None, None, kinds)


@pytest.mark.parametrize("kinds", [["sine", "ramp"], ["ramp", "sine"]])
def test_one_failed_record_fails_the_bench(monkeypatch, kinds):
    def failed(*_):
        raise model.ModelError("model run exited 1")

    monkeypatch.setattr(model_bench, "RUNS", {"sine": lambda *_: ["sndr_db = 1"],
                                              "ramp": failed})
    with pytest.raises(model.ModelError, match="exited"):
        model_bench.model_runs(None, None, None, kinds)
