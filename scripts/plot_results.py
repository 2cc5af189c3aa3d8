#!/usr/bin/env python3
# ============================================================================
# plot_results.py            Datasheet plots from a sign-off run
# ============================================================================

import argparse
import csv
import math
import os
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

import readout
from bench_post import CURRENT_COLUMNS, SETTLE_COLUMNS, TRANSFER_COLUMNS


CORNERS = ("tt", "slow_cold", "fast_hot")
COLOURS = {"tt": "k", "slow_cold": "tab:blue", "fast_hot": "tab:red"}

# ----------------------------------------------------------------------------
# Figures behind the plots
# ----------------------------------------------------------------------------


def save(figure, target):
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def transfer_pairs(folder):
    """Held samples after READY and the pair-averaged level at each dC step (pF)."""
    time, values = readout.read_columns(folder / "transfer.dat", TRANSFER_COLUMNS)
    threshold = 0.5 * max(values["valid"])
    samples = [s for s in readout.held_samples(time, values, threshold=threshold) if s["ready"] > threshold]
    pairs = readout.pair_average(samples, same=("dc",), threshold=threshold, tolerance=0.01)
    if len(pairs) < 2:
        raise readout.MeasurementError(f"{folder}: {len(pairs)} chop pairs, too few for a line")
    return samples, threshold, [p["dc"] for p in pairs], [p["value"] for p in pairs]


def endpoint_deviation_ff(steps_pf, levels):
    """Distance of each level from the endpoint line, in fF at the line's own gain."""
    slope, offset = readout.endpoint_line(steps_pf, levels)
    if slope == 0:
        raise readout.MeasurementError("the levels do not move with dC")
    return [1e3 * (level - (slope * step + offset)) / slope for step, level in zip(steps_pf, levels)]


def logged_figures(path, names):
    """Figures printed as 'name = number' in a bench log; every name must be there."""
    text = Path(path).read_text()
    return {name: readout.printed(text, name) for name in names}


def noise_terms(folder):
    """Per-reading terms of the noise estimate and its pair-averaged total, in fF rms."""
    figures = logged_figures(folder / "command.log", [name for name, _ in NOISE_TERMS] + ["reading_ff", "noise_ff"])
    total = math.sqrt(sum(figures[name] ** 2 for name, _ in NOISE_TERMS))
    if abs(total / figures["reading_ff"] - 1) > 0.01:
        raise readout.MeasurementError(f"{folder}: the terms add to {total:.4g} fF, the log says {figures['reading_ff']} fF")
    return figures


def stray_points(folder):
    """(Cp2 in pF, shift in fF) from the stray bench, 0 pF being the reference."""
    figures = logged_figures(folder / "post.log", ["shift_ff", "shift50_ff"])
    return [(0.0, 0.0), (20.0, figures["shift_ff"]), (50.0, figures["shift50_ff"])]


def record_rows(path, columns, blank=()):
    """Rows of a record CSV whose comment lines start with #, the named columns as numbers.
    A column in blank may be empty and reads as None."""
    with open(path, newline="") as handle:
        lines = [line for line in handle if not line.startswith("#")]
    reader = csv.DictReader(lines)
    missing = [column for column in columns if reader.fieldnames is None or column not in reader.fieldnames]
    if missing:
        raise readout.MeasurementError(f"{path} has no column {', '.join(missing)}")
    rows = []
    for number, row in enumerate(reader, 1):
        parsed = dict(row)
        for column in columns:
            if column in blank and row[column] == "":
                parsed[column] = None
                continue
            try:
                value = float(row[column])
            except (TypeError, ValueError):
                raise readout.MeasurementError(f"{path}: row {number} of {column} reads {row[column]!r}") from None
            if math.isnan(value):
                raise readout.MeasurementError(f"{path}: row {number} of {column} is not a number")
            parsed[column] = value
        rows.append(parsed)
    if not rows:
        raise readout.MeasurementError(f"{path} holds no row")
    return rows


