# =============================================================================
# trim_bench.py   trim search and residual offset on the comparator
# =============================================================================
"""Command bench: searches the trim code on the transistor comparator.

The code is searched at 1.8 V and 27 C on the first comparison's decisions,
as the tester searches it through data[9]: each decision is the evaluation
that follows one earlier evaluation at the same input, the priming one of
cycle 4.  At the written code the threshold is bisected twice, after that one
earlier evaluation (history FIRST, the first comparison of a conversion) and
after two (history LATER, every later comparison), at the corner's supply and
temperature, in the same ngspice session and so on the same mismatch sample.
A residual is the larger magnitude of the two thresholds, and the comparison
gap is their difference.  At tt the offset before trim is read first, at
codes 15 and 16, and a search trial whose threshold the operating point puts
clearly to one side of zero is taken from it.  Each FIRST threshold is
stepped out from an estimate until the decision changes and then halved, and
the LATER one is proven on the FIRST one's last bracket.  Every decision
follows the converter's timing: evaluations on the rising edges of a 16 MHz
latch clock at 50% duty, each reset on the falling edge, and the evaluation
that counts one or two periods after the first.
"""
import os
import re
import sys
from pathlib import Path

from . import trim
from .shared import Session
from .spice import SimulationError, bench_inputs, cpu_line

TRIM_VDD = 1.8
TRIM_TEMP = 27.0
LINES = " ".join(f"line{i}" for i in range(1, 32))

# threshold search
HALF_WIDTH = 0.3e-3
KNOWN_HALF_WIDTH = 0.08e-3
SEARCHED_HALF_WIDTH = 0.4e-3
RESOLUTION = 20e-6
WIDENINGS = 8

# The LATER threshold lies within about 0.1 mV of the FIRST one, so its
# bracket is the FIRST one's last, one resolution wide, doubled outward only
# while its ends agree: two decisions when both thresholds share it. make
# trim_duty, with a bracket 0.04 mV either side, found them within 0.02 mV at
# tt and ss_cold.
NEAR_HALF_WIDTH = RESOLUTION / 2

# first steps from a threshold's estimate, with the latch share unknown or known
WIDE_STEP = 16 * RESOLUTION
NARROW_STEP = RESOLUTION

# The trim step at the decision is 2.8 to 3.7% larger than between DC nulls
# (Comparator runs, section 13), so a threshold at another code is estimated
# as a known one plus the DC null's move times this ratio.
DECISION_STEP_RATIO = 1.034

# A search trial is taken from the operating point only when its estimate
# clears zero by the margin. Its slope, 10% of the null's move, is more than
# twice the whole excess of the decision's step over the DC one, let alone
# the error of the ratio above.
SETTLED_MARGIN = 0.1e-3
SETTLED_SLOPE = 0.1

NULL_DELTA = 0.5e-3
DECISION_DELTA = 0.5e-3

# latch clock, 16 MHz at 50% duty as compare = clk & evaluate gives it
PERIOD = 62.5e-9
EDGE = 0.1e-9
CLOCK_DELAY = 0.2e-9
DUTY = 0.5

# Evaluations before the one that counts. The converter's first comparison
# follows one evaluation, the priming one in cycle 4; a later comparison
# follows at least two. No evaluation before it is the first comparison's
# history without the priming evaluation, the state from which it decided
# before.
FIRST = 1
LATER = 2
HISTORIES = (0, FIRST, LATER)


def high_time(duty=DUTY):
    return duty * PERIOD - EDGE


def decision_edge(history=FIRST):
    return CLOCK_DELAY + history * PERIOD


# reads after the edge of the evaluation that counts, and checks before them
FIRST_READ = 2.3e-9
LAST_READ = 6.8e-9
SETTLED_CHECKS = (0.6e-9, 1.0e-9, 1.7e-9)

# Steps. Gear integration with a 0.5 ns largest step settles the preamplifier
# between the evaluations. The step grows back to that within the evaluation
# after the clock edge's own breakpoint, where Gear integration damped the
# regeneration and held the latch balanced, so a 0 V source adds a corner every
# MARK seconds after the rising edge of the evaluation that counts. Thresholds
# agreed within 5 uV with the trapezoidal rule at 20 ps throughout, on the
# first cut of the equaliser at tt and ss_cold (samples 1 and 2) and on the
# one built at tt (no mismatch, the same nine decisions). The corners still to
# come are moved away once the latch has settled at a check.
FINE_STEP = 0.02e-9
SETTLING_STEP = 0.5e-9
MARK = 50e-12

