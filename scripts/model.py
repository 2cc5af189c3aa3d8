#!/usr/bin/env python3
# ============================================================================
# model.py                   Real-number model against the transistors
# ============================================================================
# The OTA and capacitor figures come from block benches and the netlists at
# the corner that signoff gives. The model runs the transfer stimulus with
# them, noise off, because the transistors' transient is silent. The
# transistors' transfer deck runs at the same corner, and both sets of held
# samples go through the transfer analysis of bench_post.

import argparse
import contextlib
import io
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import bench_post
import capacitance
import noise
import readout

ROOT      = Path(__file__).resolve().parents[1]
MODEL     = ["model/ota_model.sv", "model/cv_converter_model.sv", "model/diff_amp_model.sv",
             "model/ardcapreadout_model.sv", "rtl/sequencer.sv"]
TESTBENCH = "bench/logic/model_transfer_tb.sv"
TRANSFER  = ROOT / "bench/transfer.sp"
EXTRACTED = ROOT / "build/extracted/cv_core_merged.spice"
COSIM     = ROOT / "build/cosim/sequencer_cosim.so"
CF_CODE   = 3
C0_CODE   = 20
STEPS     = [0, 1, 2, 3, 4]
MINUTES   = {"block": 10, "model": 5, "transfer": 40}

# Summing-island loads of the noise decks, whose noise gains give the strays
NOISE_CX  = noise.CX
NOISE_CP2 = noise.CP2

# ----------------------------------------------------------------------------
# Block decks
# ----------------------------------------------------------------------------

HEAD = """* {title}
.include {header}
.include {netlist}
"""

# Unity-gain follower into 40 pF, stepped 0.3 V about VREF each way; the
# slope from 20 % to 80 % of the step bounds the slew rate from below.
SLEW = """VDDA  vdda 0 {{vdd}}
VEN   en   0 {{vdd}}
VENB  enb  0 0
IREF  ibias 0 1u
VIN   inp 0 PWL(0 {low} 20u {low} 20.01u {high} 60u {high} 60.01u {low})
XDUT  inp out out ibias en enb vdda 0 ota
CL    out 0 40p
.tran 5n 100u 0 5n
.control
run
meas tran rise_s trig v(out) val={rise20} rise=1 targ v(out) val={rise80} rise=1
meas tran fall_s trig v(out) val={rise80} fall=1 targ v(out) val={rise20} fall=1
let slew_rise_v_per_us = {span} * 0.6 / rise_s * 1e-6
let slew_fall_v_per_us = {span} * 0.6 / fall_s * 1e-6
print slew_rise_v_per_us slew_fall_v_per_us
.endc
.end
"""

SLEW_SPAN = 0.3


def simulate(folder, name, text, minutes):
    """Runs one deck in folder; the log must show no ngspice error."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                text=True, timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise readout.MeasurementError(f"{name} ran longer than {minutes} minutes") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    failed = [line.strip() for line in log.splitlines()
              if re.search(r"^\s*(error|fatal)\b|failed!|simulation\(s\) aborted|Timestep too small", line, re.I)]
    if result.returncode != 0 or failed:
        raise readout.MeasurementError(f"ngspice failed on {name}: {failed[:2] or result.returncode}; see {name}.log")
    return log


def figures(text, names, source):
    """Last 'name = number' of each name in a log; a missing or garbled one fails."""
    found = {}
    for name in names:
        try:
            found[name] = readout.printed(text, name)
        except readout.MeasurementError as error:
            raise readout.MeasurementError(f"{source}: {error}") from None
        if not math.isfinite(found[name]):
            raise readout.MeasurementError(f"{source}: {name} is not finite")
    return found


def bench_body(path):
    """A block deck without its title line."""
    lines = Path(path).read_text().splitlines()
    return "\n".join(lines[1:]) + "\n"


def block_parameters(folder, values):
    """OTA figures from the AC, swing and slew decks."""
    head = HEAD.format(title="{}", **values)
    ac = simulate(folder, "ota_ac", head.format("ota_ac") + bench_body(ROOT / "bench/ota_ac.sp"), MINUTES["block"])
    swing = simulate(folder, "ota_swing", head.format("ota_swing") + bench_body(ROOT / "bench/ota_swing.sp"), MINUTES["block"])
    low, high = values["vref"] - SLEW_SPAN / 2, values["vref"] + SLEW_SPAN / 2
    slew_text = SLEW.format(low=low, high=high, span=SLEW_SPAN,
                            rise20=low + 0.2 * SLEW_SPAN, rise80=low + 0.8 * SLEW_SPAN)
    slew = simulate(folder, "ota_slew", head.format("ota_slew") + slew_text, MINUTES["block"])
    return ota_parameters(figures(ac, ["dc_gain_db", "gbw_40p_hz", "pm_40p_deg", "offset_mv"], "ota_ac"),
                          figures(swing, ["gain_min_db", "out_low", "out_high"], "ota_swing"),
                          figures(slew, ["slew_rise_v_per_us", "slew_fall_v_per_us"], "ota_slew"))


def ota_parameters(ac, swing, slew):
    """Model parameters from the block benches' figures, checked for sense."""
    parameters = {
        "ota_gain_db": ac["dc_gain_db"],
        "ota_gain_min_db": swing["gain_min_db"],
        "ota_ugb_mhz": ac["gbw_40p_hz"] * 1e-6,
        "ota_pm_deg": ac["pm_40p_deg"],
        "ota_offset_mv": ac["offset_mv"],
        "ota_slew_v_per_us": min(slew["slew_rise_v_per_us"], slew["slew_fall_v_per_us"]),
        "out_low_v": swing["out_low"],
        "out_high_v": swing["out_high"],
    }
    if not 0 < parameters["ota_gain_db"] < 200 or not 0 < parameters["ota_gain_min_db"] < 200:
        raise readout.MeasurementError(f"an OTA gain of {parameters['ota_gain_db']:.4g} dB is not an amplifier's")
    if parameters["ota_ugb_mhz"] <= 0 or parameters["ota_slew_v_per_us"] <= 0:
        raise readout.MeasurementError("the OTA's unity-gain frequency and slew rate must be positive")
    if not parameters["out_low_v"] < parameters["out_high_v"]:
        raise readout.MeasurementError(f"the output swing {parameters['out_low_v']} V to {parameters['out_high_v']} V is empty")
    return parameters

