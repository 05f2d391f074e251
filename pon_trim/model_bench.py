# =============================================================================
# model_bench.py   model SNDR with parameters from block runs
# =============================================================================
import os
import sys
import time
from pathlib import Path

from . import blocks, model, spectrum
from .spice import bench_inputs

RATE = 1e6
RECORD = 8192
NYQUIST_SHARE = 0.49
LEVEL_DBFS = -0.5
SHOWN = ("CP9", "CP5", "CP0", "CPT", "CN9", "CN5", "CN0", "CNT")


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
    return f"model bench, corner {corner}, mismatch seed {seed}"


def parameters(header, netlist, folder, root):
    """Block runs, then model_params.svh in folder; returns the parameters and figures."""
    corner, vdd, temp, vref = corner_inputs()
    seed = blocks.noise_seed()
    params, figures = blocks.model_parameters(header, netlist, folder, root, corner, vdd,
                                              temp, seed)
    model.write_params(folder / "model_params.svh", params,
                       f"pon_trim/blocks.py from block runs ({run_title(corner, seed)})")
    figures["vref"] = vref
    figures["title"] = run_title(corner, seed)
    return params, figures


def sine_record(vref):
    cycles = spectrum.coherent_cycles(RECORD, NYQUIST_SHARE)
    amplitude = vref * 10 ** (LEVEL_DBFS / 20)
    return cycles, spectrum.sine(RECORD, cycles, amplitude)


def main():
    started = time.monotonic()
    try:
        header, netlist, folder = bench_inputs()
        folder.mkdir(parents=True, exist_ok=True)
        params, figures = parameters(header, netlist, folder, Path.cwd())
        blocks_seconds = time.monotonic() - started

        # sine near Nyquist on the model
        cycles, inputs = sine_record(figures["vref"])
        binary = model.compile_model(folder, folder / "model")
        codes = model.run_model(binary, inputs, folder / "model", trim=figures["code"],
                                vref=figures["vref"], name="sine")
        result = spectrum.analyse(codes, cycles)
        found = spectrum.analyse(codes)["signal_bin"]
        if found != cycles:
            raise spectrum.SpectrumError(f"largest bin {found} is not the signal bin {cycles}")
        spectrum.write_csv(folder / "spectrum.csv", codes, RATE,
                           f"{figures['title']}, {RECORD} conversions at {RATE:g} S/s")
    except blocks.FAILURES as exc:
        print(f"model bench failed: {exc}", file=sys.stderr)
        return 1

    print(f"# {figures['title']}")
    print(f"# sine of {cycles} cycles in {RECORD} conversions at {RATE:g} S/s, "
          f"{LEVEL_DBFS} dBFS, no window, DC excluded")
    print("# top-plate capacitance CPT/CNT: array wire load, comparator input and top switch")
    print(f"sndr_db = {result['sndr_db']:.4f}")
    print(f"sfdr_db = {result['sfdr_db']:.4f}")
    print(f"enob = {result['enob']:.4f}")
    print(f"signal_dbfs = {result['signal_dbfs']:.4f}")
    print(f"input_khz = {cycles * RATE / RECORD / 1e3:.4f}")
    print(f"code = {figures['code']}")
    print(f"offset_mv = {figures['offset_mv']:.5f}")
    print(f"step_mv = {figures['step_mv']:.5f}")
    print(f"sigma_mv = {figures['sigma_mv']:.5f}")
    print(f"threshold_mv = {figures['threshold_mv']:.5f}")
    for name in SHOWN:
        print(f"{name.lower()}_ff = {params[name] * 1e15:.4f}")
    for name in ("cpt_comparator_ff", "cpt_switch_ff", "cpt_wire_ff"):
        print(f"{name} = {figures[name]:.4f}")
    print(f"blocks_s = {blocks_seconds:.1f}")
    print(f"run_s = {time.monotonic() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
