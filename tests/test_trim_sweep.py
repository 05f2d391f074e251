# =============================================================================
# test_trim_sweep.py   trim sweep deck on a behavioural comparator
# =============================================================================
import shutil
from pathlib import Path

import pytest

from pon_trim import spice

DECK = Path(__file__).parent.parent / "benches" / "trim_sweep.sp"
STEP = 1.4e-3
MIDSCALE = 0.7e-3
GAIN = 8.0

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")


def comparator(gain=GAIN, swapped=()):
    """Preamplifier outputs that cross at midscale + (k - 15.5) steps, less half a step searching."""
    lines = " + ".join(f"{-1 if index in swapped else 1}*v(t{index})" for index in range(1, 32))
    offset = (f"({MIDSCALE} + {STEP}*(({lines})/v(vdd) - 15.5)"
              f" - {STEP / 2}*v(search)/v(vdd))")
    ports = " ".join(f"t{index}" for index in range(1, 32))
    return f"""\
.subckt comparator inp inn clk {ports} search outp outn vref ibias vdd vss
bpop pop vss v = 0.9 + {gain / 2}*(v(inp) - v(inn) - {offset})
bpon pon vss v = 0.9 - {gain / 2}*(v(inp) - v(inn) - {offset})
rbias ibias vss 10k
rref vref vss 1meg
routp outp vss 1meg
routn outn vss 1meg
.ends
"""


def sweep(tmp_path, **options):
    title, _, body = DECK.read_text().partition("\n")
    body = body.replace(".include $ROOT/spice/comparator.spice", comparator(**options))
    deck = "\n".join([title, ".param vdd = 1.8 vref = 1.2", body])
    return spice.figures(spice.batch(deck, tmp_path, "sweep"))


def test_known_steps_and_reach(tmp_path):
    found = sweep(tmp_path)
    assert found["monotonic"] == 1
    assert found["max_step_mv"] == pytest.approx(1e3 * STEP, abs=2e-3)
    assert found["min_step_mv"] == pytest.approx(1e3 * STEP, abs=2e-3)
    assert found["reach_mv"] == pytest.approx(15.5e3 * STEP, abs=5e-3)
    assert found["offset_mid_mv"] == pytest.approx(1e3 * MIDSCALE, abs=2e-3)
    assert found["search_step_ratio"] == pytest.approx(0.5, abs=0.01)


def test_swapped_unit_is_not_monotonic(tmp_path):
    found = sweep(tmp_path, swapped=(20,))
    assert found["monotonic"] == 0
    assert found["max_step_mv"] == pytest.approx(1e3 * STEP, abs=2e-3)


def test_inverted_preamplifier_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        sweep(tmp_path, gain=-GAIN)
