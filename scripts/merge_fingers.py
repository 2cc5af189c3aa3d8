#!/usr/bin/env python3
# ============================================================================
# merge_fingers.py           Parallel fingers of an extracted netlist as one
# ============================================================================
# Magic extracts every finger of a drawn transistor as its own device, which
# more than doubles the device count of the whole-circuit transients. Fingers
# with the same model, length, gate and bulk between the same two nets are
# written as one device of their summed width, junction areas and perimeters,
# with nf fingers, as the schematic has them. The drain side of the merged
# device is the first of the two nets by name, and each finger's areas are
# turned to match.

import argparse
import sys
from collections import OrderedDict
from pathlib import Path

GEOMETRY = ("w", "ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def is_transistor(fields):
    return len(fields) >= 6 and fields[0][0] in "Xx" and "fet_" in fields[5]


def parameters(fields, number):
    values = {}
    for item in fields[6:]:
        name, separator, value = item.partition("=")
        if not separator:
            raise NetlistError(f"line {number}: {item!r} is not a parameter")
        values[name.lower()] = value
    missing = [name for name in GEOMETRY + ("l",) if name not in values]
    if missing:
        raise NetlistError(f"line {number}: no {', '.join(missing)}")
    try:
        for name in GEOMETRY:
            float(values[name])
    except ValueError:
        raise NetlistError(f"line {number}: a width, area or perimeter is not a number")
    return values


def merge(lines):
    """The netlist's lines with parallel fingers merged, and the counts before and after."""
    kept, groups = [], OrderedDict()
    end = None
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if is_transistor(fields):
            drain, gate, source, bulk, model = fields[1:6]
            values = parameters(fields, number)
            key = (model, values["l"], gate, bulk, tuple(sorted((drain, source))))
            if drain != key[4][0]:
                values = dict(values, ad=values["as"], pd=values["ps"], **{"as": values["ad"], "ps": values["pd"]})
            groups.setdefault(key, []).append(values)
            continue
        if line.lower().startswith(".ends") and end is None:
            end = len(kept)
        kept.append(line)
    if end is None:
        raise NetlistError("the netlist has no .ends")
    merged = []
    for index, ((model, length, gate, bulk, (first, second)), fingers) in enumerate(groups.items()):
        sums = {name: sum(float(finger[name]) for finger in fingers) for name in GEOMETRY}
        merged.append(f"XM{index} {first} {gate} {second} {bulk} {model} "
                      + " ".join(f"{name}={sums[name]:.6g}" for name in GEOMETRY)
                      + f" l={length} nf={len(fingers)}")
    devices = sum(len(fingers) for fingers in groups.values())
    return kept[:end] + merged + kept[end:], devices, len(groups)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge the parallel fingers of a flat extracted netlist")
    parser.add_argument("source", type=Path)
    parser.add_argument("target", type=Path)
    args = parser.parse_args(argv)
    try:
        lines, before, after = merge(args.source.read_text().splitlines())
    except (NetlistError, OSError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    if before == 0:
        print(f"merge_fingers: {args.source} holds no transistor", file=sys.stderr)
        return 1
    args.target.write_text("\n".join(lines) + "\n")
    print(f"{args.target}: {before} transistors as {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
