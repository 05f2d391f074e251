# =============================================================================
# datasheet_plots.py   datasheet curves from the recorded runs
# =============================================================================
import argparse
import csv
import io
import math
import sys
from pathlib import Path

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
CODES = range(32)
SEARCHED_CODE = 15
WIDTH_INCHES, HEIGHT_INCHES, DPI = 6.0, 4.0, 100
LARGEST_PNG = 60_000

# limits of the specification, drawn as guides
STEP_LIMIT_MV = 1.6
REACH_LIMIT_MV = 18.0
RESIDUAL_LIMIT_MV = 1.1
CORNER_RESIDUAL_LIMIT_MV = 2.3

TRANSFER_COLUMNS = ["corner", "sample"] + [f"offset_code{code}_mv" for code in CODES] \
    + ["offset_code15_search_mv"]
STEP_COLUMNS = ["corner", "sample", "max_step_mv", "min_step_mv", "reach_mv"]
TRIM_TT_COLUMNS = ["corner", "sample", "offset_mv", "residual_signed_mv"]
TRIM_CORNER_COLUMNS = ["corner", "sample", "residual_corner_signed_mv"]
SPECTRUM_COLUMNS = ["bin", "frequency", "dbfs"]
LINEARITY_COLUMNS = ["code", "dnl_lsb", "inl_lsb"]

COLOURS = {"tt": "#1f77b4", "ss_hot": "#d62728", "ss_cold": "#9467bd", "ff_cold": "#2ca02c"}


class RecordError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Records
# -----------------------------------------------------------------------------
def read_record(path, columns):
    """Rows of a record as dicts of the named columns, numbers as floats.

    Lines starting with '#' name the run and are skipped.  A column is found
    by its exact name, or for the model spectrum by the start of its name
    (frequency_mhz, read into Hz) or by 'dbfs' in it.  A missing column, an
    empty record or a value that is not a finite number raises.
    """
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: record missing")
    lines = [line for line in path.read_text().splitlines()
             if line.strip() and not line.startswith("#")]
    if not lines:
        raise RecordError(f"{path}: no header line")
    reader = csv.reader(lines)
    header = [name.strip() for name in next(reader)]

    found = {}
    for column in columns:
        found[column] = match_column(header, column)
        if found[column] is None:
            raise RecordError(f"{path}: no column {column!r} in {', '.join(header)}")

    rows = []
    for number, fields in enumerate(reader, start=2):
        if len(fields) != len(header):
            raise RecordError(f"{path}: line {number} has {len(fields)} fields, "
                              f"the header {len(header)}")
        row = {}
        for column, index in found.items():
            text = fields[index].strip()
            if column == "corner":
                if not text:
                    raise RecordError(f"{path}: line {number} has no corner")
                row[column] = text
                continue
            try:
                value = float(text)
            except ValueError:
                raise RecordError(f"{path}: line {number}, {header[index]}: "
                                  f"{text!r} is not a number") from None
            if not math.isfinite(value):
                raise RecordError(f"{path}: line {number}, {header[index]}: {text} is not finite")
            if column == "frequency":
                value *= frequency_scale(header[index])
            row[column] = value
        rows.append(row)
    if not rows:
        raise RecordError(f"{path}: header but no rows")
    return rows


def match_column(header, column):
    if column in header:
        return header.index(column)
    if column == "frequency":
        starts = [index for index, name in enumerate(header) if name.lower().startswith("frequency")]
        return starts[0] if len(starts) == 1 else None
    if column == "dbfs":
        power = [index for index, name in enumerate(header) if "dbfs" in name.lower()]
        return power[0] if len(power) == 1 else None
    return None


def by_corner(rows, corners):
    """Rows grouped by corner; every corner asked for must be there."""
    grouped = {corner: [row for row in rows if row["corner"] == corner] for corner in corners}
    for corner, group in grouped.items():
        if not group:
            raise RecordError(f"no run at {corner}")
    return grouped


def frequency_scale(name):
    """Factor to Hz from a frequency column's unit suffix (Hz if none)."""
    lower = name.lower()
    for suffix, factor in (("ghz", 1e9), ("mhz", 1e6), ("khz", 1e3), ("hz", 1.0)):
        if lower.endswith(suffix) or lower.endswith(f"({suffix})"):
            return factor
    return 1.0


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------
def figure(plt):
    fig, axes = plt.subplots(figsize=(WIDTH_INCHES, HEIGHT_INCHES), dpi=DPI)
    return fig, axes


# A palette of 256 colours keeps a dense curve (1,024 codes of DNL) below the
# size limit, where a full-colour PNG of it took 62 kB.
def save(fig, path):
    from PIL import Image, PngImagePlugin

    fig.tight_layout()
    buffer = io.BytesIO()
    fig.savefig(buffer, format="png", dpi=DPI)
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(
        colors=256, method=Image.Quantize.FASTOCTREE, dither=Image.Dither.NONE)
    info = PngImagePlugin.PngInfo()
    info.add_text("Software", "tools/datasheet_plots.py")
    info.add_text("Description", "drawn from doc/records")
    image.save(path, optimize=True, pnginfo=info)
    size = Path(path).stat().st_size
    if size > LARGEST_PNG:
        raise RecordError(f"{path}: {size} bytes, more than {LARGEST_PNG}")
    return size


