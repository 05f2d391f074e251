# =============================================================================
# test_memory.py   memory bench on a behavioural comparator
# =============================================================================
import math
import shutil
from pathlib import Path

import pytest

from pon_trim import memory_bench, spice

DECK = Path(__file__).parent.parent / "benches" / "memory.sp"
STEP = 1.4e-3
RESIDUE = 0.6
TAU = 45e-9
SETTLE = 41e-9
INPUT_TAU = 1.5e-9
DECISION_STEP_RATIO = 1.034

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")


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


def project(tmp_path, after_positive, after_negative, **options):
    """A project root whose comparator is the behavioural one, with header and netlist."""
    root = tmp_path / "root"
    (root / "spice").mkdir(parents=True)
    (root / "benches").mkdir()
    shutil.copy(DECK, root / "benches" / "memory.sp")
    (root / "spice" / "comparator.spice").write_text(
        comparator(after_positive, after_negative, **options))
    header = tmp_path / "header.spice"
    header.write_text(".param vdd = 1.8 vref = 1.2\n")
    netlist = tmp_path / "netlist.spice"
    netlist.write_text("* no cells\n")
    return root, header, netlist


def run(tmp_path, after_positive=0.02, after_negative=0.02, **options):
    root, header, netlist = project(tmp_path, after_positive, after_negative, **options)
    found, _, _ = memory_bench.run(header, netlist, tmp_path / "runs", root)
    return found


def expected_mv(k, code, residue):
    """Shift of the threshold, th - offset = k E (offset - residue) / (1 - k E).

    The deck's input reaches the comparator through 1 kOhm and 1.5 pF, which
    lags the low-pass's start by INPUT_TAU and raises E by TAU / (TAU - INPUT_TAU).
    """
    offset = STEP * (code - 15)
    memory = k * math.exp(-SETTLE / TAU) * TAU / (TAU - INPUT_TAU)
    return 1e3 * memory * (offset - residue) / (1 - memory)


@needs_ngspice
def test_known_shifts(tmp_path):
    found = run(tmp_path)
    for code in (0, 15, 31):
        assert found[f"reference_code{code}_mv"] == pytest.approx(1e3 * STEP * (code - 15), abs=0.03)
        assert found[f"shift_code{code}_pos_mv"] == pytest.approx(expected_mv(0.02, code, RESIDUE), abs=0.03)
        assert found[f"shift_code{code}_neg_mv"] == pytest.approx(expected_mv(0.02, code, -RESIDUE), abs=0.03)
    assert found["shift_mv"] == pytest.approx(abs(expected_mv(0.02, 0, RESIDUE)), abs=0.03)


@needs_ngspice
def test_thresholds_on_the_grid(tmp_path):
    # midpoints of 15.6 uV brackets whose ends are whole steps, whatever the estimate
    step_mv = 1e3 * 0.002 / 128
    found = run(tmp_path, after_positive=0.013, after_negative=0.007)
    for code in (0, 15, 31):
        reference = found[f"reference_code{code}_mv"] / step_mv - 0.5
        assert reference == pytest.approx(round(reference), abs=1e-3)
        for sign in ("pos", "neg"):
            shift = found[f"shift_code{code}_{sign}_mv"] / step_mv
            assert shift == pytest.approx(round(shift), abs=1e-3)


@needs_ngspice
def test_worst_after_a_positive_residue(tmp_path):
    found = run(tmp_path, after_positive=0.03, after_negative=0.01)
    assert found["shift_mv"] == pytest.approx(abs(expected_mv(0.03, 0, RESIDUE)), abs=0.03)
    assert found["shift_code0_pos_mv"] < 0


@needs_ngspice
def test_worst_after_a_negative_residue(tmp_path):
    found = run(tmp_path, after_positive=0.01, after_negative=0.03)
    assert found["shift_mv"] == pytest.approx(expected_mv(0.03, 31, -RESIDUE), abs=0.03)
    assert found["shift_code31_neg_mv"] > 0


