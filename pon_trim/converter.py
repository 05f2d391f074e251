# =============================================================================
# converter.py   whole-converter bench in parallel runs, code errors
# =============================================================================
"""Command bench: the whole converter on its DC inputs, in parallel runs.

Each group of inputs is converted by one ngspice batch run of
benches/converter.sp from reset, one thread each, JOBS at a time beside the
block runs for the model.  Every conversion is read, the first one after
reset included.
With CONVERTER_FIRST=empty the bench converts each of FIRST_INPUTS alone as
the first conversion after reset, from empty bootstrap capacitors, and runs no
model. CONVERTER_FIRST=solved does the same from the operating point.
The ideal code is floor(vin / LSB) + 512, clamped to 0 and 1023, with
LSB = 2 vref / 1024.  An input within 1e-9 LSB of a threshold counts as above
it, so that a threshold typed as a decimal lands on its own code.
"""
import math
import os
import re
import sys
import multiprocessing
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from pathlib import Path

from . import blocks, model
from .spice import FIGURE, SimulationError, batch, bench_inputs, cpu_line, figure

CODES = 1024
TOLERANCE = 1e-9

# LSB of the inputs at the specified 1.2 V reference
VREF = 1.2
LSB = 2 * VREF / CODES

# DC inputs, chosen for findings R1, R2, R16 and P1
TYPICAL = (0.005, -0.005, 0.0, 0.3, -1.19, 1.19, 0.6)

# Four LSB short of the major transitions, for findings V1 and V2, so that a
# residue of 4 LSB follows a large one of the other sign. These six inputs lie
# exactly on code thresholds, so each counts as the code above it and a code
# 1 LSB below is as near.
TRANSITIONS = tuple(round(sign * (level - 4 * LSB), 9)
                    for level in (0.6, 0.3, 0.9) for sign in (1, -1))

INPUTS = TYPICAL + TRANSITIONS

# The longest group goes first, and the block runs and the other two follow
# each other in the second pool place, so both places end together. Every
# input but the first of a run follows the same input as in the earlier four
# runs of 4, 3, 3 and 3, whose first conversion was dropped, but for +0.3 V,
# which now follows +0.590625 V. The last group measures power over its last
# two conversions, inputs 5 and 6.
GROUPS = ((0, 1, 2, 7, 3, 4, 8), (9, 10, 11), (12, 5, 6))
POWER_GROUP = 2

# inputs that benches/converter.sp holds in one run
SLOTS = 7

# first conversions from empty bootstrap capacitors: both ends of the range
# and 4 LSB short of the major transitions at +-0.6 V
FIRST_INPUTS = (0.590625, -0.590625, 1.19, -1.19)

# CONVERTER_FIRST values
FIRST_MODES = ("0", "empty", "solved")

# boosters of the two sample switches and of the top switch, as the deck
# names their capacitor voltages
BOOSTERS = {"p": "xadc.xswp.xboost", "n": "xadc.xswn.xboost", "t": "xadc.xtop.xboost"}

# Typical trim code, found by the trim bench at tt, schematic, without
# mismatch (signoff sim trim --corner tt --samples 0)
TRIM_CODE = 15

# Two runs at once, not three: each ngspice run holds about 2.1 GB, and twelve
# of them with the four corners at once ran out of 24 GB.
JOBS = 2

# three times the slowest run under load, run 0 at ff_cold (1,052 s for
# 7.25 us beside another converter corner), rounded up
RUN_SECONDS = 3300


class ConverterError(RuntimeError):
    pass


def ideal_code(vin, vref):
    if not (math.isfinite(vin) and math.isfinite(vref) and vref > 0):
        raise ConverterError(f"bad input {vin} or reference {vref}")
    lsb = 2.0 * vref / CODES
    code = math.floor(vin / lsb + TOLERANCE) + CODES // 2
    return min(max(code, 0), CODES - 1)


