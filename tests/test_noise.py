# =============================================================================
# test_noise.py   noise budget against known spectra and 4kTR
# =============================================================================
import math
import os
from pathlib import Path

import pytest

from pon_trim import noise, noise_bench, spice

CASES = Path(__file__).parent / "cases"
BOLTZMANN = 1.380649e-23
KELVIN_27C = 300.15


def log_grid(start, stop, per_decade=20):
    count = int(round(math.log10(stop / start) * per_decade))
    return [start * 10 ** (index / per_decade) for index in range(count + 1)]


# -----------------------------------------------------------------------------
# Band integration on spectra with known answers
# -----------------------------------------------------------------------------
def test_white_density_gives_density_squared_times_bandwidth():
    freqs = log_grid(1e3, 1e9)
    density = [10e-9] * len(freqs)
    power = noise.band_power(freqs, density, 1e4, 1e6)
    assert power == pytest.approx(1e-16 * (1e6 - 1e4), rel=1e-9)


def test_flicker_density_gives_log_ratio():
    freqs = log_grid(1e2, 1e8)
    density = [math.sqrt(1e-12 / freq) for freq in freqs]
    power = noise.band_power(freqs, density, 1e3, 1e6)
    assert power == pytest.approx(1e-12 * math.log(1e3), rel=1e-6)


def test_single_pole_gives_arctangent():
    pole = 1e6
    freqs = log_grid(1e1, 1e10, 40)
    density = [1e-8 / math.sqrt(1 + (freq / pole) ** 2) for freq in freqs]
    power = noise.band_power(freqs, density, 1e1, 10 * pole)
    expected = 1e-16 * pole * (math.atan(10) - math.atan(1e-5))
    assert power == pytest.approx(expected, rel=0.01)


def test_band_edges_between_points_are_interpolated():
    freqs = [1e3, 1e4, 1e5]
    density = [2e-9, 2e-9, 2e-9]
    assert noise.band_power(freqs, density, 2e3, 5e4) == pytest.approx(4e-18 * 4.8e4, rel=1e-9)


def test_band_outside_data_raises():
    freqs = log_grid(1e3, 1e6)
    density = [1e-9] * len(freqs)
    with pytest.raises(noise.NoiseError):
        noise.band_power(freqs, density, 1e2, 1e5)
    with pytest.raises(noise.NoiseError):
        noise.band_power(freqs, density, 1e4, 1e7)
    with pytest.raises(noise.NoiseError):
        noise.band_power(freqs, density, 1e5, 1e4)


def test_bad_points_raise():
    with pytest.raises(noise.NoiseError):
        noise.band_power([], [], 1, 2)
    with pytest.raises(noise.NoiseError):
        noise.band_power([1e3, 1e4], [1e-9, float("nan")], 1e3, 1e4)
    with pytest.raises(noise.NoiseError):
        noise.band_power([1e3, 1e4], [1e-9, -1e-9], 1e3, 1e4)


# -----------------------------------------------------------------------------
# Gain, pole and cascade
# -----------------------------------------------------------------------------
def test_pole_of_single_pole_gain():
    freqs = log_grid(1e3, 1e10, 40)
    gains = [9 / math.sqrt(1 + (freq / 1.2e8) ** 2) for freq in freqs]
    assert noise.pole_frequency(freqs, gains) == pytest.approx(1.2e8, rel=0.01)


def test_gain_without_pole_raises():
    freqs = log_grid(1e3, 1e6)
    with pytest.raises(noise.NoiseError):
        noise.pole_frequency(freqs, [9.0] * len(freqs))


def test_refer_to_input_divides_by_gain():
    assert noise.refer_to_input(1e-3, 8) == pytest.approx(0.125e-3)
    assert noise.refer_to_input(1e-3, -8) == pytest.approx(0.125e-3)
    with pytest.raises(noise.NoiseError):
        noise.refer_to_input(1e-3, 0)
    with pytest.raises(noise.NoiseError):
        noise.refer_to_input(float("nan"), 8)


