# =============================================================================
# release_bench.py   equaliser release times in the trim bench's timing
# =============================================================================
import math
import sys
from pathlib import Path

from .spice import SimulationError, corner_inputs, print_figures
from .trim_bench import FIRST, TrimBench, decision_edge, falling_edge

CODE = 16
MARGIN = 0.6
STEP = 0.02e-9
GATES = {"pullup": "xcmp.xlat.eqf", "short": "xcmp.xlat.eqb"}


def release_time(times, values, start, level):
    """Time after start at which values first rise through level, linearly interpolated.

    The gate must sit below level at start, so that a gate which never fired
    reads as a failure rather than as a release at once.
    """
    if len(times) != len(values) or len(times) < 2:
        raise SimulationError(f"{len(times)} times against {len(values)} values")
    for value in list(times) + list(values):
        if not math.isfinite(value):
            raise SimulationError("a time or level is not finite")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise SimulationError("times do not rise")
    if not times[0] <= start < times[-1]:
        raise SimulationError(f"start {start:.4g} s lies outside the waveform")

    # level at start, interpolated
    index = next(i for i in range(1, len(times)) if times[i] > start)
    share = (start - times[index - 1]) / (times[index] - times[index - 1])
    at_start = values[index - 1] + share * (values[index] - values[index - 1])
    if at_start >= level:
        raise SimulationError(f"level {at_start:.4g} V at the start is already above {level:.4g} V")

    previous_time, previous_value = start, at_start
    for time, value in zip(times[index:], values[index:]):
        if value >= level:
            share = (level - previous_value) / (value - previous_value)
            return previous_time + share * (time - previous_time) - start
        previous_time, previous_value = time, value
    raise SimulationError(f"no rise through {level:.4g} V before {times[-1]:.4g} s")


def run(header, netlist, folder, root, vdd, temp):
    bench = TrimBench(header, netlist, folder, root, max_step=STEP, marked=(FIRST,))
    bench.set_condition(vdd, temp)
    bench.set_code(CODE)
    bench.set_search(False)
    bench.set_input(0.0)
    bench.set_history(FIRST)

    # The deck saves only the latch outputs, so the gates are added here.
    bench.session.command("save time v(clk) " + " ".join(f"v({net})" for net in GATES.values()))
    bench.transient(decision_edge(FIRST))
    times = bench.session.vector("time")
    edge = falling_edge(FIRST)
    figures = {}
    for name, net in GATES.items():
        values = bench.session.vector(net)
        figures[f"{name}_release_ns"] = 1e9 * release_time(times, values, edge, vdd - MARGIN)
    figures["falling_edge_ns"] = 1e9 * edge
    bench.session.command("destroy all")
    bench.session.flush()
    return figures


def main():
    try:
        header, netlist, folder, vdd, temp = corner_inputs()
        figures = run(header, netlist, folder, Path.cwd(), vdd, temp)
    except (SimulationError, KeyError, ValueError, OSError) as exc:
        print(f"release bench failed: {exc}", file=sys.stderr)
        return 1
    print(f"equaliser gates after the falling clock edge before the first comparison, "
          f"code {CODE}, input shorted, at the corner's supply and temperature")
    print(f"a gate is released once it is within {MARGIN} V of vdd")
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
