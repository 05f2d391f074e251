# =============================================================================
# spice.py   ngspice batch runs and printed figures
# =============================================================================
import os
import re
import resource
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$")
ERROR = re.compile(r"^\s*(error|fatal)\b", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


def bench_inputs():
    """Return the header and netlist files that signoff hands a command bench."""
    paths = {}
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        value = os.environ.get(key)
        if not value:
            raise SimulationError(f"{key} is not set; run this bench through signoff")
        paths[key] = Path(value)
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not paths[key].is_file():
            raise SimulationError(f"{key} names a missing file: {paths[key]}")
    return paths["SIGNOFF_HEADER"], paths["SIGNOFF_NETLIST"], paths["SIGNOFF_DIR"]


def corner_inputs():
    """Header, netlist and folder of a command bench, with the corner's supply and temperature."""
    header, netlist, folder = bench_inputs()
    return header, netlist, folder, float(os.environ["SIGNOFF_VDD"]), \
        float(os.environ["SIGNOFF_TEMP"])


def cpu_seconds():
    """CPU time of this process and of its children that have ended, user and system."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def cpu_line():
    """The line that tools/run_times.py reads from a command bench's log."""
    return f"run took {cpu_seconds():.1f} s of CPU"


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def write_init(folder):
    """One thread per ngspice run, and the kit's HSPICE compatibility."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")


def batch(deck, folder, name, timeout=600):
    """Run one deck in batch mode in its own folder and return its log.

    Any ngspice error line, a non-zero exit or a time-out raises, so a run that
    did not finish is never read as a result.
    """
    folder = Path(folder)
    write_init(folder)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    try:
        done = subprocess.run(
            ["ngspice", "-b", deck_path.name],
            cwd=folder, env=env, capture_output=True, text=True, timeout=timeout,
        )
    except subprocess.TimeoutExpired as exc:
        raise SimulationError(f"{name}: ngspice ran past {timeout} s") from exc
    log = done.stdout + done.stderr
    log_path.write_text(log)
    if done.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited {done.returncode}, see {log_path}")
    bad = [line for line in log.splitlines() if ERROR.match(line)]
    if bad:
        raise SimulationError(f"{name}: {bad[0].strip()}")
    return log


def figures(log):
    """Every 'name = number' line of a log, the last one of each name winning."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


def figure(log, name):
    """One printed figure; a missing or failed measurement raises."""
    found = figures(log)
    if name.lower() not in found:
        raise SimulationError(f"figure {name} missing from the log")
    return found[name.lower()]