# first comparison of another input, ended by the falling edge
STEP_OHMS = 10.0

BENCH = """\
* trim bench
{header}
.include {netlist}
.include {comparator}
* KLU is faster than the sparse solver here, but it breaks .noise, so no
* noise analysis may run on this deck
.options method={method} noopiter klu

* supplies; the reference comes through 10 Ohm
vvdd vdd 0 {vdd}
vvss vss 0 0
vref vref_source 0 {{vref}}
rref vref_source vref 10
iib vdd ibias 10u

* shorted or differential input through 1 kOhm, array top plates as load;
* vfirst adds the earlier evaluations' own input until the falling edge
* before the evaluation that counts
vinp inp_dc 0 {{vref}}
vinn inn_dc 0 {{vref}}
vfirstp inp_source inp_dc pulse(0 0 {fall} 100p 100p 1u 2u)
vfirstn inn_source inn_dc pulse(0 0 {fall} 100p 100p 1u 2u)
rinp inp_source inp 1k
rinn inn_source inn 1k
ctopp inp 0 9.5p
ctopn inn 0 9.5p

* latch clock, 16 MHz through 50 Ohm with 100 ps edges; vmarks and vreads
* are 0 V and only add their corners as breakpoints, after the counting edge
* alone: marks that hold the step short, and the latch's read times
vclock clock_source 0 pulse(0 {vdd} {delay} 100p 100p {high} {period})
vmarks clock_marked clock_source {marks}
vreads clock_read clock_marked {reads}
rclock clock_read clk 50

* thermometer and search lines through 1 kOhm
{lines_in}
vsearch search_source 0 0
rsearch search_source search 1k

xcmp inp inn clk {lines} search outp outn vref ibias vdd vss comparator
.save v(outp) v(outn) v(xcmp.pop) v(xcmp.pon) v(xcmp.xlat.sp) v(xcmp.xlat.sn) v(clk)
.end
"""


