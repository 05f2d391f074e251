# =============================================================================
# test_linearity.py   DNL and INL of ramps with known answers
# =============================================================================
import math

import pytest

from pon_trim import linearity

PER_CODE = 16


def record(widths=None, per_code=PER_CODE, ends=40):
    """Codes of a ramp whose code k holds widths[k] conversions, default per_code."""
    widths = widths or {}
    codes = [0] * ends
    for code in range(1, 1023):
        codes += [code] * widths.get(code, per_code)
    return codes + [1023] * ends


def test_ideal_ramp_has_no_error():
    result = linearity.dnl_inl(record())
    assert result["dnl_max"] == 0
    assert result["inl_max"] == 0
    assert list(result["codes"][[0, -1]]) == [1, 1022]
    assert result["missing"] == []


def test_missing_code_reads_minus_one():
    result = linearity.dnl_inl(record({299: 32, 300: 0}))
    assert result["missing"] == [300]
    assert result["dnl"][300 - 1] == pytest.approx(-1.0)
    assert result["dnl"][299 - 1] == pytest.approx(1.0)
    assert result["inl"][299 - 1] == pytest.approx(1.0)
    assert result["inl"][300 - 1] == pytest.approx(0.0)
    assert result["dnl_max"] == pytest.approx(1.0)


@pytest.mark.parametrize("wide, narrow", [(500, 501), (501, 500)])
def test_wide_code_beside_a_narrow_one(wide, narrow):
    result = linearity.dnl_inl(record({wide: 24, narrow: 8}))
    assert result["dnl"][wide - 1] == pytest.approx(0.5)
    assert result["dnl"][narrow - 1] == pytest.approx(-0.5)
    first = min(wide, narrow)
    assert result["inl"][first - 1] == pytest.approx(0.5 if first == wide else -0.5)
    assert result["inl"][max(wide, narrow) - 1] == pytest.approx(0.0)
    assert result["inl_max"] == pytest.approx(0.5)


@pytest.mark.parametrize("widths, worst", [({100: 40, 700: 4}, 1.5), ({100: 2, 700: 26}, 0.875)])
def test_worst_dnl_is_the_largest_magnitude_of_either_sign(widths, worst):
    result = linearity.dnl_inl(record(widths))
    mean = (PER_CODE * 1022 + sum(widths.values()) - 2 * PER_CODE) / 1022
    expected = max(abs(width / mean - 1) for width in widths.values())
    assert result["dnl_max"] == pytest.approx(expected)
    assert result["dnl_max"] == pytest.approx(worst, rel=0.05)


def test_bowed_transfer_gives_end_point_inl():
    # widths growing through the range: a quadratic bow, zero at both ends
    widths = {code: PER_CODE + (8 if code > 511 else -8) for code in range(1, 1023)}
    result = linearity.dnl_inl(record(widths))
    assert result["inl"][510] == pytest.approx(-0.5 * 511, rel=1e-9)
    assert result["inl"][-1] == pytest.approx(0.0, abs=1e-9)


def test_ramp_through_an_ideal_quantiser():
    vref = 1.2
    lsb = 2 * vref / 1024
    inputs = linearity.ramp(vref, 64)
    codes = [min(1023, max(0, math.floor(value / lsb) + 512)) for value in inputs]
    result = linearity.dnl_inl(codes)
    assert result["dnl_max"] <= 2 / 64
    assert result["inl_max"] <= 2 / 64
    assert min(inputs) < -vref and max(inputs) > vref


# -----------------------------------------------------------------------------
# Bad records
# -----------------------------------------------------------------------------
def test_ramp_short_of_an_end_fails():
    with pytest.raises(linearity.LinearityError):
        linearity.dnl_inl(record(ends=0))
    with pytest.raises(linearity.LinearityError):
        linearity.dnl_inl(record()[:-40])


def test_fast_ramp_fails():
    with pytest.raises(linearity.LinearityError):
        linearity.dnl_inl(record(per_code=2))


@pytest.mark.parametrize("bad", [None, [], ["7"] * 64, [3.5] * 64, [0] * 32 + [1024] * 32,
                                 [0] * 32 + [-1] * 32])
def test_garbled_record_fails(bad):
    with pytest.raises(linearity.LinearityError):
        linearity.dnl_inl(bad)


def test_linearity_csv_names_its_run(tmp_path):
    result = linearity.dnl_inl(record({299: 32, 300: 0}))
    path = linearity.write_csv(tmp_path / "linearity.csv", result, "test run")
    lines = path.read_text().splitlines()
    assert lines[:2] == ["# test run", "code,dnl_lsb,inl_lsb"]
    assert len(lines) == 2 + 1022
    assert lines[2 + 299].split(",") == ["300", "-1.0000", "0.0000"]
