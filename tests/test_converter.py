# =============================================================================
# test_converter.py   ideal codes and worst error of the converter bench
# =============================================================================
import pytest

from pon_trim import converter

VREF = 1.2
LSB = 2 * VREF / 1024


@pytest.mark.parametrize("vin, code", [
    (0.0, 512), (0.005, 514), (-0.005, 509), (0.3, 640), (-1.19, 4),
    (1.19, 1019), (1.3, 1023), (-1.3, 0), (LSB * 0.999, 512), (-LSB * 0.001, 511),
])
def test_ideal_code(vin, code):
    assert converter.ideal_code(vin, VREF) == code


def test_ideal_code_follows_the_reference():
    # half the reference doubles the codes away from midscale
    assert converter.ideal_code(0.3, 0.6) == 512 + 256


def test_worst_error_in_both_orders():
    log_a = "vin_1 = 0.3\ncode_1 = 641\nvin_2 = -1.19\ncode_2 = 1\n"
    log_b = "vin_1 = -1.19\ncode_1 = 1\nvin_2 = 0.3\ncode_2 = 641\n"
    assert max(converter.errors(converter.read_log(log_a), VREF)) == 3
    assert max(converter.errors(converter.read_log(log_b), VREF)) == 3


def test_sign_of_the_error_does_not_hide_it():
    pairs = converter.read_log("vin_1 = 0.005\ncode_1 = 511\n")
    assert converter.errors(pairs, VREF) == [3]


@pytest.mark.parametrize("text", [
    "",
    "vin_1 = 0.3\n",
    "code_1 = 640\n",
    "vin_1 = 0.3\ncode_1 = 640.5\n",
    "vin_1 = 0.3\ncode_1 = 1024\n",
    "vin_1 = 0.3\ncode_2 = 640\n",
])
def test_missing_or_garbled_log_fails(text):
    with pytest.raises(converter.ConverterError):
        converter.read_log(text)


def test_post_without_a_log_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert converter.main() == 1
    (tmp_path / "run.log").write_text("vin_1 = 0.3\ncode_1 = 639\n")
    assert converter.main() == 0