class TrimBench:
    def __init__(self, header, netlist, folder, root, max_step=SETTLING_STEP, method="gear",
                 mark=MARK, comparator=None, marked=(FIRST, LATER)):
        self.session = Session(folder, "trim.log")
        self.vdd = TRIM_VDD
        self.temp = TRIM_TEMP
        self.max_step = max_step
        self.history = FIRST
        self.duty = DUTY
        self.mark = mark
        self.marked = tuple(marked)
        lines_in = "\n".join(
            f"vline{i} line{i}_source 0 0\nrline{i} line{i}_source line{i} 1k"
            for i in range(1, 32)
        )
        edge = decision_edge(0)
        deck = BENCH.format(
            header=Path(header).read_text(), netlist=netlist, vdd=self.vdd,
            comparator=comparator or Path(root) / "spice" / "comparator.spice",
            delay=CLOCK_DELAY, high=high_time(), period=PERIOD,
            marks="pwl(" + marks(mark, (0,)).split(" ", 2)[2] + f" td={self._mark_delay()}",
            reads=f"pwl({edge + FIRST_READ:.6g} 0 {edge + LAST_READ:.6g} 0) td={FIRST * PERIOD}",
            fall=falling_edge(), method=method, lines_in=lines_in, lines=LINES,
        )
        self.session.load(deck)
        self.session.command(f"option temp={TRIM_TEMP}")
        self.code = 0
        self.searching = False
        self.decisions = 0
        self.later_decisions = 0
        self.late_reads = 0
        self.transients = 0
        self.input = 0.0
        self.first = None

    def set_code(self, code):
        if not 0 <= code <= trim.LARGEST:
            raise trim.TrimError(f"code {code} out of range")
        self.code = code

        # thermometer code, as the trim decoder gives it
        for line in range(1, 32):
            level = self.vdd if line <= code else 0.0
            self.session.command(f"alter vline{line} dc={level}")

    def set_search(self, on):
        self.searching = on
        self.session.command(f"alter vsearch dc={self.vdd if on else 0.0}")

    def set_input(self, differential):
        """Input of the evaluation that counts, and of the first one unless set apart."""
        vref = float(os.environ.get("SIGNOFF_VREF", "1.2"))
        self.session.command(f"alter vinp dc={vref + differential / 2}")
        self.session.command(f"alter vinn dc={vref - differential / 2}")
        self.input = differential
        if self.first is not None:
            self._first_step()

    def set_first(self, differential):
        """Input of the first evaluation alone, or None for the input of both.

        The difference is stepped away on the falling edge that resets the
        latch, as the drivers switch the array for the next trial.
        """
        self.first = differential
        self._first_step()

    def set_source(self, ohms):
        """Input source resistance, 1 kOhm unless a first input is stepped away."""
        for name in ("rinp", "rinn"):
            self.session.command(f"alter {name} = {ohms}")

    def _first_step(self):
        difference = 0.0 if self.first is None else self.first - self.input
        fall = falling_edge(self.history, self.duty)
        for name, sign in (("vfirstp", 1), ("vfirstn", -1)):
            level = sign * difference / 2
            self.session.command(
                f"alter @{name}[pulse] [ {level} 0 {fall} 100p 100p 1u 2u ]")

    def set_history(self, history):
        """Evaluations before the one that counts: 0, FIRST or LATER."""
        if history not in HISTORIES:
            raise SimulationError(f"history {history!r} is not one of {HISTORIES}")
        self.history = history
        self._first_step()
        self.session.command(f"alter @vmarks[td] = {self._mark_delay()}")
        self.session.command(f"alter @vreads[td] = {history * PERIOD}")

    def _mark_delay(self):
        """Delay of the corners, placed after the rising edge of the evaluation that counts.

        They are written once after the first rising edge and moved by the PWL
        delay, because alter drops the end of a vector that long. A history
        without marks has them a second late, after any transient's stop.
        """
        return self.history * PERIOD if self.history in self.marked else 1.0

    def set_duty(self, duty):
        """High time of the latch clock as a share of its period."""
        if not 0.3 <= duty <= 0.7:
            raise SimulationError(f"duty cycle {duty!r} is outside 0.3 to 0.7")
        self.duty = duty
        self._clock()
        self._first_step()

    def _clock(self):
        self.session.command(f"alter @vclock[pulse] [ 0 {self.vdd} {CLOCK_DELAY} 100p 100p "
                             f"{high_time(self.duty)} {PERIOD} ]")

    def set_condition(self, vdd, temp):
        self.vdd = vdd
        self.temp = temp
        self.session.command(f"alter vvdd dc={vdd}")
        self._clock()
        self.session.command(f"option temp={temp}")
        self.set_code(self.code)
        self.set_search(self.searching)

    def transient(self, stop):
        self.transients += 1
        self.session.command(f"tran {FINE_STEP} {stop} 0 {self.max_step}")

    def decide(self):
        """The decision of the evaluation that follows self.history others.

        The set-reset pair holds the last evaluation's decision, so its
        outputs alone can't tell a new decision from a held level.  The
        decision counts only when the StrongARM outputs sp and sn have split
        and the set-reset pair agrees with them; the latch is read 2.3 ns after
        the clock edge, and again at 6.8 ns if it has not settled by then.
        One transient runs to the last read and is halted at each check and
        read, so a late read continues it.
        """
        self.decisions += 1
        self.later_decisions += self.history == LATER
        edge = decision_edge(self.history)
        self.transients += 1
        try:
            level = self._halted_reads(edge)
        finally:
            self._clear_stops()
            self.session.command("destroy all")
            self.session.command(f"alter @vmarks[td] = {self._mark_delay()}")
        return level

    def _halted_reads(self, edge):
        marked = True
        self._clear_stops()
        self.session.command(f"stop when time > {edge + SETTLED_CHECKS[0]:.6g}")
        self.session.command(f"tran {FINE_STEP} {edge + LAST_READ:.6g} 0 {self.max_step}")

        # Once the latch has settled, Gear steps can no longer hold it
        # balanced, so the marks still to come are moved away.
        for later in SETTLED_CHECKS[1:] + (None,):
            if settled(*self.latch_levels(), self.vdd) is not None:
                self.session.command("alter @vmarks[td] = 1.0")
                marked = False
                break
            if later is None:
                break
            self._resume(edge + later)

        for read in (FIRST_READ, LAST_READ):
            if read == FIRST_READ:
                self._resume(edge + read)
            else:
                if not marked:
                    raise SimulationError("latch settled at a check but not at the read")
                self._resume(None)
            level = settled(*self.latch_levels(edge + read), self.vdd)
            if level is not None:
                return level
            self.late_reads += 1
        raise SimulationError(f"latch undecided {1e9 * LAST_READ:.1f} ns "
                              "after the clock edge")

    def _resume(self, stop):
        self._clear_stops()
        if stop is not None:
            self.session.command(f"stop when time > {stop:.6g}")
        self.session.command("resume")

    def _clear_stops(self):
        """Deletes the stop conditions alone; delete all would drop the saves as well."""
        start = len(self.session.lines)
        self.session.command("status")
        for line in self.session.lines[start:]:
            found = re.match(r"(?:stdout\s+)?(\d+)\s+stop\b", line.strip())
            if found:
                self.session.command(f"delete {found.group(1)}")

    def latch_levels(self, at=None):
        """Latch levels at the last time point, or at the time point that lies exactly at at."""
        names = ("xcmp.xlat.sp", "xcmp.xlat.sn", "outp", "outn")
        if at is None:
            return [self.session.last(name) for name in names]
        times = self.session.vector("time")
        index = min(range(len(times)), key=lambda k: abs(times[k] - at))
        if abs(times[index] - at) > 1e-13:
            raise SimulationError(f"no time point at {at:.6g} s, nearest {times[index]:.6g} s")
        return [self.session.vector(name)[index] for name in names]

    def decide_at(self, differential):
        self.set_input(differential)
        return self.decide()

    def preamp_output(self, differential):
        """Differential preamplifier output at DC with the latch clock low."""
        self.set_input(differential)
        self.session.command("op")
        output = self.session.last("xcmp.pop") - self.session.last("xcmp.pon")
        self.session.command("destroy all")
        return output

    def decision_output(self, differential):
        """Differential preamplifier output at the rising edge of the evaluation that counts."""
        self.set_input(differential)
        self.transient(decision_edge(self.history))
        output = self.session.last("xcmp.pop") - self.session.last("xcmp.pon")
        self.session.command("destroy all")
        return output

    def null(self, center=0.0):
        return trim.null_and_gain(self.preamp_output, center, NULL_DELTA)

    def at_decision(self, center):
        return trim.secant(self.decision_output, center, DECISION_DELTA)


