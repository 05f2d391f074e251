# =============================================================================
# trim.py   comparator offset trim search and threshold bisection
# =============================================================================
"""Trim procedure of the pon-trim comparator.

Polarity, at shorted input:

    latch outp = 1      the threshold is still below zero, so the code is too small
    data[9]    = 0      the same state read through the converter
    code bit kept       when the threshold is still below zero

A code k sinks k units from the preamplifier's outp, which raises the
threshold by one step per code.  While trim_search is high the half-unit cell
sinks from outn, which puts the threshold half a step lower than in
operation, so the search ends within half a step of zero in operation.
"""
import math
from dataclasses import dataclass

BITS = 5
LARGEST = (1 << BITS) - 1


class TrimError(RuntimeError):
    pass


@dataclass(frozen=True)
class Route:
    name: str
    keep_level: int

    def keep(self, level):
        if level not in (0, 1):
            raise TrimError(f"{self.name} decision {level!r} is not 0 or 1")
        return level == self.keep_level


LATCH = Route("latch outp", 1)
DATA9 = Route("data[9]", 0)


def search(decide, set_code, set_search, votes=1, route=LATCH):
    """Binary search of the trim code, MSB first, on comparator decisions.

    decide() returns one decision (0 or 1) read through route at shorted
    input, taken wholly after the last set_code and set_search (on the
    converter, data[9] at the second valid after the write, datasheet
    section 5); votes decisions are taken per bit and the majority wins.
    """
    if votes < 1 or votes % 2 == 0:
        raise TrimError(f"votes must be odd and positive, not {votes}")
    set_search(True)
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        set_code(trial)
        kept = sum(route.keep(decide()) for _ in range(votes))
        if 2 * kept > votes:
            code = trial
    set_code(code)
    set_search(False)
    return code


def bisect(decide_at, low, high, steps):
    """Threshold of a comparator whose decision is 1 above it.

    decide_at(v) returns the decision at input v; the decisions at low and
    high must differ, or the threshold is outside the bracket.
    """
    if not low < high:
        raise TrimError(f"empty bracket {low} to {high}")
    if steps < 1:
        raise TrimError("bisection needs at least one step")
    if decide_at(low) != 0 or decide_at(high) != 1:
        raise TrimError(f"threshold is not between {low} and {high}")
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if decide_at(middle):
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def bracketed(decide_at, center, half_width, resolution, widenings):
    """Threshold found from a bracket placed around an estimate.

    The bracket center +/- half_width is doubled outward, at most widenings
    times, until the decisions at its ends differ, then halved down to
    resolution.  A bracket whose low end decides 1 and high end 0 means the
    decision is read with the wrong sign, which raises.
    """
    if not half_width > 0 or not resolution > 0:
        raise TrimError(f"bracket {half_width} and resolution {resolution} must be positive")
    low, high = center - half_width, center + half_width
    at_low, at_high = decide_at(low), decide_at(high)
    for level in (at_low, at_high):
        if level not in (0, 1):
            raise TrimError(f"decision {level!r} is not 0 or 1")
    if at_low == 1 and at_high == 0:
        raise TrimError(f"decisions fall from {low} to {high}: the sign is swapped")

    # widen outward, keeping the end already decided
    width = high - low
    for _ in range(widenings):
        if at_low != at_high:
            break
        width *= 2
        if at_low == 1:
            high, low = low, low - width
            at_low = decide_at(low)
            if at_low not in (0, 1):
                raise TrimError(f"decision {at_low!r} is not 0 or 1")
        else:
            low, high = high, high + width
            at_high = decide_at(high)
            if at_high not in (0, 1):
                raise TrimError(f"decision {at_high!r} is not 0 or 1")
    if at_low == at_high:
        raise TrimError(f"threshold is not between {low} and {high} after {widenings} widenings")

    # halve down to the resolution
    steps = 0
    while high - low > resolution * (1 + 1e-9):
        middle = 0.5 * (low + high)
        level = decide_at(middle)
        if level not in (0, 1):
            raise TrimError(f"decision {level!r} is not 0 or 1")
        if level:
            high = middle
        else:
            low = middle
        steps += 1
        if steps > 60:
            raise TrimError("bisection did not reach the resolution")
    return 0.5 * (low + high)


def _decision(level):
    if isinstance(level, bool) or level not in (0, 1):
        raise TrimError(f"decision {level!r} is not 0 or 1")
    return level


