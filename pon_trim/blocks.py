# =============================================================================
# blocks.py   model parameters from block runs at one corner
# =============================================================================
import math
import multiprocessing
import os
import re
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import noise, noise_bench, trim
from .model import BITS, PARAMETERS, ModelError
from .spice import SimulationError, batch, figure
from .trim_bench import FIRST, LATER, STEP_OHMS, TRIM_TEMP, TRIM_VDD, WIDENINGS, TrimBench

# array run
FREQUENCY = 1e6
DRIVE = 0.5
GROUPS = ("9", "8", "7", "6", "5", "4", "3", "2", "1", "0", "d")
MIDSCALE = 15

# model noise draws of a run without mismatch
NOMINAL_SEED = 1

# comparator thresholds
RESOLUTION = 25e-6

# The later threshold sets nine comparisons of ten, and at an input that lies
# exactly on a code transition a move of 3 uV changed the model's code (ff_cold,
# +0.8906 V), so it is halved three times further than the others.
LATER_RESOLUTION = RESOLUTION / 4
LOWEST_STEP = 0.2e-3
HIGHEST_STEP = 5e-3

# The search leaves the threshold at its code within half a step of zero, and
# the latch share keeps it within about 0.5 mV of the DC null where the code
# is given, so either bracket is six halvings wide.
FIRST_HALF_WIDTH = 0.8e-3

# The decisions see the DC null's move between two codes 2.8% to 3.4% larger,
# so the neighbour's bracket reaches that far beyond the DC move, 7% of a step.
NEIGHBOUR_WIDTH = 4 * RESOLUTION

# first comparisons of the memory run, V differential
FIRST_INPUTS = (0.6, -0.6)


class BlockError(RuntimeError):
    pass


FAILURES = (BlockError, SimulationError, trim.TrimError, noise.NoiseError, ModelError,
            ValueError, OSError)


# -----------------------------------------------------------------------------
# Arrays
# -----------------------------------------------------------------------------
def array_deck(header, netlist, root):
    """Both arrays on one comparator and top switch, top plates driven differentially.

    Every bottom-plate group is held by its own 0 V source, whose current gives
    that group's capacitance. Sense sources split the rest of the top-plate
    current into the comparator input and the top switch.
    """
    lines = [
        "model parameters: capacitor arrays, comparator input and top switch",
        f".include {header}",
        f".include {netlist}",
        f".include {root / 'spice' / 'comparator.spice'}",
        "",
        "* supplies and bias, latch in reset, trim at midscale, search low",
        "vvdd    vdd    0      {vdd}",
        "vvss    vss    0      0",
        "vrefs   vrefs  0      {vref}",
        "rref    vrefs  vref   10",
        "iib     vdd    ibias  10u",
        "vclk    clk    0      0",
        "vtop    top    0      0",
        "vsearch search 0      0",
        "vhigh   high   0      {vdd}",
        "",
        "* top plates at vref, driven differentially",
        f"vtp     topp   0      dc {{vref}} ac {DRIVE}",
        f"vtn     topn   0      dc {{vref}} ac {DRIVE} 180",
    ]
    for side in "pn":
        ports = " ".join(f"b{side}{group}" for group in GROUPS)
        lines += ["", f"* array {side.upper()}, each group held at 0 V",
                  f"xarray{side} top{side} {ports} cdac"]
        lines += [f"vb{side}{group:<2} b{side}{group:<3} 0 0" for group in GROUPS]

    trims = " ".join("high" if index <= MIDSCALE else "0" for index in range(1, 32))
    lines += [
        "",
        "* comparator and top switch behind sense sources",
        "vsensecp topp  cmpp   0",
        "vsensecn topn  cmpn   0",
        "vsensesp topp  swp    0",
        "vsensesn topn  swn    0",
        f"xcmp cmpp cmpn clk {trims} search outp outn vref ibias vdd vss comparator",
        "xswitch swp swn vref top vdd vss top_switch",
        "",
        ".control",
        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
    ]
    omega = 2 * math.pi * FREQUENCY
    for side, drive in (("p", DRIVE), ("n", -DRIVE)):
        scale = f"{omega * drive:.9e}"
        for group in GROUPS:
            lines.append(f"let c{side}{group}_f = imag(i(vb{side}{group})) / {scale}")
        lines.append(f"let total{side}_f = -imag(i(vt{side})) / {scale}")
        lines.append(f"let comparator{side}_f = imag(i(vsensec{side})) / {scale}")
        lines.append(f"let switch{side}_f = imag(i(vsenses{side})) / {scale}")
        names = [f"c{side}{group}_f" for group in GROUPS]
        names += [f"total{side}_f", f"comparator{side}_f", f"switch{side}_f"]
        lines.append("print " + " ".join(names))
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def array_weights(header, netlist, folder, root):
    """Bit weights, dummy and other top-plate capacitance of both arrays, in farads."""
    log = batch(array_deck(header, netlist, root), folder, "arrays")
    params, figures = {}, {}
    for side in "pn":
        groups = 0.0
        for group, bit in zip(GROUPS, BITS):
            value = figure(log, f"c{side}{group}_f")
            if not value > 0:
                raise BlockError(f"group b{side}{group} measured {value:.4g} F")
            params[f"C{side.upper()}{bit}"] = value
            groups += value
        total = figure(log, f"total{side}_f")
        comparator = figure(log, f"comparator{side}_f")
        switch = figure(log, f"switch{side}_f")
        other = total - groups
        if not (comparator > 0 and switch > 0 and comparator + switch < other):
            raise BlockError(f"top plate {side.upper()}: comparator {comparator:.4g} F and "
                             f"switch {switch:.4g} F do not fit in {other:.4g} F")
        params[f"C{side.upper()}T"] = other
        figures[f"c{side}t_ff"] = other * 1e15
        figures[f"c{side}t_comparator_ff"] = comparator * 1e15
        figures[f"c{side}t_switch_ff"] = switch * 1e15
        figures[f"c{side}t_wire_ff"] = (other - comparator - switch) * 1e15
        figures[f"c{side}_total_pf"] = total * 1e12
    return params, figures