def marks(spacing, histories=(FIRST, LATER)):
    """A 0 V PWL source with a corner every spacing seconds after the rising edges named.

    The corners run to the last read after each evaluation that counts and
    hold the step short while the latch regenerates. An earlier evaluation
    has 31 ns to decide and fire the equaliser, which it did without them
    (the same thresholds to 1 uV at tt, sample 1, code 16), and they would
    double the time of each decision.
    """
    count = int(round(LAST_READ / spacing)) if spacing else 0
    times = [0.0]
    for history in sorted(histories):
        edge = decision_edge(history)
        if edge > times[-1]:
            times.append(edge)
        times += [edge + EDGE + k * spacing for k in range(count + 1)]
    return "pwl(" + " ".join(f"{t:.6g} 0" for t in times) + ")"


def falling_edge(history=FIRST, duty=DUTY):
    """Falling edge before the evaluation that counts, where the first input steps away."""
    if history == 0:
        return 0.0
    return decision_edge(history - 1) + EDGE + high_time(duty)


def settled(sp, sn, outp, outn, vdd):
    """Latch decision, 1 when inp won, or None until sp, sn and the outputs agree."""
    for value in (sp, sn, outp, outn):
        if not -0.1 * vdd < value < 1.1 * vdd:
            raise SimulationError(f"latch level {value:.4g} V is outside the rails")
    if abs(sp - sn) < 0.8 * vdd or abs(outp - outn) < 0.8 * vdd:
        return None
    strongarm = 1 if sp < sn else 0
    held = 1 if outp > outn else 0
    return strongarm if strongarm == held else None


def at_condition(bench, share=None, half_width=HALF_WIDTH, resolution=RESOLUTION, later=False):
    """Preamplifier DC null and gain, threshold and DC latch share at the present code.

    The bracket is centred on the null plus the latch share where one is
    known, and on zero where share is "zero", the searched code having put
    the threshold within half a step of it.  The threshold is the first
    comparison's (history FIRST); with later, the threshold after two earlier
    evaluations (history LATER) is bisected as well, from a bracket
    NEAR_HALF_WIDTH either side of the first.
    """
    null, gain = bench.null()
    if share == "zero":
        center = 0.0
    else:
        center = null + (share or 0.0)
    if later:
        threshold, after = trim.thresholds_after(
            bench.decide_at, bench.set_history, (FIRST, LATER), center, half_width,
            NEAR_HALF_WIDTH, resolution, WIDENINGS)
    else:
        bench.set_history(FIRST)
        threshold = trim.bracketed(bench.decide_at, center, half_width, resolution, WIDENINGS)
    found = {"null": null, "gain": gain, "threshold": threshold, "share": threshold - null}
    if later:
        found["later"] = after
    return found


