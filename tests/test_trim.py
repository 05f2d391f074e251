# =============================================================================
# test_trim.py   trim search and bisection on synthetic comparators
# =============================================================================
import random

import pytest

from pon_trim import trim

STEP = 1.38e-3
UNIT = STEP / 2


class Comparator:
    """Threshold x + (2k - 31 + s) units, s = -1/2 searching and +1/2 in operation."""

    def __init__(self, offset, noise=0.0, seed=1):
        self.offset = offset
        self.noise = noise
        self.random = random.Random(seed)
        self.code = 0
        self.searching = False
        self.input = 0.0

    def threshold(self):
        half = -0.5 if self.searching else 0.5
        return self.offset + (2 * self.code - 31 + half) * UNIT

    def set_code(self, code):
        self.code = code

    def set_search(self, on):
        self.searching = on

    def outp(self):
        noise = self.random.gauss(0.0, self.noise) if self.noise else 0.0
        return 1 if self.input + noise > self.threshold() else 0

    def data9(self):
        return 1 - self.outp()


def residual(comparator):
    return comparator.threshold()


# Offsets that put the zero of the threshold a quarter step off a code
CASES = [sign * (k + 0.25) * STEP for k in (0, 1, 3, 7, 12) for sign in (1, -1)]


@pytest.mark.parametrize("offset", CASES)
def test_search_leaves_half_a_step(offset):
    comparator = Comparator(offset)
    code = trim.search(comparator.outp, comparator.set_code, comparator.set_search)
    assert comparator.code == code and not comparator.searching
    assert abs(residual(comparator)) <= STEP / 2 + 1e-12


@pytest.mark.parametrize("offset", CASES)
def test_search_finds_the_best_code(offset):
    comparator = Comparator(offset)
    trim.search(comparator.outp, comparator.set_code, comparator.set_search)
    best = min(abs(offset + (2 * k - 30.5) * UNIT) for k in range(32))
    assert abs(residual(comparator)) <= best + 1e-12


def test_positive_offset_needs_a_small_code():
    # 4.25 steps of positive offset are cancelled by a code 4 below midscale
    comparator = Comparator(4.25 * STEP)
    code = trim.search(comparator.outp, comparator.set_code, comparator.set_search)
    assert code == 11


def test_data9_route_gives_the_latch_code():
    for offset in CASES:
        comparator = Comparator(offset)
        by_latch = trim.search(comparator.outp, comparator.set_code, comparator.set_search)
        by_data9 = trim.search(comparator.data9, comparator.set_code, comparator.set_search,
                               route=trim.DATA9)
        assert by_latch == by_data9


def test_data9_read_as_latch_mistrims():
    # the reversed polarity runs the code to one end
    comparator = Comparator(-6.25 * STEP)
    code = trim.search(comparator.data9, comparator.set_code, comparator.set_search)
    assert abs(residual(comparator)) > 5 * STEP
    assert code in (0, 31)


def test_search_polarity_matters():
    # with the half unit on the wrong side during the search, some residual exceeds half a step
    class Swapped(Comparator):
        def threshold(self):
            half = 0.5 if self.searching else -0.5
            return self.offset + (2 * self.code - 31 + half) * UNIT

    worst = 0.0
    for offset in CASES:
        comparator = Swapped(offset)
        trim.search(comparator.outp, comparator.set_code, comparator.set_search)
        worst = max(worst, abs(residual(comparator)))
    assert worst > STEP


def test_majority_votes_on_a_noisy_comparator():
    offset = 3.25 * STEP
    single_misses = 0
    for seed in range(20):
        comparator = Comparator(offset, noise=0.5 * STEP, seed=seed)
        trim.search(comparator.outp, comparator.set_code, comparator.set_search, votes=1)
        single_misses += abs(residual(comparator)) > STEP / 2 + 1e-12
        comparator = Comparator(offset, noise=0.5 * STEP, seed=seed)
        trim.search(comparator.outp, comparator.set_code, comparator.set_search, votes=15)
        assert abs(residual(comparator)) <= STEP / 2 + 1e-12
    assert single_misses > 0