def record_column(path, column):
    """One numeric column of a record CSV."""
    return [row[column] for row in record_rows(path, [column])]


NOISE_TERMS = [
    ("sensor_sense_ff",    "sensor converter, sense"),
    ("sensor_sample_ff",   "sensor converter, reset sample"),
    ("sensor_frozen_ff",   "sensor converter, frozen island"),
    ("reference_sense_ff", "reference converter, sense"),
    ("reference_sample_ff", "reference converter, reset sample"),
    ("reference_frozen_ff", "reference converter, frozen island"),
    ("amplify_ff",         "amplifier, amplify"),
    ("autozero_ff",        "amplifier, auto-zero"),
    ("farplate_ff",        "amplifier, Cfb far plate"),
]

# ----------------------------------------------------------------------------
# Plots from the sign-off run
# ----------------------------------------------------------------------------


def transfer_plot(folder, target):
    samples, threshold, steps, levels = transfer_pairs(folder)
    figure, (axis, error) = plt.subplots(2, 1, figsize=(6.4, 5), dpi=110, sharex=True,
                                         gridspec_kw={"height_ratios": [2, 1]})
    for chop, marker in ((False, "v"), (True, "^")):
        chosen = [s for s in samples if (s["chop"] > threshold) == chop]
        axis.plot([s["dc"] for s in chosen], [s["value"] for s in chosen], marker, label=f"CHOP = {int(chop)}", alpha=0.6)
    axis.plot(steps, levels, "k-o", label="pair average")
    axis.set_ylabel("held OUT (V)")
    axis.grid(True, alpha=0.3)
    axis.legend()
    error.plot(steps, endpoint_deviation_ff(steps, levels), "k-o")
    error.set_ylabel("from endpoint line (fF)")
    error.set_xlabel("dC (pF), C0 = 5 pF, Cp1 = Cp2 = 20 pF")
    error.grid(True, alpha=0.3)
    save(figure, target)


def wakeup_plot(folder, target):
    time, values = readout.read_columns(folder / "wakeup.dat", SETTLE_COLUMNS + CURRENT_COLUMNS)
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=110)
    microseconds = [t * 1e6 for t in time]
    axis.plot(microseconds, values["adc"], label="ADC capacitor")
    axis.plot(microseconds, [0.2 * v for v in values["valid"]], label="VALID / 5")
    axis.plot(microseconds, [0.2 * v - 0.5 for v in values["ready"]], label="READY / 5 - 0.5 V")
    axis.plot(microseconds, [0.2 * v - 1.0 for v in values["chop"]], label="CHOP / 5 - 1 V")
    axis.set_xlabel("time (us), ACT rises at 20 us")
    axis.set_ylabel("V")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, loc="upper left")
    save(figure, target)


