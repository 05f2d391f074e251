# =============================================================================
# test_trim_sweep.py   trim sweep on a behavioural comparator
# =============================================================================
import pytest

from pon_trim import trim, trim_sweep

STEP = 1.4e-3
MIDSCALE = 0.7e-3
GAIN = 24.0


class Preamp:
    """Outputs that cross at midscale + (k - 15.5) steps, less half a step searching.

    Unit `swapped` sinks from the other side, and cubic bends the output.
    """

    def __init__(self, gain=GAIN, step=STEP, swapped=(), cubic=0.0, garbled_at=None):
        self.gain = gain
        self.step = step
        self.swapped = swapped
        self.cubic = cubic
        self.garbled_at = garbled_at
        self.code = 0
        self.searching = False
        self.points = 0

    def set_code(self, code):
        self.code = code

    def set_search(self, on):
        self.searching = on

    def null(self, code=None, searching=None):
        code = self.code if code is None else code
        searching = self.searching if searching is None else searching
        units = sum(-1 if unit in self.swapped else 1 for unit in range(1, code + 1))
        return MIDSCALE + self.step * (units - 15.5) - (self.step / 2 if searching else 0.0)

    def output(self, v):
        self.points += 1
        if self.garbled_at is not None and self.code == self.garbled_at:
            return float("nan")
        x = v - self.null()
        return self.gain * x - self.cubic * x ** 3


def test_known_steps_and_reach():
    preamp = Preamp(cubic=2e3)
    offsets, searched, points = trim_sweep.dc_nulls(preamp.output, preamp.set_code,
                                                    preamp.set_search)
    assert points == preamp.points
    for code, found in enumerate(offsets):
        assert found == pytest.approx(preamp.null(code, False), abs=2e-6)
    found = trim_sweep.transfer(offsets, searched)
    assert found["monotonic"] == 1
    assert found["max_step"] == pytest.approx(STEP, abs=3e-6)
    assert found["min_step"] == pytest.approx(STEP, abs=3e-6)
    assert found["reach"] == pytest.approx(15.5 * STEP, abs=3e-6)
    assert found["midscale"] == pytest.approx(MIDSCALE, abs=2e-6)
    assert found["search_step_ratio"] == pytest.approx(0.5, abs=0.01)


def test_swapped_unit_is_not_monotonic():
    preamp = Preamp(swapped=(20,))
    offsets, searched, _ = trim_sweep.dc_nulls(preamp.output, preamp.set_code, preamp.set_search)
    found = trim_sweep.transfer(offsets, searched)
    assert found["monotonic"] == 0
    assert found["max_step"] == pytest.approx(STEP, abs=3e-6)


def test_falling_transfer_is_monotonic():
    offsets = [-k * STEP for k in range(32)]
    assert trim_sweep.transfer(offsets)["monotonic"] == 1


def test_inverted_preamplifier_fails():
    preamp = Preamp(gain=-GAIN)
    with pytest.raises(trim.TrimError):
        trim_sweep.dc_nulls(preamp.output, preamp.set_code, preamp.set_search)


@pytest.mark.parametrize("code", [0, 7, 31])
def test_garbled_output_fails(code):
    preamp = Preamp(garbled_at=code)
    with pytest.raises(trim.TrimError):
        trim_sweep.dc_nulls(preamp.output, preamp.set_code, preamp.set_search)


@pytest.mark.parametrize("offsets", [[0.0] * 31, [0.0] * 31 + [float("nan")],
                                     [0.0] * 31 + [None]])
def test_garbled_transfer_fails(offsets):
    with pytest.raises(trim.TrimError):
        trim_sweep.transfer(offsets)


def test_null_outside_the_range_fails():
    with pytest.raises(trim.TrimError):
        trim_sweep.secant_null(lambda v: 10.0 * (v - 0.8), 0.0, 10.0)


def test_scaled_transfer_goes_through_both_decision_nulls():
    preamp = Preamp()
    offsets = [preamp.null(code, False) for code in range(32)]
    ends = (offsets[0] - 0.77e-3, offsets[-1] + 0.66e-3)
    ratio, mapped = trim_sweep.scaled(offsets, ends)
    assert ratio == pytest.approx((offsets[-1] - offsets[0] + 1.43e-3) / (31 * STEP))
    assert mapped(offsets[0]) == pytest.approx(ends[0])
    assert mapped(offsets[-1]) == pytest.approx(ends[1])
    found = trim_sweep.transfer([mapped(value) for value in offsets])
    assert found["max_step"] == pytest.approx(ratio * STEP)


def test_scaled_transfer_needs_a_positive_ratio():
    offsets = [k * STEP for k in range(32)]
    with pytest.raises(trim.TrimError):
        trim_sweep.scaled(offsets, (offsets[-1], offsets[0]))
    with pytest.raises(trim.TrimError):
        trim_sweep.scaled([0.0] * 32, (0.0, 1e-3))


def test_direct_reach_takes_the_smaller_side():
    assert trim_sweep.reach_direct((-22.4e-3, 22.9e-3), 0.1e-3) == pytest.approx(22.5e-3)
    assert trim_sweep.reach_direct((-22.9e-3, 22.4e-3), -0.1e-3) == pytest.approx(22.5e-3)


def test_compared_steps_find_the_understated_one_in_both_orders():
    dc = [k * STEP for k in range(32)]
    direct = [1.03 * value for value in dc]
    direct[10:] = [value + 5e-6 for value in direct[10:]]
    compared = trim_sweep.compare_steps(direct, dc, 1.03)
    assert compared["understated"] == pytest.approx(5e-6)
    assert compared["difference"] == pytest.approx(5e-6)
    assert compared["max_understated"] == pytest.approx(5e-6)
    # a step read short at the decision is an overstatement, not an understatement
    direct = [1.03 * value for value in dc]
    direct[10:] = [value - 5e-6 for value in direct[10:]]
    compared = trim_sweep.compare_steps(direct, dc, 1.03)
    assert compared["understated"] == pytest.approx(0.0, abs=1e-12)
    assert compared["difference"] == pytest.approx(5e-6)
    with pytest.raises(trim.TrimError):
        trim_sweep.compare_steps(direct[:-1], dc, 1.03)


def test_bench_without_its_inputs_fails(monkeypatch, capsys):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(key, raising=False)
    assert trim_sweep.main() == 1
    assert "trim sweep bench failed" in capsys.readouterr().err