def test_cascade_divides_latch_by_gain_once():
    assert noise.cascade(0.2e-3, 1.0e-3, 5) == pytest.approx(math.sqrt(0.08) * 1e-3)
    assert noise.cascade(0.3e-3, 0.4e-3 * 8, 8) == pytest.approx(0.5e-3)


def test_cascade_is_not_symmetric_in_its_stages():
    assert noise.cascade(1e-3, 0.2e-3, 5) != pytest.approx(noise.cascade(0.2e-3, 1e-3, 5))


def test_cascade_rejects_bad_input():
    with pytest.raises(noise.NoiseError):
        noise.cascade(float("nan"), 1e-3, 5)
    with pytest.raises(noise.NoiseError):
        noise.cascade(1e-3, 1e-3, 0)


def test_shortest_integration_time_in_both_orders():
    assert noise.shortest([300e-12, 450e-12]) == 300e-12
    assert noise.shortest([450e-12, 300e-12]) == 300e-12


def test_shortest_rejects_bad_times():
    with pytest.raises(noise.NoiseError):
        noise.shortest([])
    with pytest.raises(noise.NoiseError):
        noise.shortest([300e-12, float("nan")])
    with pytest.raises(noise.NoiseError):
        noise.shortest([-300e-12])


def test_integration_bandwidth():
    assert noise.integration_bandwidth(500e-12) == pytest.approx(1e9)


# -----------------------------------------------------------------------------
# Spectrum files
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("name", [
    "spectrum_empty.txt", "spectrum_nan.txt", "spectrum_garbled.txt",
    "spectrum_three_columns.txt", "spectrum_falling.txt", "spectrum_missing.txt",
])
def test_bad_spectrum_file_raises(name):
    with pytest.raises(noise.NoiseError):
        noise.read_columns(CASES / name)


def test_missing_figure_in_log_raises():
    with pytest.raises(spice.SimulationError):
        spice.figure("Error: no such vector\nout_cm_v = \n", "out_cm_v")


def test_bench_without_signoff_inputs_fails(monkeypatch, capsys):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(key, raising=False)
    assert noise_bench.main() == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


# -----------------------------------------------------------------------------
# ngspice against 4kTR
# -----------------------------------------------------------------------------
def test_resistor_noise_is_4ktr(tmp_path):
    spice.batch((CASES / "resistor_rc.sp").read_text(), tmp_path, "resistor")
    freqs, density = noise.read_columns(tmp_path / "spectrum.txt")
    power = noise.band_power(freqs, density, 1e3, 1e5)
    assert power == pytest.approx(4 * BOLTZMANN * KELVIN_27C * 10e3 * (1e5 - 1e3), rel=0.01)

    total = noise.band_power(freqs, density, 1, 1e11)
    assert total == pytest.approx(BOLTZMANN * KELVIN_27C / 1e-12, rel=0.01)


def test_res_high_po_makes_4ktr(tmp_path):
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT must name the kit"
    library = Path(pdk) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    assert library.is_file(), f"missing {library}"
    deck = (CASES / "res_high_po.sp").read_text().replace("PDK_LIB", str(library))
    log = spice.batch(deck, tmp_path, "res_high_po")
    resistance = spice.figure(log, "resistance_ohm")
    assert 5e3 < resistance < 20e3

    freqs, density = noise.read_columns(tmp_path / "spectrum.txt")
    power = noise.band_power(freqs, density, 1e3, 1e5)
    assert power == pytest.approx(4 * BOLTZMANN * KELVIN_27C * resistance * (1e5 - 1e3), rel=0.02)


# -----------------------------------------------------------------------------
# Inner-net biases
# -----------------------------------------------------------------------------
def test_bias_between_the_rails_passes():
    assert noise.between_rails("xp", 0.93, 1.62) == 0.93


@pytest.mark.parametrize("level", [0.0, -0.02, 1.62, 1.7, float("nan"), None, "0.9"])
def test_bias_on_or_past_a_rail_or_garbled_fails(level):
    with pytest.raises(noise.NoiseError):
        noise.between_rails("xp", level, 1.62)


