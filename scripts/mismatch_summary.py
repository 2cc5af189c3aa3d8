#!/usr/bin/env python3
# ============================================================================
# mismatch_summary.py        Statistics of a mismatch run of one row
# ============================================================================

import argparse
import csv
import math
import re
import sys
from pathlib import Path

import readout

SAMPLE = re.compile(r"^(?P<corner>\S+) sample (?P<index>\d+)$")


def sample_values(path, row):
    """Values of one row by sample index, from a values.csv that signoff wrote."""
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise readout.MeasurementError(f"{path} has no row, where and value columns")
        for line in reader:
            if line["row"] != row:
                continue
            match = SAMPLE.match(line["where"])
            if not match:
                continue
            try:
                value = float(line["value"])
            except ValueError:
                raise readout.MeasurementError(f"{path}: sample {match['index']} of {row} reads {line['value']!r}")
            if math.isnan(value):
                raise readout.MeasurementError(f"{path}: sample {match['index']} of {row} is not a number")
            values[int(match["index"])] = value
    if not values:
        raise readout.MeasurementError(f"{path} holds no mismatch sample of {row}")
    return values


def statistics(values, low, high):
    """Mean, sample sigma, the worst sample by distance from the nearer limit, and the samples outside."""
    if len(values) < 2:
        raise readout.MeasurementError("a sigma needs two or more samples")
    numbers = list(values.values())
    mean = sum(numbers) / len(numbers)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in numbers) / (len(numbers) - 1))
    worst = max(values, key=lambda index: max(values[index] - high, low - values[index]))
    outside = sorted(index for index, value in values.items() if not low <= value <= high)
    return {"count": len(numbers), "mean": mean, "sigma": sigma, "worst_sample": worst,
            "worst": values[worst], "outside": outside}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Statistics of the mismatch samples of one row")
    parser.add_argument("values", type=Path)
    parser.add_argument("row")
    parser.add_argument("--min", type=float, required=True)
    parser.add_argument("--max", type=float, required=True)
    args = parser.parse_args(argv)
    try:
        result = statistics(sample_values(args.values, args.row), args.min, args.max)
    except (readout.MeasurementError, OSError) as error:
        print(f"mismatch_summary: {error}", file=sys.stderr)
        return 1
    print(f"samples = {result['count']}")
    print(f"mean = {result['mean']:.4g}")
    print(f"sigma = {result['sigma']:.4g}")
    print(f"worst = {result['worst']:.4g} (sample {result['worst_sample']})")
    print(f"outside = {len(result['outside'])}" + (f" (samples {', '.join(map(str, result['outside']))})" if result["outside"] else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