# ----------------------------------------------------------------------------
# Noise and summing-node strays
# ----------------------------------------------------------------------------


def noise_parameters(folder):
    """Pair-averaged noise and the noise gains, from noise.py at the same corner."""
    folder.mkdir(exist_ok=True)
    saved = os.environ.get("SIGNOFF_DIR")
    os.environ["SIGNOFF_DIR"] = str(folder)
    captured = io.StringIO()
    try:
        with contextlib.redirect_stdout(captured), contextlib.redirect_stderr(captured):
            status = noise.main()
    finally:
        os.environ["SIGNOFF_DIR"] = saved or "."
    (folder / "noise.log").write_text(captured.getvalue())
    if status != 0:
        raise readout.MeasurementError(f"the noise estimate failed; see {folder / 'noise.log'}")
    return figures(captured.getvalue(), ["noise_ff", "sensor_noise_gain", "amplifier_noise_gain"], "noise")


def strays(caps, sensor_gain, amplifier_gain):
    """Summing-node strays (F) that the measured noise gains leave beside the known capacitors."""
    cp_sum = sensor_gain * caps["cf"] - caps["cf"] - NOISE_CX - NOISE_CP2
    cp_sumd = amplifier_gain * caps["cfb"] - 2 * caps["cs"] - caps["cfb"] - caps["coff"]
    for name, value in (("summing island", cp_sum), ("SUMD", cp_sumd)):
        if not 0 <= value < 5e-12:
            raise readout.MeasurementError(f"a {name} stray of {value * 1e12:.3g} pF is outside 0 to 5 pF")
    return cp_sum, cp_sumd

# ----------------------------------------------------------------------------
# Model run
# ----------------------------------------------------------------------------


def plusargs(parameters, caps, vdd, vref):
    """Plusargs of the transfer testbench; noise is off for the comparison."""
    values = dict(parameters)
    values.pop("ota_gain_min_db", None)
    values.update(cf_unit_pf=caps["cf"] * 1e12 / (CF_CODE + 1), cref_unit_pf=caps["cref"] * 1e12 / C0_CODE,
                  cs_pf=caps["cs"] * 1e12, cfb_pf=caps["cfb"] * 1e12, coff_pf=caps["coff"] * 1e12,
                  vdd=vdd, vref=vref)
    return [f"+{name}={value:.9g}" for name, value in values.items()] + ["+noise=0"]


def run_model(folder, arguments):
    folder.mkdir(exist_ok=True)
    program = folder / "model_transfer_tb.vvp"
    sources = [str(ROOT / path) for path in [TESTBENCH] + MODEL]
    steps = [["iverilog", "-g2012", "-s", "model_transfer_tb", "-o", str(program)] + sources,
             ["vvp", "-n", str(program), "+out=transfer.dat"] + arguments]
    text = ""
    for step in steps:
        try:
            result = subprocess.run(step, cwd=folder, capture_output=True, text=True, timeout=60 * MINUTES["model"])
        except subprocess.TimeoutExpired:
            raise readout.MeasurementError(f"{step[0]} ran longer than {MINUTES['model']} minutes") from None
        text += result.stdout + result.stderr
        (folder / "model.log").write_text(text)
        if result.returncode != 0:
            raise readout.MeasurementError(f"{step[0]} failed; see {folder / 'model.log'}")
    counts = figures(text, ["model_samples", "model_unknowns"], "model")
    if counts["model_unknowns"] != 0:
        raise readout.MeasurementError(f"the model's VALID, READY or CHOP went unknown {counts['model_unknowns']:.0f} times")
    return folder / "transfer.dat"

