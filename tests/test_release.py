# =============================================================================
# test_release.py   equaliser release time on known waveforms
# =============================================================================
import math

import pytest

from pon_trim.release_bench import release_time
from pon_trim.spice import SimulationError

NS = 1e-9


def ramp(start, rate, stop=40 * NS, step=0.1 * NS):
    """0 V until start, then rate V/s up to 1.8 V."""
    count = int(round(stop / step)) + 1
    times = [k * step for k in range(count)]
    return times, [min(1.8, max(0.0, rate * (t - start))) for t in times]


def test_ramp_crossing():
    # 1.2 V reached 1.2 / 0.2e9 = 6 ns after the ramp starts at 12 ns, 2 ns after the edge
    times, values = ramp(12 * NS, 0.2e9)
    assert release_time(times, values, 10 * NS, 1.2) == pytest.approx(8 * NS, abs=1e-3 * NS)


def test_slower_ramp_reads_twice_the_time():
    fast = release_time(*ramp(10 * NS, 0.4e9), 10 * NS, 1.2)
    slow = release_time(*ramp(10 * NS, 0.2e9), 10 * NS, 1.2)
    assert fast == pytest.approx(3 * NS, abs=1e-3 * NS)
    assert slow == pytest.approx(2 * fast, rel=1e-3)


def test_start_between_samples():
    times = [0.0, 1 * NS, 2 * NS, 3 * NS]
    values = [0.0, 0.0, 1.0, 2.0]
    assert release_time(times, values, 0.5 * NS, 1.5) == pytest.approx(2.0 * NS)


def test_falling_gate_never_releases():
    times, values = ramp(0.0, 0.2e9)
    with pytest.raises(SimulationError):
        release_time(times, list(reversed(values)), 10 * NS, 1.2)


def test_gate_already_high_at_start():
    times, values = ramp(0.0, 1e9)
    with pytest.raises(SimulationError):
        release_time(times, values, 10 * NS, 1.2)


def test_no_rise_within_waveform():
    times, values = ramp(35 * NS, 0.1e9)
    with pytest.raises(SimulationError):
        release_time(times, values, 10 * NS, 1.2)


@pytest.mark.parametrize("times, values", [
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0], [0.0]),
    ([], []),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 2.0]),
    ([0.0, 1.0, 2.0], [0.0, math.nan, 2.0]),
])
def test_garbled_waveform_fails(times, values):
    with pytest.raises(SimulationError):
        release_time(times, values, 0.5, 1.2)


def test_start_outside_waveform_fails():
    times, values = ramp(12 * NS, 0.2e9)
    with pytest.raises(SimulationError):
        release_time(times, values, 50 * NS, 1.2)
