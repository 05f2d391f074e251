# =============================================================================
# logic_bench.py   reset test and self-checking bench of the SAR logic
# =============================================================================
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from .spice import cpu_line

RTL = ("rtl/sar_logic.sv", "rtl/trim_decoder.sv")
MODEL = ("model/pon_trim_model.sv", "model/cdac_model.sv", "model/comparator_model.sv")
IDEAL = "model/ideal"
RESET_TEST = "tests/logic/reset_test.sv"
BENCH = "tests/logic/logic_bench.sv"
RESET_OUTPUTS = 36
SECONDS = 300

RESET_LINE = re.compile(r"^reset: (\S+)\s+(known|unknown at .*?)\s+(pass|fail)\s*$")
CASE_LINE = re.compile(r"^case (\S+)\s+(pass|fail)\b(.*)$")


class LogicError(Exception):
    pass


def figure(text, name):
    values = re.findall(rf"^{name} = (\d+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise LogicError(f"{len(values)} lines '{name} = N' found, one expected")
    return int(values[0])


# -----------------------------------------------------------------------------
# Output parsing
# -----------------------------------------------------------------------------
def reset_result(text):
    """Output bits left unknown after reset, counted from the per-output lines."""
    outputs = {}
    for line in text.splitlines():
        match = RESET_LINE.match(line)
        if match:
            name, state, verdict = match.groups()
            if name in outputs:
                raise LogicError(f"output {name} listed twice")
            if (state == "known") != (verdict == "pass"):
                raise LogicError(f"output {name}: '{state}' with {verdict}")
            outputs[name] = verdict
    if len(outputs) != RESET_OUTPUTS:
        raise LogicError(f"{len(outputs)} outputs listed, {RESET_OUTPUTS} expected")
    unknown = sum(verdict == "fail" for verdict in outputs.values())
    printed = figure(text, "reset_unknown_outputs")
    if printed != unknown:
        raise LogicError(f"{unknown} outputs listed as unknown, {printed} printed")
    return unknown


def bench_result(text):
    """Failing cases of the bench, and every case line in order."""
    cases = {}
    lines = []
    for line in text.splitlines():
        match = CASE_LINE.match(line)
        if match:
            name, verdict, _ = match.groups()
            if name in cases:
                raise LogicError(f"case {name} listed twice")
            cases[name] = verdict
            lines.append(line)
    if not cases:
        raise LogicError("no case listed")
    if figure(text, "cases") != len(cases):
        raise LogicError(f"{len(cases)} cases listed, {figure(text, 'cases')} printed")
    failures = sum(verdict == "fail" for verdict in cases.values())
    if figure(text, "failures") != failures:
        raise LogicError(f"{failures} cases listed as failing, {figure(text, 'failures')} printed")
    return failures, lines


# -----------------------------------------------------------------------------
# Icarus runs
# -----------------------------------------------------------------------------
def simulate(root, folder, name, sources, includes=()):
    binary = folder / f"{name}.vvp"
    log = folder / f"{name}.log"
    compile_command = ["iverilog", "-g2012", "-o", str(binary)]
    for include in includes:
        compile_command += ["-I", str(root / include)]
    compile_command += [str(root / source) for source in sources]
    for command in (compile_command, ["vvp", "-n", str(binary)]):
        try:
            done = subprocess.run(command, capture_output=True, text=True, timeout=SECONDS)
        except (OSError, subprocess.TimeoutExpired) as exc:
            raise LogicError(f"{command[0]} for {name}: {exc}") from exc
        with open(log, "a") as output:
            output.write(done.stdout + done.stderr)
        if done.returncode != 0:
            raise LogicError(f"{command[0]} for {name} exited {done.returncode}, see {log}")
    return log.read_text()


def run(root, folder):
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("reset_test", "logic_bench"):
        (folder / f"{name}.log").unlink(missing_ok=True)
    reset = reset_result(simulate(root, folder, "reset_test", (RESET_TEST, RTL[0])))
    failures, lines = bench_result(
        simulate(root, folder, "logic_bench", (BENCH, *MODEL, *RTL), (IDEAL,)))
    return reset, failures, lines


def main():
    root = Path.cwd()
    folder = Path(os.environ.get("SIGNOFF_DIR", root / "build" / "logic"))
    start = time.monotonic()
    try:
        reset, failures, lines = run(root, folder)
    except (LogicError, OSError) as exc:
        print(f"logic bench failed: {exc}", file=sys.stderr)
        return 1
    print("Icarus, model with ideal parameters; each case of the bench:")
    for line in lines:
        print(f"# {line}")
    print(f"failures = {failures}")
    print(f"cases = {len(lines)}")
    print(f"reset_unknown_outputs = {reset}")
    print(f"run_seconds = {time.monotonic() - start:.2f}")
    print(cpu_line())
    return 0


if __name__ == "__main__":
    sys.exit(main())