@pytest.mark.parametrize("votes", [0, 2, -1])
def test_votes_must_be_odd(votes):
    comparator = Comparator(0.0)
    with pytest.raises(trim.TrimError):
        trim.search(comparator.outp, comparator.set_code, comparator.set_search, votes=votes)


@pytest.mark.parametrize("level", [None, 2, -1, "1", 0.5])
def test_garbled_decision_fails(level):
    comparator = Comparator(0.0)
    with pytest.raises(trim.TrimError):
        trim.search(lambda: level, comparator.set_code, comparator.set_search)


@pytest.mark.parametrize("threshold", [0.0123, -0.0277])
def test_bisection_finds_a_known_threshold(threshold):
    found = trim.bisect(lambda v: 1 if v > threshold else 0, -0.06, 0.06, 16)
    assert found == pytest.approx(threshold, abs=2e-6)


def test_bisection_outside_bracket_fails():
    with pytest.raises(trim.TrimError):
        trim.bisect(lambda v: 1 if v > 0.1 else 0, -0.06, 0.06, 10)
    with pytest.raises(trim.TrimError):
        trim.bisect(lambda v: 0 if v > 0.0 else 1, -0.06, 0.06, 10)
    with pytest.raises(trim.TrimError):
        trim.bisect(lambda v: 1, 0.06, -0.06, 10)


def test_worst_takes_the_largest_magnitude_in_both_orders():
    assert trim.worst([0.4e-3, -0.9e-3]) == pytest.approx(0.9e-3)
    assert trim.worst([-0.9e-3, 0.4e-3]) == pytest.approx(0.9e-3)
    assert trim.worst([0.2e-3, 0.7e-3]) == pytest.approx(0.7e-3)
    assert trim.worst([0.7e-3, 0.2e-3]) == pytest.approx(0.7e-3)
    with pytest.raises(trim.TrimError):
        trim.worst([])


def test_bench_without_its_inputs_fails(monkeypatch, tmp_path, capsys):
    from pon_trim import trim_bench

    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(key, raising=False)
    assert trim_bench.main() == 1
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "missing.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert trim_bench.main() == 1
    assert "trim bench failed" in capsys.readouterr().err


# -----------------------------------------------------------------------------
# Bracketed threshold and preamplifier null
# -----------------------------------------------------------------------------
class Decisions:
    """Latch decisions about a known threshold, with a count of calls."""

    def __init__(self, threshold, sign=1):
        self.threshold = threshold
        self.sign = sign
        self.calls = 0

    def __call__(self, v):
        self.calls += 1
        above = 1 if v > self.threshold else 0
        return above if self.sign > 0 else 1 - above


@pytest.mark.parametrize("threshold", [0.41e-3, -0.17e-3, 2.9e-3, -3.6e-3])
def test_bracket_finds_a_known_threshold(threshold):
    decide = Decisions(threshold)
    found = trim.bracketed(decide, 0.1e-3, 0.3e-3, 20e-6, 8)
    assert found == pytest.approx(threshold, abs=10e-6)


def test_bracket_near_the_estimate_takes_few_decisions():
    decide = Decisions(0.13e-3)
    trim.bracketed(decide, 0.0, 0.3e-3, 20e-6, 8)
    assert decide.calls == 7


def test_bracket_with_a_swapped_sign_fails():
    with pytest.raises(trim.TrimError):
        trim.bracketed(Decisions(0.1e-3, sign=-1), 0.0, 0.3e-3, 20e-6, 8)


def test_bracket_gives_up_after_its_widenings():
    with pytest.raises(trim.TrimError):
        trim.bracketed(Decisions(50e-3), 0.0, 0.3e-3, 20e-6, 4)
    with pytest.raises(trim.TrimError):
        trim.bracketed(Decisions(-50e-3), 0.0, 0.3e-3, 20e-6, 4)


@pytest.mark.parametrize("level", [None, 2, 0.5, "1"])
def test_bracket_with_a_garbled_decision_fails(level):
    with pytest.raises(trim.TrimError):
        trim.bracketed(lambda v: level, 0.0, 0.3e-3, 20e-6, 8)


