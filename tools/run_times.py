# =============================================================================
# run_times.py   bench run times from signoff run folders
# =============================================================================
import argparse
import re
import sys
from pathlib import Path

# signoff writes the command line of every run beside its log
MARKERS = ("command.log.cmd", "run.log.cmd")
CPU = re.compile(r"^#?\s*run took ([0-9]+(?:\.[0-9]*)?) s of CPU\s*$", re.MULTILINE)


class TimeError(RuntimeError):
    pass


class Run:
    def __init__(self, group, name, start, end, cpu):
        self.group = group
        self.name = name
        self.start = start
        self.end = end
        self.cpu = cpu

    @property
    def wall(self):
        return self.end - self.start


def run_folders(root):
    """Outermost folders under root that hold a run's command line."""
    root = Path(root)
    if not root.is_dir():
        raise TimeError(f"missing folder {root}")
    found = []
    for marker in MARKERS:
        found += [path.parent for path in root.rglob(marker)]
    outermost = sorted(set(found))
    return [folder for folder in outermost
            if not any(other != folder and other in folder.parents for other in outermost)]


def read_run(root, folder):
    """One run: its group (the folder above it), start, end and printed CPU time."""
    marker = next((folder / name for name in MARKERS if (folder / name).is_file()), None)
    if marker is None:
        raise TimeError(f"no command line in {folder}")
    start = marker.stat().st_mtime
    end = max(path.stat().st_mtime for path in folder.rglob("*") if path.is_file())
    log = folder / marker.name.removesuffix(".cmd")
    if not log.is_file():
        raise TimeError(f"missing log {log}")
    cpu = None
    if marker.name == "command.log.cmd":
        found = CPU.findall(log.read_text(errors="replace"))
        if len(found) > 1:
            raise TimeError(f"{log} prints its CPU time {len(found)} times")
        cpu = float(found[0]) if found else None
    relative = folder.relative_to(root)
    if len(relative.parts) < 2:
        raise TimeError(f"run folder {relative} has no group above it")
    return Run("/".join(relative.parts[:-1]), relative.parts[-1], start, end, cpu)


def runs(root):
    found = [read_run(Path(root), folder) for folder in run_folders(root)]
    if not found:
        raise TimeError(f"no runs under {root}")
    return found


def table(found):
    """Rows of (group, runs, from, to, shortest, longest, run minutes, CPU minutes).

    Times are in minutes from the earliest start; CPU minutes are None unless
    every run of the group printed its own.
    """
    origin = min(run.start for run in found)
    groups = {}
    for run in found:
        groups.setdefault(run.group, []).append(run)
    rows = []
    for group, members in sorted(groups.items(), key=lambda item: min(r.start for r in item[1])):
        walls = [run.wall for run in members]
        cpus = [run.cpu for run in members]
        rows.append((
            group, len(members),
            (min(run.start for run in members) - origin) / 60,
            (max(run.end for run in members) - origin) / 60,
            min(walls), max(walls), sum(walls) / 60,
            None if None in cpus else sum(cpus) / 60,
        ))
    return rows


def markdown(rows):
    lines = ["| runs of | runs | from, min | to, min | shortest run, s | longest run, s "
             "| run minutes | CPU minutes |",
             "|---|---|---|---|---|---|---|---|"]
    for group, count, start, end, shortest, longest, minutes, cpu in rows:
        shown = "not printed" if cpu is None else f"{cpu:.1f}"
        lines.append(f"| {group} | {count} | {start:.1f} | {end:.1f} | {shortest:.0f} "
                     f"| {longest:.0f} | {minutes:.1f} | {shown} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="bench run times from signoff run folders")
    parser.add_argument("folder", help="a signoff output folder, such as build/signoff/pon_trim")
    args = parser.parse_args(argv)
    try:
        rows = table(runs(args.folder))
    except (TimeError, OSError) as exc:
        print(f"run_times: {exc}", file=sys.stderr)
        return 1
    print("\n".join(markdown(rows)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