def test_driven_net_that_carries_current_passes():
    assert noise.driven("sp", 0.81, 1.62, 2.0e-6, 2.4e-6) == 0.81
    assert noise.driven("sp", 0.81, 1.62, 2.4e-6, 2.0e-6) == 0.81


def test_driven_net_that_moves_no_current_fails():
    # a source on a new floating node carries only the gmin current
    with pytest.raises(noise.NoiseError):
        noise.driven("sp", 0.81, 1.62, 1e-15, 1.1e-14)


@pytest.mark.parametrize("current", [None, float("nan"), "2e-6"])
def test_driven_net_with_a_garbled_current_fails(current):
    with pytest.raises(noise.NoiseError):
        noise.driven("sp", 0.81, 1.62, current, 2.0e-6)


def test_driven_net_outside_the_rails_fails():
    with pytest.raises(noise.NoiseError):
        noise.driven("sp", 1.9, 1.62, 2.0e-6, 2.4e-6)


def test_latch_noise_deck_steps_every_held_net():
    deck = noise_bench.latch_noise_deck("h.spice", "n.spice", Path("."), 0.9, 0.8, 0.5)
    for net in noise_bench.HELD:
        assert f"let drive_{net}_a = i(v{net})" in deck
        assert f"let drive_{net}_b = i(v{net})" in deck
    assert "@m" not in deck


# -----------------------------------------------------------------------------
# Gain reached at the decision
# -----------------------------------------------------------------------------
def test_latch_share_through_the_gain_reached_at_the_decision():
    # 60% of a DC gain of 20 leaves the latch share 1 / 0.6 times larger
    reached = noise.reached_gain(12.0, 20.0)
    dc_share = noise.refer_to_input(1.0e-3, 20.0)
    assert noise.refer_to_input(1.0e-3, reached) == pytest.approx(dc_share / 0.6, rel=1e-9)
    assert noise.cascade(0.0, 1.0e-3, reached) == pytest.approx(1.0e-3 / 12.0, rel=1e-9)


def test_gain_reached_above_the_dc_gain_fails():
    assert noise.reached_gain(20.5, 20.0) == 20.5
    with pytest.raises(noise.NoiseError):
        noise.reached_gain(40.0, 20.0)


@pytest.mark.parametrize("reached, dc_gain", [(None, 20.0), (float("nan"), 20.0), (-12.0, 20.0),
                                              (0.0, 20.0), (12.0, None), (12.0, "20")])
def test_garbled_gain_at_the_decision_fails(reached, dc_gain):
    with pytest.raises(noise.NoiseError):
        noise.reached_gain(reached, dc_gain)


# -----------------------------------------------------------------------------
# Latch input common mode at the decision
# -----------------------------------------------------------------------------
def test_decision_common_mode_is_the_mean_of_both_inputs_over_the_reads():
    reads = [(1.3610, 1.3350), (1.3330, 1.3590)]
    assert noise.decision_common_mode(reads, 1.62) == pytest.approx(1.3470, abs=1e-9)
    assert noise.decision_common_mode(reads[::-1], 1.62) == pytest.approx(1.3470, abs=1e-9)
    assert noise.decision_common_mode([(0.95, 0.97)], 1.62) == pytest.approx(0.96, abs=1e-9)


def test_decision_common_mode_reads_that_disagree_fail():
    with pytest.raises(noise.NoiseError):
        noise.decision_common_mode([(1.03, 1.03), (1.35, 1.35)], 1.62)
    with pytest.raises(noise.NoiseError):
        noise.decision_common_mode([(1.35, 1.35), (1.03, 1.03)], 1.62)


@pytest.mark.parametrize("reads", [[], [(None, 1.3)], [(float("nan"), 1.3)], [("1.3", 1.3)],
                                   [(1.3,)], [1.3], [(1.3, 1.3, 1.3)], [(1.7, 1.3)],
                                   [(1.3, 0.0)], None])
def test_garbled_decision_reads_fail(reads):
    with pytest.raises(noise.NoiseError):
        noise.decision_common_mode(reads, 1.62)
