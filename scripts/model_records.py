#!/usr/bin/env python3
# ============================================================================
# model_records.py           Swing, fine transfer and noise records on the model
# ============================================================================

import argparse
import concurrent.futures
import csv
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import bench_post
import datasheet_table
import model
import readout

ROOT      = Path(__file__).resolve().parents[1]
LIMITS    = ROOT / "signoff/readout.limits.toml"
CONFIG    = "signoff/readout.toml"
BLOCKS    = "model_blocks"
MODEL     = ["model/ota_model.sv", "model/cv_converter_model.sv", "model/diff_amp_model.sv",
             "model/ardcapreadout_model.sv", "rtl/sequencer.sv"]
TESTBENCH = "bench/logic/model_sweep_tb.sv"
CORNERS   = ("tt", "slow_cold", "fast_hot")

# Output swing of the macro, and the OTA's range over which bench ota_swing
# finds the lowest gain that the model takes
OUT_LOW, OUT_HIGH = 0.25, 1.37
SWING_LOW, SWING_HIGH = 0.25, 1.37

# A clipped model output settles onto its limit, so a level within this of a
# limit counts as clipped.
CLIP_TOLERANCE = 1e-6

# Sensor range and sweep grids
RANGE_PF      = 4.0
SPAN_STEP_PF  = 0.25
SPAN_MAX_PF   = 8.0
FINE_STEP_PF  = 0.1
CREF_UNIT_PF  = 0.25
CF_UNIT_PF    = 4.0

# Nominal rule of the pin table
RULE_SENSOR_V    = 0.55
RULE_REFERENCE_V = 0.44

USABLE_BEGIN = "<!-- usable cf: begin -->"
USABLE_END   = "<!-- usable cf: end -->"

RECORD_BEGIN = "<!-- record: begin -->"
RECORD_END   = "<!-- record: end -->"

PARAMETERS_BEGIN = "<!-- parameters: begin -->"
PARAMETERS_END   = "<!-- parameters: end -->"

SAMPLE = re.compile(r"^sweep_sample (\d+) (\d+) (\d+) (\S+) ([01]) (\S+) (\S+) (\S+) (\S+)$")

# ----------------------------------------------------------------------------
# Corners and the model's parameters
# ----------------------------------------------------------------------------


def corners(path=LIMITS):
    """Corner name to supply, VREF and cap corner, from the locked limits."""
    found = {}
    for corner in tomllib.loads(Path(path).read_text()).get("corner", []):
        found[corner["name"]] = {"vdd": corner["vdd"], "vref": corner["params"]["vref"],
                                 "cap": {"high": "high", "low": "low"}.get(corner.get("cap"), "nom")}
    missing = [name for name in CORNERS if name not in found]
    if missing:
        raise readout.MeasurementError(f"{path} has no corner {', '.join(missing)}")
    return found


def blocks_folder(build, corner):
    return build / f"blocks_{corner}"


def parameters_file(build, corner):
    """Where bench model_blocks, run by signoff sim into the record's build, writes its parameters."""
    return blocks_folder(build, corner) / "spec" / BLOCKS / corner / model.PARAMETERS


def run_blocks(build, corner):
    """Bench model_blocks at one corner; every parameter of the model comes from its block decks."""
    log = build / f"blocks_{corner}.log"
    command = ["signoff", "sim", CONFIG, BLOCKS, "--corner", corner, "--out", str(blocks_folder(build, corner))]
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        raise readout.MeasurementError(f"bench {BLOCKS} failed at {corner}, see {log}")
    return model.read_parameters(parameters_file(build, corner))


def corner_parameters(build, names, jobs, reuse=False):
    """Corner name to the model's parameters there, from a run of bench model_blocks at each
    corner, or with reuse from the parameter files of the last run."""
    if reuse:
        return {corner: model.read_parameters(parameters_file(build, corner)) for corner in names}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {corner: pool.submit(run_blocks, build, corner) for corner in names}
        return {corner: future.result() for corner, future in futures.items()}