# -----------------------------------------------------------------------------
# Comparator
# -----------------------------------------------------------------------------
def bisected(decide_at, low, high, resolution=RESOLUTION, widenings=WIDENINGS):
    """Threshold of a comparator whose decision is 1 above it, and its last bracket.

    The bracket low to high is halved down to resolution first. An end is
    decided only if no halving moved it, so a bracket one resolution wide
    costs its two ends and a wider one its halvings alone, unless the
    threshold lies next to an end. An end that decides the wrong way becomes
    the near end of a bracket twice as wide beyond it, doubled again until
    its far end decides the other way, at most widenings times in all.
    """
    if not low < high or not resolution > 0:
        raise BlockError(f"bracket {low} to {high} or resolution {resolution} is empty")

    def level(value):
        decision = decide_at(value)
        if isinstance(decision, bool) or decision not in (0, 1):
            raise BlockError(f"decision {decision!r} at {value:.6g} V is not 0 or 1")
        return decision

    def widen(end, direction):
        nonlocal width, widened
        wanted = 1 if direction > 0 else 0
        while True:
            widened += 1
            if widened > widenings:
                raise BlockError(f"threshold not found within {widenings} widenings "
                                 "of the bracket")
            width *= 2
            far = end + direction * width
            if level(far) == wanted:
                return end, far
            end = far

    width = high - low
    widened = 0
    low_known = high_known = False
    while True:
        halvings = 0
        while high - low > resolution * (1 + 1e-9):
            middle = 0.5 * (low + high)
            if level(middle):
                high, high_known = middle, True
            else:
                low, low_known = middle, True
            halvings += 1
            if halvings > 60:
                raise BlockError("bisection did not reach the resolution")

        # ends that no halving moved
        if not low_known:
            low_known = True
            if level(low):
                high, low = widen(low, -1)
                continue
        if not high_known:
            high_known = True
            if not level(high):
                low, high = widen(high, 1)
                continue
        return 0.5 * (low + high), (low, high)


def neighbour_of(code):
    return code + 1 if code < trim.LARGEST else code - 1


