# =============================================================================
# flow_bench.py   stock OpenROAD flow on the logic, violations and slack
# =============================================================================
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

from .spice import cpu_line

CONFIG = "flow/config.mk"
TIMING = "flow/timing.tcl"
DESIGN = "pon_trim_logic"
PLATFORM = "sky130hd"
FLOW_SECONDS = 1800
TIMING_SECONDS = 300

VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", re.MULTILINE)
DRC_ENTRY = re.compile(r"^violation type:", re.MULTILINE)
ANTENNA_NETS = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.?\s*$", re.MULTILINE)
UNCONSTRAINED = re.compile(r"There are (\d+) unconstrained endpoints")
SLACK = re.compile(r"^(setup|hold)_slack_ns = (\S+)\s*$", re.MULTILINE)
DERATE = re.compile(r"^set_timing_derate\s+-(early|late)\s+(\S+)\s*$", re.MULTILINE)
DERATE_PERCENT = 5.0


class FlowError(Exception):
    pass


# -----------------------------------------------------------------------------
# Report parsing
# -----------------------------------------------------------------------------
def route_violations(log, report):
    """Violations left by the detailed router: its last count, checked against its report."""
    counts = VIOLATIONS.findall(log)
    if not counts:
        raise FlowError("the detailed-route log has no violation count")
    last = int(counts[-1])
    listed = len(DRC_ENTRY.findall(report))
    if listed != last:
        raise FlowError(f"the router counted {last} violations and its report lists {listed}")
    return last


def antenna_violations(log):
    counts = ANTENNA_NETS.findall(log)
    if len(counts) != 1:
        raise FlowError(f"{len(counts)} antenna results found, one expected")
    return int(counts[0])


def corner_slack(log):
    """Worst setup and hold slack of one corner's timing log, in ns."""
    unconstrained = UNCONSTRAINED.search(log)
    if unconstrained:
        raise FlowError(f"{unconstrained.group(1)} endpoints are unconstrained")
    if "unconstrained endpoints checked" not in log:
        raise FlowError("the timing log has no constraint check")
    slack = {}
    for kind, text in SLACK.findall(log):
        if kind in slack:
            raise FlowError(f"{kind} slack printed twice")
        try:
            value = float(text)
        except ValueError:
            raise FlowError(f"{kind} slack '{text}' is not a number") from None
        if value != value or abs(value) > 1e6:
            raise FlowError(f"{kind} slack '{text}' is not a finite slack")
        slack[kind] = value
    for kind in ("setup", "hold"):
        if kind not in slack:
            raise FlowError(f"the timing log has no {kind} slack")
    return slack["setup"], slack["hold"]


def derate_percent(sdc):
    """The on-chip variation derate of the routed design's SDC, early and late alike."""
    factors = dict(DERATE.findall(sdc))
    if set(factors) != {"early", "late"}:
        raise FlowError("the SDC has no early and late derate")
    try:
        early = 100 * (1 - float(factors["early"]))
        late = 100 * (float(factors["late"]) - 1)
    except ValueError:
        raise FlowError("the SDC derate is not a number") from None
    return min(early, late)


def read(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as exc:
        raise FlowError(f"cannot read {path}: {exc}") from exc


# -----------------------------------------------------------------------------
# Flow runs
# -----------------------------------------------------------------------------
def flow_environment(root):
    environment = dict(os.environ)
    environment["PROJECT_ROOT"] = str(root)
    environment.setdefault("TMPDIR", "/tmp")
    return environment


# The flow runs in its work folder, because OpenROAD writes scratch files (the
# extraction's .totCap) into its current folder.
def make(root, work, targets, log, seconds):
    makefile = Path(os.environ["FLOW_HOME"]) / "Makefile"
    command = ["make", f"--file={makefile}", f"DESIGN_CONFIG={root / CONFIG}",
               f"WORK_HOME={work}", "NUM_CORES=1", *targets]
    with open(log, "w") as output:
        try:
            result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, cwd=work,
                                    env=flow_environment(root), timeout=seconds)
        except subprocess.TimeoutExpired:
            raise FlowError(f"make {' '.join(targets)} ran past {seconds} s") from None
    if result.returncode != 0:
        raise FlowError(f"make {' '.join(targets) or 'all'} failed, see {log}")


def liberty_files(root, work, folder):
    """The slow and fast Liberty that the flow itself was given."""
    log = folder / "corners.log"
    make(root, work, ["print-SLOW_LIB_FILES", "print-FAST_LIB_FILES"], log, 60)
    files = {}
    for line in read(log).splitlines():
        match = re.match(r"^(SLOW|FAST)_LIB_FILES: (\S+)\s*$", line)
        if match:
            files[match.group(1).lower()] = match.group(2)
    for corner in ("slow", "fast"):
        if corner not in files or not Path(files[corner]).is_file():
            raise FlowError(f"no {corner} Liberty file from {CONFIG}")
    return files


def timing(root, results, liberty, log):
    environment = flow_environment(root)
    environment["FLOW_RESULTS"] = str(results)
    environment["FLOW_LIBERTY"] = liberty
    command = ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(root / TIMING)]
    with open(log, "w") as output:
        try:
            result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT,
                                    env=environment, timeout=TIMING_SECONDS)
        except subprocess.TimeoutExpired:
            raise FlowError(f"timing ran past {TIMING_SECONDS} s") from None
    if result.returncode != 0:
        raise FlowError(f"timing failed, see {log}")
    return read(log)


def run(root, folder):
    work = folder / "orfs"
    if work.exists() and any(work.iterdir()):
        raise FlowError(f"{work} is not empty, so the flow would reuse an old run")
    work.mkdir(parents=True, exist_ok=True)
    libraries = liberty_files(root, work, folder)

    make(root, work, [], folder / "flow.log", FLOW_SECONDS)
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    results = work / "results" / PLATFORM / DESIGN / "base"

    figures = {}
    derate = derate_percent(read(results / "6_final.sdc"))
    if derate < DERATE_PERCENT - 1e-9:
        raise FlowError(f"the derate is {derate:.2f}%, less than {DERATE_PERCENT}%")
    figures["derate_percent"] = derate
    drc = route_violations(read(logs / "5_2_route.log"), read(reports / "5_route_drc.rpt"))
    antennas = None
    for corner in ("slow", "fast"):
        log = timing(root, results, libraries[corner], folder / f"timing_{corner}.log")
        setup, hold = corner_slack(log)
        figures[f"setup_slack_{corner}_ns"] = setup
        figures[f"hold_slack_{corner}_ns"] = hold
        if antennas is None:
            antennas = antenna_violations(log)
    figures["route_violations"] = drc + antennas
    figures["drc_violations"] = drc
    figures["antenna_violations"] = antennas
    return figures, libraries


def main():
    root = Path.cwd()
    folder = Path(os.environ.get("SIGNOFF_DIR", root / "build" / "flow"))
    start = time.monotonic()
    try:
        folder.mkdir(parents=True, exist_ok=True)
        figures, libraries = run(root, folder)
    except (FlowError, KeyError, OSError) as exc:
        print(f"flow bench failed: {exc}", file=sys.stderr)
        return 1
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["run_minutes"] = (time.monotonic() - start) / 60
    figures["cpu_minutes"] = (children.ru_utime + children.ru_stime) / 60

    print(f"stock OpenROAD flow, {PLATFORM}, one thread; slack with a 5% derate")
    for corner, liberty in libraries.items():
        print(f"{corner}: {Path(liberty).name}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(cpu_line())
    return 0


if __name__ == "__main__":
    sys.exit(main())