def plusargs(setting, parameters):
    """Supply and VREF of the corner, and the parameters that bench model_blocks found there."""
    return [f"+vdd={setting['vdd']}", f"+vref={setting['vref']}"] + model.plusargs(parameters)


# Parameters shown in the records, with their heading and format
SHOWN = [("ota_gain_db", "OTA gain, lowest over the swing (dB)", "{:.2f}"),
         ("ota_ugb_mhz", "OTA unity-gain frequency, 40 pF (MHz)", "{:.4f}"),
         ("ota_slew_v_per_us", "OTA slew rate (V/us)", "{:.4f}"),
         ("ota_offset_mv", "OTA offset (mV)", "{:.4f}"),
         ("out_low_v", "OTA swing, low (V)", "{:.4f}"),
         ("out_high_v", "OTA swing, high (V)", "{:.4f}"),
         ("cf_unit_pf", "Cf per code step, kit (pF)", "{:.5f}"),
         ("cf_unit_sensor_pf", "Cf per code step with the sensor (pF)", "{:.5f}"),
         ("cf_unit_reference_pf", "Cf per code step with the reference (pF)", "{:.5f}"),
         ("rst_charge_sensor_fc", "RST charge with the sensor (fC)", "{:.4f}"),
         ("rst_charge_reference_fc", "RST charge with the reference (fC)", "{:.4f}"),
         ("cref_unit_pf", "Cref unit, kit (pF)", "{:.5f}"),
         ("cs_pf", "Cs, effective (pF)", "{:.5f}"),
         ("cfb_pf", "Cfb, kit (pF)", "{:.5f}"),
         ("coff_pf", "Coff, kit (pF)", "{:.5f}"),
         ("out_offset_mv", "Output offset after the auto-zero (mV)", "{:.4f}"),
         ("cp_sensor_pf", "Sensor island stray (pF)", "{:.4f}"),
         ("cp_reference_pf", "Reference island stray (pF)", "{:.4f}"),
         ("cp_sumd_pf", "SUMD stray (pF)", "{:.4f}"),
         ("noise_ff", "Noise per pair-averaged sample (fF rms)", "{:.3f}")]


