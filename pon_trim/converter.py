# =============================================================================
# converter.py   code errors of the whole-converter bench
# =============================================================================
"""Reads the codes that benches/converter.sp printed and prints the worst error.

The ideal code is floor(vin / LSB) + 512, clamped to 0 and 1023, with
LSB = 2 vref / 1024.  An input within 1e-9 LSB of a threshold counts as above
it, so that a threshold typed as a decimal lands on its own code.
"""
import math
import os
import re
import sys
from pathlib import Path

from .spice import FIGURE

CODES = 1024
TOLERANCE = 1e-9


class ConverterError(RuntimeError):
    pass


def ideal_code(vin, vref):
    if not (math.isfinite(vin) and math.isfinite(vref) and vref > 0):
        raise ConverterError(f"bad input {vin} or reference {vref}")
    lsb = 2.0 * vref / CODES
    code = math.floor(vin / lsb + TOLERANCE) + CODES // 2
    return min(max(code, 0), CODES - 1)


def read_log(text):
    """Pairs of (vin, code) from vin_K and code_K lines, in order of K."""
    inputs, codes = {}, {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.group(1).lower(), float(match.group(2))
        found = re.fullmatch(r"(vin|code)_(\d+)", name)
        if found:
            target = inputs if found.group(1) == "vin" else codes
            target[int(found.group(2))] = value
    if not inputs:
        raise ConverterError("no vin_K lines in the log")
    if sorted(inputs) != sorted(codes):
        raise ConverterError(f"inputs {sorted(inputs)} and codes {sorted(codes)} differ")
    pairs = []
    for key in sorted(inputs):
        code = codes[key]
        if code != int(code) or not 0 <= code < CODES:
            raise ConverterError(f"code_{key} = {code} is not a 10-bit code")
        pairs.append((inputs[key], int(code)))
    return pairs


def errors(pairs, vref):
    return [abs(code - ideal_code(vin, vref)) for vin, code in pairs]


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vref = float(os.environ.get("SIGNOFF_VREF", "1.2"))
        pairs = read_log((folder / "run.log").read_text())
        worst = errors(pairs, vref)
    except (KeyError, OSError, ValueError, ConverterError) as exc:
        print(f"converter post failed: {exc}", file=sys.stderr)
        return 1
    for (vin, code), error in zip(pairs, worst):
        print(f"# vin {vin:+.4f} V  code {code:4d}  ideal {ideal_code(vin, vref):4d}  error {error}")
    print(f"max_error_lsb = {max(worst)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
