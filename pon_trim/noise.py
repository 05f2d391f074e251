# =============================================================================
# noise.py   noise spectra, band integration and the comparator cascade
# =============================================================================
import math
from pathlib import Path


class NoiseError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Spectra
# -----------------------------------------------------------------------------
def read_columns(path):
    """Frequency and value columns of an ngspice wrdata file of one real vector."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"missing spectrum file {path}")
    freqs, values = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2:
            raise NoiseError(f"{path}:{number}: expected two columns, got {line.strip()!r}")
        try:
            freq, value = float(fields[0]), float(fields[1])
        except ValueError as exc:
            raise NoiseError(f"{path}:{number}: not a number: {line.strip()!r}") from exc
        freqs.append(freq)
        values.append(value)
    check_spectrum(freqs, values, str(path))
    return freqs, values


def check_spectrum(freqs, values, name="spectrum"):
    if len(freqs) < 2 or len(freqs) != len(values):
        raise NoiseError(f"{name}: needs at least two points of frequency and value")
    for freq, value in zip(freqs, values):
        if not (math.isfinite(freq) and math.isfinite(value)):
            raise NoiseError(f"{name}: non-finite point ({freq}, {value})")
        if freq <= 0 or value < 0:
            raise NoiseError(f"{name}: negative or zero point ({freq}, {value})")
    for low, high in zip(freqs, freqs[1:]):
        if high <= low:
            raise NoiseError(f"{name}: frequencies must rise, {low} then {high}")


# -----------------------------------------------------------------------------
# Band integration
# -----------------------------------------------------------------------------
def _segment_power(f1, s1, f2, s2):
    """Integral of a power spectral density between two points, as a power law."""
    if s1 == 0 or s2 == 0:
        return 0.5 * (s1 + s2) * (f2 - f1)
    slope = math.log(s2 / s1) / math.log(f2 / f1)
    if abs(slope + 1) < 1e-9:
        return s1 * f1 * math.log(f2 / f1)
    return s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)


def _power_law_at(f1, s1, f2, s2, freq):
    if s1 == 0 or s2 == 0:
        return s1 + (s2 - s1) * (freq - f1) / (f2 - f1)
    slope = math.log(s2 / s1) / math.log(f2 / f1)
    return s1 * (freq / f1) ** slope


def band_power(freqs, density, f_low, f_high):
    """Mean-square voltage of an amplitude density (V/sqrt(Hz)) over f_low to f_high.

    Each interval is integrated as a power law, which is exact for white, 1/f
    and single-pole slopes on a log grid. The band must lie inside the data.
    """
    check_spectrum(freqs, density)
    if not (math.isfinite(f_low) and math.isfinite(f_high)) or not 0 < f_low < f_high:
        raise NoiseError(f"bad band {f_low} to {f_high} Hz")
    if f_low < freqs[0] * (1 - 1e-9) or f_high > freqs[-1] * (1 + 1e-9):
        raise NoiseError(f"band {f_low:g} to {f_high:g} Hz leaves the data, "
                         f"{freqs[0]:g} to {freqs[-1]:g} Hz")
    power = [value * value for value in density]

    total = 0.0
    for index in range(len(freqs) - 1):
        f1, f2 = freqs[index], freqs[index + 1]
        s1, s2 = power[index], power[index + 1]
        low, high = max(f1, f_low), min(f2, f_high)
        if high <= low:
            continue
        total += _segment_power(low, _power_law_at(f1, s1, f2, s2, low),
                                high, _power_law_at(f1, s1, f2, s2, high))
    return total


def band_rms(freqs, density, f_low, f_high):
    return math.sqrt(band_power(freqs, density, f_low, f_high))


# -----------------------------------------------------------------------------
# Gain and pole
# -----------------------------------------------------------------------------
def pole_frequency(freqs, gains):
    """First frequency where the gain falls to 1/sqrt(2) of its value at the first point."""
    check_spectrum(freqs, gains, "gain")
    if gains[0] <= 0:
        raise NoiseError("gain is zero at the first frequency")
    target = gains[0] / math.sqrt(2)
    for index in range(len(freqs) - 1):
        g1, g2 = gains[index], gains[index + 1]
        if g1 >= target > g2:
            f1, f2 = freqs[index], freqs[index + 1]
            share = (g1 - target) / (g1 - g2)
            return f1 * (f2 / f1) ** share
    raise NoiseError("gain never falls 3 dB inside the sweep")


def refer_to_input(vn_out, gain):
    """Output noise divided by the stage gain."""
    if not (math.isfinite(vn_out) and math.isfinite(gain)) or vn_out < 0:
        raise NoiseError(f"bad noise {vn_out} or gain {gain}")
    if gain == 0:
        raise NoiseError("zero gain")
    return vn_out / abs(gain)


def reached_gain(reached, dc_gain, margin=1.05):
    """Gain reached at the decision, which can't exceed the DC gain by more than margin.

    The preamplifier builds its output from the equalised level over the half
    cycle before the decision, so it reaches at most its DC gain; a larger
    figure is a misread transient.
    """
    for name, value in (("gain at the decision", reached), ("DC gain", dc_gain)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or not value > 0:
            raise NoiseError(f"{name} {value!r} is not a positive number")
    if reached > margin * dc_gain:
        raise NoiseError(f"gain at the decision {reached:.4g} exceeds the DC gain {dc_gain:.4g}")
    return float(reached)


# -----------------------------------------------------------------------------
# Cascade
# -----------------------------------------------------------------------------
def cascade(vn_pre, vn_latch, gain):
    """Input noise of preamplifier and latch by the Friis formula.

    vn_in^2 = vn_pre^2 + vn_latch^2 / A^2, after Notes Set 7: First Look at
    Noise in Circuits, section on the Friis formula. vn_pre is already at the
    input, vn_latch at the latch's own input.
    """
    latch_share = refer_to_input(vn_latch, gain)
    if not math.isfinite(vn_pre) or vn_pre < 0:
        raise NoiseError(f"bad preamplifier noise {vn_pre}")
    return math.sqrt(vn_pre * vn_pre + latch_share * latch_share)


def shortest(times):
    """Shortest of several integration times, which gives the widest noise band."""
    times = list(times)
    if not times:
        raise NoiseError("no integration time")
    for time in times:
        if not math.isfinite(time) or time <= 0:
            raise NoiseError(f"bad integration time {time}")
    return min(times)


def integration_bandwidth(time):
    """Noise bandwidth of an integrator over time, 1 / (2 T)."""
    return 1.0 / (2.0 * shortest([time]))


# -----------------------------------------------------------------------------
# Latch input common mode at the decision
# -----------------------------------------------------------------------------
COMMON_MODE_SPREAD = 0.01


def decision_common_mode(reads, vdd):
    """Mean of (pop + pon) / 2 over reads of both latch inputs at the decision edge.

    The reads are taken a fraction of a millivolt apart at the input, which
    leaves the common mode where it was, so reads further apart than
    COMMON_MODE_SPREAD are a misread transient.
    """
    if not isinstance(reads, (tuple, list)) or not reads:
        raise NoiseError(f"no reads of the latch inputs at the decision: {reads!r}")
    levels = []
    for pair in reads:
        if not isinstance(pair, (tuple, list)) or len(pair) != 2:
            raise NoiseError(f"read {pair!r} is not a pair of pop and pon")
        for name, level in zip(("pop", "pon"), pair):
            between_rails(f"{name} at the decision", level, vdd)
        levels.append(0.5 * (pair[0] + pair[1]))
    if max(levels) - min(levels) > COMMON_MODE_SPREAD:
        raise NoiseError(f"latch input common mode reads {min(levels):.4g} to "
                         f"{max(levels):.4g} V at the decision")
    return sum(levels) / len(levels)


# -----------------------------------------------------------------------------
# Inner-net biases
# -----------------------------------------------------------------------------
MIN_DRIVE = 1e-9


def between_rails(name, level, vdd):
    """A bias set on or read from an inner net, strictly inside 0 to vdd."""
    if not isinstance(level, (int, float)) or not math.isfinite(level):
        raise NoiseError(f"{name} = {level!r} is not a number")
    if not 0.0 < level < vdd:
        raise NoiseError(f"{name} = {level:.4g} V is not between the rails 0 and {vdd:g} V")
    return level


def driven(name, level, vdd, current, moved):
    """A net held by a source, which must carry more current when stepped.

    A net that is not in the circuit becomes a new node with nothing but the
    source on it, so stepping the source moves no current.
    """
    between_rails(name, level, vdd)
    for value in (current, moved):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise NoiseError(f"current of the source on {name} is {value!r}")
    if abs(moved - current) < MIN_DRIVE:
        raise NoiseError(f"stepping {name} moved {abs(moved - current):.3g} A: "
                         "the net is not in the circuit")
    return level
