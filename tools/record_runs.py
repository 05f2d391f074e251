# =============================================================================
# record_runs.py   signoff run folders to datasheet records
# =============================================================================
import argparse
import csv
import re
import subprocess
import sys
from pathlib import Path

FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
SEED = re.compile(r"^\s*\.option\s+seed\s*=\s*(\d+)", re.IGNORECASE | re.MULTILINE)
EXTRACTED = re.compile(r"^\*\s*(\w+), extracted by", re.MULTILINE)
FAILED = re.compile(r"^\s*(error|fatal)\b|bench failed", re.IGNORECASE | re.MULTILINE)


class RecordError(RuntimeError):
    pass


def printed(log, wanted=None):
    """Figures of one run in the order printed; a name printed twice must agree.

    With wanted, only those names are kept, so a search's passing measures
    (the latch bench's held level at each bisection step) are left out.
    """
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if wanted is not None and name not in wanted:
            continue
        if name in found and float(found[name]) != float(value):
            raise RecordError(f"{name} printed as {found[name]} and as {value}")
        found[name] = value
    return found


def run_folder(folder, corner, sample, wanted=None):
    """Figures, seed and netlist kind of one run folder."""
    # a deck's run logs to run.log, a command bench to command.log
    logs = [folder / name for name in ("run.log", "command.log") if (folder / name).is_file()]
    if len(logs) != 1:
        raise RecordError(f"{folder}: expected one of run.log and command.log")
    log_path = logs[0]
    log = log_path.read_text(errors="replace")
    failed = FAILED.search(log)
    if failed:
        raise RecordError(f"{log_path}: the run failed ({failed.group(0).strip()})")
    figures = printed(log, wanted)
    if not figures:
        raise RecordError(f"{log_path}: no figure printed")
    if wanted is not None:
        missing = [name for name in wanted if name not in figures]
        if missing:
            raise RecordError(f"{log_path}: {', '.join(missing)} not printed")
        figures = {name: figures[name] for name in wanted}

    # seed from the deck or header that signoff wrote
    seeds = set()
    for deck in sorted(folder.glob("*.sp")) + sorted(folder.glob("*.spice")):
        seeds.update(SEED.findall(deck.read_text(errors="replace")))
    if len(seeds) != 1:
        raise RecordError(f"{folder}: expected one seed, found {sorted(seeds) or 'none'}")

    extracted = set()
    for netlist in folder.glob("*.spice"):
        extracted.update(EXTRACTED.findall(netlist.read_text(errors="replace")))
    return {"corner": corner, "sample": sample, "seed": seeds.pop(),
            "extracted": extracted, "figures": figures}


def collect(root, bench, corners, samples, wanted=None):
    """Every run of bench over corners and samples, in that order."""
    bench_folder = Path(root) / "spec" / bench
    if not bench_folder.is_dir():
        raise RecordError(f"{bench_folder}: no runs of {bench}")
    runs = []
    for corner in corners:
        numbers = range(1, samples + 1) if samples else [0]
        for sample in numbers:
            name = corner if sample == 0 else f"{corner}_sample_{sample}"
            folder = bench_folder / name
            if not folder.is_dir():
                raise RecordError(f"{folder}: run missing")
            runs.append(run_folder(folder, corner, sample, wanted))

    # every run must print the same figures
    names = list(runs[0]["figures"])
    for run in runs[1:]:
        if set(run["figures"]) != set(names):
            missing = sorted(set(names) ^ set(run["figures"]))
            raise RecordError(f"{bench} {run['corner']} sample {run['sample']}: "
                              f"figures differ from the first run ({', '.join(missing)})")
    kinds = {frozenset(run["extracted"]) for run in runs}
    if len(kinds) != 1:
        raise RecordError(f"{bench}: runs differ in which cells are extracted")
    return runs, names


def header(bench, corners, samples, runs, commit, wall, command):
    extracted = sorted(runs[0]["extracted"])
    netlist = f"extracted {' '.join(extracted)}" if extracted else "schematic"
    seeds = sorted({int(run["seed"]) for run in runs})
    seed_text = str(seeds[0]) if len(seeds) == 1 else f"{seeds[0]} to {seeds[-1]}"
    mismatch = f"{samples} samples, seeds {seed_text}" if samples else f"no mismatch, seed {seed_text}"
    return (f"# {bench}, {' '.join(corners)}, {mismatch}, {netlist}, commit {commit}, "
            f"wall time {wall} s, run as '{command}', written by tools/record_runs.py")


def write(path, title, runs, names):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        stream.write(title + "\n")
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(["corner", "sample", "seed"] + names)
        for run in runs:
            writer.writerow([run["corner"], run["sample"], run["seed"]]
                            + [run["figures"][name] for name in names])


def head_commit():
    done = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=7"],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise RecordError("no commit given and git could not name HEAD")
    return done.stdout.strip()


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the runs of one signoff sim as a record")
    parser.add_argument("runs", help="folder given to signoff sim --out")
    parser.add_argument("record", help="CSV file to write")
    parser.add_argument("--bench", required=True)
    parser.add_argument("--corners", required=True, help="comma-separated, as given to --corner")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--wall", type=int, required=True, help="wall time of the run in s")
    parser.add_argument("--commit", help="commit that was run (default HEAD)")
    parser.add_argument("--config", default="signoff/pon_trim.toml")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--command", help="command that made the runs, when not signoff sim")
    parser.add_argument("--figures", help="comma-separated names to keep (default every one)")
    args = parser.parse_args(argv)

    corners = [corner for corner in args.corners.split(",") if corner]
    try:
        if not corners:
            raise RecordError("no corner given")
        if args.samples < 0:
            raise RecordError(f"samples {args.samples} is negative")
        wanted = [name for name in args.figures.split(",") if name] if args.figures else None
        runs, names = collect(args.runs, args.bench, corners, args.samples, wanted)
        commit = args.commit or head_commit()
        command = args.command or (f"signoff sim {args.config} {args.bench} "
                                   f"--corner {','.join(corners)} --samples {args.samples} "
                                   f"-j {args.jobs}")
        title = header(args.bench, corners, args.samples, runs, commit, args.wall, command)
        write(args.record, title, runs, names)
    except (RecordError, OSError) as exc:
        print(f"record_runs: {exc}", file=sys.stderr)
        return 1
    print(f"{args.record}: {len(runs)} runs, {len(names)} figures each")
    return 0


if __name__ == "__main__":
    sys.exit(main())