@needs_ngspice
def test_small_shift_within_the_near_bracket(tmp_path):
    found = run(tmp_path, after_positive=0.002, after_negative=0.002)
    assert found["shift_code15_pos_mv"] == pytest.approx(expected_mv(0.002, 15, RESIDUE), abs=0.02)
    assert found["shift_code15_neg_mv"] == pytest.approx(expected_mv(0.002, 15, -RESIDUE), abs=0.02)
    assert found["shift_mv"] == pytest.approx(abs(expected_mv(0.002, 0, RESIDUE)), abs=0.02)


@needs_ngspice
def test_small_shifts_take_few_decisions(tmp_path):
    # three thresholds a code, each from an estimate within a few steps
    root, header, netlist = project(tmp_path, 0.002, 0.002)
    found, by_code, _ = memory_bench.run(header, netlist, tmp_path / "runs", root)
    for code in memory_bench.CODES:
        assert by_code[code]["decisions"] <= 16
    assert found["decisions"] == sum(by_code[code]["decisions"] for code in memory_bench.CODES)


@needs_ngspice
def test_shift_of_tens_of_mv_is_stepped_out_to(tmp_path):
    # the expected shift's lag correction holds to about 0.2% here
    found = run(tmp_path, after_positive=0.114, after_negative=0.114)
    for code in (0, 15, 31):
        assert found[f"shift_code{code}_pos_mv"] == pytest.approx(expected_mv(0.114, code, RESIDUE), abs=0.1)
        assert found[f"shift_code{code}_neg_mv"] == pytest.approx(expected_mv(0.114, code, -RESIDUE), abs=0.1)
    assert found["shift_mv"] == pytest.approx(expected_mv(0.114, 31, -RESIDUE), abs=0.1)
    assert 25 < found["shift_mv"] < 35


@needs_ngspice
def test_shift_beyond_the_bracket_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        run(tmp_path, after_positive=0.3, after_negative=0.3)


@needs_ngspice
def test_comparator_that_never_decides_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        run(tmp_path, decides=False)


# -----------------------------------------------------------------------------
# Figures of the three runs
# -----------------------------------------------------------------------------
def code_log(code, reference, positive, negative, decisions=14, shift=None):
    shift = max(abs(positive), abs(negative)) if shift is None else shift
    return "\n".join([
        "Circuit: memory",
        f"code = {code:e}",
        f"reference_mv = {reference:e}",
        f"shift_pos_mv = {positive:e}",
        f"shift_neg_mv = {negative:e}",
        f"shift_mv = {shift:e}",
        f"decisions = {decisions:e}",
    ])


def parts(reference, positive, negative, decisions=14):
    return {"reference_mv": reference, "shift_pos_mv": positive, "shift_neg_mv": negative,
            "shift_mv": max(abs(positive), abs(negative)), "decisions": decisions}


def test_code_figures_known_answer():
    read = memory_bench.code_figures(code_log(15, -0.5, -0.203, 0.18, 17), 15)
    assert read == {"reference_mv": -0.5, "shift_pos_mv": -0.203, "shift_neg_mv": 0.18,
                    "shift_mv": 0.203, "decisions": 17}


def test_combined_known_answer():
    found = memory_bench.combined({
        0: parts(-21.0, -0.242, 0.156, 13),
        15: parts(0.2, -0.203, 0.180, 12),
        31: parts(22.4, -0.169, 0.244, 15),
    })
    assert found["shift_mv"] == pytest.approx(0.244)
    assert found["decisions"] == 40
    assert found["reference_code31_mv"] == 22.4
    assert found["shift_code0_pos_mv"] == -0.242
    assert found["shift_code15_neg_mv"] == 0.180