def transfer(plt, corners_rows, samples_rows, path):
    fig, (curve, steps) = plt.subplots(2, 1, sharex=True, figsize=(WIDTH_INCHES, HEIGHT_INCHES),
                                       dpi=DPI, gridspec_kw={"height_ratios": [2, 1]})
    for row in samples_rows:
        curve.plot(CODES, [row[f"offset_code{code}_mv"] for code in CODES],
                   color="0.8", linewidth=0.5, zorder=1)
    curve.plot([], [], color="0.8", linewidth=0.5, label="tt, 16 mismatch samples")

    # corner curves lie within 0.5 mV of each other, so the steps show them apart
    for corner, rows in by_corner(corners_rows, CORNERS).items():
        offsets = [rows[0][f"offset_code{code}_mv"] for code in CODES]
        curve.plot(CODES, offsets, linewidth=0.9, color=COLOURS[corner], label=corner, zorder=2)
        steps.plot([code + 0.5 for code in CODES[:-1]],
                   [high - low for low, high in zip(offsets, offsets[1:])],
                   marker="o", markersize=2, linewidth=0.8, color=COLOURS[corner])
    searched = by_corner(corners_rows, ["tt"])["tt"][0]["offset_code15_search_mv"]
    curve.plot([SEARCHED_CODE], [searched], marker="s", markersize=4, fillstyle="none",
               linestyle="none", color="black", label="code 15, trim_search high (tt)", zorder=3)

    curve.axhline(0, color="black", linewidth=0.5)
    curve.set_ylabel("offset (mV)")
    curve.set_title("Trim transfer, extracted comparator, no mismatch at the corners", fontsize=9)
    curve.legend(fontsize=7, loc="upper left")
    steps.axhline(STEP_LIMIT_MV, color="black", linestyle="--", linewidth=0.8)
    steps.set_ylim(1.3, 1.65)
    steps.set_ylabel("step (mV)")
    steps.set_xlabel("trim code")
    steps.set_xticks(range(0, 32, 4))
    for axes in (curve, steps):
        axes.grid(linewidth=0.3)
    return save(fig, path)


def strip(axes, position, values, colour, marker="o", fill="full"):
    count = len(values)
    spread = [position + 0.25 * ((index / (count - 1)) - 0.5) if count > 1 else position
              for index in range(count)]
    axes.plot(spread, values, marker=marker, fillstyle=fill, linestyle="none",
              markersize=4, color=colour)


def step(plt, samples_rows, path):
    fig, (steps, reach) = plt.subplots(1, 2, figsize=(WIDTH_INCHES, HEIGHT_INCHES), dpi=DPI,
                                       gridspec_kw={"width_ratios": [3, 2]})
    grouped = by_corner(samples_rows, CORNERS)
    for position, corner in enumerate(CORNERS):
        rows = grouped[corner]
        strip(steps, position, [row["max_step_mv"] for row in rows], COLOURS[corner])
        strip(steps, position, [row["min_step_mv"] for row in rows], COLOURS[corner], fill="none")
        strip(reach, position, [row["reach_mv"] for row in rows], COLOURS[corner])
    steps.axhline(STEP_LIMIT_MV, color="black", linestyle="--", linewidth=0.8)
    steps.text(-0.4, STEP_LIMIT_MV + 0.01, "largest step limit", fontsize=7, va="bottom")
    steps.plot([], [], "ko", markersize=4, label="largest step")
    steps.plot([], [], "ko", fillstyle="none", markersize=4, label="smallest step")
    steps.legend(fontsize=7, loc="lower left")
    steps.set_ylabel("step between adjacent codes (mV)")
    reach.axhline(REACH_LIMIT_MV, color="black", linestyle="--", linewidth=0.8)
    reach.text(-0.4, REACH_LIMIT_MV + 0.1, "reach limit", fontsize=7, va="bottom")
    reach.set_ylabel("reach from midscale (mV)")
    for axes in (steps, reach):
        axes.set_xticks(range(len(CORNERS)))
        axes.set_xticklabels(CORNERS, fontsize=8)
        axes.set_xlim(-0.5, len(CORNERS) - 0.5)
        axes.grid(axis="y", linewidth=0.3)
    steps.set_ylim(1.2, 1.7)
    reach.set_ylim(17, 23)
    fig.suptitle("Trim step and reach, extracted, 16 mismatch samples a corner", fontsize=9)
    return save(fig, path)


