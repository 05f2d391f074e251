# =============================================================================
# blocks.py   model parameters from block runs at one corner
# =============================================================================
import contextlib
import math
import os
import re
from pathlib import Path

from . import noise, noise_bench, trim
from .model import BITS, PARAMETERS, ModelError
from .spice import SimulationError, batch, figure
from .trim_bench import (FIRST, KNOWN_HALF_WIDTH, LATER, STEP_OHMS, TRIM_TEMP, TRIM_VDD,
                         WIDENINGS, TrimBench, at_condition)

# array run
FREQUENCY = 1e6
DRIVE = 0.5
GROUPS = ("9", "8", "7", "6", "5", "4", "3", "2", "1", "0", "d")
MIDSCALE = 15

# model noise draws of a run without mismatch
NOMINAL_SEED = 1

# comparator thresholds
RESOLUTION = 5e-6
LOWEST_STEP = 0.2e-3
HIGHEST_STEP = 5e-3

# The later comparisons' threshold is bisected from a bracket this wide about
# the first comparison's own, because each of its decisions simulates one
# clock period more; the bracket widens if the threshold lies outside.
LATER_HALF_WIDTH = 20e-6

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
def threshold(bench, share=None, half_width=KNOWN_HALF_WIDTH):
    """Threshold inp - inn at the bench's code with trim_search low."""
    bench.set_search(False)
    return at_condition(bench, share, half_width, RESOLUTION)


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


def memory_share(reference, shifted):
    """MEMORY from thresholds after first comparisons at other inputs.

    reference is the threshold after a first comparison at the test input,
    which is that threshold itself. shifted maps each first input to the
    threshold one clock period after it. Each share is the threshold's move
    over the move of the first input; MEMORY is their mean.
    """
    if not shifted:
        raise BlockError("no first inputs")
    shares = {}
    for first, found in shifted.items():
        for value in (first, found, reference):
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise BlockError(f"threshold or input {value!r} is not a number")
        if abs(first - reference) < 0.1:
            raise BlockError(f"first input {first} V is too close to the threshold")
        shares[first] = (found - reference) / (first - reference)
    return sum(shares.values()) / len(shares), shares


def comparator_memory(bench, estimate):
    """Thresholds one clock period after first comparisons at FIRST_INPUTS and at the input.

    All three run with the inputs through STEP_OHMS, so that a first input
    far off is stepped away within the half cycle as the array's top plates are.
    """
    bench.set_search(False)
    bench.set_source(STEP_OHMS)
    bench.set_first(None)
    reference = trim.bracketed(bench.decide_at, estimate, KNOWN_HALF_WIDTH, RESOLUTION, WIDENINGS)
    shifted = {}
    center = reference
    for first in FIRST_INPUTS:
        bench.set_first(first)
        shifted[first] = trim.bracketed(bench.decide_at, center, KNOWN_HALF_WIDTH, RESOLUTION,
                                        WIDENINGS)
        # the other sign moves the threshold about as far the other way
        center = 2 * reference - shifted[first]
    bench.set_first(None)
    bench.set_source(1e3)
    memory, shares = memory_share(reference, shifted)
    figures = {"memory_reference_mv": 1e3 * reference}
    for first, share in shares.items():
        sign = "plus" if first > 0 else "minus"
        figures[f"memory_threshold_{sign}_mv"] = 1e3 * shifted[first]
        figures[f"memory_share_{sign}"] = share
    return memory, figures


