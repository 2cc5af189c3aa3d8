#!/usr/bin/env python3
# ============================================================================
# datasheet_table.py         Electrical characteristics from a sign-off run
# ============================================================================

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

import readout
import results_table

CORNERS = ("tt", "slow_cold", "fast_hot")
BEGIN   = "<!-- electrical characteristics: begin -->"
END     = "<!-- electrical characteristics: end -->"

# ----------------------------------------------------------------------------
# Lines of the table
# ----------------------------------------------------------------------------
# Each line merges the rows named in it over the corners. A corner that no
# row holds is read from the bench's own log in the spec folder, where the
# bench printed the figure without a row at that corner. A line marked
# pending may be absent from the run; every other line must be there.

# The power-down bench runs the sequencer as the kit's cell netlists, which
# carry no junction areas and no wiring capacitance.
KIT_CELLS = "sequencer kit cells without junction areas or wiring capacitance, so the figure reads low"

LINES = [
    {"name": "Gain error", "rows": ["transfer"], "conditions": "dC = 0 to 4 pF, C0 = 5 pF, Cp1 = Cp2 = 20 pF"},
    {"name": "Nonlinearity (endpoint)", "rows": ["inl"], "conditions": "as gain error, 1 pF steps"},
    {"name": "Stray shift, Cp2 0 to 20 pF", "rows": ["stray_shift"], "conditions": "dC = 4 pF, Cp1 = 20 pF"},
    {"name": "Stray shift, Cp2 0 to 50 pF", "rows": ["stray_shift_50p"], "conditions": "dC = 4 pF, Cp1 = 50 pF"},
    {"name": "Noise per pair-averaged sample", "rows": ["noise"], "conditions": "estimate from .noise, Cx = 9 pF, C0 = 5 pF, Cp1 = Cp2 = 20 pF"},
    {"name": "Residual at Cx = Cref", "rows": ["residual", "residual_slow_cold", "residual_fast_hot"],
     "conditions": "C0 = 5 pF, 16 mismatch samples a corner, typical is the tt mean"},
    {"name": "Settling of period 3 after ACT", "rows": ["wakeup"], "conditions": "dC = 4 pF, against the settled sample"},
    {"name": "OTA phase margin, worst loop", "rows": ["phase_margin"], "conditions": "every feedback configuration, 10 pF or more on OUT"},
    {"name": "Bias start-up", "rows": ["bias_startup"], "conditions": "to 1 % of the final current"},
    {"name": "Active current, VDDA + VDDD", "rows": ["active_current"], "conditions": "one chop pair after READY"},
    {"name": "Power-down current, CLK running", "rows": ["powerdown_current"], "conditions": "ACT low, VDDA, VDDD and VREF; " + KIT_CELLS},
    {"name": "Power-down current, CLK stopped", "rows": ["s3_clock_stopped_after_act"], "conditions": "CLK stopped after the 4th edge; " + KIT_CELLS},
    {"name": "Model against transistors", "rows": ["model_agreement"], "conditions": "pair-averaged transfer output", "pending": True},
    {"name": "Model gain error less the transistors'", "rows": ["model_gain"], "conditions": "dC = 0 to 4 pF, 16 fF across converter A's Cf"},
    {"name": "Model chop split against the transistors'", "rows": ["model_split"], "conditions": "each pair, 16 fF across converter A's Cf"},
]

# ----------------------------------------------------------------------------
# Run values
# ----------------------------------------------------------------------------


