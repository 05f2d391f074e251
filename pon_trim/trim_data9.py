# =============================================================================
# trim_data9.py   trim search read through data[9] of the converter
# =============================================================================
"""Command bench: the tester's trim procedure on the transistor converter.

The input is shorted except for a known differential offset, trim_search is
high, and each bit of the code is decided on data[9] of one conversion, MSB
first, with pon_trim.trim.search and the data[9] route.  Every decision is one
ngspice run from reset, with the code and trim_search set from its start, that
converts once and reads that conversion at its valid strobe.  That conversion
begins after the code is set, as the one that the tester reads at the second
valid after a write does (datasheet, section 5).  The offsets are searched at
once, one thread each.  TRIM_DATA9_OFFSETS (mV, comma-separated) replaces the
default pair; 0 alone is the tester's own case on a mismatch sample.
"""
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import converter, trim
from .spice import SimulationError, batch, bench_inputs

OFFSETS = (8e-3, -8e-3)
LARGEST_OFFSET = 50e-3
RUN_SECONDS = 3600


class Data9:
    """data[9] of one conversion at a set code and search state."""

    def __init__(self, convert):
        self.convert = convert
        self.code = 0
        self.search = False
        self.decisions = []

    def set_code(self, code):
        if not 0 <= code <= trim.LARGEST:
            raise trim.TrimError(f"code {code} out of range")
        self.code = code

    def set_search(self, on):
        self.search = bool(on)

    def decide(self):
        code = self.convert(self.code, self.search)
        if not 0 <= code < converter.CODES or code != int(code):
            raise trim.TrimError(f"conversion gave {code!r}, not a 10-bit code")
        level = (int(code) >> 9) & 1
        self.decisions.append((self.code, self.search, int(code), level))
        return level


def searched(convert, route=trim.DATA9):
    """Runs the search through data[9]; returns the code and its decisions."""
    reader = Data9(convert)
    code = trim.search(reader.decide, reader.set_code, reader.set_search, 1, route)
    return code, reader.decisions


def offsets(text=None):
    """Offsets in V from a comma-separated list in mV, or the default pair."""
    if text is None:
        return OFFSETS
    found = []
    for item in text.split(","):
        try:
            value = 1e-3 * float(item)
        except ValueError:
            raise trim.TrimError(f"offset '{item.strip()}' is not a number of mV") from None
        if not abs(value) <= LARGEST_OFFSET:
            raise trim.TrimError(f"offset {item.strip()} mV is beyond {1e3 * LARGEST_OFFSET:g} mV")
        found.append(value)
    if len({label(value) for value in found}) != len(found):
        raise trim.TrimError(f"offsets '{text}' repeat a sign or zero")
    return tuple(found)


def label(offset):
    if offset == 0:
        return "zero"
    return "plus" if offset > 0 else "minus"


def transistor_converter(header, netlist, folder, root, offset):
    template = (root / "benches" / "converter.sp").read_text()
    inputs = (offset,)
    runs = []

    def convert(code, search):
        deck = converter.group_deck(template, header, netlist, root, (0,), False,
                                    code, search, inputs)
        name = f"decision{len(runs)}"
        log = batch(deck, Path(folder) / name, "run", RUN_SECONDS)
        runs.append(name)
        (_, value), = converter.group_pairs(log, (0,), inputs)
        return value

    return convert


def main():
    try:
        header, netlist, folder = bench_inputs()
        root = Path.cwd()
        chosen = offsets(os.environ.get("TRIM_DATA9_OFFSETS"))

        def one(offset):
            sub = folder / f"offset_{label(offset)}"
            convert = transistor_converter(header, netlist, sub, root, offset)
            return searched(convert)

        with ThreadPoolExecutor(max_workers=len(chosen)) as pool:
            results = list(pool.map(one, chosen))
    except (KeyError, OSError, ValueError, SimulationError, trim.TrimError,
            converter.ConverterError) as exc:
        print(f"trim_data9 bench failed: {exc}", file=sys.stderr)
        return 1

    print("trim searched through data[9] on the transistor converter, input shorted "
          "through a known differential offset, trim_search high")
    for offset, (code, decisions) in zip(chosen, results):
        for trial, search, value, level in decisions:
            print(f"# offset {1e3 * offset:+.1f} mV  trial {trial:2d}  search {int(search)}  "
                  f"code {value:4d}  data9 {level}")
        print(f"offset_{label(offset)}_mv = {1e3 * offset:.6g}")
        print(f"code_{label(offset)} = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