def read_log(text):
    """Pairs of (vin, code) from vin_K and code_K lines, in order of K."""
    inputs, codes = {}, {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.group(1).lower(), float(match.group(2))
        found = re.fullmatch(r"(vin|code)_(\d+)", name)
        if found:
            target = inputs if found.group(1) == "vin" else codes
            target[int(found.group(2))] = value
    if not inputs:
        raise ConverterError("no vin_K lines in the log")
    if sorted(inputs) != sorted(codes):
        raise ConverterError(f"inputs {sorted(inputs)} and codes {sorted(codes)} differ")
    pairs = []
    for key in sorted(inputs):
        code = codes[key]
        if code != int(code) or not 0 <= code < CODES:
            raise ConverterError(f"code_{key} = {code} is not a 10-bit code")
        pairs.append((inputs[key], int(code)))
    return pairs


def errors(pairs, vref):
    return [abs(code - ideal_code(vin, vref)) for vin, code in pairs]


def group_deck(template, header, netlist, root, group, power, code=TRIM_CODE, search=False,
               inputs=INPUTS, empty=False):
    """The converter deck for one group of inputs, after its title line.

    With empty set, the bootstrap capacitors start at 0 V on both plates.
    """
    if not 1 <= len(group) <= SLOTS:
        raise ConverterError(f"{len(group)} inputs in one run, 1 to {SLOTS} fit the deck")
    if not 0 <= code <= 31 or code != int(code):
        raise ConverterError(f"trim code {code} is not 0 to 31")
    title, _, body = template.partition("\n")
    values = [inputs[index] for index in group]
    values += [values[-1]] * (SLOTS - len(values))
    params = " ".join(f"d{slot} = {value:.9g}" for slot, value in enumerate(values))
    lines = [
        title,
        f".include {header}",
        f".include {netlist}",
        f".param {params}",
        f".param conversions = {len(group)} power = {1 if power else 0}",
        f".param trim_code = {int(code)} trim_search = {1 if search else 0}",
    ]
    if empty:
        plates = " ".join(f"v({booster}.{plate})=0" for booster in BOOSTERS.values()
                          for plate in ("ctop", "cbot"))
        lines.append(f".ic {plates}")
    lines.append(body.replace("$ROOT", str(root)))
    return "\n".join(lines)


def group_pairs(log, group, inputs=INPUTS):
    """(vin, code) pairs of one run, each checked against the input it was given."""
    pairs = read_log(log)
    if len(pairs) != len(group):
        raise ConverterError(f"{len(pairs)} conversions read, {len(group)} expected")
    for (vin, _), index in zip(pairs, group):
        if abs(vin - inputs[index]) > 1e-9:
            raise ConverterError(f"input {vin} read where {inputs[index]} was set")
    return pairs


def in_input_order(group_results, groups=GROUPS, count=len(INPUTS)):
    """The pairs of every group, put back in the order of the inputs."""
    found = {}
    for group, pairs in zip(groups, group_results, strict=True):
        for index, pair in zip(group, pairs, strict=True):
            if index in found:
                raise ConverterError(f"input {index} is in two groups")
            found[index] = pair
    if sorted(found) != list(range(count)):
        raise ConverterError(f"inputs {sorted(found)} read, 0 to {count - 1} expected")
    return [found[index] for index in range(count)]


def booster_levels(log, points=("first", "last")):
    """Bootstrap capacitor figures of a run: volts at a point, or seconds to charge."""
    values = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1).lower().startswith("booster_"):
            values.setdefault(match.group(1).lower(), []).append(float(match.group(2)))
    found = {}
    for side in BOOSTERS:
        for point in points:
            name = f"booster_{side}_{point}"
            if len(values.get(name, [])) != 1:
                raise ConverterError(f"{len(values.get(name, []))} lines '{name} = V' in the log, "
                                     "one expected")
            found[name] = values[name][0]
    return found


def elapsed(log):
    """ngspice's own elapsed time of a run in seconds, or None where it printed none."""
    found = re.search(r"^Total elapsed time \(seconds\) = ([0-9.]+)", log, re.MULTILINE)
    return float(found.group(1)) if found else None


def run(header, netlist, folder, root, jobs, side):
    """Codes, power and run times of every group, and the result of side().

    The longest group goes first and side() second, so that the block runs for
    the model take a place in the pool and a corner never holds more than
    jobs ngspice processes.
    """
    template = (root / "benches" / "converter.sp").read_text()
    decks = [group_deck(template, header, netlist, root, group, number == POWER_GROUP)
             for number, group in enumerate(GROUPS)]

    def simulate(number):
        return batch(decks[number], folder / f"group{number}", "run", RUN_SECONDS)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        first = pool.submit(simulate, 0)
        beside = pool.submit(side)
        rest = [pool.submit(simulate, number) for number in range(1, len(GROUPS))]
        logs = [future.result() for future in [first] + rest]
        side_result = beside.result()
    pairs = in_input_order([group_pairs(log, group) for log, group in zip(logs, GROUPS)])
    times = [elapsed(log) for log in logs]
    return pairs, figure(logs[POWER_GROUP], "power_mw"), times, side_result


def first_conversions(header, netlist, folder, root, jobs, vref, empty=True):
    """Each of FIRST_INPUTS as the only conversion of a run from reset."""
    template = (root / "benches" / "converter.sp").read_text()

    def simulate(index):
        deck = group_deck(template, header, netlist, root, (index,), False,
                          inputs=FIRST_INPUTS, empty=empty)
        return batch(deck, folder / f"first{index}", "run", RUN_SECONDS)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        logs = list(pool.map(simulate, range(len(FIRST_INPUTS))))
    results = []
    for index, log in enumerate(logs):
        (vin, code), = group_pairs(log, (index,), FIRST_INPUTS)
        points = ("start", "first", "last", "charged") if empty else ("start", "first", "last")
        levels = booster_levels(log, points)
        results.append((vin, code, abs(code - ideal_code(vin, vref)), levels, elapsed(log)))
    return results