# ----------------------------------------------------------------------------
# Transistor transfer
# ----------------------------------------------------------------------------


def flatten(path, root=ROOT):
    """A deck with its .include files written in place and $ROOT resolved."""
    lines = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() in (".include", ".inc"):
            target = words[1].strip("\"'").replace("$ROOT", str(root))
            lines.append(flatten((Path(path).parent / target).resolve(), root))
        else:
            lines.append(line.replace("$ROOT", str(root)))
    return "\n".join(lines)


def subcircuit(text, name):
    """Body of one .subckt in a netlist, whitespace-normalised."""
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b", text)
    if not match:
        raise readout.MeasurementError(f"the netlist has no subcircuit {name}")
    return [" ".join(line.split()) for line in match[0].splitlines()
            if line.strip() and not line.lstrip().startswith("*")]


def check_extracted(netlist_text, extracted_text):
    """Both converters must simulate the drawn core's extraction, as in the transfer bench."""
    if subcircuit(netlist_text, "cv_core") != subcircuit(extracted_text, "cv_core"):
        raise readout.MeasurementError("cv_core in the netlist is not the extracted core")


def transfer_deck(values):
    body = flatten(TRANSFER).splitlines()
    return HEAD.format(title="transfer on transistors", **values) + "\n".join(body[1:]) + "\n"


def run_transistors(folder, values):
    if not COSIM.exists():
        raise readout.MeasurementError(f"{COSIM} is missing; run make cosim")
    check_extracted(Path(values["netlist"]).read_text(), EXTRACTED.read_text())
    folder.mkdir(exist_ok=True)
    simulate(folder, "transfer", transfer_deck(values), MINUTES["transfer"])
    return folder / "transfer.dat"

# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------


def transfer_outputs(path, gain):
    """Pair-averaged outputs at dC = 0 to 4 pF from a file with transfer.dat's columns."""
    time, values = readout.read_columns(path, bench_post.TRANSFER_COLUMNS)
    threshold = 0.5 * max(values["valid"])
    samples = readout.held_samples(time, values, threshold=threshold)
    found = bench_post.transfer_figures(samples, gain, threshold)
    return [found[f"out_dc{step}_v"] for step in STEPS]


def error_pct(model, transistors, full_scale):
    """Largest difference of the pair-averaged outputs, in % of full scale."""
    if len(model) != len(transistors) or not model:
        raise readout.MeasurementError(f"{len(model)} model outputs against {len(transistors)} transistor outputs")
    if full_scale <= 0:
        raise readout.MeasurementError("full scale must be positive")
    return 100.0 * max(abs(a - b) for a, b in zip(model, transistors)) / full_scale

# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------


def corner_values():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise readout.MeasurementError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    vref = float(os.environ.get("SIGNOFF_VREF", "0.9"))
    return dict(header=header, netlist=netlist, vdd=vdd, vref=vref)


def show(name, value):
    print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Real-number model against the transistors")
    parser.add_argument("--parameters", action="store_true", help="run the OTA block benches only")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    try:
        values = corner_values()
        caps = bench_post.design_values(capacitance.cap_corner_of(Path(values["header"]).read_text()),
                                        CF_CODE, C0_CODE)
        parameters = block_parameters(folder, values)
        for name, value in parameters.items():
            show(name, value)
        if args.parameters:
            return 0

        found = noise_parameters(folder / "noise")
        cp_sum, cp_sumd = strays(caps, found["sensor_noise_gain"], found["amplifier_noise_gain"])
        parameters.update(noise_ff=found["noise_ff"], cp_sum_pf=cp_sum * 1e12, cp_sumd_pf=cp_sumd * 1e12)
        for name in ("noise_ff", "cp_sum_pf", "cp_sumd_pf"):
            show(name, parameters[name])
        for name in ("cf", "cs", "cfb", "coff", "cref"):
            show(f"{name}_pf", caps[name] * 1e12)

        gain = readout.expected_gain(caps["cs"], caps["cfb"], caps["cf"], values["vref"])
        full_scale = gain * bench_post.FS_PF * 1e-12
        model = transfer_outputs(run_model(folder / "model", plusargs(parameters, caps, values["vdd"], values["vref"])), gain)
        transistors = transfer_outputs(run_transistors(folder / "transistors", values), gain)
    except (readout.MeasurementError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    show("full_scale_v", full_scale)
    for step, a, b in zip(STEPS, model, transistors):
        show(f"model_dc{step}_v", a)
        show(f"transistor_dc{step}_v", b)
    show("error_pct", error_pct(model, transistors, full_scale))
    print("note: model noise off; transistors with both converters as the extracted core, sequencer RTL in d_cosim")
    return 0


if __name__ == "__main__":
    sys.exit(main())
