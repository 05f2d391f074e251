# =============================================================================
# test_memory.py   memory deck on a behavioural comparator
# =============================================================================
import math
import shutil
from pathlib import Path

import pytest

from pon_trim import spice

DECK = Path(__file__).parent.parent / "benches" / "memory.sp"
STEP = 1.4e-3
RESIDUE = 0.6
TAU = 45e-9
SETTLE = 41e-9
INPUT_TAU = 1.5e-9
DECISION_STEP_RATIO = 1.034

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")


def comparator(after_positive, after_negative, decides=True):
    """Threshold at the code's offset, less a memory of k (held - input).

    held is the input through a 45 ns low-pass, so the memory is zero for a
    steady input and k E (residue - threshold) when read 41 ns after the step,
    with E = exp(-41 / 45). The DC null of pop and pon is the code's offset
    over DECISION_STEP_RATIO, as the trim step at the decision is larger than
    between DC nulls.
    """
    ports = " ".join(f"t{index}" for index in range(1, 32))
    lines = " + ".join(f"v(t{index})" for index in range(1, 32))
    output = ("v(vdd) * (0.5 + 0.5*tanh((v(vd) - v(off) + v(mem)) / 1e-6))"
              if decides else "0")
    return f"""\
.subckt comparator inp inn clk {ports} search outp outn vref ibias vdd vss
bvd   vd   vss  v = v(inp) - v(inn)
rhold vd   held {TAU / 1e-12}
chold held vss  1p
boff  off  vss  v = {STEP}*(({lines})/v(vdd) - 15)
bmem  mem  vss  v = {after_positive}*(v(held) - v(vd))*u(v(held) - v(vd))
+                 + {after_negative}*(v(held) - v(vd))*u(v(vd) - v(held))
bpop  pop  vss  v = 0.9 + 4*(v(vd) - v(off)/{DECISION_STEP_RATIO})
bpon  pon  vss  v = 0.9 - 4*(v(vd) - v(off)/{DECISION_STEP_RATIO})
boutp outp vss  v = {output}
boutn outn vss  v = v(vdd) - v(outp)
rbias ibias vss 10k
rref  vref vss  1meg
.ends

.subckt sky130_fd_sc_hd__clkbuf_4 a vgnd vnb vpb vpwr x
bx x vgnd v = v(vpwr) * (0.5 + 0.5*tanh((v(a) - v(vpwr)/2) / 0.01))
.ends

.subckt sky130_fd_sc_hd__inv_2 a vgnd vnb vpb vpwr y
ry a vgnd 1meg
by y vgnd v = v(vpwr) * (0.5 - 0.5*tanh((v(a) - v(vpwr)/2) / 0.01))
.ends
"""


def run(tmp_path, after_positive=0.02, after_negative=0.02, **options):
    title, _, body = DECK.read_text().partition("\n")
    body = body.replace(".include $ROOT/spice/comparator.spice",
                        comparator(after_positive, after_negative, **options))
    deck = "\n".join([title, ".param vdd = 1.8 vref = 1.2", body])
    return spice.figures(spice.batch(deck, tmp_path, "memory"))


def expected_mv(k, code, residue):
    """Shift of the threshold, th - offset = k E (offset - residue) / (1 - k E).

    The deck's input reaches the comparator through 1 kOhm and 1.5 pF, which
    lags the low-pass's start by INPUT_TAU and raises E by TAU / (TAU - INPUT_TAU).
    """
    offset = STEP * (code - 15)
    memory = k * math.exp(-SETTLE / TAU) * TAU / (TAU - INPUT_TAU)
    return 1e3 * memory * (offset - residue) / (1 - memory)


def test_known_shifts(tmp_path):
    found = run(tmp_path)
    for code in (0, 15, 31):
        assert found[f"reference_code{code}_mv"] == pytest.approx(1e3 * STEP * (code - 15), abs=0.03)
        assert found[f"shift_code{code}_pos_mv"] == pytest.approx(expected_mv(0.02, code, RESIDUE), abs=0.03)
        assert found[f"shift_code{code}_neg_mv"] == pytest.approx(expected_mv(0.02, code, -RESIDUE), abs=0.03)
    assert found["shift_mv"] == pytest.approx(abs(expected_mv(0.02, 0, RESIDUE)), abs=0.03)


def test_worst_after_a_positive_residue(tmp_path):
    found = run(tmp_path, after_positive=0.03, after_negative=0.01)
    assert found["shift_mv"] == pytest.approx(abs(expected_mv(0.03, 0, RESIDUE)), abs=0.03)
    assert found["shift_code0_pos_mv"] < 0


def test_worst_after_a_negative_residue(tmp_path):
    found = run(tmp_path, after_positive=0.01, after_negative=0.03)
    assert found["shift_mv"] == pytest.approx(expected_mv(0.03, 31, -RESIDUE), abs=0.03)
    assert found["shift_code31_neg_mv"] > 0


def test_small_shift_within_the_near_bracket(tmp_path):
    found = run(tmp_path, after_positive=0.002, after_negative=0.002)
    assert found["shift_code15_pos_mv"] == pytest.approx(expected_mv(0.002, 15, RESIDUE), abs=0.02)
    assert found["shift_code15_neg_mv"] == pytest.approx(expected_mv(0.002, 15, -RESIDUE), abs=0.02)
    assert found["shift_mv"] == pytest.approx(abs(expected_mv(0.002, 0, RESIDUE)), abs=0.02)


def test_small_shifts_take_few_decisions(tmp_path):
    # nine thresholds, each from an estimate within a few steps
    found = run(tmp_path, after_positive=0.002, after_negative=0.002)
    assert found["decisions"] <= 45


def test_shift_of_tens_of_mv_is_stepped_out_to(tmp_path):
    # the expected shift's lag correction holds to about 0.2% here
    found = run(tmp_path, after_positive=0.114, after_negative=0.114)
    for code in (0, 15, 31):
        assert found[f"shift_code{code}_pos_mv"] == pytest.approx(expected_mv(0.114, code, RESIDUE), abs=0.1)
        assert found[f"shift_code{code}_neg_mv"] == pytest.approx(expected_mv(0.114, code, -RESIDUE), abs=0.1)
    assert found["shift_mv"] == pytest.approx(expected_mv(0.114, 31, -RESIDUE), abs=0.1)
    assert 25 < found["shift_mv"] < 35


def test_shift_beyond_the_bracket_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        run(tmp_path, after_positive=0.3, after_negative=0.3)


def test_comparator_that_never_decides_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        run(tmp_path, decides=False)