def comparisons(found):
    """Figures of the first and later thresholds: signed worse one, its magnitude, both, gap, in mV."""
    signed, gap = trim.worse(found["threshold"], found["later"])
    return {"residual": 1e3 * abs(signed), "signed": 1e3 * signed,
            "first": 1e3 * found["threshold"], "later": 1e3 * found["later"], "gap": 1e3 * gap}


def at_decision(bench, found):
    """Gain and null that the preamplifier reaches at the decision, about the threshold.

    The latch share at the decision is the threshold less that null, which is
    the latch's own offset divided by the gain reached at the decision.
    """
    null, gain = bench.at_decision(found["threshold"])
    return dict(found, decision_null=null, decision_gain=gain,
                decision_share=found["threshold"] - null)


def threshold_near(bench, center, step):
    """First comparison's threshold at the present code, the middle of a proven bracket."""
    bench.set_history(FIRST)
    bracket = trim.stepped_bracket(bench.decide_at, center, step, RESOLUTION, WIDENINGS)
    return {"bracket": bracket, "threshold": 0.5 * (bracket[0] + bracket[1])}


def with_later(bench, found):
    """Adds the threshold after two earlier evaluations, proven from the first one's bracket."""
    low, high = found["bracket"]
    bench.set_history(LATER)
    try:
        after = trim.proven_bracket(bench.decide_at, 0.5 * (low + high), 0.5 * (high - low),
                                    RESOLUTION, WIDENINGS)
    finally:
        bench.set_history(FIRST)
    return dict(found, later=0.5 * (after[0] + after[1]))


def with_null(bench, found, null, gain):
    return dict(found, null=null, gain=gain, share=found["threshold"] - null)


def estimated(known, null):
    """Threshold at another code whose DC null is null, from a known threshold and its null."""
    return known["threshold"] + DECISION_STEP_RATIO * (null - known["null"])


def settled_trial(bench, anchor):
    """Decision of a search trial at shorted input that the operating point settles, or None.

    anchor is a proven bracket at a searching code, with its DC null and the
    null's move for one unit. Its own code's decision follows from the
    bracket. Another code's threshold is taken as its DC null plus the
    anchor's threshold moved with the null, and trusted only where it clears
    zero by the margin.
    """
    if bench.code == anchor["code"]:
        return trim.known_decision(anchor["bracket"], 0.0)
    guess = anchor["null"] + 2 * (bench.code - anchor["code"]) * anchor["unit"]
    null, _ = trim.secant(bench.preamp_output, guess, NULL_DELTA)
    bench.set_input(0.0)
    estimate = estimated(anchor, null)
    margin = SETTLED_MARGIN + SETTLED_SLOPE * abs(null - anchor["null"])
    if estimate <= -margin:
        return 1
    if estimate >= margin:
        return 0
    return None