def run_values(values_csv):
    """(row, corner) to a list of (value, netlist); mismatch samples add to their corner's list."""
    found = {}
    with open(values_csv, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise readout.MeasurementError(f"{values_csv} has no row, where, value and netlist columns")
        for line in reader:
            corner = line["where"].partition(" sample ")[0]
            try:
                value = float(line["value"])
            except ValueError:
                raise readout.MeasurementError(f"{values_csv}: {line['row']} at {line['where']} reads {line['value']!r}") from None
            if math.isnan(value):
                raise readout.MeasurementError(f"{values_csv}: {line['row']} at {line['where']} is not a number")
            found.setdefault((line["row"], corner), []).append((value, line["netlist"]))
    if not found:
        raise readout.MeasurementError(f"{values_csv} holds no figure")
    return found


def logged(spec_folder, figure, corner):
    """A figure 'bench.name' printed in the bench's post.log or command.log at a corner, or None."""
    bench, name = figure.split(".", 1)
    for log in ("post.log", "command.log"):
        path = Path(spec_folder) / bench / corner / log
        if path.exists():
            return readout.printed(path.read_text(), name)
    return None

# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------


def number(value):
    return f"{value:.4g}"


def line_figures(line, values, figures, spec_folder):
    """Corner to (list of values, netlist, source) for one line of the table."""
    by_corner = {}
    for row in line["rows"]:
        for corner in CORNERS:
            if (row, corner) in values:
                found = values[(row, corner)]
                by_corner[corner] = ([v for v, _ in found], found[0][1], "row")
    if spec_folder is not None and line["rows"][0] in figures:
        for corner in CORNERS:
            if corner not in by_corner:
                value = logged(spec_folder, figures[line["rows"][0]], corner)
                if value is not None:
                    by_corner[corner] = ([value], "schematic", "log")
    return by_corner


def cell_text(by_corner, pick):
    """Min or max over the corners with the corner that gave it."""
    corner = pick(by_corner, key=lambda c: pick(by_corner[c][0]))
    return f"{number(pick(by_corner[corner][0]))} ({corner})"


def table(values_csv, config, run, spec_folder=None, root=Path(".")):
    known = results_table.limits(config)
    specs = {spec["name"]: spec for part in results_table.configs(config) for spec in part.get("spec", [])}
    figures = {name: spec["figure"] for name, spec in specs.items()}
    extracted = results_table.extracted_benches(config, root)
    values = run_values(values_csv)
    lines = ["| Parameter | Conditions | Min | Typ (tt) | Max | Unit | Limit | View | Run |",
             "|---|---|---|---|---|---|---|---|---|"]
    for line in LINES:
        first = line["rows"][0]
        if first not in known:
            raise readout.MeasurementError(f"row {first} is not in {config}")
        limit, unit, stretch = known[first]
        limit = limit + (" (stretch)" if stretch else "")
        if specs[first].get("corners"):
            limit += f" at {', '.join(specs[first]['corners'])}"
        by_corner = line_figures(line, values, figures, spec_folder)
        if not by_corner:
            if line.get("pending"):
                lines.append(f"| {line['name']} | {line['conditions']} | not yet recorded | not yet recorded | "
                             f"not yet recorded | {unit} | {limit} | model | not in {run} |")
                continue
            raise readout.MeasurementError(f"{values_csv} holds no figure of {first}")
        if "tt" in by_corner:
            numbers = by_corner["tt"][0]
            typical = number(sum(numbers) / len(numbers))
        else:
            typical = "-"
        low, high = cell_text(by_corner, min), cell_text(by_corner, max)
        if len(by_corner) == 1:
            only = next(iter(by_corner))
            if len(by_corner[only][0]) == 1:
                low = high = "-"
                if only != "tt":
                    typical = f"{number(by_corner[only][0][0])} ({only})"
        netlist = {entry[1] for entry in by_corner.values()}
        view = ", ".join(sorted(netlist))
        view = results_table.view_of(figures[first].split(".")[0], view, extracted)
        source = run + ("; other corners from the bench logs" if any(e[2] == "log" for e in by_corner.values()) else "")
        lines.append(f"| {line['name']} | {line['conditions']} | {low} | {typical} | {high} | {unit} | {limit} | {view} | {source} |")
    return "\n".join(lines)


def update(document, text, begin=BEGIN, end=END):
    """Put the table between the markers of a document."""
    content = Path(document).read_text()
    pattern = re.compile(re.escape(begin) + r".*?" + re.escape(end), re.S)
    if len(pattern.findall(content)) != 1:
        raise readout.MeasurementError(f"{document} does not hold the table's markers exactly once")
    Path(document).write_text(pattern.sub(lambda _: f"{begin}\n{text}\n{end}", content))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Electrical characteristics for the datasheet")
    parser.add_argument("values", help="spec/values.csv of a signoff run")
    parser.add_argument("--config", default="signoff/readout.toml")
    parser.add_argument("--run", required=True, help="name of the run that made the figures")
    parser.add_argument("--spec", help="the run's spec folder, for figures printed without a row")
    parser.add_argument("--root", default=".", help="project root, where the decks lie")
    parser.add_argument("--update", help="document whose marked table is replaced")
    args = parser.parse_args(argv)
    try:
        text = table(args.values, args.config, args.run, args.spec, Path(args.root))
        if args.update:
            update(args.update, text)
        else:
            print(text)
    except (OSError, ValueError, KeyError, tomllib.TOMLDecodeError, readout.MeasurementError) as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