def offset_and_step(code, own, neighbour, other):
    """OFFSET and STEP from the thresholds at a code and at its neighbour."""
    if neighbour == code:
        raise BlockError(f"code {code} has no neighbour")
    step = (other - own) / (neighbour - code)
    if not LOWEST_STEP < step < HIGHEST_STEP:
        raise BlockError(f"trim step {1e3 * step:.4g} mV from codes {code} and {neighbour} "
                         "is out of range")
    return own - code * step, step


def dc_shift(bench, code, neighbour):
    """Move of the preamplifier's DC null from code to neighbour, from five operating points."""
    bench.set_code(code)
    null, gain = bench.null()
    bench.set_code(neighbour)
    output = bench.preamp_output(null)
    bench.set_code(code)
    shift = -output / gain
    if not math.isfinite(shift):
        raise BlockError(f"DC null shift {shift!r} is not a number")
    return null, shift


def memory_slope(shifted):
    """MEMORY from the thresholds after first comparisons at two inputs of opposite sign.

    shifted maps each first input to the threshold one clock period after
    it. MEMORY is the threshold's move between them over the move of the
    first input, which equals the mean share of both signs taken from a
    reference threshold between them to within the reference over the
    first input (below 0.1%).
    """
    if len(shifted) != 2:
        raise BlockError(f"memory needs two first inputs, not {len(shifted)}")
    for first, found in shifted.items():
        for value in (first, found):
            if isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or not math.isfinite(value):
                raise BlockError(f"threshold or input {value!r} is not a number")
    (high, after_high), (low, after_low) = sorted(shifted.items(), reverse=True)
    if not (high > 0.1 and low < -0.1):
        raise BlockError(f"first inputs {high} and {low} V are not of opposite sign")
    return (after_high - after_low) / (high - low)


def comparator_memory(bench, first):
    """Thresholds one clock period after first comparisons at FIRST_INPUTS, and MEMORY.

    Both run with the inputs through STEP_OHMS, so that a first input far
    off is stepped away within the half cycle as the array's top plates are.
    Each is bisected near the first comparison's threshold, since the shift
    was a few microvolts.
    """
    bench.set_search(False)
    bench.set_source(STEP_OHMS)
    shifted = {}
    try:
        for level in FIRST_INPUTS:
            bench.set_first(level)
            shifted[level], _ = bisected(bench.decide_at, *near(first))
    finally:
        bench.set_first(None)
        bench.set_source(1e3)
    figures = {}
    for level, found in shifted.items():
        sign = "plus" if level > 0 else "minus"
        figures[f"memory_threshold_{sign}_mv"] = 1e3 * found
    return memory_slope(shifted), figures


