# =============================================================================
# memory_bench.py   comparator memory, one run a trim code
# =============================================================================
"""Command bench: threshold shift 31 ns after a 0.6 V residue of either sign.

benches/memory.sp finds, at one trim code, the reference threshold and the
thresholds after a +0.6 V and a -0.6 V first residue.  Codes 0, 15 and 31
run at once, one ngspice process of one thread each, so a corner takes about
as long as its slowest code.  shift_mv is the largest shift of either sign at
any of the three codes.
"""
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .spice import SimulationError, batch, bench_inputs, cpu_line, figures

CODES = (0, 15, 31)
PARTS = ("reference_mv", "shift_pos_mv", "shift_neg_mv")

# Four times the slowest code, 105 s under the planted equaliser fault at
# ff_cold, and within the bench's 8 minutes, so that a stuck run fails here
# with its code named.
RUN_SECONDS = 420


class MemoryBenchError(RuntimeError):
    pass


def code_deck(template, header, netlist, root, code):
    """The memory deck for one trim code, after its title line."""
    if code not in CODES:
        raise MemoryBenchError(f"trim code {code} is not one of {CODES}")
    title, _, body = template.partition("\n")
    return "\n".join([
        title,
        f".include {header}",
        f".include {netlist}",
        f".param trim_code = {code}",
        body.replace("$ROOT", str(root)),
    ])


def code_figures(log, code):
    """Reference, both shifts in mV and the decision count of one code's log."""
    found = figures(log)
    if "code" not in found:
        raise MemoryBenchError(f"code {code}: the run printed no trim code")
    if found["code"] != code:
        raise MemoryBenchError(f"code {code}: the run printed trim code {found['code']:g}")
    read = {}
    for name in PARTS + ("shift_mv", "decisions"):
        if name not in found:
            raise MemoryBenchError(f"code {code}: {name} missing from the log")
        if not math.isfinite(found[name]):
            raise MemoryBenchError(f"code {code}: {name} = {found[name]} is not a number")
        read[name] = found[name]
    if read["decisions"] < 3 or read["decisions"] != int(read["decisions"]):
        raise MemoryBenchError(f"code {code}: {read['decisions']:g} decisions is not a count")
    largest = max(abs(read["shift_pos_mv"]), abs(read["shift_neg_mv"]))
    if abs(read["shift_mv"] - largest) > 1e-4 * max(largest, 1e-3):
        raise MemoryBenchError(f"code {code}: shift_mv {read['shift_mv']:g} is not the larger "
                               f"of its shifts {read['shift_pos_mv']:g} and {read['shift_neg_mv']:g}")
    return read


def combined(by_code):
    """Each code's parts under its own name, the worst shift and the decisions of all."""
    if sorted(by_code) != sorted(CODES):
        raise MemoryBenchError(f"codes {sorted(by_code)} read, {list(CODES)} expected")
    found = {}
    for code in CODES:
        parts = by_code[code]
        found[f"reference_code{code}_mv"] = parts["reference_mv"]
        found[f"shift_code{code}_pos_mv"] = parts["shift_pos_mv"]
        found[f"shift_code{code}_neg_mv"] = parts["shift_neg_mv"]
    found["shift_mv"] = max(abs(by_code[code][sign]) for code in CODES
                            for sign in ("shift_pos_mv", "shift_neg_mv"))
    found["decisions"] = sum(int(by_code[code]["decisions"]) for code in CODES)
    return found


def run(header, netlist, folder, root, timeout=RUN_SECONDS):
    """Combined figures, each code's figures and each code's wall time in seconds."""
    template = (Path(root) / "benches" / "memory.sp").read_text()
    decks = {code: code_deck(template, header, netlist, root, code) for code in CODES}

    def simulate(code):
        start = time.monotonic()
        log = batch(decks[code], Path(folder) / f"code{code}", "run", timeout)
        return log, time.monotonic() - start

    with ThreadPoolExecutor(max_workers=len(CODES)) as pool:
        futures = {code: pool.submit(simulate, code) for code in CODES}
        done = {code: future.result() for code, future in futures.items()}
    by_code = {code: code_figures(done[code][0], code) for code in CODES}
    seconds = {code: done[code][1] for code in CODES}
    return combined(by_code), by_code, seconds


def main():
    try:
        header, netlist, folder = bench_inputs()
        found, by_code, seconds = run(header, netlist, folder, Path.cwd())
    except (OSError, ValueError, MemoryBenchError, SimulationError) as exc:
        print(f"memory bench failed: {exc}", file=sys.stderr)
        return 1
    for code in CODES:
        print(f"# code {code}: {int(by_code[code]['decisions'])} decisions, "
              f"{seconds[code]:.0f} s of wall time")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    print(cpu_line())
    return 0


if __name__ == "__main__":
    sys.exit(main())
