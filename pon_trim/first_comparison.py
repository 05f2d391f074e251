# =============================================================================
# first_comparison.py   thresholds of the first and later comparisons
# =============================================================================
"""Command bench: thresholds after 0, 1 and 2 earlier evaluations.

The code is searched as the trim bench does, then each threshold is bisected
at that code and the code below. With no earlier evaluation the latch decides
from the preamplifier's DC state, as the first comparison did before the
priming evaluation. FIRST_LATCH_OFFSET (mV) puts a source in series with the
latch's inp, on a copy of the comparator written into the run folder.
"""
import os
import sys
from pathlib import Path

from . import trim
from .spice import SimulationError, corner_inputs, print_figures
from .trim_bench import HISTORIES, RESOLUTION, WIDENINGS, TrimBench

HALF_WIDTH = 0.5e-3
LATCH_INSTANCE = "xlat pop pon clk"


def offset_comparator(root, folder, millivolts):
    """The comparator with millivolts in series with the latch's inp."""
    text = (Path(root) / "spice" / "comparator.spice").read_text()
    if text.count(LATCH_INSTANCE) != 1:
        raise SimulationError(f"'{LATCH_INSTANCE}' is not in the comparator exactly once")
    text = text.replace(LATCH_INSTANCE, f"vlatchos latch_inp pop {millivolts * 1e-3:.9g}\n"
                                         "xlat latch_inp pon clk")
    path = Path(folder) / "comparator_offset.spice"
    path.write_text(text)
    return path


def run(header, netlist, folder, root, corner_vdd, corner_temp, millivolts):
    comparator = offset_comparator(root, folder, millivolts) if millivolts else None
    bench = TrimBench(header, netlist, folder, root, comparator=comparator, marked=HISTORIES)
    bench.set_input(0.0)
    code = trim.search(bench.decide, bench.set_code, bench.set_search, 1, trim.LATCH)
    bench.set_condition(corner_vdd, corner_temp)

    figures = {"code": code}
    center = 0.0
    for name, at in (("code", code), ("below", max(code - 1, 0))):
        bench.set_code(at)
        for history in HISTORIES:
            bench.set_history(history)
            found = trim.bracketed(bench.decide_at, center, HALF_WIDTH, RESOLUTION, WIDENINGS)
            figures[f"threshold_{name}_{history}_mv"] = 1e3 * found
            center = found
    for name in ("code", "below"):
        first = figures[f"threshold_{name}_1_mv"]
        figures[f"gap_before_{name}_mv"] = figures[f"threshold_{name}_0_mv"] - first
        figures[f"gap_{name}_mv"] = figures[f"threshold_{name}_2_mv"] - first
    figures["decisions"] = bench.decisions
    bench.session.flush()
    return figures


def main():
    try:
        header, netlist, folder, vdd, temp = corner_inputs()
        millivolts = float(os.environ.get("FIRST_LATCH_OFFSET", "0"))
        figures = run(header, netlist, folder, Path.cwd(), vdd, temp, millivolts)
    except (SimulationError, trim.TrimError, KeyError, ValueError, OSError) as exc:
        print(f"first comparison bench failed: {exc}", file=sys.stderr)
        return 1
    print("code searched at 1.8 V and 27 C after one earlier evaluation; thresholds at the corner")
    print("threshold_X_H: H earlier evaluations at the same input, 0 being the DC state")
    print(f"latch offset in series with inp: {millivolts:g} mV")
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
