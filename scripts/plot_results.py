#!/usr/bin/env python3
# ============================================================================
# plot_results.py            Transfer and wake-up plots from a sign-off run
# ============================================================================
# Writes doc/transfer_tt.png and doc/wakeup_tt.png from the waveforms that the
# transfer and wakeup benches left in a run folder.

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

import readout
from bench_post import CURRENT_COLUMNS, SETTLE_COLUMNS, TRANSFER_COLUMNS


def transfer_plot(folder, target):
    time, values = readout.read_columns(folder / "transfer.dat", TRANSFER_COLUMNS)
    threshold = 0.5 * max(values["valid"])
    samples = [s for s in readout.held_samples(time, values, threshold=threshold) if s["ready"] > threshold]
    pairs = readout.pair_average(samples, same=("dc",), threshold=threshold, tolerance=0.01)
    steps = [p["dc"] for p in pairs]
    levels = [p["value"] for p in pairs]
    slope, offset = readout.endpoint_line(steps, levels)
    figure, (axis, error) = plt.subplots(2, 1, figsize=(5, 4.6), dpi=100, sharex=True,
                                         gridspec_kw={"height_ratios": [2, 1]})
    for chop, marker in ((False, "v"), (True, "^")):
        chosen = [s for s in samples if (s["chop"] > threshold) == chop]
        axis.plot([s["dc"] for s in chosen], [s["value"] for s in chosen], marker, label=f"CHOP = {int(chop)}", alpha=0.6)
    axis.plot(steps, levels, "k-o", label="pair average")
    axis.set_ylabel("held OUT (V)")
    axis.grid(True, alpha=0.3)
    axis.legend()
    error.plot(steps, [1e3 * (level - (slope * step + offset)) / slope for step, level in zip(steps, levels)], "k-o")
    error.set_ylabel("from endpoint line (fF)")
    error.set_xlabel("dC (pF), C0 = 5 pF, Cp1 = Cp2 = 20 pF")
    error.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def wakeup_plot(folder, target):
    time, values = readout.read_columns(folder / "wakeup.dat", SETTLE_COLUMNS + CURRENT_COLUMNS)
    figure, axis = plt.subplots(figsize=(6, 3.4), dpi=100)
    microseconds = [t * 1e6 for t in time]
    axis.plot(microseconds, values["adc"], label="ADC capacitor")
    axis.plot(microseconds, [0.2 * v for v in values["valid"]], label="VALID / 5")
    axis.plot(microseconds, [0.2 * v - 0.5 for v in values["ready"]], label="READY / 5 - 0.5 V")
    axis.plot(microseconds, [0.2 * v - 1.0 for v in values["chop"]], label="CHOP / 5 - 1 V")
    axis.set_xlabel("time (us), ACT rises at 20 us")
    axis.set_ylabel("V")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, loc="center right")
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plots for the documentation")
    parser.add_argument("run", help="spec folder of a signoff run, e.g. build/signoff/readout/spec")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    run, out = Path(args.run), Path(args.out)
    try:
        transfer_plot(run / "transfer" / "tt", out / "transfer_tt.png")
        wakeup_plot(run / "wakeup" / "tt", out / "wakeup_tt.png")
    except (readout.MeasurementError, OSError) as error:
        print(f"plot_results: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
