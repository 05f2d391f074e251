# =============================================================================
# test_spectrum.py   SNDR and SFDR of records with known answers
# =============================================================================
import math
from pathlib import Path

import pytest

from pon_trim import spectrum

CASES = Path(__file__).parent / "cases"
RECORD = 8192


def quantise(values):
    return [min(1023, max(0, math.floor(value) + 512)) for value in values]


def tone(cycles, amplitude, count=RECORD, phase=0.3):
    return [amplitude * math.sin(2 * math.pi * cycles * index / count + phase)
            for index in range(count)]


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------
def test_ideal_ten_bit_full_scale_sine_gives_6_02n_plus_1_76():
    cycles = spectrum.coherent_cycles(RECORD, 0.49)
    result = spectrum.analyse(quantise(tone(cycles, 512)))
    assert result["signal_bin"] == cycles
    assert result["sndr_db"] == pytest.approx(61.96, abs=0.1)
    assert result["signal_dbfs"] == pytest.approx(0.0, abs=0.01)
    assert result["enob"] == pytest.approx(10.0, abs=0.02)


def test_half_scale_sine_loses_six_db():
    cycles = spectrum.coherent_cycles(RECORD, 0.2)
    result = spectrum.analyse(quantise(tone(cycles, 256)))
    assert result["signal_dbfs"] == pytest.approx(-6.02, abs=0.01)
    assert result["sndr_db"] == pytest.approx(61.96 - 6.02, abs=0.15)


def test_known_spur_sets_sfdr_and_sndr():
    # a 500-code sine and a 5-code spur at 40 dBc, quantised: SNDR from the
    # spur and the quantisation noise, 10 log(125000 / (12.5 + 1/12))
    cycles, spur = 101, 1201
    values = [a + b for a, b in zip(tone(cycles, 500), tone(spur, 5, phase=1.1))]
    result = spectrum.analyse(quantise(values))
    assert result["signal_bin"] == cycles
    assert result["spur_bin"] == spur
    assert result["sfdr_db"] == pytest.approx(40.0, abs=0.05)
    assert result["sndr_db"] == pytest.approx(10 * math.log10(125000 / (12.5 + 1 / 12)), abs=0.05)


def test_spur_larger_than_signal_is_found_as_the_signal():
    values = [a + b for a, b in zip(tone(101, 20), tone(1201, 300))]
    assert spectrum.analyse(quantise(values))["signal_bin"] == 1201


def test_given_signal_bin_is_used():
    values = [a + b for a, b in zip(tone(101, 20), tone(1201, 300))]
    result = spectrum.analyse(quantise(values), signal_bin=101)
    assert result["signal_bin"] == 101
    assert result["sndr_db"] == pytest.approx(20 * math.log10(20 / 300), abs=0.1)


def test_wrong_signal_bin_gives_the_spur_against_the_rest():
    values = [a + b for a, b in zip(tone(101, 500), tone(1201, 5, phase=1.1))]
    result = spectrum.analyse(quantise(values), signal_bin=1201)
    assert result["sndr_db"] == pytest.approx(10 * math.log10(12.5 / (125000 + 1 / 12)), abs=0.05)


def test_dc_is_excluded():
    cycles = spectrum.coherent_cycles(RECORD, 0.3)
    low = spectrum.analyse(quantise([value - 200 for value in tone(cycles, 250)]))
    high = spectrum.analyse(quantise([value + 200 for value in tone(cycles, 250)]))
    assert low["signal_bin"] == high["signal_bin"] == cycles
    assert low["sndr_db"] == pytest.approx(high["sndr_db"], abs=0.3)


def test_coherent_cycles_are_prime_and_below_nyquist():
    assert spectrum.coherent_cycles(8192, 0.49) == 4013
    assert spectrum.coherent_cycles(4096, 0.5) == 2039
    with pytest.raises(spectrum.SpectrumError):
        spectrum.coherent_cycles(1000, 0.49)


def test_spectrum_csv_has_every_bin_and_names_its_run(tmp_path):
    cycles = spectrum.coherent_cycles(1024, 0.49)
    path = spectrum.write_csv(tmp_path / "spectrum.csv", quantise(tone(cycles, 400, 1024)),
                              1e6, "test run")
    lines = path.read_text().splitlines()
    assert lines[0] == "# test run"
    assert lines[1] == "bin,frequency_hz,power_dbfs"
    assert len(lines) == 2 + 513
    bin_, frequency, level = lines[2 + cycles].split(",")
    assert int(bin_) == cycles
    assert float(frequency) == pytest.approx(cycles * 1e6 / 1024)
    assert float(level) == pytest.approx(20 * math.log10(400 / 512), abs=0.02)


# -----------------------------------------------------------------------------
# Bad records
# -----------------------------------------------------------------------------
def test_missing_record_fails(tmp_path):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.read_record(tmp_path / "none.codes")


@pytest.mark.parametrize("name", ["codes_empty.txt", "codes_garbled.txt", "codes_fraction.txt"])
def test_bad_record_file_fails(name):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.read_record(CASES / name)


def test_record_file_is_read():
    codes = spectrum.read_record(CASES / "codes_short.txt")
    assert codes[:3] == [512, 1023, 0]


@pytest.mark.parametrize("codes", [None, [], [512] * 8, [512.5] * 64, [512] * 63 + [1024],
                                   [512] * 63 + [-1], [512] * 63 + ["512"], [True] * 64])
def test_bad_record_fails(codes):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.analyse(codes)


def test_constant_record_fails():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.analyse([512] * 64)


def test_signal_bin_outside_the_spectrum_fails():
    codes = quantise(tone(13, 300, 64))
    for bad in (0, 33, 2.5):
        with pytest.raises(spectrum.SpectrumError):
            spectrum.analyse(codes, signal_bin=bad)
