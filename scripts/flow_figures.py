#!/usr/bin/env python3
# ============================================================================
# flow_figures.py          Violations and slack of the routed sequencer
# ============================================================================

import argparse
import re
import sys
from pathlib import Path

import readout

CORNERS = ("slow", "fast")

NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"

# ----------------------------------------------------------------------------
# Routing and antenna reports
# ----------------------------------------------------------------------------


def last_count(text, pattern, what):
    counts = re.findall(pattern, text, re.MULTILINE)
    if not counts:
        raise readout.MeasurementError(f"no {what} in the route log")
    return int(counts[-1])


def route_violations(log_text, drc_text):
    """Detailed-routing violations left at the end, checked against the DRC report."""
    count = last_count(log_text, r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$",
                       "detailed-routing violation count")
    entries = sum(1 for line in drc_text.splitlines() if line.strip().startswith("violation type:"))
    if entries != count:
        raise readout.MeasurementError(
            f"the DRC report lists {entries} violations and the route log {count}")
    return count


def antenna_violations(log_text):
    """Nets over the antenna ratio in the last check of the route step."""
    return last_count(log_text, r"^\[INFO ANT-0002\] Found (\d+) net violations\.?\s*$",
                      "antenna check")

# ----------------------------------------------------------------------------
# Final report
# ----------------------------------------------------------------------------

DRIVE_CHECKS = (("slew", "max slew"), ("capacitance", "max cap"), ("fanout", "max fanout"))
VIOLATORS_TITLE = "report_check_types -max_slew -max_cap -max_fanout -violators"


def violator_lines(report_text):
    """Pins marked VIOLATED in the final report's list of slew, capacitance and fanout violators."""
    lines = report_text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip().endswith(VIOLATORS_TITLE)]
    if len(starts) != 1:
        raise readout.MeasurementError(f"{len(starts)} violator lists in the final report, expected 1")
    count = 0
    for line in lines[starts[0] + 2:]:
        if line.startswith("====="):
            break
        count += line.rstrip().endswith("(VIOLATED)")
    return count


def drive_violations(report_text):
    """Max slew, capacitance and fanout violations of the final report, checked against its list."""
    counts = {}
    for name, label in DRIVE_CHECKS:
        found = re.findall(rf"^{label} violation count (\S+)\s*$", report_text, re.MULTILINE)
        if len(found) != 1:
            raise readout.MeasurementError(f"{len(found)} '{label} violation count' lines in the final report, expected 1")
        if not found[0].isdigit():
            raise readout.MeasurementError(f"{label} violation count '{found[0]}' is not a count")
        counts[name] = int(found[0])
    listed = violator_lines(report_text)
    if listed != sum(counts.values()):
        raise readout.MeasurementError(
            f"the final report lists {listed} violators and counts {sum(counts.values())}")
    return counts

# ----------------------------------------------------------------------------
# Timing logs
# ----------------------------------------------------------------------------


def corner_slack(text, corner):
    """Setup and hold slack that flow/timing.tcl printed for one corner."""
    found = {}
    for kind in ("setup", "hold"):
        pattern = rf"^corner (\S+) {kind}_slack_ns (\S+)\s*$"
        lines = re.findall(pattern, text, re.MULTILINE)
        if len(lines) != 1:
            raise readout.MeasurementError(f"{len(lines)} {kind} slack lines in the {corner} log, expected 1")
        name, value = lines[0]
        if name != corner:
            raise readout.MeasurementError(f"the {corner} log is for corner {name}")
        if not re.fullmatch(NUMBER, value):
            raise readout.MeasurementError(f"{kind} slack '{value}' at {corner} is not a number")
        found[kind] = float(value)
    return found["setup"], found["hold"]


def worst_slack(logs):
    """Least setup and hold slack over every corner, each corner required."""
    missing = [corner for corner in CORNERS if corner not in logs]
    if missing:
        raise readout.MeasurementError(f"no timing log for corner {', '.join(missing)}")
    slacks = {corner: corner_slack(logs[corner], corner) for corner in CORNERS}
    setup = min(slack[0] for slack in slacks.values())
    hold = min(slack[1] for slack in slacks.values())
    return setup, hold, slacks

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the flow's violations and worst slack")
    parser.add_argument("--route-log", required=True, type=Path)
    parser.add_argument("--drc-report", required=True, type=Path)
    parser.add_argument("--final-report", required=True, type=Path)
    parser.add_argument("--timing", required=True, action="append", metavar="CORNER=LOG")
    args = parser.parse_args(argv)

    try:
        logs = {}
        for item in args.timing:
            corner, _, path = item.partition("=")
            if not path:
                raise readout.MeasurementError(f"--timing {item} is not CORNER=LOG")
            logs[corner] = Path(path).read_text()
        log_text = args.route_log.read_text()
        counts = {"route": route_violations(log_text, args.drc_report.read_text()),
                  "antenna": antenna_violations(log_text)}
        counts.update(drive_violations(args.final_report.read_text()))
        setup, hold, slacks = worst_slack(logs)
    except (readout.MeasurementError, OSError) as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1

    for corner, (corner_setup, corner_hold) in slacks.items():
        print(f"setup_slack_{corner}_ns = {corner_setup:.4f}")
        print(f"hold_slack_{corner}_ns = {corner_hold:.4f}")
    for name, count in counts.items():
        print(f"{name}_violations = {count}")
    print(f"violations = {sum(counts.values())}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