def test_bracket_needs_positive_widths():
    with pytest.raises(trim.TrimError):
        trim.bracketed(Decisions(0.0), 0.0, 0.0, 20e-6, 8)
    with pytest.raises(trim.TrimError):
        trim.bracketed(Decisions(0.0), 0.0, 0.3e-3, -1.0, 8)


def preamp(null, gain, cubic=0.0):
    return lambda v: gain * (v - null) - cubic * (v - null) ** 3


@pytest.mark.parametrize("null, gain", [(1.37e-3, 7.5), (-2.2e-3, 19.0)])
def test_null_and_gain_of_a_known_preamp(null, gain):
    found, slope = trim.null_and_gain(preamp(null, gain, cubic=500.0), 0.0, 0.5e-3)
    assert found == pytest.approx(null, abs=0.2e-6)
    assert slope == pytest.approx(gain, rel=1e-3)


def test_null_of_an_inverted_preamp_fails():
    with pytest.raises(trim.TrimError):
        trim.null_and_gain(preamp(0.4e-3, -7.5), 0.0, 0.5e-3)


@pytest.mark.parametrize("value", [None, float("nan"), float("inf"), "0.1"])
def test_null_with_a_garbled_output_fails(value):
    with pytest.raises(trim.TrimError):
        trim.null_and_gain(lambda v: value, 0.0, 0.5e-3)


# -----------------------------------------------------------------------------
# Latch read-out
# -----------------------------------------------------------------------------
def test_settled_latch_gives_its_decision():
    from pon_trim import trim_bench

    # sp falls when inp wins, and the set-reset pair then holds outp high
    assert trim_bench.settled(0.02, 1.79, 1.8, 0.0, 1.8) == 1
    assert trim_bench.settled(1.79, 0.02, 0.0, 1.8, 1.8) == 0


def test_held_level_against_the_strongarm_is_no_decision():
    from pon_trim import trim_bench

    assert trim_bench.settled(0.02, 1.79, 0.0, 1.8, 1.8) is None
    assert trim_bench.settled(1.79, 0.02, 1.8, 0.0, 1.8) is None


def test_unsplit_strongarm_is_no_decision():
    from pon_trim import trim_bench

    # both StrongARM outputs still high, the pair holding an old level
    assert trim_bench.settled(1.8, 1.8, 1.8, 0.0, 1.8) is None
    assert trim_bench.settled(0.9, 0.7, 1.8, 0.0, 1.8) is None


@pytest.mark.parametrize("levels", [(2.5, 0.0, 1.8, 0.0), (0.0, 1.8, -0.5, 1.8),
                                    (float("nan"), 1.8, 1.8, 0.0)])
def test_latch_level_outside_the_rails_fails(levels):
    from pon_trim import trim_bench
    from pon_trim.spice import SimulationError

    with pytest.raises(SimulationError):
        trim_bench.settled(*levels, 1.8)


# -----------------------------------------------------------------------------
# Gain at the decision
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("null, gain", [(0.64e-3, 24.5), (-1.1e-3, 14.2)])
def test_secant_gives_a_known_gain_and_null(null, gain):
    found, slope = trim.secant(preamp(null, gain), 0.5e-3, 0.5e-3)
    assert found == pytest.approx(null, abs=1e-9)
    assert slope == pytest.approx(gain, rel=1e-9)


def test_secant_of_a_half_built_output_gives_half_the_gain():
    found, slope = trim.secant(preamp(0.2e-3, 0.5 * 24.0), 0.0, 0.5e-3)
    assert slope == pytest.approx(12.0, rel=1e-9)


def test_secant_of_an_inverted_output_fails():
    with pytest.raises(trim.TrimError):
        trim.secant(preamp(0.4e-3, -7.5), 0.0, 0.5e-3)
    with pytest.raises(trim.TrimError):
        trim.secant(preamp(0.4e-3, 7.5), 0.0, 0.0)


@pytest.mark.parametrize("value", [None, float("nan"), float("inf"), "0.1"])
def test_secant_with_a_garbled_output_fails(value):
    with pytest.raises(trim.TrimError):
        trim.secant(lambda v: value, 0.0, 0.5e-3)