def first_main(header, netlist, folder, root, jobs, vref, empty):
    results = first_conversions(header, netlist, folder, root, jobs, vref, empty)
    start = "bootstrap capacitors empty at 0 s" if empty else "operating point"
    print(f"# first conversion after reset from the {start}, rst_n released at 100 ns, "
          "data read at 1,217.5 ns; boosters p, n and top")
    for vin, code, error, levels, seconds in results:
        shown = "time not printed" if seconds is None else f"{seconds:.0f} s"

        def each(point, scale=1.0, digits=3):
            return ", ".join(f"{scale * levels[f'booster_{side}_{point}']:.{digits}f}"
                             for side in BOOSTERS)

        notes = [f"{each('start')} V at 0 s"]
        if empty:
            notes.append(f"{each('charged', 1e9, 1)} ns to 99%")
        notes.append(f"{each('first')} V as each first turns on")
        print(f"# vin {vin:+.6f} V  code {code:4d}  ideal {ideal_code(vin, vref):4d}  "
              f"error {error}  boosters {'; '.join(notes)}  {shown}")

    def over_runs(point):
        return [found[f"booster_{side}_{point}"] for *_, found, _ in results for side in BOOSTERS]

    print(f"first_max_error_lsb = {max(error for _, _, error, _, _ in results)}")
    print(f"first_booster_start_v = {max(over_runs('start')):.6g}")
    if empty:
        print(f"first_booster_charge_ns = {1e9 * max(over_runs('charged')):.6g}")
    print(f"first_booster_v = {min(over_runs('first')):.6g}")
    return 0


def model_codes(header, netlist, folder, root, corner, vdd, temp, vref, vcm):
    """The model's codes for the same inputs and trim code, parameters from block runs."""
    params, found = blocks.model_parameters(header, netlist, folder, root, corner, vdd, temp,
                                            blocks.noise_seed(), TRIM_CODE)
    model.write_params(folder / "model_params.svh", params, "pon_trim/converter.py")
    binary = model.compile_model(folder, folder)
    codes = model.run_model(binary, INPUTS, folder, trim=TRIM_CODE, vref=vref, vcm=vcm)
    return codes, found


def main():
    try:
        header, netlist, folder = bench_inputs()
        vref = float(os.environ["SIGNOFF_VREF"])
        vcm = float(os.environ["SIGNOFF_VCM"])
        corner = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
        jobs = int(os.environ.get("CONVERTER_JOBS", str(JOBS)))
        if jobs < 1:
            raise ConverterError(f"CONVERTER_JOBS = {jobs} is not a count")
        root = Path.cwd()
        first = os.environ.get("CONVERTER_FIRST", "0")
        if first not in FIRST_MODES:
            raise ConverterError(f"CONVERTER_FIRST = {first} is not one of {', '.join(FIRST_MODES)}")
        if first != "0":
            return first_main(header, netlist, folder, root, jobs, vref, first == "empty")

        # The block runs go to a child process, because libngspice keeps about
        # 1 GB after them, and four corners of it beside eight converter runs
        # left less than 1 GB free in a CI run.
        def side():
            context = multiprocessing.get_context("spawn")
            with ProcessPoolExecutor(max_workers=1, mp_context=context) as child:
                return child.submit(model_codes, header, netlist, folder / "model", root,
                                    corner, vdd, temp, vref, vcm).result()

        pairs, power, times, (codes, found) = run(header, netlist, folder, root, jobs, side)
        worst = errors(pairs, vref)
        if len(codes) != len(pairs):
            raise ConverterError(f"{len(codes)} model codes for {len(pairs)} conversions")
        differences = [abs(code - modelled_code) for (_, code), modelled_code in zip(pairs, codes)]
    except (KeyError, OSError, ValueError, ConverterError, SimulationError) + blocks.FAILURES as exc:
        print(f"converter bench failed: {exc}", file=sys.stderr)
        return 1
    for (vin, code), error, modelled_code in zip(pairs, worst, codes):
        print(f"# vin {vin:+.4f} V  code {code:4d}  ideal {ideal_code(vin, vref):4d}  "
              f"error {error}  model {modelled_code:4d}")
    print("# model_diff_lsb compares the real-number model, its parameters from block runs "
          "at this corner, with the transistor converter, comparator and trim DAC extracted")
    print(f"# model at trim code {TRIM_CODE}: offset {found['offset_mv']:.4f} mV at code 0, "
          f"step {found['step_mv']:.4f} mV, noise {found['sigma_mv']:.4f} mV rms, "
          f"threshold at code {TRIM_CODE} {found['threshold_mv']:.4f} mV, "
          f"first comparison {found['first_offset_mv']:+.4f} mV from it")
    for number, (group, seconds) in enumerate(zip(GROUPS, times)):
        shown = "not printed" if seconds is None else f"{seconds:.0f} s"
        print(f"# run {number}: {len(group)} inputs and conversions, {shown}")
    print(f"max_error_lsb = {max(worst)}")
    print(f"power_mw = {power:.6g}")
    print(f"model_diff_lsb = {max(differences)}")
    print(cpu_line())
    return 0


if __name__ == "__main__":
    sys.exit(main())
