#!/usr/bin/env python3
# ============================================================================
# flow_netlist.py          Routed sequencer netlist with its buses regrouped
# ============================================================================
"""Copy the flow's Verilog netlist with split bus bits joined into vectors.

OpenROAD writes each bit of an inner bus as its own escaped wire (`\\tick[0] `),
so a testbench cannot read `dut.tick`. Every such group becomes one vector
declaration, and each reference becomes a bit select of it.
"""

import argparse
import re
import sys

BIT_WIRE = re.compile(r"^\s*wire\s+\\([A-Za-z_][A-Za-z0-9_$]*)\[(\d+)\]\s+;\s*$")
PLAIN_DECLARATION = r"^\s*(?:wire|input|output|inout|reg)\b[^;]*[\s\]]{name}\s*;"


class NetlistError(Exception):
    pass


def regroup(text):
    """Netlist text with bus bits joined, and the number of buses formed."""
    lines = text.splitlines(keepends=True)
    groups = {}
    for number, line in enumerate(lines):
        match = BIT_WIRE.match(line)
        if match:
            name, index = match.group(1), int(match.group(2))
            groups.setdefault(name, []).append((number, index))

    for name in groups:
        if re.search(PLAIN_DECLARATION.format(name=re.escape(name)), text, re.MULTILINE):
            raise NetlistError(f"{name} is declared both whole and bit by bit")

    dropped = set()
    for name, bits in groups.items():
        indices = [index for _, index in bits]
        if len(set(indices)) != len(indices):
            raise NetlistError(f"{name} declares a bit twice")
        first = bits[0][0]
        indent = re.match(r"\s*", lines[first]).group(0)
        lines[first] = f"{indent}wire [{max(indices)}:{min(indices)}] {name};\n"
        dropped.update(number for number, _ in bits[1:])

    body = "".join(line for number, line in enumerate(lines) if number not in dropped)
    if groups:
        names = "|".join(re.escape(name) for name in groups)
        body = re.sub(rf"\\({names})\[(\d+)\](\s)", r"\1[\2]\3", body)
    return body, len(groups)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Verilog netlist that the flow wrote")
    parser.add_argument("output", help="Verilog file to write")
    args = parser.parse_args(argv)

    try:
        with open(args.netlist) as handle:
            text = handle.read()
        if not re.search(r"^\s*module\s+\w+", text, re.MULTILINE):
            raise NetlistError(f"{args.netlist} holds no module")
        body, count = regroup(text)
    except (NetlistError, OSError) as error:
        print(f"flow_netlist: {error}", file=sys.stderr)
        return 1

    with open(args.output, "w") as handle:
        handle.write(body)
    print(f"{args.output}: {count} buses regrouped")
    return 0


if __name__ == "__main__":
    sys.exit(main())