def test_marks_are_zero_volt_corners_after_each_counting_edge():
    from pon_trim import trim_bench

    text = trim_bench.marks(50e-12)
    assert text.startswith("pwl(") and text.endswith(")")
    values = [float(field) for field in text[4:-1].split()]
    times, levels = values[::2], values[1::2]
    assert set(levels) == {0.0}
    assert times == sorted(times) and len(set(times)) == len(times)
    for history in (trim_bench.FIRST, trim_bench.LATER):
        edge = trim_bench.decision_edge(history)
        fine = [t for t in times if edge + 1e-12 < t <= edge + trim_bench.LAST_READ + 0.2e-9]
        gaps = [b - a for a, b in zip(fine, fine[1:])]
        assert max(gaps) == pytest.approx(50e-12, rel=1e-3)
        assert min(gaps) == pytest.approx(50e-12, rel=1e-3)
        assert fine[0] == pytest.approx(edge + 0.1e-9)
        assert fine[-1] >= edge + trim_bench.LAST_READ
    # nothing marked around the priming evaluation unless asked for
    assert not [t for t in times if 0.0 < t < trim_bench.decision_edge(trim_bench.FIRST)]
    assert trim_bench.decision_edge(0) == pytest.approx(0.2e-9)
    assert trim_bench.decision_edge(trim_bench.FIRST) == pytest.approx(0.2e-9 + 62.5e-9)
    assert trim_bench.decision_edge(trim_bench.LATER) == pytest.approx(0.2e-9 + 125e-9)
    assert trim_bench.decision_edge() - trim_bench.falling_edge() == pytest.approx(31.25e-9)
    assert trim_bench.decision_edge(2) - trim_bench.falling_edge(2, 0.55) == \
        pytest.approx(0.45 * 62.5e-9)
    assert trim_bench.falling_edge(0) == 0.0
    edge = trim_bench.decision_edge(trim_bench.FIRST)
    assert trim_bench.marks(0, (trim_bench.FIRST,)) == f"pwl(0 0 {edge:.6g} 0 {edge + 0.1e-9:.6g} 0)"


# -----------------------------------------------------------------------------
# First and later comparisons
# -----------------------------------------------------------------------------
class Histories:
    """Latch decisions whose threshold depends on the evaluations before the one that counts."""

    def __init__(self, thresholds, garbled=None):
        self.thresholds = thresholds
        self.garbled = garbled
        self.history = None
        self.calls = {history: 0 for history in thresholds}

    def set_history(self, history):
        if history not in self.thresholds:
            raise trim.TrimError(f"history {history}")
        self.history = history

    def decide_at(self, v):
        self.calls[self.history] += 1
        if self.garbled is not None and self.history == self.garbled:
            return None
        return 1 if v > self.thresholds[self.history] else 0


@pytest.mark.parametrize("first, later", [(0.221e-3, 0.211e-3), (-0.64e-3, -0.58e-3),
                                          (0.35e-3, 0.52e-3), (0.05e-3, -0.12e-3)])
def test_thresholds_after_two_histories(first, later):
    comparator = Histories({1: first, 2: later})
    found = trim.thresholds_after(comparator.decide_at, comparator.set_history, (1, 2),
                                  0.0, 0.3e-3, 10e-6, 20e-6, 8)
    assert found[0] == pytest.approx(first, abs=10e-6)
    assert found[1] == pytest.approx(later, abs=10e-6)
    assert comparator.history == 1


def test_later_threshold_near_the_first_takes_few_decisions():
    # the first's last bracket is 0.22 to 0.24 mV
    comparator = Histories({1: 0.221e-3, 2: 0.211e-3})
    first, later = trim.thresholds_after(comparator.decide_at, comparator.set_history, (1, 2),
                                         0.2e-3, 0.08e-3, 10e-6, 20e-6, 8)
    assert comparator.calls[2] == 4
    assert later - first == pytest.approx(-20e-6)
    comparator = Histories({1: 0.221e-3, 2: 0.236e-3})
    first, later = trim.thresholds_after(comparator.decide_at, comparator.set_history, (1, 2),
                                         0.2e-3, 0.08e-3, 10e-6, 20e-6, 8)
    assert comparator.calls[2] == 2
    assert later == pytest.approx(first)
    comparator = Histories({1: 0.221e-3, 2: 0.331e-3})
    first, later = trim.thresholds_after(comparator.decide_at, comparator.set_history, (1, 2),
                                         0.2e-3, 0.08e-3, 10e-6, 20e-6, 8)
    assert later == pytest.approx(0.331e-3, abs=10e-6)