def first_offset(later, first):
    """FIRST_OFFSET, the first comparison's threshold less the later comparisons'."""
    for name, value in (("later", later), ("first", first)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BlockError(f"{name} comparisons' threshold {value!r} is not a number")
    return first - later


def later_threshold(bench, first):
    """Threshold of a later comparison at the bench's code, from the first comparison's.

    The bench is left deciding as the first comparison does.
    """
    bench.set_search(False)
    bench.set_history(LATER)
    try:
        found = trim.bracketed(bench.decide_at, first, LATER_HALF_WIDTH, RESOLUTION, WIDENINGS)
    finally:
        bench.set_history(FIRST)
    return found


def comparator_parameters(header, netlist, folder, root, vdd, temp, code=None):
    """Comparator parameters OFFSET, FIRST_OFFSET, STEP and MEMORY at one supply and temperature.

    With no code, the code is searched first at the trim condition, as the
    trim bench does, on the same mismatch sample. OFFSET stands for the later
    comparisons, nine of ten, whose threshold is OFFSET + STEP * code with
    trim_search low, so OFFSET = threshold(code) - code * STEP. FIRST_OFFSET
    is the first comparison's threshold at the code less the later one.
    STEP comes from the first comparison's thresholds at the code and its
    neighbour, and MEMORY from the first comparison's thresholds at the code
    after a priming evaluation at each of FIRST_INPUTS.
    """
    bench = TrimBench(header, netlist, folder, root)
    figures = {}
    if code is None:
        bench.set_input(0.0)
        code = trim.search(bench.decide, bench.set_code, bench.set_search, 1, trim.LATCH)
        figures["searched"] = 1
    else:
        if code != int(code) or not 0 <= code <= trim.LARGEST:
            raise BlockError(f"trim code {code!r} is not 0 to {trim.LARGEST}")
        code = int(code)
        bench.set_code(code)
        figures["searched"] = 0
    if (vdd, temp) != (TRIM_VDD, TRIM_TEMP):
        bench.set_condition(vdd, temp)

    # first comparison at the code and its neighbour
    bench.set_history(FIRST)
    bench.set_code(code)
    own = threshold(bench)
    neighbour = neighbour_of(code)
    bench.set_code(neighbour)
    other = threshold(bench, own["share"])
    step = offset_and_step(code, own["threshold"], neighbour, other["threshold"])[1]

    # later comparisons at the code
    bench.set_code(code)
    later = later_threshold(bench, own["threshold"])
    offset = later - code * step

    memory, measured = comparator_memory(bench, own["threshold"])
    bench.session.flush()

    figures.update({
        "code": code,
        "neighbour": neighbour,
        "threshold_mv": 1e3 * later,
        "first_threshold_mv": 1e3 * own["threshold"],
        "first_neighbour_threshold_mv": 1e3 * other["threshold"],
        "gain": own["gain"],
        "decisions": bench.decisions,
    })
    figures.update(measured)
    return {"OFFSET": offset, "FIRST_OFFSET": first_offset(later, own["threshold"]),
            "STEP": step, "MEMORY": memory}, figures


# -----------------------------------------------------------------------------
# Noise
# -----------------------------------------------------------------------------
def comparator_noise(header, netlist, folder, root, vdd, temp):
    """Input-referred comparator noise by the noise bench's own method, in V rms."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    settings = {"SIGNOFF_VDD": f"{vdd:.9g}", "SIGNOFF_TEMP": f"{temp:.9g}"}
    previous = {key: os.environ.get(key) for key in settings}
    os.environ.update(settings)
    try:
        with open(folder / "noise_bench.out", "w") as out, contextlib.redirect_stdout(out):
            found = noise_bench.run(Path(header), Path(netlist), folder, Path(root))
    finally:
        for key, value in previous.items():
            if value is None:
                del os.environ[key]
            else:
                os.environ[key] = value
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
def model_parameters(header, netlist, folder, root, corner, vdd, temp, seed, code=None):
    """Every parameter of the model at one corner and mismatch sample.

    The header and netlist are those that signoff hands a command bench, so
    vdd and temp must be the header's. Each block runs in its own folder.
    """
    folder, root = Path(folder), Path(root)
    header, netlist = Path(header), Path(netlist)
    for path in (header, netlist):
        if not path.is_file():
            raise BlockError(f"missing {path}")
    if seed != int(seed):
        raise BlockError(f"seed {seed!r} is not an integer")

    params, figures = array_weights(header, netlist, folder / "arrays", root)
    found, measured = comparator_parameters(header, netlist, folder / "comparator", root,
                                            vdd, temp, code)
    params.update(found)
    figures.update(measured)
    params["SIGMA"], measured = comparator_noise(header, netlist, folder / "noise", root, vdd,
                                                 temp)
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
REPORTED = ("preamp_input_p_ff", "preamp_input_n_ff", "memory", "memory_share_plus",
            "memory_share_minus", "memory_reference_mv", "memory_threshold_plus_mv",
            "memory_threshold_minus_mv", "first_threshold_mv", "first_offset_mv")


def report(figures):
    """Lines of the block runs' own figures, input capacitance and memory."""
    lines = [
        "# preamp_input_p_ff, preamp_input_n_ff: comparator input capacitance in the array's "
        "AC run at 1 MHz, inputs driven differentially, latch in reset",
        "# memory: threshold move one clock period after a first comparison at "
        "+0.6 V and -0.6 V over the move of the first input, mean of both signs",
        "# first_threshold_mv: threshold at the code of the first comparison after tracking "
        "(the priming evaluation before it); first_offset_mv: that less the threshold of a "
        "later comparison (two evaluations before it)",
    ]
    for name in REPORTED:
        if name not in figures:
            raise BlockError(f"block figure {name} was not measured")
        lines.append(f"{name} = {figures[name]:.6g}")
    return lines
