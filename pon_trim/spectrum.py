# =============================================================================
# spectrum.py   coherent FFT of a code record, SNDR and SFDR
# =============================================================================
import math
from pathlib import Path

import numpy as np

CODES = 1024
FULL_SCALE_POWER = (CODES / 2) ** 2 / 2
SMALLEST_RECORD = 16


class SpectrumError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Records
# -----------------------------------------------------------------------------
def check_codes(codes, largest=CODES - 1):
    """A record of converter codes: integers from 0 to largest, enough of them."""
    if codes is None:
        raise SpectrumError("no record")
    codes = list(codes)
    if len(codes) < SMALLEST_RECORD:
        raise SpectrumError(f"record of {len(codes)} codes is shorter than {SMALLEST_RECORD}")
    for index, code in enumerate(codes):
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)):
            raise SpectrumError(f"code {index} = {code!r} is not an integer")
        if not 0 <= code <= largest:
            raise SpectrumError(f"code {index} = {code} is outside 0 to {largest}")
    return np.array(codes, dtype=float)


def read_record(path):
    """Codes from a file, one a line; blank lines and '#' comments are skipped."""
    path = Path(path)
    if not path.is_file():
        raise SpectrumError(f"missing record {path}")
    codes = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        try:
            codes.append(int(text))
        except ValueError as exc:
            raise SpectrumError(f"{path}:{number}: {line.strip()!r} is not an integer code") from exc
    if not codes:
        raise SpectrumError(f"{path} holds no codes")
    return codes


# -----------------------------------------------------------------------------
# Spectrum
# -----------------------------------------------------------------------------
def power_bins(codes):
    """One-sided power of each bin from DC to Nyquist, in codes squared.

    No window is applied, so the record must hold a whole number of cycles.
    A bin below Nyquist holds the power of a sine of that amplitude, A^2 / 2.
    """
    values = check_codes(codes)
    count = len(values)
    spectrum = np.fft.rfft(values)
    power = np.abs(spectrum) ** 2 / count ** 2
    last = len(power) - 1 if count % 2 == 0 else len(power)
    power[1:last] *= 2
    return power


def analyse(codes, signal_bin=None):
    """SNDR, SFDR and ENOB of a coherently sampled sine, DC excluded.

    The signal is the largest bin above DC unless signal_bin is given. The
    noise and distortion are every other bin up to Nyquist.
    """
    power = power_bins(codes)
    top = len(power) - 1
    if signal_bin is None:
        signal_bin = 1 + int(np.argmax(power[1:]))
    elif signal_bin != int(signal_bin) or not 1 <= signal_bin <= top:
        raise SpectrumError(f"signal bin {signal_bin!r} is not between 1 and {top}")
    signal_bin = int(signal_bin)

    signal = power[signal_bin]
    others = np.delete(power[1:], signal_bin - 1)
    rest = float(others.sum())
    if not signal > 0:
        raise SpectrumError(f"no power in signal bin {signal_bin}")
    if not rest > 0:
        raise SpectrumError("no noise or distortion at all: the record is not a quantised signal")
    spur_bin = 1 + int(np.argmax(np.where(np.arange(1, top + 1) == signal_bin, -1.0, power[1:])))
    sndr = 10 * math.log10(signal / rest)
    return {
        "signal_bin": signal_bin,
        "signal_dbfs": 10 * math.log10(signal / FULL_SCALE_POWER),
        "sndr_db": sndr,
        "sfdr_db": 10 * math.log10(signal / power[spur_bin]),
        "spur_bin": spur_bin,
        "enob": (sndr - 1.76) / 6.02,
        "bins": len(power),
    }


def sndr_db(codes, signal_bin=None):
    return analyse(codes, signal_bin)["sndr_db"]


def power_dbfs(codes):
    """Power of each bin against a full-scale sine, in dB; an empty bin reads -300."""
    power = power_bins(codes)
    with np.errstate(divide="ignore"):
        levels = 10 * np.log10(power / FULL_SCALE_POWER)
    return np.maximum(levels, -300.0)


def write_csv(path, codes, rate, title):
    """bin, frequency_hz, power_dbfs of every bin, after a '#' line naming the run."""
    if not rate > 0:
        raise SpectrumError(f"sample rate {rate} is not positive")
    levels = power_dbfs(codes)
    count = len(codes)
    lines = [f"# {title}", "bin,frequency_hz,power_dbfs"]
    lines += [f"{index},{index * rate / count:.6f},{level:.3f}"
              for index, level in enumerate(levels)]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


# -----------------------------------------------------------------------------
# Coherent sine
# -----------------------------------------------------------------------------
def is_prime(number):
    if number < 2:
        return False
    return all(number % divisor for divisor in range(2, int(math.isqrt(number)) + 1))


def coherent_cycles(count, fraction):
    """Largest prime number of cycles at or below fraction of the record, below count / 2."""
    if count < SMALLEST_RECORD or count & (count - 1):
        raise SpectrumError(f"record length {count} is not a power of two of at least "
                            f"{SMALLEST_RECORD}")
    if not 0 < fraction <= 0.5:
        raise SpectrumError(f"fraction {fraction} is not in (0, 0.5]")
    cycles = min(int(fraction * count), count // 2 - 1)
    while cycles > 1 and not is_prime(cycles):
        cycles -= 1
    if cycles < 2:
        raise SpectrumError(f"no prime cycle count below {fraction} of {count}")
    return cycles


def sine(count, cycles, amplitude, phase=0.0):
    return [amplitude * math.sin(2 * math.pi * cycles * index / count + phase)
            for index in range(count)]