def test_garbled_later_decision_fails_and_leaves_the_first_history():
    comparator = Histories({1: 0.1e-3, 2: 0.1e-3}, garbled=2)
    with pytest.raises(trim.TrimError):
        trim.thresholds_after(comparator.decide_at, comparator.set_history, (1, 2),
                              0.0, 0.3e-3, 0.04e-3, 20e-6, 8)
    assert comparator.history == 1


def test_worse_takes_the_larger_magnitude_in_both_orders():
    assert trim.worse(0.22e-3, -0.41e-3) == pytest.approx((-0.41e-3, 0.63e-3))
    assert trim.worse(-0.41e-3, 0.22e-3) == pytest.approx((-0.41e-3, 0.63e-3))
    assert trim.worse(0.52e-3, 0.35e-3) == pytest.approx((0.52e-3, 0.17e-3))
    assert trim.worse(0.35e-3, 0.52e-3) == pytest.approx((0.52e-3, 0.17e-3))
    assert trim.worse(-0.3e-3, -0.3e-3) == pytest.approx((-0.3e-3, 0.0))


@pytest.mark.parametrize("value", [None, float("nan"), float("inf"), "0.1", True])
def test_worse_of_a_garbled_threshold_fails(value):
    with pytest.raises(trim.TrimError):
        trim.worse(value, 0.1e-3)
    with pytest.raises(trim.TrimError):
        trim.worse(0.1e-3, value)


def test_comparisons_give_the_figures_in_mv():
    from pon_trim import trim_bench

    judged = trim_bench.comparisons({"threshold": 0.2e-3, "later": -0.3e-3})
    assert judged["residual"] == pytest.approx(0.3)
    assert judged["signed"] == pytest.approx(-0.3)
    assert judged["first"] == pytest.approx(0.2)
    assert judged["later"] == pytest.approx(-0.3)
    assert judged["gap"] == pytest.approx(0.5)
    judged = trim_bench.comparisons({"threshold": -0.3e-3, "later": 0.2e-3})
    assert judged["signed"] == pytest.approx(-0.3) and judged["gap"] == pytest.approx(0.5)
    with pytest.raises(trim.TrimError):
        trim_bench.comparisons({"threshold": float("nan"), "later": 0.2e-3})


def test_duty_bench_without_its_inputs_fails(monkeypatch, capsys):
    from pon_trim import trim_duty

    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(key, raising=False)
    assert trim_duty.main() == 1
    assert "trim duty bench failed" in capsys.readouterr().err
    assert trim_duty.duty_name(0.45) == "45" and trim_duty.duty_name(0.55) == "55"


# -----------------------------------------------------------------------------
# Proven and stepped brackets
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("threshold", [0.013e-3, -0.027e-3, 0.35e-3, -1.9e-3])
def test_proven_bracket_holds_a_known_threshold(threshold):
    decide = Decisions(threshold)
    low, high = trim.proven_bracket(decide, 0.0, 0.04e-3, 20e-6, 8)
    assert low <= threshold < high
    assert high - low == pytest.approx(20e-6)


def test_proven_bracket_decides_no_end_that_the_halving_moved():
    # the threshold lies well inside 0 +/- 40 uV, so both halvings prove an end
    decide = Decisions(0.005e-3)
    assert trim.proven_bracket(decide, 0.0, 0.04e-3, 20e-6, 8) == pytest.approx((0.0, 20e-6))
    assert decide.calls == 2


def test_proven_bracket_one_resolution_wide_decides_both_ends():
    decide = Decisions(0.221e-3)
    low, high = trim.proven_bracket(decide, 0.23e-3, 10e-6, 20e-6, 8)
    assert (low, high) == pytest.approx((0.22e-3, 0.24e-3)) and decide.calls == 2

    # below the low end, a bracket twice as wide beyond it is halved once
    decide = Decisions(0.211e-3)
    low, high = trim.proven_bracket(decide, 0.23e-3, 10e-6, 20e-6, 8)
    assert (low, high) == pytest.approx((0.2e-3, 0.22e-3)) and decide.calls == 2


