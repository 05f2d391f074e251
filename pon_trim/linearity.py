# =============================================================================
# linearity.py   DNL and INL from a slow ramp histogram
# =============================================================================
from pathlib import Path

import numpy as np

from .spectrum import CODES, SpectrumError, check_codes

SMALLEST_MEAN = 4


class LinearityError(ValueError):
    pass


def histogram(codes):
    try:
        values = check_codes(codes)
    except SpectrumError as exc:
        raise LinearityError(str(exc)) from exc
    return np.bincount(values.astype(int), minlength=CODES)


def dnl_inl(codes):
    """DNL and end-point INL of codes 1 to 1022, in LSB, from a linear ramp.

    The ramp must run past both ends of the range, so codes 0 and 1023 hold
    the overrange and have no width of their own. The width of code k is its
    count over the mean count of codes 1 to 1022. INL of code k is the sum of
    the DNL up to and including k, the error of its upper threshold against
    the line through the first and last thresholds.
    """
    counts = histogram(codes)
    if counts[0] == 0 or counts[-1] == 0:
        raise LinearityError("the ramp does not reach both ends of the range")
    inner = counts[1:-1].astype(float)
    mean = inner.mean()
    if mean < SMALLEST_MEAN:
        raise LinearityError(f"{mean:.3g} conversions a code; a slower ramp is needed")
    dnl = inner / mean - 1.0
    inl = np.cumsum(dnl)
    return {
        "codes": np.arange(1, CODES - 1),
        "dnl": dnl,
        "inl": inl,
        "dnl_max": float(np.max(np.abs(dnl))),
        "inl_max": float(np.max(np.abs(inl))),
        "missing": [int(code) for code in np.flatnonzero(inner == 0) + 1],
        "per_code": mean,
    }


def ramp(vref, per_code, overrange=4):
    """Differential inputs rising through every code, per_code conversions a code.

    The ramp runs overrange LSB past each end. Its steps are not a fraction
    of an LSB that divides evenly, so the thresholds fall at scattered points
    of the steps.
    """
    if not vref > 0 or per_code < SMALLEST_MEAN or per_code != int(per_code):
        raise LinearityError(f"bad reference {vref} or {per_code} conversions a code")
    lsb = 2 * vref / CODES
    low = -vref - overrange * lsb
    high = vref + overrange * lsb
    count = int(round((high - low) / lsb * per_code))
    return list(np.linspace(low, high, count))


def write_csv(path, result, title):
    """code, dnl_lsb, inl_lsb of codes 1 to 1022, after a '#' line naming the run."""
    lines = [f"# {title}", "code,dnl_lsb,inl_lsb"]
    lines += [f"{code},{dnl:.4f},{inl:.4f}"
              for code, dnl, inl in zip(result["codes"], result["dnl"], result["inl"])]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path