def proven_bracket(decide_at, center, half_width, resolution, widenings):
    """Bracket at most resolution wide whose low end decides 0 and high end 1.

    The bracket center +/- half_width is halved first, and an end is decided
    only if the halving never moved it, so a threshold well inside the bracket
    costs no decisions at its ends.  An end that decides the wrong way becomes
    the other end of a bracket twice as wide beyond it, at most widenings
    times.  A comparator whose decision falls with its input never proves a
    bracket, so it runs out of widenings and raises.
    """
    if not half_width > 0 or not resolution > 0:
        raise TrimError(f"bracket {half_width} and resolution {resolution} must be positive")
    low, high = center - half_width, center + half_width
    width = high - low
    low_proven = high_proven = False
    moves = 0
    for _ in range(200):
        if high - low > resolution * (1 + 1e-9):
            middle = 0.5 * (low + high)
            if _decision(decide_at(middle)):
                high, high_proven = middle, True
            else:
                low, low_proven = middle, True
        elif not low_proven:
            if _decision(decide_at(low)) == 0:
                low_proven = True
            else:
                if moves == widenings:
                    raise TrimError(f"threshold is below {low} after {widenings} widenings")
                moves += 1
                width *= 2
                high, high_proven = low, True
                low = high - width
        elif not high_proven:
            if _decision(decide_at(high)) == 1:
                high_proven = True
            else:
                if moves == widenings:
                    raise TrimError(f"threshold is above {high} after {widenings} widenings")
                moves += 1
                width *= 2
                low, low_proven = high, True
                high = low + width
        else:
            return low, high
    raise TrimError("bisection did not reach the resolution")


def stepped_bracket(decide_at, center, step, resolution, widenings):
    """Bracket at most resolution wide whose low end decides 0 and high end 1.

    The decision at center tells on which side the threshold lies, and steps
    of step, doubled after each (at most widenings times), go that way until
    the decision changes.  The last step's bracket is then halved down to
    resolution.  A comparator whose decision falls with its input steps away
    from its threshold, so it runs out of widenings and raises.
    """
    if not step > 0 or not resolution > 0:
        raise TrimError(f"step {step} and resolution {resolution} must be positive")
    first = _decision(decide_at(center))
    direction = -1 if first else 1
    inner = center
    for _ in range(widenings + 1):
        outer = inner + direction * step
        if _decision(decide_at(outer)) != first:
            break
        inner = outer
        step *= 2
    else:
        raise TrimError(f"no change of decision within {widenings} widenings of {center}")
    low, high = sorted((inner, outer))

    # halve down to the resolution
    while high - low > resolution * (1 + 1e-9):
        middle = 0.5 * (low + high)
        if _decision(decide_at(middle)):
            high = middle
        else:
            low = middle
    return low, high


def known_decision(bracket, differential):
    """Decision at an input that a proven bracket already settles, or None inside it."""
    low, high = bracket
    if differential >= high:
        return 1
    if differential <= low:
        return 0
    return None


def null_and_gain(output_at, center, delta):
    """Input at which a linear differential output crosses zero, and its slope.

    output_at(v) returns the differential output at input v.  A first secant
    from center and center + delta places the null; a second one, delta either
    side of it, gives the slope at the null and corrects the null.  A slope of
    the wrong sign raises.
    """
    if not delta > 0:
        raise TrimError(f"delta {delta} must be positive")

    def read(v):
        value = output_at(v)
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise TrimError(f"output {value!r} at {v} is not a number")
        return float(value)

    first, second = read(center), read(center + delta)
    slope = (second - first) / delta
    if not slope > 0:
        raise TrimError(f"output slope {slope:.4g} is not positive")
    estimate = center - first / slope

    below, above = read(estimate - delta), read(estimate + delta)
    gain = (above - below) / (2 * delta)
    if not gain > 0:
        raise TrimError(f"output slope {gain:.4g} at the null is not positive")
    null = estimate - 0.5 * (above + below) / gain
    return null, gain


def secant(output_at, center, delta):
    """Slope of a differential output and the input of its zero, from two reads.

    output_at(v) is read delta either side of center; a slope of the wrong
    sign raises.
    """
    if not delta > 0:
        raise TrimError(f"delta {delta} must be positive")
    reads = []
    for v in (center - delta, center + delta):
        value = output_at(v)
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise TrimError(f"output {value!r} at {v} is not a number")
        reads.append(float(value))
    below, above = reads
    gain = (above - below) / (2 * delta)
    if not gain > 0:
        raise TrimError(f"output slope {gain:.4g} is not positive")
    return center - 0.5 * (above + below) / gain, gain


def thresholds_after(decide_at, set_history, histories, center, half_width, near_width,
                     resolution, widenings):
    """Thresholds of the same comparator after two histories, the second found near the first.

    set_history(h) sets the evaluations before the one that counts.  The first
    threshold is bracketed center +/- half_width, the second
    first +/- near_width, each widened by itself if needed and halved down to
    resolution.  The history is left at the first whatever happens.
    """
    first_history, second_history = histories
    set_history(first_history)
    first = bracketed(decide_at, center, half_width, resolution, widenings)
    try:
        set_history(second_history)
        second = bracketed(decide_at, first, near_width, resolution, widenings)
    finally:
        set_history(first_history)
    return first, second


def worse(first, later):
    """Of two signed thresholds, the one of larger magnitude, and their gap |later - first|."""
    for value in (first, later):
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            raise TrimError(f"threshold {value!r} is not a number")
    signed = first if abs(first) >= abs(later) else later
    return float(signed), float(abs(later - first))


def worst(values):
    """Largest magnitude of a set of residuals."""
    values = list(values)
    if not values:
        raise TrimError("no residuals")
    return max(abs(v) for v in values)