def test_proven_bracket_with_a_swapped_sign_fails():
    with pytest.raises(trim.TrimError):
        trim.proven_bracket(Decisions(0.1e-3, sign=-1), 0.0, 0.04e-3, 20e-6, 8)
    with pytest.raises(trim.TrimError):
        trim.proven_bracket(Decisions(-0.1e-3, sign=-1), 0.0, 0.04e-3, 20e-6, 8)


@pytest.mark.parametrize("level", [None, 2, 0.5, "1", True])
def test_proven_bracket_with_a_garbled_decision_fails(level):
    with pytest.raises(trim.TrimError):
        trim.proven_bracket(lambda v: level, 0.0, 0.04e-3, 20e-6, 8)


@pytest.mark.parametrize("threshold", [0.41e-3, -0.17e-3, 2.9e-3, -3.6e-3, 0.0])
def test_stepped_bracket_holds_a_known_threshold(threshold):
    decide = Decisions(threshold)
    low, high = trim.stepped_bracket(decide, 0.1e-3, 0.32e-3, 20e-6, 8)
    assert low <= threshold < high
    assert high - low == pytest.approx(20e-6)


def test_stepped_bracket_steps_either_way_in_equal_decisions():
    # 0.47 mV above and below the estimate: one step, one doubled, then four halvings
    for threshold in (0.47e-3, -0.47e-3):
        decide = Decisions(threshold)
        low, high = trim.stepped_bracket(decide, 0.0, 0.32e-3, 20e-6, 8)
        assert low <= threshold < high
        assert decide.calls == 1 + 2 + 5


def test_stepped_bracket_near_its_estimate_takes_three_decisions():
    decide = Decisions(0.013e-3)
    trim.stepped_bracket(decide, 0.0, 40e-6, 20e-6, 8)
    assert decide.calls == 3


def test_stepped_bracket_gives_up_after_its_widenings():
    with pytest.raises(trim.TrimError):
        trim.stepped_bracket(Decisions(50e-3), 0.0, 0.32e-3, 20e-6, 4)
    with pytest.raises(trim.TrimError):
        trim.stepped_bracket(Decisions(-50e-3), 0.0, 0.32e-3, 20e-6, 4)
    with pytest.raises(trim.TrimError):
        trim.stepped_bracket(Decisions(0.1e-3, sign=-1), 0.0, 0.32e-3, 20e-6, 8)


@pytest.mark.parametrize("level", [None, 2, 0.5, "1", True])
def test_stepped_bracket_with_a_garbled_decision_fails(level):
    with pytest.raises(trim.TrimError):
        trim.stepped_bracket(lambda v: level, 0.0, 0.32e-3, 20e-6, 8)
    with pytest.raises(trim.TrimError):
        trim.stepped_bracket(Decisions(0.0), 0.0, 0.0, 20e-6, 8)


def test_known_decision_from_a_proven_bracket():
    assert trim.known_decision((0.1e-3, 0.12e-3), 0.0) == 0
    assert trim.known_decision((-0.12e-3, -0.1e-3), 0.0) == 1
    assert trim.known_decision((-0.01e-3, 0.01e-3), 0.0) is None
    assert trim.known_decision((0.0, 0.02e-3), 0.0) == 0
    assert trim.known_decision((-0.02e-3, 0.0), 0.0) == 1


# -----------------------------------------------------------------------------
# Search trials settled from the operating point
# -----------------------------------------------------------------------------
class OperatingPoint:
    """DC preamplifier output of a searching comparator whose null moves 1.4 mV a code."""

    def __init__(self, null16, gain=24.0, garbled=()):
        self.null16 = null16
        self.gain = gain
        self.garbled = garbled
        self.code = 16
        self.input = None

    def null(self):
        return self.null16 + 1.4e-3 * (self.code - 16)

    def preamp_output(self, differential):
        if self.garbled:
            return self.garbled[0]
        return self.gain * (differential - self.null())

    def set_input(self, differential):
        self.input = differential


