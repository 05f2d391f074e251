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
    input; votes decisions are taken per bit and the majority wins.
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


def worst(values):
    """Largest magnitude of a set of residuals."""
    values = list(values)
    if not values:
        raise TrimError("no residuals")
    return max(abs(v) for v in values)
