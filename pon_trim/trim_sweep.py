# =============================================================================
# trim_sweep.py   trim transfer at the decision, from DC nulls and two transients
# =============================================================================
"""Command bench: input-referred trim transfer of the comparator at the decision.

The converter uses the trim step where the latch decides, and there the
preamplifier has not settled: a step read between DC nulls is about 3% short
of the one the comparisons see.  Reading every code at the decision costs a
transient per code, so the bench reads

1. every code's DC null, the input at which the preamplifier outputs cross
   with the latch in reset, by secant steps on operating points from the
   null predicted by the previous two codes, and code 15 with the search
   cell moved;
2. the null at the decision at codes 0 and 31: the input at which the
   preamplifier's differential output is zero at the rising edge of the
   evaluation that counts, after one earlier evaluation at the same input
   (the first comparison's timing, history FIRST), from two transients about
   the DC null.

The transfer at the decision is the DC one mapped through both nulls read
at the decision, so every step is a DC step times the ratio of the two spans
from code 0 to code 31, and offset_codeK_mv is that transfer; the DC sweep's
own figures are printed as dc_*.  max_step_mv adds STEP_MARGIN_MV, the most
by which a scaled step fell short of one read at the decision in make
trim_sweep_check, rounded up.  reach_mv is the smaller of the scaled reach
and the one read directly from the decision nulls at codes 0 and 31 against
the DC midscale, less REACH_MARGIN_MV.  The transfer is monotonic when the
DC one is, the ratio being positive.  Everything runs at the corner's supply
and temperature in one ngspice session, and so on one mismatch sample.

With TRIM_SWEEP_CHECK=1 every code is also read at the decision, and the
steps so read are compared with the scaled ones (make trim_sweep_check).
"""
import math
import os
import sys
from pathlib import Path

from . import trim
from .spice import SimulationError, bench_inputs, cpu_line
from .trim_bench import TrimBench

CODES = trim.LARGEST + 1
MIDSCALE = (15, 16)

# DC null search
PROBE = 1e-3
FIRST_STEP_GUESS = 1.4e-3
SLOPE_STEP = 20e-6
CONVERGED = 50e-6
TRIES = 8
LARGEST_NULL = 0.5

# make trim_sweep_check read all 32 codes at the decision on samples 1 to 6
# at tt and ss_cold (doc/comparator_runs.md, section 13): a scaled step fell
# short of the one read there by at most 6.9 uV, the largest scaled step
# short of the largest read by at most 5.2 uV, and the reach so found
# exceeded the one read there by at most 0.2 uV. The margins, rounded up,
# are added to max_step_mv and taken from reach_mv.
STEP_MARGIN_MV = 0.01
REACH_MARGIN_MV = 0.001


def secant_null(output_at, guess, slope, tries=TRIES):
    """Input at which output_at crosses zero, by secant steps from guess.

    slope is the last known slope, updated only over steps above SLOPE_STEP.
    The last step is taken without a further point once it is below
    CONVERGED, where a slope off by 4% leaves 2 uV.  Returns the null, the
    slope and the number of points read.
    """
    if not slope > 0:
        raise trim.TrimError(f"slope {slope!r} is not positive")
    point = guess
    last = None
    for tries_done in range(1, tries + 1):
        output = output_at(point)
        if isinstance(output, bool) or not isinstance(output, (int, float)) \
                or not math.isfinite(output):
            raise trim.TrimError(f"output {output!r} at {point} is not a number")
        if last is not None and abs(point - last[0]) > SLOPE_STEP:
            slope = (output - last[1]) / (point - last[0])
            if not slope > 0:
                raise trim.TrimError(f"output slope {slope:.4g} near {point} is not positive")
        last = (point, output)
        correction = output / slope
        point -= correction
        if abs(correction) < CONVERGED:
            if abs(point) > LARGEST_NULL:
                raise trim.TrimError(f"null {point} is outside +/-{LARGEST_NULL} V")
            return point, slope, tries_done
    raise trim.TrimError(f"no null within {tries} points from {guess}")