def anchor(null16, share, bracket=None):
    threshold = null16 + share
    return {"code": 16, "null": null16, "unit": 0.7e-3, "threshold": threshold,
            "bracket": bracket or (threshold - 10e-6, threshold + 10e-6)}


def test_estimated_threshold_moves_with_the_null_by_the_step_ratio():
    from pon_trim import trim_bench

    known = {"threshold": -0.4e-3, "null": 0.2e-3}
    assert trim_bench.estimated(known, 1.6e-3) == pytest.approx(-0.4e-3 + 1.034 * 1.4e-3)
    assert trim_bench.estimated(known, -1.2e-3) == pytest.approx(-0.4e-3 - 1.034 * 1.4e-3)


def test_far_trials_settle_on_either_side_and_near_ones_are_timed():
    from pon_trim import trim_bench

    point = OperatingPoint(null16=0.5e-3)
    reference = anchor(0.5e-3, -0.3e-3)
    expected = {8: 1, 12: 1, 14: 1, 24: 0, 20: 0, 18: 0, 17: 0}
    for code, level in expected.items():
        point.code = code
        assert trim_bench.settled_trial(point, reference) == level
        assert point.input == 0.0

    # code 15's estimate, 1.25 mV below zero, clears 0.1 mV plus 10% of the null's move
    point.code = 15
    assert trim_bench.settled_trial(point, reference) == 1
    reference = anchor(0.5e-3, 0.78e-3)
    assert trim_bench.settled_trial(point, reference) is None


def test_anchor_code_settles_from_its_bracket_unless_zero_lies_inside():
    from pon_trim import trim_bench

    point = OperatingPoint(null16=0.0)
    assert trim_bench.settled_trial(point, anchor(0.0, 0.2e-3)) == 0
    assert trim_bench.settled_trial(point, anchor(0.0, -0.2e-3)) == 1
    assert trim_bench.settled_trial(point, anchor(0.0, 0.0, (-10e-6, 10e-6))) is None


@pytest.mark.parametrize("value", [float("nan"), None, "0.1"])
def test_settled_trial_with_a_garbled_output_fails(value):
    from pon_trim import trim_bench

    point = OperatingPoint(null16=0.5e-3, garbled=(value,))
    point.code = 8
    with pytest.raises(trim.TrimError):
        trim_bench.settled_trial(point, anchor(0.5e-3, -0.3e-3))


# -----------------------------------------------------------------------------
# Latch levels read at a halted transient's time point
# -----------------------------------------------------------------------------
class Vectors:
    def __init__(self, vectors):
        self.vectors = vectors

    def vector(self, name):
        return self.vectors[name]

    def last(self, name):
        return self.vectors[name][-1]


def halted_latch():
    from types import SimpleNamespace

    times = [62.7e-9, 64.95e-9, 65.0e-9, 65.005e-9]
    vectors = {"time": times, "xcmp.xlat.sp": [1.8, 0.9, 0.02, 0.01],
               "xcmp.xlat.sn": [1.8, 1.0, 1.79, 1.8], "outp": [0.0, 0.0, 1.7, 1.8],
               "outn": [1.8, 1.8, 0.1, 0.0]}
    return SimpleNamespace(session=Vectors(vectors))


def test_latch_levels_at_the_read_and_at_the_last_point():
    from pon_trim import trim_bench

    latch = halted_latch()
    assert trim_bench.TrimBench.latch_levels(latch, 65.0e-9) == [0.02, 1.79, 1.7, 0.1]
    assert trim_bench.TrimBench.latch_levels(latch, 62.7e-9) == [1.8, 1.8, 0.0, 1.8]
    assert trim_bench.TrimBench.latch_levels(latch) == [0.01, 1.8, 1.8, 0.0]


def test_latch_levels_without_a_point_at_the_read_fail():
    from pon_trim import trim_bench
    from pon_trim.spice import SimulationError

    with pytest.raises(SimulationError):
        trim_bench.TrimBench.latch_levels(halted_latch(), 65.002e-9)
