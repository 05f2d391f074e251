# =============================================================================
# test_first_comparison.py   latch offset copy of the comparator
# =============================================================================
import pytest

from pon_trim.first_comparison import offset_comparator
from pon_trim.spice import SimulationError


def comparator_root(tmp_path, text):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "comparator.spice").write_text(text)
    return tmp_path


def test_offset_in_series_with_the_latch_inp(tmp_path):
    root = comparator_root(tmp_path, ".subckt comparator\nxlat pop pon clk outp outn vdd vss latch\n"
                                     ".ends\n")
    text = offset_comparator(root, tmp_path, 18.0).read_text()
    assert "vlatchos latch_inp pop 0.018\n" in text
    assert "xlat latch_inp pon clk outp outn vdd vss latch" in text
    assert "xlat pop pon" not in text


def test_negative_offset_keeps_its_sign(tmp_path):
    root = comparator_root(tmp_path, "xlat pop pon clk outp outn vdd vss latch\n")
    assert "vlatchos latch_inp pop -0.0025\n" in offset_comparator(root, tmp_path, -2.5).read_text()


@pytest.mark.parametrize("text", ["xlat pon pop clk outp outn vdd vss latch\n",
                                  "xlat pop pon clk a\nxlat pop pon clk b\n", ""])
def test_a_comparator_without_one_latch_instance_fails(tmp_path, text):
    root = comparator_root(tmp_path, text)
    with pytest.raises(SimulationError):
        offset_comparator(root, tmp_path, 18.0)


def test_a_missing_comparator_fails(tmp_path):
    with pytest.raises(OSError):
        offset_comparator(tmp_path, tmp_path, 18.0)