def inl_plot(run, target):
    figure, axis = plt.subplots(figsize=(6.4, 3.4), dpi=110)
    for corner in CORNERS:
        _, _, steps, levels = transfer_pairs(run / "transfer" / corner)
        axis.plot(steps, endpoint_deviation_ff(steps, levels), "-o", color=COLOURS[corner], label=corner)
    axis.axhline(0, color="grey", linewidth=0.8)
    axis.set_xlabel("dC (pF), C0 = 5 pF, CF = 3, Cp1 = Cp2 = 20 pF")
    axis.set_ylabel("from endpoint line (fF)")
    axis.set_title("Nonlinearity, limit 4 fF (0.1 % FS)", fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    save(figure, target)


def noise_plot(run, target):
    figures = {corner: noise_terms(run / "noise" / corner) for corner in CORNERS}
    figure, axis = plt.subplots(figsize=(7.2, 4), dpi=110)
    height = 0.26
    for offset, corner in enumerate(CORNERS):
        positions = [index + (offset - 1) * height for index in range(len(NOISE_TERMS))]
        total = figures[corner]["noise_ff"]
        axis.barh(positions, [figures[corner][name] for name, _ in NOISE_TERMS], height,
                  color=COLOURS[corner], label=f"{corner}: pair average {total:.3f} fF")
    axis.set_yticks(range(len(NOISE_TERMS)))
    axis.set_yticklabels([label for _, label in NOISE_TERMS], fontsize=8)
    axis.invert_yaxis()
    axis.set_xlabel("input-referred per reading (fF rms), estimate from .noise")
    axis.grid(True, axis="x", alpha=0.3)
    axis.legend(fontsize=8, loc="upper right")
    save(figure, target)


def stray_plot(run, target):
    figure, axis = plt.subplots(figsize=(6.4, 3.4), dpi=110)
    for corner in CORNERS:
        points = stray_points(run / "stray" / corner)
        axis.plot([p for p, _ in points], [s for _, s in points], "-o", color=COLOURS[corner], label=corner)
    axis.axhline(15, color="grey", linestyle="--", linewidth=0.8)
    axis.axhline(-15, color="grey", linestyle="--", linewidth=0.8, label="limit 15 fF")
    axis.set_xlabel("Cp2 (pF), shift from Cp2 = 0 at Cp1 = 20 pF (50 pF point at Cp1 = 50 pF), dC = 4 pF", fontsize=8)
    axis.set_ylabel("reading shift (fF)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    save(figure, target)


def residual_plot(record, target):
    values = record_column(record, "residual_ff")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))
    figure, axis = plt.subplots(figsize=(6.4, 3.4), dpi=110)
    axis.hist(values, bins=[-5 + 0.5 * index for index in range(21)], color="tab:grey", edgecolor="k")
    axis.axvline(-5, color="tab:red", linestyle="--")
    axis.axvline(5, color="tab:red", linestyle="--", label="limit 5 fF")
    axis.set_xlabel(f"residual at Cx = Cref (fF), {len(values)} samples, mean {mean:+.2f} fF, sigma {sigma:.2f} fF")
    axis.set_ylabel("samples")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    save(figure, target)


# ----------------------------------------------------------------------------
# Plots from the model's records
# ----------------------------------------------------------------------------

CF_COLOURS = ("tab:purple", "tab:green", "tab:orange", "k")


def swing_plot(record, target):
    rows = record_rows(record, ["cf", "c0", "span_pf"], blank=("span_pf",))
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=110)
    for cf in range(4):
        own = sorted((r for r in rows if r["cf"] == cf), key=lambda r: r["c0"])
        axis.plot([0.25 * r["c0"] for r in own], [r["span_pf"] if r["span_pf"] is not None else float("nan") for r in own],
                  "-o", markersize=3, color=CF_COLOURS[cf], label=f"CF = {cf} (Cf = {4 * (cf + 1)} pF)")
    axis.axhline(4, color="grey", linestyle="--", linewidth=0.8, label="sensor range 4 pF")
    axis.set_xlabel("Cref = 0.25 pF * C0 (pF)")
    axis.set_ylabel("span above Cref that fits (pF)")
    axis.set_title("Worst of the three MIM corners, model", fontsize=9)
    axis.set_ylim(0, 7)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, loc="upper right", ncol=2)
    save(figure, target)