def dc_nulls(output_at, set_code, set_search):
    """DC nulls of codes 0 to 31, that of code 15 with the search cell moved, and the points read."""
    set_search(False)
    set_code(0)
    at_zero, at_probe = output_at(0.0), output_at(PROBE)
    for value in (at_zero, at_probe):
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            raise trim.TrimError(f"output {value!r} is not a number")
    slope = (at_probe - at_zero) / PROBE
    guess = PROBE - at_probe / slope if slope > 0 else 0.0
    points = 2
    offsets = []
    for code in range(CODES):
        set_code(code)
        if code == 1:
            guess = offsets[0] + FIRST_STEP_GUESS
        elif code > 1:
            guess = 2 * offsets[-1] - offsets[-2]
        null, slope, used = secant_null(output_at, guess, slope)
        offsets.append(null)
        points += used
    set_code(15)
    set_search(True)
    searched, slope, used = secant_null(output_at, 1.5 * offsets[15] - 0.5 * offsets[16], slope)
    set_search(False)
    return offsets, searched, points + used


def steps_of(offsets):
    return [b - a for a, b in zip(offsets, offsets[1:])]


def transfer(offsets, searched=None):
    """Monotonicity, largest and smallest step, midscale and reach of a transfer, in V."""
    if len(offsets) != CODES:
        raise trim.TrimError(f"{len(offsets)} offsets, not {CODES}")
    for value in offsets:
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            raise trim.TrimError(f"offset {value!r} is not a number")
    steps = steps_of(offsets)
    monotonic = all(step > 0 for step in steps) or all(step < 0 for step in steps)
    midscale = 0.5 * (offsets[MIDSCALE[0]] + offsets[MIDSCALE[1]])
    found = {
        "monotonic": 1 if monotonic else 0,
        "max_step": max(abs(step) for step in steps),
        "min_step": min(abs(step) for step in steps),
        "midscale": midscale,
        "reach": min(abs(offsets[0] - midscale), abs(offsets[-1] - midscale)),
    }
    if searched is not None:
        found["search_step_ratio"] = (offsets[15] - searched) / (offsets[16] - offsets[15])
    return found


def scaled(offsets, decision_ends):
    """The DC transfer mapped through both nulls read at the decision, and the span ratio.

    Code k reads d0 + ratio (c_k - c0), so codes 0 and 31 read their nulls at
    the decision and every step is the DC step times ratio.
    """
    low, high = decision_ends
    span = offsets[-1] - offsets[0]
    if not span:
        raise trim.TrimError("the DC transfer has no span")
    ratio = (high - low) / span
    if not ratio > 0:
        raise trim.TrimError(f"span ratio {ratio:.4g} at the decision is not positive")
    return ratio, (lambda value: low + ratio * (value - offsets[0]))


def reach_direct(decision_ends, midscale):
    """Smaller reach of the decision nulls at codes 0 and 31 from a midscale."""
    low, high = decision_ends
    return min(abs(low - midscale), abs(high - midscale))


def compare_steps(direct, dc, ratio):
    """Of steps read at the decision and DC steps scaled by ratio: the most a scaled step
    fell short, the largest difference either way, and the largest steps' difference."""
    direct_steps, dc_steps = steps_of(direct), steps_of(dc)
    if len(direct_steps) != len(dc_steps) or not direct_steps:
        raise trim.TrimError("the transfers compared differ in length")
    short = [abs(d) - ratio * abs(c) for d, c in zip(direct_steps, dc_steps)]
    return {
        "understated": max(short),
        "difference": max(abs(value) for value in short),
        "max_understated": max(abs(d) for d in direct_steps)
        - ratio * max(abs(c) for c in dc_steps),
    }


