#!/usr/bin/env python3
# ============================================================================
# results_table.py           README results table from a sign-off run
# ============================================================================

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

# Benches whose figures compare the real-number model with the transistors
MODEL_BENCHES = {"model"}

# Rows whose view leaves out part of the circuit: the power-down bench runs
# the sequencer as the kit's cell netlists, which carry no junction areas and
# no wiring capacitance.
KIT_CELLS = "sequencer kit cells without junction areas or wiring capacitance, so the figure reads low"
VIEW_NOTES = {"powerdown_current": KIT_CELLS, "s3_clock_stopped_after_act": KIT_CELLS}

INCLUDE = re.compile(r"^\.include\s+(\S+)", re.IGNORECASE | re.MULTILINE)


def limits(config):
    """Row name to (limit text, unit, stretch) from a configuration and its includes."""
    rows, todo = {}, [Path(config)]
    while todo:
        data = tomllib.loads(todo.pop().read_text())
        if "include" in data:
            todo.append(Path(data["include"]))
        for spec in data.get("spec", []):
            parts = []
            if "min" in spec:
                parts.append(f">= {spec['min']:g}")
            if "max" in spec:
                parts.append(f"<= {spec['max']:g}")
            rows[spec["name"]] = (", ".join(parts), spec.get("unit", ""), spec.get("stretch", False))
    return rows


def configs(config):
    """The configuration and its includes, parsed."""
    found, todo = [], [Path(config)]
    while todo:
        data = tomllib.loads(todo.pop().read_text())
        found.append(data)
        if "include" in data:
            todo.append(Path(data["include"]))
    return found


def deck_text(deck, root, seen=None):
    """A deck with the project's own files that it includes, at any depth."""
    seen = set() if seen is None else seen
    seen.add(deck.resolve())
    text = deck.read_text()
    parts = [text]
    for name in INCLUDE.findall(text):
        if name.startswith("$ROOT/"):
            path = root / name[len("$ROOT/"):]
        else:
            path = Path(name) if Path(name).is_absolute() else deck.parent / name
        inside = root.resolve() in path.resolve().parents
        if path.exists() and inside and path.resolve() not in seen:
            parts.append(deck_text(path, root, seen))
    return "\n".join(parts)


def extracted_benches(config, root=Path(".")):
    """Bench name to the extracted cells that its deck instantiates."""
    data = configs(config)
    cells = [cell["name"] for part in data for cell in part.get("cell", []) if "extracted" in cell]
    benches = {}
    for part in data:
        for bench in part.get("bench", []):
            if "deck" not in bench:
                used = [cell for cell in bench.get("cell", []) if cell in cells]
                if used:
                    benches[bench["name"]] = used
                continue
            deck = root / bench["deck"]
            if not deck.exists():
                raise ValueError(f"deck {deck} of bench {bench['name']} is missing")
            text = deck_text(deck, root)
            used = [cell for cell in cells if re.search(rf"^x\S*\s.*\b{cell}\s*$", text, re.IGNORECASE | re.MULTILINE)]
            if used:
                benches[bench["name"]] = used
    return benches


def view_of(bench, netlist, extracted):
    """View of a figure: the extracted cells its bench simulates, and the model where it is compared."""
    cells = extracted.get(bench, [])
    if cells and netlist == "schematic":
        netlist = f"schematic, {', '.join(cells)} extracted"
    if bench in MODEL_BENCHES:
        netlist = f"model against {netlist}"
    return netlist


def table(values_csv, config, run, root=Path(".")):
    """One line a row and corner; mismatch samples fold into one line with their range.
    Rows whose bench instantiates an extracted cell say so in the view."""
    known = limits(config)
    figures = {spec["name"]: spec["figure"] for part in configs(config) for spec in part.get("spec", [])}
    extracted = extracted_benches(config, root)
    lines = ["| Figure | Value | Limit | Corner | View | Run |", "|---|---|---|---|---|---|"]
    grouped = {}
    with open(values_csv) as handle:
        for row in csv.DictReader(handle):
            if row["row"] not in known:
                raise ValueError(f"{values_csv}: row {row['row']} is not in {config}")
            corner, _, sample = row["where"].partition(" sample ")
            key = (row["row"], corner, bool(sample), row["netlist"])
            grouped.setdefault(key, []).append(row["value"])
    for (name, corner, sampled, netlist), values in grouped.items():
        limit, unit, stretch = known[name]
        netlist = view_of(figures[name].split(".")[0], netlist, extracted)
        if name in VIEW_NOTES:
            netlist = f"{netlist}; {VIEW_NOTES[name]}"
        label = name + (" (stretch)" if stretch else "")
        if sampled:
            numbers = sorted(float(value) for value in values)
            value = f"{numbers[0]:.4g} to {numbers[-1]:.4g} {unit}"
            corner = f"{corner}, {len(numbers)} mismatch samples"
        else:
            value = f"{values[0]} {unit}".strip()
        lines.append(f"| {label} | {value} | {limit} | {corner} | {netlist} | {run} |")
    if len(lines) == 2:
        raise ValueError(f"{values_csv} holds no figure")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Results table for the README")
    parser.add_argument("values", help="spec/values.csv of a signoff run")
    parser.add_argument("--config", default="signoff/readout.toml")
    parser.add_argument("--run", required=True, help="name of the run that made the figures")
    parser.add_argument("--root", default=".", help="project root, where the decks lie")
    args = parser.parse_args(argv)
    try:
        print(table(args.values, args.config, args.run, Path(args.root)))
    except (OSError, ValueError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