def transfer_fine_plot(record, target):
    rows = record_rows(record, ["cf", "c0", "gain_error_pct", "inl_pct_fs"])
    figure, (gain, inl) = plt.subplots(2, 1, figsize=(6.4, 5), dpi=110, sharex=True)
    for corner in CORNERS:
        own = [r for r in rows if r["corner"] == corner]
        for cf in sorted({r["cf"] for r in own}):
            chosen = sorted((r for r in own if r["cf"] == cf), key=lambda r: r["c0"])
            style = {"tt": "-", "slow_cold": "--", "fast_hot": ":"}[corner]
            label = f"CF = {int(cf)}" if corner == "tt" else None
            gain.plot([r["c0"] for r in chosen], [r["gain_error_pct"] for r in chosen], style, marker="o", markersize=2,
                      color=CF_COLOURS[int(cf)], label=label)
            inl.plot([r["c0"] for r in chosen], [1e5 * r["inl_pct_fs"] for r in chosen], style, marker="o", markersize=2,
                     color=CF_COLOURS[int(cf)])
    gain.set_ylabel("gain error (%)")
    gain.set_title("Model, Cx = Cref to Cref + 4 pF in 0.1 pF steps; tt solid, slow_cold dashed, fast_hot dotted", fontsize=8)
    gain.legend(fontsize=7)
    gain.grid(True, alpha=0.3)
    inl.set_ylabel("INL (1e-5 % FS)")
    inl.set_xlabel("C0 code")
    inl.grid(True, alpha=0.3)
    save(figure, target)


def noise_record_plot(record, target, estimate_ff):
    values = record_column(record, "noise_ff")
    shown = math.sqrt(sum(v * v for v in values) / (len(values) - 1))
    figure, axis = plt.subplots(figsize=(6.4, 3.4), dpi=110)
    width = 0.25
    edges = [-6 + width * index for index in range(49)]
    axis.hist(values, bins=edges, color="tab:grey", edgecolor="k", linewidth=0.5, label=f"{len(values)} pairs, {shown:.3f} fF rms")
    centres = [edge + width / 2 for edge in edges[:-1]]
    scale = len(values) * width / (estimate_ff * math.sqrt(2 * math.pi))
    axis.plot(centres, [scale * math.exp(-0.5 * (c / estimate_ff) ** 2) for c in centres], "r-",
              label=f"normal, estimate {estimate_ff:.3f} fF rms")
    axis.set_xlabel("pair-averaged reading less the mean (fF), model at tt, CF = 3, C0 = 20, Cx = 9 pF")
    axis.set_ylabel("pairs")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    save(figure, target)


def layout_plot(gds, target, width=800):
    """The core's picture through plot_layout.py, which needs the Python that has klayout."""
    python = os.environ.get("PYTHON_EXE")
    if not python:
        raise readout.MeasurementError("PYTHON_EXE is not set, so the layout cannot be drawn")
    script = Path(__file__).resolve().parent / "plot_layout.py"
    result = subprocess.run([python, str(script), str(gds), "--png", str(target), "--width", str(width)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise readout.MeasurementError(f"plot_layout.py failed: {(result.stderr or result.stdout).strip()}")
    print(result.stdout.strip())


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plots for the documentation")
    parser.add_argument("run", help="spec folder of a signoff run, e.g. build/signoff/readout/spec")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--records", default="doc", help="folder of the records made outside CI")
    parser.add_argument("--layout", help="GDS of the converter core (make layout), drawn as cv_core_layout.png")
    args = parser.parse_args(argv)
    run, out, records = Path(args.run), Path(args.out), Path(args.records)
    try:
        transfer_plot(run / "transfer" / "tt", out / "transfer_tt.png")
        inl_plot(run, out / "inl_corners.png")
        noise_plot(run, out / "noise_terms.png")
        stray_plot(run, out / "stray_shift.png")
        wakeup_plot(run / "wakeup" / "tt", out / "wakeup_tt.png")
        residual_plot(records / "mismatch_residual.csv", out / "residual_histogram.png")
        swing_plot(records / "swing.csv", out / "swing_span.png")
        transfer_fine_plot(records / "transfer_fine.csv", out / "transfer_fine.png")
        estimate = noise_terms(run / "noise" / "tt")["noise_ff"]
        noise_record_plot(records / "noise_record.csv", out / "noise_record.png", estimate)
        if args.layout:
            layout_plot(Path(args.layout), out / "cv_core_layout.png")
    except (readout.MeasurementError, OSError) as error:
        print(f"plot_results: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