@pytest.mark.parametrize("large, small", [(0, 31), (31, 0)])
def test_worst_code_either_order(large, small):
    by_code = {large: parts(0.0, -0.5, 0.1), small: parts(0.0, -0.2, 0.1),
               15: parts(0.0, -0.1, 0.1)}
    assert memory_bench.combined(by_code)["shift_mv"] == pytest.approx(0.5)


@pytest.mark.parametrize("positive, negative", [(-0.7, 0.3), (-0.3, 0.7), (0.7, -0.3), (0.3, -0.7)])
def test_worst_sign_either_order(positive, negative):
    by_code = {0: parts(0.0, 0.1, -0.1), 15: parts(0.0, positive, negative),
               31: parts(0.0, 0.1, -0.1)}
    assert memory_bench.combined(by_code)["shift_mv"] == pytest.approx(0.7)


def test_missing_code_fails():
    with pytest.raises(memory_bench.MemoryBenchError):
        memory_bench.combined({0: parts(0.0, 0.1, 0.1), 15: parts(0.0, 0.1, 0.1)})


@pytest.mark.parametrize("name", ["code", "reference_mv", "shift_pos_mv", "shift_neg_mv",
                                  "shift_mv", "decisions"])
def test_missing_figure_fails(name):
    log = "\n".join(line for line in code_log(0, 1.0, -0.2, 0.1).splitlines()
                    if not line.startswith(name + " "))
    with pytest.raises(memory_bench.MemoryBenchError):
        memory_bench.code_figures(log, 0)


@pytest.mark.parametrize("log", [
    "",
    "error: 1 memory measures failed or a threshold was not bracketed within 64 mV",
    code_log(0, 1.0, -0.2, 0.1).replace("shift_pos_mv = ", "shift_pos_mv = nan"),
    code_log(0, 1.0, -0.2, 0.1).replace("decisions = ", "decisions = -"),
    code_log(15, 1.0, -0.2, 0.1),
    code_log(0, 1.0, -0.2, 0.1, shift=0.1),
    code_log(0, 1.0, -0.2, 0.1, decisions=12.5),
])
def test_garbled_log_fails(log):
    with pytest.raises(memory_bench.MemoryBenchError):
        memory_bench.code_figures(log, 0)


def test_code_outside_the_three_fails():
    with pytest.raises(memory_bench.MemoryBenchError):
        memory_bench.code_deck("title\n", "header", "netlist", "root", 16)


def test_code_deck_sets_the_code():
    deck = memory_bench.code_deck(DECK.read_text(), "h.spice", "n.spice", "/root", 31)
    lines = deck.splitlines()
    assert lines[0] == DECK.read_text().splitlines()[0]
    assert lines[1:4] == [".include h.spice", ".include n.spice", ".param trim_code = 31"]
    assert "$ROOT" not in deck
    assert ".include /root/spice/comparator.spice" in lines


def test_outside_signoff_fails(monkeypatch, capsys):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(key, raising=False)
    assert memory_bench.main() == 1
    assert "shift_mv" not in capsys.readouterr().out


@needs_ngspice
def test_one_code_failing_fails_the_bench(tmp_path, monkeypatch, capsys):
    root, header, netlist = project(tmp_path, 0.02, 0.02, decides=False)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "runs"))
    monkeypatch.chdir(root)
    assert memory_bench.main() == 1
    assert "shift_mv" not in capsys.readouterr().out


@needs_ngspice
def test_bench_prints_every_figure(tmp_path, monkeypatch, capsys):
    root, header, netlist = project(tmp_path, 0.02, 0.02)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "runs"))
    monkeypatch.chdir(root)
    assert memory_bench.main() == 0
    found = spice.figures(capsys.readouterr().out)
    for code in memory_bench.CODES:
        for name in ("reference_code{}_mv", "shift_code{}_pos_mv", "shift_code{}_neg_mv"):
            assert name.format(code) in found
    assert found["shift_mv"] == pytest.approx(abs(expected_mv(0.02, 0, RESIDUE)), abs=0.03)
    assert found["decisions"] > 9
