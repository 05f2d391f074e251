# =============================================================================
# model_bench.py   model SNDR with parameters from block runs
# =============================================================================
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import blocks, linearity, model, spectrum
from .spice import bench_inputs, cpu_line

RATE = 1e6
RECORD = 8192
NYQUIST_SHARE = 0.49
LEVEL_DBFS = -0.5
SHOWN = ("CP9", "CP5", "CP0", "CPT", "CN9", "CN5", "CN0", "CNT")
PER_CODE = 64


def corner_inputs(environ=os.environ):
    try:
        corner = environ["SIGNOFF_CORNER"]
        vdd = float(environ["SIGNOFF_VDD"])
        temp = float(environ["SIGNOFF_TEMP"])
        vref = float(environ.get("SIGNOFF_VREF", "1.2"))
    except KeyError as exc:
        raise blocks.BlockError(f"{exc.args[0]} is not set; run this bench through signoff") from exc
    return corner, vdd, temp, vref


def run_title(corner, seed):
    if not os.environ.get("SIGNOFF_SEED", "").strip():
        return f"model bench, corner {corner}, no mismatch, noise seed {seed}"
    return f"model bench, corner {corner}, mismatch seed {seed}"


def parameters(header, netlist, folder, root):
    """Block runs, then model_params.svh in folder; returns the parameters and figures."""
    corner, vdd, temp, vref = corner_inputs()
    seed = blocks.noise_seed()
    params, figures = blocks.model_parameters(header, netlist, folder, root, corner, vdd,
                                              temp, seed, beside=True)
    model.write_params(folder / "model_params.svh", params,
                       f"pon_trim/blocks.py from block runs ({run_title(corner, seed)})")
    figures["vref"] = vref
    figures["title"] = run_title(corner, seed)
    return params, figures



def sine_record(vref):
    cycles = spectrum.coherent_cycles(RECORD, NYQUIST_SHARE)
    amplitude = vref * 10 ** (LEVEL_DBFS / 20)
    return cycles, spectrum.sine(RECORD, cycles, amplitude)


def print_parameters(params, figures):
    print(f"code = {figures['code']}")
    print(f"offset_mv = {figures['offset_mv']:.5f}")
    print(f"step_mv = {figures['step_mv']:.5f}")
    print(f"sigma_mv = {figures['sigma_mv']:.5f}")
    print(f"threshold_mv = {figures['threshold_mv']:.5f}")
    for name in SHOWN:
        print(f"{name.lower()}_ff = {params[name] * 1e15:.4f}")
    for name in ("cpt_comparator_ff", "cpt_switch_ff", "cpt_wire_ff"):
        print(f"{name} = {figures[name]:.4f}")


def sine_run(folder, binary, figures):
    cycles, inputs = sine_record(figures["vref"])
    codes = model.run_model(binary, inputs, folder / "model", trim=figures["code"],
                            vref=figures["vref"], name="sine")
    result = spectrum.analyse(codes, cycles)
    found = spectrum.analyse(codes)["signal_bin"]
    if found != cycles:
        raise spectrum.SpectrumError(f"largest bin {found} is not the signal bin {cycles}")
    spectrum.write_csv(folder / "spectrum.csv", codes, RATE,
                       f"{figures['title']}, {RECORD} conversions at {RATE:g} S/s")
    lines = [
        f"# sine of {cycles} cycles in {RECORD} conversions at {RATE:g} S/s, "
        f"{LEVEL_DBFS} dBFS, no window, DC excluded",
        f"sndr_db = {result['sndr_db']:.4f}",
        f"sfdr_db = {result['sfdr_db']:.4f}",
        f"enob = {result['enob']:.4f}",
        f"signal_dbfs = {result['signal_dbfs']:.4f}",
        f"input_khz = {cycles * RATE / RECORD / 1e3:.4f}",
    ]
    return lines


def ramp_run(folder, binary, figures):
    inputs = linearity.ramp(figures["vref"], PER_CODE)
    codes = model.run_model(binary, inputs, folder / "model", trim=figures["code"],
                            vref=figures["vref"], name="ramp")
    result = linearity.dnl_inl(codes)
    linearity.write_csv(folder / "linearity.csv", result,
                        f"{figures['title']}, ramp of {len(inputs)} conversions")
    worst_dnl = 1 + int(abs(result["dnl"]).argmax())
    worst_inl = 1 + int(abs(result["inl"]).argmax())
    return [
        f"# ramp of {len(inputs)} conversions, {PER_CODE} a code, end-point INL",
        f"dnl_max_lsb = {result['dnl_max']:.4f}",
        f"inl_max_lsb = {result['inl_max']:.4f}",
        f"dnl_worst_code = {worst_dnl}",
        f"inl_worst_code = {worst_inl}",
        f"missing_codes = {len(result['missing'])}",
    ]


RUNS = {"sine": sine_run, "ramp": ramp_run}


def model_runs(folder, binary, figures, kinds):
    """Result lines of each record, the records converted in Icarus beside each other."""
    if not kinds or any(kind not in RUNS for kind in kinds) or len(set(kinds)) != len(kinds):
        raise model.ModelError(f"records {kinds!r} are not distinct names of {sorted(RUNS)}")
    with ThreadPoolExecutor(max_workers=len(kinds)) as pool:
        futures = [pool.submit(RUNS[kind], folder, binary, figures) for kind in kinds]
        done = []
        failure = None
        for future in futures:
            try:
                done.append(future.result())
            except Exception as exc:
                failure = failure or exc
    if failure is not None:
        raise failure
    return [line for lines in done for line in lines]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    kinds = argv or os.environ.get("MODEL_RECORDS", "sine").split(",")
    if not kinds or any(kind not in RUNS for kind in kinds):
        print(f"usage: python3 -m pon_trim.model_bench [{' '.join(RUNS)}], "
              "or MODEL_RECORDS=sine,ramp", file=sys.stderr)
        return 2
    started = time.monotonic()
    try:
        header, netlist, folder = bench_inputs()
        folder.mkdir(parents=True, exist_ok=True)
        params, figures = parameters(header, netlist, folder, Path.cwd())
        blocks_seconds = time.monotonic() - started
        binary = model.compile_model(folder, folder / "model")
        lines = model_runs(folder, binary, figures, kinds)
    except blocks.FAILURES as exc:
        print(f"model bench failed: {exc}", file=sys.stderr)
        return 1

    print(f"# {figures['title']}")
    print("# top-plate capacitance CPT/CNT: array wire load, comparator input and top switch")
    for line in lines:
        print(line)
    print_parameters(params, figures)
    print("# session_s: comparator session from its load to its last decision; batch_s: "
          "batch decks run beside it, one at a time")
    print(f"session_s = {figures['session_s']:.1f}")
    print(f"batch_s = {figures['batch_s']:.1f}")
    print(f"blocks_s = {blocks_seconds:.1f}")
    print(f"run_s = {time.monotonic() - started:.1f}")
    print(cpu_line())
    return 0


if __name__ == "__main__":
    sys.exit(main())
