# =============================================================================
# trim_duty.py   residual offset at the ends of the latch clock's duty range
# =============================================================================
"""Command bench: the trim bench's residual at 45% and 55% duty of the latch clock.

The code is searched as the trim bench searches it, at 1.8 V and 27 C on the
first comparison's decisions with the latch clock at 50% duty, as the tester
writes it.  The supply and temperature are then moved to the corner's, and at
50%, 45% and 55% high time the threshold is bisected after one earlier
evaluation (history FIRST) and after two (history LATER), in the same ngspice
session and so on the same mismatch sample.  A residual is the larger
magnitude of the two, as in the trim bench.  The high time moves the falling
edge that resets the latch, and with it the equaliser's release and the time
the preamplifier has to build the next residue before the rising edge.
"""
import sys
from pathlib import Path

from . import trim
from .spice import SimulationError, corner_inputs, cpu_line, print_figures
from .trim_bench import (FIRST, LATER, NEAR_HALF_WIDTH, RESOLUTION, SEARCHED_HALF_WIDTH,
                         WIDENINGS, TrimBench)

# 50% first: the written code's own duty, and the centre of the others' brackets
DUTIES = (0.50, 0.45, 0.55)
# the ends' thresholds lie within a few tenths of a mV of the 50% one
DUTY_HALF_WIDTH = 0.16e-3


def duty_name(duty):
    return f"{round(100 * duty):d}"


def run(header, netlist, folder, root, corner_vdd, corner_temp, duties=DUTIES):
    bench = TrimBench(header, netlist, folder, root)
    bench.set_history(FIRST)
    bench.set_input(0.0)
    code = trim.search(bench.decide, bench.set_code, bench.set_search, 1, trim.LATCH)
    bench.set_condition(corner_vdd, corner_temp)

    figures = {"code": code}
    center, half_width = 0.0, SEARCHED_HALF_WIDTH
    reference = None
    ends = []
    for duty in duties:
        bench.set_duty(duty)
        first, later = trim.thresholds_after(
            bench.decide_at, bench.set_history, (FIRST, LATER), center, half_width,
            NEAR_HALF_WIDTH, RESOLUTION, WIDENINGS)
        signed, gap = trim.worse(first, later)
        name = duty_name(duty)
        figures[f"residual_{name}_mv"] = 1e3 * abs(signed)
        figures[f"residual_signed_{name}_mv"] = 1e3 * signed
        figures[f"first_{name}_mv"] = 1e3 * first
        figures[f"later_{name}_mv"] = 1e3 * later
        figures[f"gap_{name}_mv"] = 1e3 * gap
        if reference is None:
            reference = first
            center, half_width = first, DUTY_HALF_WIDTH
        else:
            figures[f"shift_{name}_mv"] = 1e3 * (first - reference)
            ends.append(abs(signed))
    if ends:
        figures["residual_ends_mv"] = 1e3 * max(ends)
    figures["decisions"] = bench.decisions
    figures["later_decisions"] = bench.later_decisions
    figures["late_reads"] = bench.late_reads
    bench.session.flush()
    return figures


def main():
    try:
        header, netlist, folder, vdd, temp = corner_inputs()
        figures = run(header, netlist, folder, Path.cwd(), vdd, temp)
    except (SimulationError, trim.TrimError, KeyError, ValueError, OSError) as exc:
        print(f"trim duty bench failed: {exc}", file=sys.stderr)
        return 1
    print("code searched at 1.8 V and 27 C on the first comparison's decisions at 50% duty")
    print("thresholds at the corner's supply and temperature, after one earlier evaluation "
          "(first) and after two (later), at 50%, 45% and 55% high time of the latch clock")
    print("residual at D% duty: larger magnitude of first and later; shift: first at D% less "
          "first at 50%; residual_ends_mv: the worse of 45% and 55%")
    print_figures(figures)
    print(cpu_line())
    return 0


if __name__ == "__main__":
    sys.exit(main())