def first_offset(later, first):
    """FIRST_OFFSET, the first comparison's threshold less the later comparisons'."""
    for name, value in (("later", later), ("first", first)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BlockError(f"{name} comparisons' threshold {value!r} is not a number")
    return first - later


def near(threshold):
    """Bracket one resolution either side of a threshold already found.

    A threshold within that distance costs two decisions at RESOLUTION, one at
    the threshold and one at the end on its side.
    """
    return threshold - RESOLUTION, threshold + RESOLUTION


def later_threshold(bench, first):
    """Threshold of a later comparison at the bench's code, near the first comparison's.

    Each later decision simulates one clock period more than a first one, and
    the two thresholds were at most 0.02 mV apart at every corner, so three
    decisions bring it to LATER_RESOLUTION. The bench is left deciding as the
    first comparison does.
    """
    bench.set_search(False)
    bench.set_history(LATER)
    try:
        found, _ = bisected(bench.decide_at, *near(first), LATER_RESOLUTION)
    finally:
        bench.set_history(FIRST)
    return found


def neighbour_and_memory(bench, code, own, null=None, shift=None):
    """First threshold at the neighbour, MEMORY, and the DC null and its shift, at the code.

    The DC null and its shift are taken here unless given. The bench is left
    at the neighbour's code.
    """
    neighbour = neighbour_of(code)
    if shift is None:
        null, shift = dc_shift(bench, code, neighbour)
    bench.set_code(code)
    bench.set_search(False)
    bench.set_history(FIRST)
    memory, measured = comparator_memory(bench, own)

    # first comparison at the neighbour, beyond the code's by the DC shift
    bench.set_code(neighbour)
    near = own + shift
    far = near + math.copysign(NEIGHBOUR_WIDTH, shift)
    other, _ = bisected(bench.decide_at, min(near, far), max(near, far))
    return other, null, shift, memory, measured


def comparator_parameters(header, netlist, folder, root, vdd, temp, code=None, bench=None,
                          helper=None):
    """Comparator parameters OFFSET, FIRST_OFFSET, STEP and MEMORY at one supply and temperature.

    With no code, the code is searched first at the trim condition, as the
    trim bench does, on the same mismatch sample. OFFSET stands for the later
    comparisons, nine of ten, whose threshold is OFFSET + STEP * code with
    trim_search low, so OFFSET = threshold(code) - code * STEP. FIRST_OFFSET
    is the first comparison's threshold at the code less the later one.
    STEP comes from the first comparison's thresholds at the code and its
    neighbour, and MEMORY from the first comparison's thresholds at the code
    after a priming evaluation at each of FIRST_INPUTS. A helper, a copy of
    the same session in another process, takes the neighbour and the memory
    run once the first threshold is known, while the later comparisons run
    here. Returns the bench as well.
    """
    bench = bench or TrimBench(header, netlist, folder, root)
    figures = {}
    bench.set_history(FIRST)
    if code is None:
        bench.set_input(0.0)
        code = trim.search(bench.decide, bench.set_code, bench.set_search, 1, trim.LATCH)
        figures["searched"] = 1
    else:
        if code != int(code) or not 0 <= code <= trim.LARGEST:
            raise BlockError(f"trim code {code!r} is not 0 to {trim.LARGEST}")
        code = int(code)
        figures["searched"] = 0
    if (vdd, temp) != (TRIM_VDD, TRIM_TEMP):
        bench.set_condition(vdd, temp)
    bench.set_search(False)

    # first comparison at the code, about zero after a search or about the DC
    # null, which the helper takes otherwise
    null = shift = None
    if figures["searched"]:
        center = 0.0
    else:
        null, shift = dc_shift(bench, code, neighbour_of(code))
        center = null
    own, _ = bisected(bench.decide_at, center - FIRST_HALF_WIDTH, center + FIRST_HALF_WIDTH)

    # neighbour and memory, in the helper where there is one
    if helper is None:
        other, null, shift, memory, measured = neighbour_and_memory(bench, code, own, null,
                                                                    shift)
        helper_decisions = 0
    else:
        helper.start(code, own, null, shift)

    # later comparisons at the code, near the first comparison
    bench.set_code(code)
    later = later_threshold(bench, own)
    bench.session.flush()
    if helper is not None:
        other, null, shift, memory, measured, helper_decisions = helper.results()
    neighbour = neighbour_of(code)
    step = offset_and_step(code, own, neighbour, other)[1]
    offset = later - code * step

    figures.update({
        "code": code,
        "neighbour": neighbour,
        "threshold_mv": 1e3 * later,
        "first_threshold_mv": 1e3 * own,
        "first_neighbour_threshold_mv": 1e3 * other,
        "null_mv": 1e3 * null,
        "null_shift_mv": 1e3 * shift,
        "decisions": bench.decisions + helper_decisions,
        "later_decisions": bench.later_decisions,
    })
    figures.update(measured)
    return {"OFFSET": offset, "FIRST_OFFSET": first_offset(later, own),
            "STEP": step, "MEMORY": memory}, figures, bench


# -----------------------------------------------------------------------------
# Helper session
# -----------------------------------------------------------------------------
class Helper:
    """A forked copy of a loaded comparator session, for work beside the main one.

    The copy holds the same circuit and mismatch draw without loading the
    deck again. It takes the noise method's decision point at once, then
    waits for the code and first threshold and makes the neighbour and
    memory runs. It must be forked before any other thread starts, because
    a thread's locks would be copied held.
    """

    def __init__(self, bench, header, netlist, folder, root, vdd, temp):
        # the child would write anything still buffered a second time
        sys.stdout.flush()
        sys.stderr.flush()
        context = multiprocessing.get_context("fork")
        self._points, points = context.Pipe(duplex=False)
        requests, self._requests = context.Pipe(duplex=False)
        self._results, results = context.Pipe(duplex=False)
        self.process = context.Process(
            target=_helper_session,
            args=(bench, Path(header), Path(netlist), Path(folder), Path(root), vdd, temp,
                  points, requests, results),
            daemon=True)
        self.process.start()

        # The parent keeps no copy of the child's ends, so a child that ends
        # early is read as the end of its pipe and not waited on for ever.
        for end in (points, requests, results):
            end.close()
        self._point = None
        self._lock = threading.Lock()

    def point(self):
        """Decision point (gain reached, DC gain, latch input common mode), read once."""
        with self._lock:
            if self._point is None:
                self._point = _received(self._points, "decision point", 3)
            return self._point

    def start(self, code, first, null=None, shift=None):
        """Starts the neighbour and memory runs at code, near the first threshold."""
        try:
            self._requests.send((int(code), float(first), null, shift))
        except OSError as exc:
            raise BlockError("helper session ended before its neighbour and memory runs") \
                from exc

    def results(self):
        """Neighbour's threshold, DC null and shift, MEMORY, its figures and the decisions."""
        found = _received(self._results, "neighbour and memory runs", 6)
        other, null, shift, memory, figures, decisions = found
        for value in (other, null, shift, memory):
            if isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or not math.isfinite(value):
                raise BlockError(f"helper's neighbour and memory runs gave {value!r}")
        if not isinstance(figures, dict) or isinstance(decisions, bool) \
                or not isinstance(decisions, int):
            raise BlockError(f"helper's memory run gave {figures!r} and {decisions!r}")
        return found

    def close(self):
        if self.process.is_alive():
            self.process.terminate()
        self.process.join()
        for end in (self._points, self._requests, self._results):
            end.close()

    def __enter__(self):
        return self

    def __exit__(self, *_):
        self.close()


def _received(end, what, length):
    """A message of the helper, ("ok", values) or ("failed", text); anything else raises."""
    try:
        message = end.recv()
    except (EOFError, OSError) as exc:
        raise BlockError(f"helper session ended before its {what}") from exc
    if not (isinstance(message, tuple) and len(message) == 2):
        raise BlockError(f"helper sent {message!r} for its {what}")
    status, values = message
    if status == "failed":
        raise BlockError(f"helper session, {what}: {values}")
    if status != "ok" or not isinstance(values, tuple) or len(values) != length:
        raise BlockError(f"helper sent {message!r} for its {what}")
    return values


def _helper_session(bench, header, netlist, folder, root, vdd, temp, points, requests,
                    results):
    """Body of the forked session; every failure is sent back as text."""
    pending = points
    try:
        folder.mkdir(parents=True, exist_ok=True)
        bench.session.lines = []
        bench.session.log_path = folder / "helper.log"
        point = noise_bench.decision_point(header, netlist, folder, root, vdd, temp, bench)
        points.send(("ok", tuple(point)))

        pending = results
        code, first, null, shift = requests.recv()
        before = bench.decisions
        found = neighbour_and_memory(bench, code, first, null, shift)
        bench.session.flush()
        results.send(("ok", found + (bench.decisions - before,)))
    except EOFError:
        pass
    except Exception as exc:
        pending.send(("failed", f"{type(exc).__name__}: {exc}"))
        bench.session.flush()


# -----------------------------------------------------------------------------
# Batch runs
# -----------------------------------------------------------------------------
# Batch decks run one at a time beside the two sessions, so that a sample
# keeps to three processes.
BATCH_THREADS = 1


class Batches:
    """Batch runs in threads beside the comparator session, in the order started."""

    def __init__(self, threads=BATCH_THREADS):
        if isinstance(threads, bool) or not isinstance(threads, int) or threads < 1:
            raise BlockError(f"batch threads {threads!r} is not a positive count")
        self.pool = ThreadPoolExecutor(max_workers=threads)
        self.futures = {}
        self.seconds = {}

    def start(self, name, function, *args):
        if name in self.futures:
            raise BlockError(f"batch run {name} started twice")

        def timed():
            started = time.monotonic()
            try:
                return function(*args)
            finally:
                self.seconds[name] = time.monotonic() - started

        self.futures[name] = self.pool.submit(timed)

    def results(self):
        """Every run's result by name, once all have ended; the first failure raises."""
        failure = None
        found = {}
        for name, future in self.futures.items():
            try:
                found[name] = future.result()
            except Exception as exc:
                failure = failure or exc
        if failure is not None:
            raise failure
        return found

    def __enter__(self):
        return self

    def __exit__(self, kind, *_):
        self.pool.shutdown(wait=True, cancel_futures=kind is not None)


def comparator_noise(point, preamp, latch, folder):
    """Input-referred comparator noise by the noise bench's own method, in V rms."""
    found = noise_bench.combined(point, preamp, latch)
    Path(folder).mkdir(parents=True, exist_ok=True)
    (Path(folder) / "noise_bench.out").write_text("\n".join(noise_bench.report(found)) + "\n")
    sigma = found["input_mv_rms"] * 1e-3
    if not sigma > 0:
        raise BlockError(f"comparator noise {sigma} V rms is not positive")
    return sigma, {"sigma_mv": found["input_mv_rms"], "noise_gain": found["gain"],
                   "noise_decision_gain": found["decision_gain"]}


# -----------------------------------------------------------------------------
# Seed
# -----------------------------------------------------------------------------
def noise_seed(environ=os.environ):
    """Seed of the model's noise draws, the run's own SIGNOFF_SEED.

    signoff gives each mismatch sample its own seed, and an empty one to a
    run without mismatch, whose noise draws then start from NOMINAL_SEED. A
    sample number, where one is given, is folded in as well.
    """
    text = environ.get("SIGNOFF_SEED")
    if text is not None and not text.strip():
        return NOMINAL_SEED
    if text is None or not re.fullmatch(r"\s*\d+\s*", text):
        raise BlockError(f"SIGNOFF_SEED = {text!r} is not a whole number")
    seed = int(text)
    sample = environ.get("SIGNOFF_SAMPLE")
    if sample is not None:
        if not re.fullmatch(r"\s*\d+\s*", sample):
            raise BlockError(f"SIGNOFF_SAMPLE = {sample!r} is not a count")
        seed = seed * 1000 + int(sample)
    # $dist_normal keeps its seed in a 32-bit signed integer
    if seed >= 2 ** 31:
        raise BlockError(f"seed {seed} does not fit a 32-bit integer")
    return seed


# -----------------------------------------------------------------------------
# All parameters
# -----------------------------------------------------------------------------
def runs_beside(header, netlist, folder, root, vdd, temp, code):
    """Block runs with the helper session and the batch decks beside the comparator session."""
    noise_folder = folder / "noise"
    started = time.monotonic()
    bench = TrimBench(header, netlist, folder / "comparator", root)

    # the helper is forked from the loaded session before any thread starts
    with Batches() as batches, \
            Helper(bench, header, netlist, noise_folder / "decision", root, vdd, temp) as helper:
        batches.start("arrays", array_weights, header, netlist, folder / "arrays", root)
        batches.start("preamp", noise_bench.preamp_share, header, netlist, noise_folder, root,
                      vdd)
        batches.start("latch", lambda: noise_bench.latch_share(
            header, netlist, noise_folder, root, vdd, helper.point()[2]))
        found, measured, _ = comparator_parameters(header, netlist, folder / "comparator",
                                                   root, vdd, temp, code, bench, helper)
        measured["session_s"] = time.monotonic() - started
        runs = batches.results()
        runs["point"] = helper.point()
    measured["batch_s"] = sum(batches.seconds.values())
    return runs, found, measured


def runs_in_turn(header, netlist, folder, root, vdd, temp, code):
    """The same block runs one after another in one process."""
    noise_folder = folder / "noise"
    runs = {}
    started = time.monotonic()
    runs["arrays"] = array_weights(header, netlist, folder / "arrays", root)
    batch_seconds = time.monotonic() - started

    started = time.monotonic()
    found, measured, bench = comparator_parameters(header, netlist, folder / "comparator",
                                                   root, vdd, temp, code)
    runs["point"] = noise_bench.decision_point(header, netlist, noise_folder / "decision",
                                               root, vdd, temp, bench)
    measured["session_s"] = time.monotonic() - started

    started = time.monotonic()
    runs["preamp"] = noise_bench.preamp_share(header, netlist, noise_folder, root, vdd)
    runs["latch"] = noise_bench.latch_share(header, netlist, noise_folder, root, vdd,
                                            runs["point"][2])
    measured["batch_s"] = batch_seconds + time.monotonic() - started
    return runs, found, measured


def model_parameters(header, netlist, folder, root, corner, vdd, temp, seed, code=None,
                     beside=False):
    """Every parameter of the model at one corner and mismatch sample.

    The header and netlist are those that signoff hands a command bench, so
    vdd and temp must be the header's. Each block runs in its own folder.
    With beside, a helper session and the batch decks run beside the
    comparator session, three processes at most; otherwise every run is made
    in turn in this process.
    """
    folder, root = Path(folder), Path(root)
    header, netlist = Path(header), Path(netlist)
    for path in (header, netlist):
        if not path.is_file():
            raise BlockError(f"missing {path}")
    if seed != int(seed):
        raise BlockError(f"seed {seed!r} is not an integer")
    comparator = root / "spice" / "comparator.spice"
    if not comparator.is_file():
        raise BlockError(f"missing {comparator}")
    (folder / "noise").mkdir(parents=True, exist_ok=True)

    made = runs_beside if beside else runs_in_turn
    runs, found, measured = made(header, netlist, folder, root, vdd, temp, code)
    params, figures = runs["arrays"]
    params.update(found)
    figures.update(measured)
    params["SIGMA"], measured = comparator_noise(runs["point"], runs["preamp"], runs["latch"],
                                                 folder / "noise")
    figures.update(measured)
    params["SEED"] = int(seed)

    missing = [name for name in PARAMETERS if name not in params]
    if missing:
        raise BlockError(f"parameters not measured: {missing}")
    figures["corner"] = corner
    figures["offset_mv"] = 1e3 * params["OFFSET"]
    figures["first_offset_mv"] = 1e3 * params["FIRST_OFFSET"]
    figures["step_mv"] = 1e3 * params["STEP"]
    figures["memory"] = params["MEMORY"]
    figures["preamp_input_p_ff"] = figures["cpt_comparator_ff"]
    figures["preamp_input_n_ff"] = figures["cnt_comparator_ff"]
    for line in report(figures):
        print(line, flush=True)
    return params, figures


# Printed by every bench that makes these block runs, the model and the
# converter bench both.
REPORTED = ("preamp_input_p_ff", "preamp_input_n_ff", "memory", "memory_threshold_plus_mv",
            "memory_threshold_minus_mv", "first_threshold_mv", "first_offset_mv",
            "decisions", "later_decisions")


def report(figures):
    """Lines of the block runs' own figures, input capacitance and memory."""
    lines = [
        "# preamp_input_p_ff, preamp_input_n_ff: comparator input capacitance in the array's "
        "AC run at 1 MHz, inputs driven differentially, latch in reset",
        "# memory: move of the threshold one clock period after a first comparison, "
        "from -0.6 V to +0.6 V, over the move of the first input",
        "# first_threshold_mv: threshold at the code of the first comparison after tracking "
        "(the priming evaluation before it); first_offset_mv: that less the threshold of a "
        "later comparison (two evaluations before it)",
        f"# thresholds bisected to {1e3 * RESOLUTION:g} mV, the later one to "
        f"{1e3 * LATER_RESOLUTION:g} mV; decisions: comparator decisions of the block runs, "
        "later_decisions those of a later comparison",
    ]
    for name in REPORTED:
        if name not in figures:
            raise BlockError(f"block figure {name} was not measured")
        lines.append(f"{name} = {figures[name]:.6g}")
    return lines