def residual(plt, trim_tt_rows, corner_rows, path):
    fig, axes = figure(plt)
    columns = [("before trim\ntt", [row["offset_mv"] for row in trim_tt_rows], "0.4"),
               ("trimmed\ntt", [row["residual_signed_mv"] for row in trim_tt_rows], COLOURS["tt"])]
    for corner in CORNERS[1:]:
        rows = corner_rows[corner]
        columns.append((f"same code\n{corner}", [row["residual_corner_signed_mv"] for row in rows],
                        COLOURS[corner]))
    for position, (_, values, colour) in enumerate(columns):
        strip(axes, position, values, colour)
    for level in (RESIDUAL_LIMIT_MV, -RESIDUAL_LIMIT_MV):
        axes.axhline(level, color="black", linestyle="--", linewidth=0.8)
    for level in (CORNER_RESIDUAL_LIMIT_MV, -CORNER_RESIDUAL_LIMIT_MV):
        axes.axhline(level, color="black", linestyle=":", linewidth=0.8)
    axes.axhline(0, color="black", linewidth=0.5)
    axes.set_xticks(range(len(columns)))
    axes.set_xticklabels([label for label, _, _ in columns], fontsize=8)
    axes.set_ylabel("input-referred offset (mV)")
    axes.set_title("Offset before and after trim, extracted, 16 mismatch samples\n"
                   "limits: 1.1 mV trimmed at tt (dashed), 2.3 mV at the corners (dotted)",
                   fontsize=9)
    axes.grid(axis="y", linewidth=0.3)
    return save(fig, path)


def spectrum(plt, rows, path):
    # the DC bin holds the midscale code, not a signal
    rows = [row for row in rows if row["bin"] != 0]
    fig, axes = figure(plt)
    axes.plot([row["frequency"] / 1e3 for row in rows], [row["dbfs"] for row in rows],
              linewidth=0.6, color=COLOURS["tt"])
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("power (dBFS)")
    axes.set_title("Output spectrum of the model, tt", fontsize=9)
    axes.grid(linewidth=0.3)
    return save(fig, path)


def linearity(plt, rows, path):
    fig, (dnl, inl) = plt.subplots(2, 1, sharex=True, figsize=(WIDTH_INCHES, HEIGHT_INCHES),
                                   dpi=DPI)
    codes = [row["code"] for row in rows]
    dnl.plot(codes, [row["dnl_lsb"] for row in rows], linewidth=0.5, color=COLOURS["tt"])
    inl.plot(codes, [row["inl_lsb"] for row in rows], linewidth=0.5, color=COLOURS["ss_hot"])
    dnl.set_ylabel("DNL (LSB)")
    inl.set_ylabel("INL (LSB)")
    inl.set_xlabel("output code")
    for axes in (dnl, inl):
        axes.grid(linewidth=0.3)
    fig.suptitle("Linearity of the model, tt", fontsize=9)
    return save(fig, path)


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------
def load(records):
    """Every record that the trim curves need; a missing one raises."""
    loaded = {
        "corners": read_record(records / "trim_sweep_corners.csv", TRANSFER_COLUMNS),
        "samples": read_record(records / "trim_sweep_samples.csv", TRANSFER_COLUMNS + STEP_COLUMNS[2:]),
        "trim_tt": read_record(records / "trim_tt.csv", TRIM_TT_COLUMNS),
        "trim_corners": {corner: read_record(records / f"trim_{corner}.csv", TRIM_CORNER_COLUMNS)
                         for corner in CORNERS[1:]},
    }
    tt_samples = by_corner(loaded["samples"], ["tt"])["tt"]
    if len(tt_samples) < 2:
        raise RecordError("trim_sweep_samples.csv: fewer than two samples at tt")
    loaded["tt_samples"] = tt_samples
    return loaded


def optional(records, name, columns):
    """A model record, or None when it is absent; a garbled one raises."""
    path = records / name
    if not path.exists():
        return None
    return read_record(path, columns)


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw the datasheet curves from doc/records")
    parser.add_argument("--records", default="doc/records")
    parser.add_argument("--out", default="doc/datasheet")
    args = parser.parse_args(argv)
    records, out = Path(args.records), Path(args.out)

    try:
        loaded = load(records)
        model_spectrum = optional(records, "model_spectrum.csv", SPECTRUM_COLUMNS)
        model_linearity = optional(records, "model_linearity.csv", LINEARITY_COLUMNS)
    except (RecordError, OSError) as exc:
        print(f"datasheet_plots: {exc}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    out.mkdir(parents=True, exist_ok=True)
    jobs = [
        ("trim_transfer.png", lambda path: transfer(plt, loaded["corners"], loaded["tt_samples"], path)),
        ("trim_step.png", lambda path: step(plt, loaded["samples"], path)),
        ("trim_residual.png", lambda path: residual(plt, loaded["trim_tt"], loaded["trim_corners"], path)),
    ]
    skipped = []
    if model_spectrum is None:
        skipped.append("model_spectrum.png (doc/records/model_spectrum.csv absent)")
    else:
        jobs.append(("model_spectrum.png", lambda path: spectrum(plt, model_spectrum, path)))
    if model_linearity is None:
        skipped.append("model_linearity.png (doc/records/model_linearity.csv absent)")
    else:
        jobs.append(("model_linearity.png", lambda path: linearity(plt, model_linearity, path)))

    try:
        for name, draw in jobs:
            size = draw(out / name)
            plt.close("all")
            print(f"wrote {out / name} ({size} bytes)")
    except (RecordError, OSError, KeyError) as exc:
        print(f"datasheet_plots: {exc}", file=sys.stderr)
        return 1
    for name in skipped:
        print(f"skipped {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