def run(header, netlist, folder, root, corner, corner_vdd, corner_temp, votes=1):
    bench = TrimBench(header, netlist, folder, root)
    typical = corner == "tt"
    same = corner_vdd == TRIM_VDD and corner_temp == TRIM_TEMP
    figures = {}
    notes = []
    anchor = None

    # offset before trim, at tt only
    if typical:
        bench.set_code(15)
        bench.set_search(False)
        null, gain = bench.null()
        below = with_null(bench, threshold_near(bench, null, WIDE_STEP), null, gain)
        bench.set_code(16)
        bench.set_search(True)
        null, _ = bench.null()
        above = threshold_near(bench, estimated(below, null), NARROW_STEP)
        figures["offset_mv"] = 1e3 * 0.5 * (below["threshold"] + above["threshold"])
        anchor = dict(above, code=16, null=null, unit=null - below["null"])

    # search at shorted input, trim condition, on the first comparison's decisions
    bench.set_history(FIRST)
    bench.set_input(0.0)
    settled_trials = []

    def decide():
        if bench.searching and anchor is not None:
            level = settled_trial(bench, anchor)
            if level is not None:
                settled_trials.append(bench.code)
                return level
        return bench.decide()

    code = trim.search(decide, bench.set_code, bench.set_search, votes, trim.LATCH)
    figures["code"] = code

    # written code at the trim condition, first and later comparisons; the
    # residual row reads it at tt only
    if typical and code == 15:
        trimmed = below
    else:
        null, gain = bench.null()
        trimmed = {"null": null, "gain": gain}
    if typical:
        if code != 15:
            trimmed = with_null(bench, threshold_near(bench, estimated(below, null), NARROW_STEP),
                                null, gain)
        trimmed = at_decision(bench, with_later(bench, trimmed))
        judged = comparisons(trimmed)
        figures["residual_mv"] = judged["residual"]
        figures["residual_signed_mv"] = judged["signed"]
        figures["residual_first_mv"] = judged["first"]
        figures["residual_later_mv"] = judged["later"]

    # same code at the corner's supply and temperature
    if typical and same:
        cornered = trimmed
    else:
        if not same:
            bench.set_condition(corner_vdd, corner_temp)
        corner_null, corner_gain = bench.null()

        # Away from tt the search left the threshold within half a step of zero
        # at the trim condition, so the latch's share there is about minus the
        # DC null. The share is taken as unchanged at the corner.
        share = trimmed.get("share", -trimmed["null"])
        cornered = with_null(bench, threshold_near(bench, corner_null + share, WIDE_STEP),
                             corner_null, corner_gain)
        cornered = at_decision(bench, with_later(bench, cornered))
    if not typical:
        notes.append("the threshold at the trim condition is bisected at tt alone; elsewhere "
                     "the corner's bracket starts from its DC null less the trim condition's")
    judged = comparisons(cornered)
    figures["residual_corner_mv"] = judged["residual"]
    figures["residual_corner_signed_mv"] = judged["signed"]
    figures["residual_corner_first_mv"] = judged["first"]
    figures["residual_corner_later_mv"] = judged["later"]
    figures["comparison_gap_mv"] = judged["gap"]

    # split of the threshold between preamplifier and latch
    figures["gain_trim"] = trimmed["gain"]
    figures["null_trim_mv"] = 1e3 * trimmed["null"]
    if typical:
        figures["decision_gain_trim"] = trimmed["decision_gain"]
        figures["decision_null_trim_mv"] = 1e3 * trimmed["decision_null"]
        figures["latch_share_trim_mv"] = 1e3 * trimmed["decision_share"]
    figures["gain_corner"] = cornered["gain"]
    figures["decision_gain_corner"] = cornered["decision_gain"]
    figures["null_corner_mv"] = 1e3 * cornered["null"]
    figures["decision_null_corner_mv"] = 1e3 * cornered["decision_null"]
    figures["latch_share_corner_mv"] = 1e3 * cornered["decision_share"]
    figures["decisions"] = bench.decisions
    figures["later_decisions"] = bench.later_decisions
    figures["late_reads"] = bench.late_reads
    figures["settled_search_trials"] = len(settled_trials)
    bench.session.flush()
    return figures, notes


def main():
    try:
        header, netlist, folder = bench_inputs()
        corner = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
        votes = int(os.environ.get("TRIM_VOTES", "1"))
        figures, notes = run(header, netlist, folder, Path.cwd(), corner, vdd, temp, votes)
    except (SimulationError, trim.TrimError, KeyError, ValueError, OSError) as exc:
        print(f"trim bench failed: {exc}", file=sys.stderr)
        return 1
    print("trim searched at 1.8 V and 27 C on the first comparison's latch decisions, each "
          "one 16 MHz clock period after an earlier evaluation at the same input")
    print("at the written code each threshold is bisected after one earlier evaluation (first) "
          "and after two (later); a residual is the larger magnitude of the two")
    print("comparison gap: |later - first| at the corner's supply and temperature")
    print("at tt a search trial is taken from the operating point where code 16's threshold, "
          "moved with the DC null, clears zero by 0.1 mV plus 10% of the null's move")
    print("decision gain = preamplifier output at the decision edge over the input, "
          "from a transient with the first comparison's timing")
    print("latch share = first comparison's threshold less the preamplifier null at the "
          "decision, both input-referred")
    for note in notes:
        print(note)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(cpu_line())
    return 0


if __name__ == "__main__":
    sys.exit(main())