def parameter_table(by_corner):
    """Markdown table of the model's parameters, one column a corner."""
    names = list(by_corner)
    lines = ["| Parameter | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]
    for key, heading, form in SHOWN:
        missing = [corner for corner in names if key not in by_corner[corner]]
        if missing:
            raise readout.MeasurementError(f"bench {BLOCKS} gave no {key} at {', '.join(missing)}")
        lines.append(f"| {heading} | " + " | ".join(form.format(by_corner[c][key]) for c in names) + " |")
    return "\n".join(lines)


def compile_bench(build):
    build.mkdir(parents=True, exist_ok=True)
    target = build / "model_sweep.vvp"
    command = ["iverilog", "-g2012", "-o", str(target), str(ROOT / TESTBENCH)] + [str(ROOT / name) for name in MODEL]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise readout.MeasurementError(f"iverilog failed: {result.stderr.strip()}")
    return target


def run_model(vvp, points, log, arguments):
    """One vvp run over a points file; its log must end with the counts it printed."""
    command = ["vvp", "-n", str(vvp), f"+points={points}"] + arguments
    with open(log, "w") as handle:
        handle.write("# " + " ".join(command) + "\n")
        handle.flush()
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        raise readout.MeasurementError(f"vvp failed with {result.returncode}, see {log}")
    return read_samples(Path(log).read_text(), len(Path(points).read_text().splitlines()))


def read_samples(text, points):
    """Samples printed by the sweep bench, one dict each; every point must be there."""
    samples = []
    for line in text.splitlines():
        match = SAMPLE.match(line)
        if match:
            try:
                numbers = [float(word) for word in match.groups()[3:]]
            except ValueError:
                raise readout.MeasurementError(f"garbled sample line: {line}") from None
            if any(math.isnan(value) for value in numbers):
                raise readout.MeasurementError(f"sample line with a NaN: {line}")
            samples.append({"point": int(match[1]), "cf": int(match[2]), "c0": int(match[3]),
                            "cx_pf": numbers[0], "chop": int(match[5]), "out_a": numbers[2],
                            "out_b": numbers[3], "out": numbers[4], "expected": numbers[5]})
        elif line.startswith("sweep_sample "):
            raise readout.MeasurementError(f"garbled sample line: {line}")
    printed = re.search(r"^sweep_points = (\d+)$", text, re.M)
    if not printed:
        raise readout.MeasurementError("the bench did not finish (no sweep_points line)")
    if int(printed[1]) != points or (samples and samples[-1]["point"] != points):
        raise readout.MeasurementError(f"the bench ran {printed[1]} of {points} points")
    return samples


def run_corners(name, rows, build, parameters, jobs, extra=(), reuse=False):
    """Writes the points, runs each corner of parameters with its own, and returns corner to
    samples. With reuse the logs of the last run are read again, and they must hold the same points."""
    settings = corners()
    points = build / f"{name}_points.txt"
    text = "".join(f"{cf} {c0} {cx:.4f} {periods}\n" for cf, c0, cx, periods in rows)
    if reuse:
        if not points.exists() or points.read_text() != text:
            raise readout.MeasurementError(f"{points} does not hold the points of this record, so nothing is reused")
        return {corner: read_samples((build / f"{name}_{corner}.log").read_text(), len(rows)) for corner in parameters}
    vvp = compile_bench(build)
    points.write_text(text)
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {corner: pool.submit(run_model, vvp, points, build / f"{name}_{corner}.log",
                                       plusargs(settings[corner], own) + list(extra))
                   for corner, own in parameters.items()}
        return {corner: future.result() for corner, future in futures.items()}

# ----------------------------------------------------------------------------
# Swing sweep
# ----------------------------------------------------------------------------


def swing_rows():
    rows = []
    for cf in range(4):
        for c0 in range(32):
            steps = int(round(SPAN_MAX_PF / SPAN_STEP_PF))
            rows += [(cf, c0, CREF_UNIT_PF * c0 + step * SPAN_STEP_PF, 1) for step in range(steps + 1)]
    return rows


def inside(value, low, high):
    return low + CLIP_TOLERANCE < value < high - CLIP_TOLERANCE


def clip_levels(parameters):
    """The OTA's range and the output swing, each narrowed to the levels at which the
    model clips at that corner, so that a clipped level never counts as inside."""
    low, high = parameters.get("out_low_v", SWING_LOW), parameters.get("out_high_v", SWING_HIGH)
    return {"converter": (max(SWING_LOW, low), min(SWING_HIGH, high)),
            "out": (max(OUT_LOW, low), min(OUT_HIGH, high))}


def sample_fits(sample, levels=None):
    """Both converters within the OTA's range and OUT within the output swing."""
    levels = levels or clip_levels({})
    return (inside(sample["out_a"], *levels["converter"]) and inside(sample["out_b"], *levels["converter"])
            and inside(sample["out"], *levels["out"]))


def largest_span(samples, levels=None):
    """Largest span above Cref over which every sample fits, in pF; None if Cx = Cref already fails."""
    span = None
    for sample in sorted(samples, key=lambda s: s["cx_pf"]):
        if not sample_fits(sample, levels):
            break
        span = sample["cx_pf"] - CREF_UNIT_PF * sample["c0"]
    return span


def rule_holds(cf, c0, vref=0.9, span_pf=RANGE_PF):
    """The pin table's nominal rule for Cx = Cref to Cref + span."""
    cf_pf = CF_UNIT_PF * (cf + 1)
    cref = CREF_UNIT_PF * c0
    return vref * (cref + span_pf) / cf_pf <= RULE_SENSOR_V and vref * cref / cf_pf <= RULE_REFERENCE_V


def swing_summary(by_corner, parameters=None):
    """One entry per code pair: span at each corner, the common span, and extremes over the 4 pF range."""
    entries = []
    for cf in range(4):
        for c0 in range(32):
            entry = {"cf": cf, "c0": c0, "spans": {}, "low": (math.inf, ""), "high": (-math.inf, ""),
                     "out_low": (math.inf, ""), "out_high": (-math.inf, "")}
            for corner, samples in by_corner.items():
                own = [s for s in samples if s["cf"] == cf and s["c0"] == c0]
                if not own:
                    raise readout.MeasurementError(f"{corner}: no sample at CF = {cf}, C0 = {c0}")
                entry["spans"][corner] = largest_span(own, clip_levels((parameters or {}).get(corner, {})))
                in_range = [s for s in own if s["cx_pf"] <= CREF_UNIT_PF * c0 + RANGE_PF + 1e-9]
                for sample in in_range:
                    for level in (sample["out_a"], sample["out_b"]):
                        entry["low"] = min(entry["low"], (level, corner))
                        entry["high"] = max(entry["high"], (level, corner))
                    entry["out_low"] = min(entry["out_low"], (sample["out"], corner))
                    entry["out_high"] = max(entry["out_high"], (sample["out"], corner))
            spans = list(entry["spans"].values())
            entry["span"] = None if None in spans else min(spans)
            entry["usable"] = entry["span"] is not None and entry["span"] >= RANGE_PF - 1e-9
            entry["rule"] = rule_holds(cf, c0)
            entries.append(entry)
    return entries


def usable_table(entries):
    """Ranges of C0 with the same usable CF codes and the same codes that fit at all,
    with the span range of every code there (None where Cx = Cref already fails)."""
    groups = []
    for c0 in range(32):
        own = [e for e in entries if e["c0"] == c0]
        key = (tuple(e["cf"] for e in own if e["usable"]), tuple(e["cf"] for e in own if e["span"] is not None))
        if groups and groups[-1]["key"] == key:
            groups[-1]["c0"][1] = c0
        else:
            groups.append({"c0": [c0, c0], "key": key, "codes": key[0]})
    for group in groups:
        group["spans"] = {}
        for cf in range(4):
            spans = [e["span"] for e in entries if e["cf"] == cf and group["c0"][0] <= e["c0"] <= group["c0"][1]]
            group["spans"][cf] = None if None in spans else (min(spans), max(spans))
    return groups


def span_text(span):
    if span is None:
        return "-"
    low, high = span
    return f"{low:.2f}" if abs(high - low) < 1e-9 else f"{low:.2f} to {high:.2f}"


def swing_record(entries, run, out):
    with open(out / "swing.csv", "w", newline="") as handle:
        handle.write(f"# Generated by scripts/model_records.py swing ({run}); model with the parameters of bench "
                     f"{BLOCKS} at each corner, noise off.\n")
        writer = csv.writer(handle)
        writer.writerow(["cf", "c0", "usable_4pf", "rule_4pf", "span_pf", "span_tt_pf", "span_slow_cold_pf",
                         "span_fast_hot_pf", "converter_low_v", "converter_high_v", "out_low_v", "out_high_v"])
        for e in entries:
            spans = [e["spans"][c] for c in CORNERS]
            writer.writerow([e["cf"], e["c0"], int(e["usable"]), int(e["rule"]),
                             "" if e["span"] is None else f"{e['span']:.2f}",
                             *["" if s is None else f"{s:.2f}" for s in spans],
                             f"{e['low'][0]:.4f}", f"{e['high'][0]:.4f}", f"{e['out_low'][0]:.4f}", f"{e['out_high'][0]:.4f}"])
    lines = ["| C0 codes | Cref (pF)    | Usable CF | Span CF = 0 | Span CF = 1 | Span CF = 2 | Span CF = 3 |",
             "|----------|--------------|-----------|-------------|-------------|-------------|-------------|"]
    for group in usable_table(entries):
        low, high = group["c0"]
        codes = ", ".join(str(cf) for cf in group["codes"]) or "none"
        codes_text = f"{low}" if low == high else f"{low} to {high}"
        cref_text = f"{low * CREF_UNIT_PF:.2f}" if low == high else f"{low * CREF_UNIT_PF:.2f} to {high * CREF_UNIT_PF:.2f}"
        spans = " | ".join(span_text(group["spans"][cf]) for cf in range(4))
        lines.append(f"| {codes_text} | {cref_text} | {codes} | {spans} |")
    return "\n".join(lines)

# ----------------------------------------------------------------------------
# Fine transfer
# ----------------------------------------------------------------------------


def fine_rows(codes):
    steps = int(round(RANGE_PF / FINE_STEP_PF))
    return [(cf, c0, CREF_UNIT_PF * c0 + step * FINE_STEP_PF, 2) for cf, c0 in codes for step in range(steps + 1)]


def pair_levels(samples):
    """Pair-averaged OUT at each Cx (pF); each point must hold both chop states."""
    by_cx = {}
    for sample in samples:
        by_cx.setdefault(round(sample["cx_pf"], 4), []).append(sample)
    levels = {}
    for cx, group in by_cx.items():
        if sorted(s["chop"] for s in group) != [0, 1]:
            raise readout.MeasurementError(f"Cx = {cx} pF holds chop states {[s['chop'] for s in group]}, not one pair")
        levels[cx] = sum(s["out"] for s in group) / 2
    return levels


def transfer_figures(levels, expected_v_per_pf):
    """Gain error (%) and INL (% of the endpoint span) of pair-averaged levels against Cx (pF)."""
    steps = sorted(levels)
    slope, _ = readout.endpoint_line(steps, [levels[s] for s in steps])
    return {"gain_error_pct": readout.gain_error_pct(slope, expected_v_per_pf),
            "inl_pct": readout.inl_pct(steps, [levels[s] for s in steps])}


def expected_gain_v_per_pf(cap, cf, vref):
    caps = bench_post.design_values(cap, cf_code=cf)
    return readout.expected_gain(caps["cs"], caps["cfb"], caps["cf"], vref) * 1e-12

# ----------------------------------------------------------------------------
# Noise record
# ----------------------------------------------------------------------------


def pair_noise_ff(samples, gain_v_per_pf):
    """Pair-averaged readings less their mean, in fF; samples in order, each pair one of each chop state."""
    if len(samples) < 4 or len(samples) % 2:
        raise readout.MeasurementError(f"{len(samples)} samples do not make two or more pairs")
    averages = []
    for first, second in zip(samples[::2], samples[1::2]):
        if first["chop"] == second["chop"]:
            raise readout.MeasurementError(f"samples of point {first['point']} repeat chop state {first['chop']}")
        averages.append((first["out"] + second["out"]) / 2)
    mean = sum(averages) / len(averages)
    return [(value - mean) / gain_v_per_pf * 1e3 for value in averages]


def rms(values):
    return math.sqrt(sum(v * v for v in values) / (len(values) - 1))

# ----------------------------------------------------------------------------
# Edge point on transistors
# ----------------------------------------------------------------------------


def transistor_levels(post_log):
    """Pair-averaged OUT at dC = 0 to 4 pF that bench_post printed for the transfer deck."""
    text = Path(post_log).read_text()
    return [readout.printed(text, f"out_dc{step}_v") for step in range(5)]


def model_levels(samples, cf, c0, cx0_pf):
    """The model's pair-averaged OUT at Cx0 to Cx0 + 4 pF in 1 pF steps, from the fine record's samples."""
    levels = pair_levels([s for s in samples if s["cf"] == cf and s["c0"] == c0])
    found = []
    for step in range(5):
        cx = round(cx0_pf + step, 4)
        if cx not in levels:
            raise readout.MeasurementError(f"the model ran no pair at CF = {cf}, C0 = {c0}, Cx = {cx} pF")
        found.append(levels[cx])
    return found


def agreement(model, transistors):
    """Largest model-less-transistor difference in % of the transistors' span over the five steps."""
    if len(model) != len(transistors) or len(model) < 2:
        raise readout.MeasurementError("the model and the transistors need the same steps, two or more")
    span = transistors[-1] - transistors[0]
    if span == 0:
        raise readout.MeasurementError("the transistors' output does not move")
    return 100.0 * readout.worst([m - t for m, t in zip(model, transistors)]) / abs(span)


def compare(args):
    corner = args.corner
    samples = read_samples((args.build / f"fine_{corner}.log").read_text(),
                           len((args.build / "fine_points.txt").read_text().splitlines()))
    model = model_levels(samples, args.cf, args.c0, args.cx0)
    transistors = transistor_levels(args.post)
    for step, (m, t) in enumerate(zip(model, transistors)):
        print(f"dc{step}: model {m:.6f} V, transistors {t:.6f} V, difference {1e3 * (m - t):+.3f} mV")
    print(f"error_pct_fs = {agreement(model, transistors):.4g}")

    # Both gain errors against the code that ran
    setting = corners()[corner]
    gain = expected_gain_v_per_pf(setting["cap"], args.cf, setting["vref"])
    steps = [float(step) for step in range(5)]
    for name, levels in (("model", model), ("transistors", transistors)):
        figures = transfer_figures(dict(zip(steps, levels)), gain)
        print(f"{name}_gain_error_pct = {figures['gain_error_pct']:.4g}")
        print(f"{name}_inl_pct = {figures['inl_pct']:.4g}")

# ----------------------------------------------------------------------------
# Commands
# ----------------------------------------------------------------------------


def record_parameters(args, document, names=CORNERS):
    """The model's parameters at each corner, written into the record's document."""
    parameters = corner_parameters(args.build, names, args.jobs, reuse=args.reuse)
    datasheet_table.update(args.out / document, parameter_table(parameters), PARAMETERS_BEGIN, PARAMETERS_END)
    return parameters


def swing(args):
    parameters = record_parameters(args, "swing.md")
    by_corner = run_corners("swing", swing_rows(), args.build, parameters, args.jobs, ["+noise=0"], reuse=args.reuse)
    entries = swing_summary(by_corner, parameters)
    table = swing_record(entries, args.run, args.out)
    print(table)
    usable = [e for e in entries if e["usable"]]
    print(f"usable_pairs = {len(usable)}")
    print(f"rule_pairs = {sum(e['rule'] for e in entries)}")
    print(f"usable_not_rule = {sum(e['usable'] and not e['rule'] for e in entries)}")
    print(f"rule_not_usable = {sum(e['rule'] and not e['usable'] for e in entries)}")
    for document in ("datasheet.md", "swing.md"):
        datasheet_table.update(args.out / document, table, USABLE_BEGIN, USABLE_END)


def read_usable(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    if not rows or "usable_4pf" not in rows[0]:
        raise readout.MeasurementError(f"{path} holds no swing sweep")
    return [(int(r["cf"]), int(r["c0"])) for r in rows if r["usable_4pf"] == "1"]


def transfer(args):
    codes = read_usable(args.out / "swing.csv")
    parameters = record_parameters(args, "transfer_fine.md")
    by_corner = run_corners("fine", fine_rows(codes), args.build, parameters, args.jobs, ["+noise=0"],
                            reuse=args.reuse)
    settings = corners()
    with open(args.out / "transfer_fine.csv", "w", newline="") as handle:
        handle.write(f"# Generated by scripts/model_records.py transfer ({args.run}); model with the parameters "
                     f"of bench {BLOCKS} at each corner, noise off, Cx = Cref to Cref + 4 pF in {FINE_STEP_PF} pF steps.\n")
        writer = csv.writer(handle)
        writer.writerow(["corner", "cf", "c0", "gain_error_pct", "inl_pct_fs"])
        worst = {}
        for corner, samples in by_corner.items():
            for cf, c0 in codes:
                own = [s for s in samples if s["cf"] == cf and s["c0"] == c0]
                levels = pair_levels(own)
                if len(levels) != int(round(RANGE_PF / FINE_STEP_PF)) + 1:
                    raise readout.MeasurementError(f"{corner}: CF = {cf}, C0 = {c0} has {len(levels)} levels")
                gain = expected_gain_v_per_pf(settings[corner]["cap"], cf, settings[corner]["vref"])
                figures = transfer_figures(levels, gain)
                writer.writerow([corner, cf, c0, f"{figures['gain_error_pct']:.6f}", f"{figures['inl_pct']:.4e}"])
                for name, value in figures.items():
                    key = (corner, name)
                    if key not in worst or abs(value) > abs(worst[key][0]):
                        worst[key] = (value, cf, c0)
    for (corner, name), (value, cf, c0) in sorted(worst.items()):
        print(f"{corner} {name} worst = {value:.5g} at CF = {cf}, C0 = {c0}")
    print(f"codes = {len(codes)}")
    lines = ["| Corner    | Codes | Worst gain error (%)      | Worst INL (% FS)            |",
             "|-----------|-------|---------------------------|-----------------------------|"]
    for corner in CORNERS:
        gain_value, gain_cf, gain_c0 = worst[(corner, "gain_error_pct")]
        inl_value, inl_cf, inl_c0 = worst[(corner, "inl_pct")]
        lines.append(f"| {corner} | {len(codes)} | {gain_value:+.4f} (CF = {gain_cf}, C0 = {gain_c0}) | "
                     f"{inl_value:.2e} (CF = {inl_cf}, C0 = {inl_c0}) |")
    datasheet_table.update(args.out / "transfer_fine.md", "\n".join(lines), RECORD_BEGIN, RECORD_END)


def noise_record(args):
    rows = [(3, 20, 9.0, 2 * args.pairs)]
    parameters = record_parameters(args, "noise_record.md", names=("tt",))
    estimate = parameters["tt"]["noise_ff"]
    by_corner = run_corners("noise", rows, args.build, parameters, 1, [f"+seed={args.seed}", "+noise=1"],
                            reuse=args.reuse)
    samples = by_corner["tt"]
    gain = expected_gain_v_per_pf("nom", 3, corners()["tt"]["vref"])
    values = pair_noise_ff(samples, gain)
    with open(args.out / "noise_record.csv", "w", newline="") as handle:
        handle.write(f"# Generated by scripts/model_records.py noise ({args.run}); model at tt with the parameters "
                     f"of bench {BLOCKS} there, noise_ff {estimate:.4g} fF, seed {args.seed}, "
                     f"CF = 3, C0 = 20, Cx = 9 pF, pair average less its mean.\n")
        handle.write("pair,noise_ff\n")
        for index, value in enumerate(values, 1):
            handle.write(f"{index},{value:.4f}\n")
    shown = rms(values)
    print(f"pairs = {len(values)}")
    print(f"rms_ff = {shown:.4g}")
    lines = ["| Figure                                  | Value        |",
             "|-----------------------------------------|--------------|",
             f"| pairs                                   | {len(values)} |",
             f"| rms of the pair averages                | {shown:.3f} fF |",
             f"| estimate given to the model (noise_ff)  | {estimate:.3f} fF |",
             f"| ratio                                   | {shown / estimate:.3f} |",
             f"| largest magnitude                       | {max(abs(v) for v in values):.3f} fF |"]
    datasheet_table.update(args.out / "noise_record.md", "\n".join(lines), RECORD_BEGIN, RECORD_END)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Records on the real-number model")
    parser.add_argument("record", choices=["swing", "transfer", "noise", "compare"])
    parser.add_argument("--run", required=True, help="name of the command and commit that make the record")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    parser.add_argument("--build", type=Path, default=ROOT / "build/records")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--pairs", type=int, default=2000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--reuse", action="store_true",
                        help="read the parameter files and logs of the last run of the record again")
    parser.add_argument("--post", type=Path, help="compare: post.log of a transfer run on transistors")
    parser.add_argument("--corner", default="tt", help="compare: the corner of that run")
    parser.add_argument("--cf", type=int, default=3)
    parser.add_argument("--c0", type=int, default=20)
    parser.add_argument("--cx0", type=float, default=5.0, help="compare: Cx at dC = 0, pF")
    args = parser.parse_args(argv)
    args.build = args.build.resolve()
    args.build.mkdir(parents=True, exist_ok=True)
    try:
        {"swing": swing, "transfer": transfer, "noise": noise_record, "compare": compare}[args.record](args)
    except (readout.MeasurementError, OSError, ValueError, KeyError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