def run(header, netlist, folder, root, vdd, temp, check=False):
    bench = TrimBench(header, netlist, folder, root)
    bench.set_condition(vdd, temp)

    offsets, searched, points = dc_nulls(bench.preamp_output, bench.set_code, bench.set_search)
    dc = transfer(offsets, searched)

    # nulls at the decision at both ends, first comparison's timing
    ends, gains = [], []
    for code, center in ((0, offsets[0]), (CODES - 1, offsets[-1])):
        bench.set_code(code)
        null, gain = bench.at_decision(center)
        ends.append(null)
        gains.append(gain)
    ratio, mapped = scaled(offsets, ends)
    at_decision = [mapped(value) for value in offsets]
    decision = transfer(at_decision, mapped(searched))
    reach_scaled = decision["reach"]
    direct = reach_direct(ends, dc["midscale"])

    figures = {
        "monotonic": dc["monotonic"],
        "max_step_mv": 1e3 * decision["max_step"] + STEP_MARGIN_MV,
        "min_step_mv": 1e3 * decision["min_step"],
        "reach_mv": 1e3 * min(reach_scaled, direct) - REACH_MARGIN_MV,
        "search_step_ratio": decision["search_step_ratio"],
        "offset_mid_mv": 1e3 * decision["midscale"],
        "offset_code0_mv": 1e3 * at_decision[0],
        "offset_code31_mv": 1e3 * at_decision[-1],
        "points": points,
        "span_ratio": ratio,
        "reach_scaled_mv": 1e3 * reach_scaled,
        "reach_direct_mv": 1e3 * direct,
        "step_margin_mv": STEP_MARGIN_MV,
        "reach_margin_mv": REACH_MARGIN_MV,
        "decision_gain_code0": gains[0],
        "decision_gain_code31": gains[1],
        "dc_max_step_mv": 1e3 * dc["max_step"],
        "dc_min_step_mv": 1e3 * dc["min_step"],
        "dc_reach_mv": 1e3 * dc["reach"],
        "dc_offset_mid_mv": 1e3 * dc["midscale"],
        "dc_offset_code0_mv": 1e3 * offsets[0],
        "dc_offset_code31_mv": 1e3 * offsets[-1],
    }
    for code in range(1, CODES - 1):
        figures[f"offset_code{code}_mv"] = 1e3 * at_decision[code]
    figures["offset_code15_search_mv"] = 1e3 * mapped(searched)

    if check:
        figures.update(check_every_code(bench, offsets, at_decision, ratio, ends, figures))
    figures["transients"] = bench.transients
    bench.session.flush()
    return figures


def check_every_code(bench, offsets, at_decision, ratio, ends, figures):
    """Every code read at the decision, about its scaled null, against the scaled transfer."""
    direct = []
    for code in range(CODES):
        bench.set_code(code)
        null, _ = bench.at_decision(at_decision[code])
        direct.append(null)
    read = transfer(direct)
    compared = compare_steps(direct, offsets, ratio)
    unmargined_reach = figures["reach_mv"] + REACH_MARGIN_MV
    found = {
        "check_monotonic": read["monotonic"],
        "check_max_step_mv": 1e3 * read["max_step"],
        "check_min_step_mv": 1e3 * read["min_step"],
        "check_reach_mv": 1e3 * read["reach"],
        "check_offset_mid_mv": 1e3 * read["midscale"],
        "check_ends_mv": 1e3 * max(abs(direct[0] - ends[0]), abs(direct[-1] - ends[1])),
        "step_understated_mv": 1e3 * compared["understated"],
        "step_difference_mv": 1e3 * compared["difference"],
        "max_step_understated_mv": 1e3 * compared["max_understated"],
        "reach_overstated_mv": unmargined_reach - 1e3 * read["reach"],
        "check_max_step_margin_mv": figures["max_step_mv"] - 1e3 * read["max_step"],
    }
    for code in range(CODES):
        found[f"check_code{code}_mv"] = 1e3 * direct[code]
    return found


def main():
    try:
        header, netlist, folder = bench_inputs()
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
        check = os.environ.get("TRIM_SWEEP_CHECK", "0") not in ("", "0")
        figures = run(header, netlist, folder, Path.cwd(), vdd, temp, check)
    except (SimulationError, trim.TrimError, KeyError, ValueError, OSError) as exc:
        print(f"trim sweep bench failed: {exc}", file=sys.stderr)
        return 1
    print("DC nulls of codes 0 to 31 with the latch in reset; nulls at the decision (first "
          "comparison's timing) at codes 0 and 31")
    print("transfer at the decision = DC transfer scaled by the ratio of the two spans from "
          "code 0 to 31; max_step_mv adds step_margin_mv")
    print("the reach is the smaller of the scaled one and the decision nulls' reach from the "
          "DC midscale, less reach_margin_mv; dc_* figures are the DC sweep's own")
    if check:
        print("check figures: every code read at the decision; step_understated is the most "
              "by which a scaled step fell short of the step read there")
    for name, value in figures.items():
        print(f"{name} = {value:.10g}")
    print(cpu_line())
    return 0


if __name__ == "__main__":
    sys.exit(main())
