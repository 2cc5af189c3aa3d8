#!/usr/bin/env python3
# ============================================================================
# model.py                   Real-number model against the transistors
# ============================================================================
# Every parameter of the model comes from a block deck at the corner that
# signoff gives, in the same run: the OTA's figures, each converter's step
# and reset charge with the sensor's and with the reference's load, the
# difference amplifier's gain and offset, the island strays and the noise.
# The model then runs the transfer stimulus, noise off, beside the
# transistors' transfer deck at the same corner.

import argparse
import contextlib
import hashlib
import io
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import bench_post
import capacitance
import noise
import readout

ROOT       = Path(__file__).resolve().parents[1]
MODEL      = ["model/ota_model.sv", "model/cv_converter_model.sv", "model/diff_amp_model.sv",
              "model/ardcapreadout_model.sv", "rtl/sequencer.sv"]
TESTBENCH  = "bench/logic/model_transfer_tb.sv"
TRANSFER   = ROOT / "bench/transfer.sp"
CV_STEP    = ROOT / "bench/cv_step.sp"
DIFF_STEP  = ROOT / "bench/diffamp_step.sp"
EXTRACTED  = ROOT / "build/extracted/cv_core_merged.spice"
COSIM      = ROOT / "build/cosim/sequencer_cosim.so"
CF_CODE    = 3
C0_CODE    = 20
STEPS      = [0, 1, 2, 3, 4]
MINUTES    = {"block": 10, "model": 5, "transfer": 40}
PARAMETERS = "parameters.txt"

# The transistors' transfer run takes most of this bench's time, and reads
# only its deck, the corner's header, the netlist, the sequencer's d_cosim
# library, ngspice and its init file. A run whose inputs are all the same
# as an earlier one's takes that run's transfer.dat from here (a planted
# fault in the model, say); any change to them runs the deck again. The
# kit's model files enter by their paths in the header, not their contents.
CACHE = ROOT / "build/model_cache"

# Summing-island loads of the noise decks, whose noise gains give the strays
NOISE_CX  = noise.CX
NOISE_CP2 = noise.CP2

# bench/cv_step.sp runs CF = 3, one converter with a 9 pF sensor and 20 pF on
# SUM, the other on the reference array at C0 = 20, as the bench compares
STEP_CODE   = 3
STEP_SENSOR = 9e-12
STEP_CP2    = 20e-12

# The transistors' converters are the same extracted core and hold each
# element once in a pair, so their pair's two samples agree to a few uV.
# A capacitor across converter A's Cf, in the transistor deck and in the
# model, makes the converters differ, so that each pair's split shows that
# the model chops as the macro does. 16 fF is 0.1 % of Cf at CF = 3.
IMBALANCE_F     = 16e-15
IMBALANCE_NODES = ("xdut.xcore.suma", "xdut.xcore.outa")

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
    """A block deck without its title line, its includes written in place."""
    return "\n".join(flatten(path).splitlines()[1:]) + "\n"


def block_deck(values, name, path, klu=False):
    """A block deck on the corner's header and netlist. KLU, which the transfer deck
    also takes, runs the step decks faster, with figures that agree within 0.002 %."""
    return HEAD.format(title=name, **values) + (".option klu\n" if klu else "") + bench_body(path)


def block_parameters(folder, values):
    """OTA figures from the AC, swing and slew decks."""
    head = HEAD.format(title="{}", **values)
    ac = simulate(folder, "ota_ac", block_deck(values, "ota_ac", ROOT / "bench/ota_ac.sp"), MINUTES["block"])
    swing = simulate(folder, "ota_swing", block_deck(values, "ota_swing", ROOT / "bench/ota_swing.sp"), MINUTES["block"])
    low, high = values["vref"] - SLEW_SPAN / 2, values["vref"] + SLEW_SPAN / 2
    slew_text = SLEW.format(low=low, high=high, span=SLEW_SPAN,
                            rise20=low + 0.2 * SLEW_SPAN, rise80=low + 0.8 * SLEW_SPAN)
    slew = simulate(folder, "ota_slew", head.format("ota_slew") + slew_text, MINUTES["block"])
    return ota_parameters(figures(ac, ["gbw_40p_hz", "offset_mv"], "ota_ac"),
                          figures(swing, ["gain_min_db", "out_low", "out_high"], "ota_swing"),
                          figures(slew, ["slew_rise_v_per_us", "slew_fall_v_per_us"], "ota_slew"))


def ota_parameters(ac, swing, slew):
    """Model parameters from the block benches' figures, checked for sense. The
    model's OTA gain is the lowest that ota_swing finds over the output swing."""
    parameters = {
        "ota_gain_db": swing["gain_min_db"],
        "ota_ugb_mhz": ac["gbw_40p_hz"] * 1e-6,
        "ota_offset_mv": ac["offset_mv"],
        "ota_slew_v_per_us": min(slew["slew_rise_v_per_us"], slew["slew_fall_v_per_us"]),
        "out_low_v": swing["out_low"],
        "out_high_v": swing["out_high"],
    }
    if not 0 < parameters["ota_gain_db"] < 200:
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
    return figures(captured.getvalue(), ["noise_ff", "sensor_noise_gain", "reference_noise_gain",
                                         "amplifier_noise_gain"], "noise")


def strays(caps, sensor_gain, reference_gain, amplifier_gain):
    """Island strays (F) that the measured noise gains leave beside the known capacitors:
    the sensor's island beside Cx and Cp2, the reference's beside its whole array, and SUMD."""
    found = {
        "sensor island": sensor_gain * caps["cf"] - caps["cf"] - NOISE_CX - NOISE_CP2,
        "reference island": reference_gain * caps["cf"] - caps["cf"] - caps["array"],
        "SUMD": amplifier_gain * caps["cfb"] - 2 * caps["cs"] - caps["cfb"] - caps["coff"],
    }
    for name, value in found.items():
        if not 0 <= value < 5e-12:
            raise readout.MeasurementError(f"a {name} stray of {value * 1e12:.3g} pF is outside 0 to 5 pF")
    return found["sensor island"], found["reference island"], found["SUMD"]

# ----------------------------------------------------------------------------
# Converter and difference amplifier as the model's equations see them
# ----------------------------------------------------------------------------
# cv_converter_model.sv: a far-plate step dV moves the output by
# -Cin dV / (Cf + (Cf + Cin + Cp)/A), and a charge q left on the island as
# RST opens moves it by -q / (Cf + (Cf + Cin + Cp)/A).
# diff_amp_model.sv: a step of both inputs moves the output by
# -Cs (dVa + dVb) / (Cfb + Ctot/A), Ctot = 2 Cs + Cfb + Coff + Cpd, and after
# the auto-zero with the inputs still it sits at
# ((Cfb - Coff) VREF + Ctot (VREF/A + Vos/(1 + A))) / (Cfb + Ctot/A).


def converter_cf(step_error_pct, cf_nominal, cin, cp, gain):
    """Cf that gives the model's converter the step measured against Cin dV / Cf_nominal."""
    ratio = 1 + step_error_pct / 100
    if ratio <= 0 or gain <= 0 or cf_nominal <= 0:
        raise readout.MeasurementError(f"a step error of {step_error_pct:.4g} % or a gain of {gain:.4g} has no Cf")
    return (cf_nominal / ratio - (cin + cp) / gain) / (1 + 1 / gain)


def converter_charge(injection_v, cf, cin, cp, gain):
    """Island charge (C) that moves the model's converter output by injection_v as RST opens."""
    return -injection_v * (cf + (cf + cin + cp) / gain)


def amplifier_cs(measured_gain, cfb, coff, cpd, gain):
    """Cs that gives the model's difference amplifier the measured gain per input."""
    divisor = 1 - 2 * measured_gain / gain
    if measured_gain <= 0 or divisor <= 0:
        raise readout.MeasurementError(f"an amplifier gain of {measured_gain:.4g} has no Cs at an OTA gain of {gain:.4g}")
    return measured_gain * (cfb * (1 + 1 / gain) + (coff + cpd) / gain) / divisor


def amplifier_level(vref, cs, cfb, coff, cpd, gain, offset):
    """Output of the model's difference amplifier after the auto-zero, inputs still, Coff stepped."""
    total = 2 * cs + cfb + coff + cpd
    return ((cfb - coff) * vref + total * (vref / gain + offset / (1 + gain))) / (cfb + total / gain)


def converter_parameters(folder, values, caps, gain, cp_sensor, cp_reference):
    """Effective Cf per code step and the RST charge of a converter with each element,
    from bench cv_step's two converters."""
    log = simulate(folder, "cv_step", block_deck(values, "cv_step", CV_STEP, klu=True), MINUTES["block"])
    step = figures(log, ["cf_pf", "step_error_pct", "rst_injection_mv", "ref_step_error_pct",
                         "ref_rst_injection_mv"], "cv_step")
    roles = {
        "sensor": (STEP_SENSOR, STEP_CP2 + cp_sensor, ""),
        "reference": (caps["cref"], caps["array"] - caps["cref"] + cp_reference, "ref_"),
    }
    found = {}
    for role, (cin, cp, prefix) in roles.items():
        cf = converter_cf(step[f"{prefix}step_error_pct"], step["cf_pf"] * 1e-12, cin, cp, gain)
        charge = converter_charge(step[f"{prefix}rst_injection_mv"] * 1e-3, cf, cin, cp, gain)
        found[f"cf_unit_{role}_pf"] = cf / (STEP_CODE + 1) * 1e12
        found[f"rst_charge_{role}_fc"] = charge * 1e15
        found[f"{role}_step_error_pct"] = step[f"{prefix}step_error_pct"]
    return found


def amplifier_parameters(folder, values, caps, ota, cp_sumd):
    """Effective Cs from the difference amplifier's gain, and the output offset it leaves."""
    log = simulate(folder, "diffamp_step", block_deck(values, "diffamp_step", DIFF_STEP, klu=True), MINUTES["block"])
    step = figures(log, ["gain", "gain_error_pct", "o2", "vr"], "diffamp_step")
    gain = 10 ** (ota["ota_gain_db"] / 20)
    offset = ota["ota_offset_mv"] * 1e-3
    cs = amplifier_cs(step["gain"], caps["cfb"], caps["coff"], cp_sumd, gain)
    level = amplifier_level(step["vr"], cs, caps["cfb"], caps["coff"], cp_sumd, gain, offset)
    return {"cs_pf": cs * 1e12, "out_offset_mv": (step["o2"] - level) * 1e3,
            "amplifier_gain_error_pct": step["gain_error_pct"]}

# ----------------------------------------------------------------------------
# All parameters of one corner
# ----------------------------------------------------------------------------

# Figures printed beside the parameters that the model does not take
REPORTED = ("sensor_step_error_pct", "reference_step_error_pct", "amplifier_gain_error_pct")


def design_caps(header):
    """The kit's capacitor values at the header's cap corner, with the whole reference array."""
    corner = capacitance.cap_corner_of(Path(header).read_text())
    caps = bench_post.design_values(corner, CF_CODE, C0_CODE)
    caps["array"] = bench_post.design_values(corner, CF_CODE, bench_post.CREF_UNITS)["cref"]
    return caps


def model_parameters(folder, values, caps):
    """Every parameter of the model at the corner, from the block decks, and the reported figures."""
    parameters = block_parameters(folder, values)
    gain = 10 ** (parameters["ota_gain_db"] / 20)
    found = noise_parameters(folder / "noise")
    cp_sensor, cp_reference, cp_sumd = strays(caps, found["sensor_noise_gain"], found["reference_noise_gain"],
                                              found["amplifier_noise_gain"])
    parameters.update(noise_ff=found["noise_ff"], cp_sensor_pf=cp_sensor * 1e12,
                      cp_reference_pf=cp_reference * 1e12, cp_sumd_pf=cp_sumd * 1e12)
    parameters.update(converter_parameters(folder, values, caps, gain, cp_sensor, cp_reference))
    parameters.update(amplifier_parameters(folder, values, caps, parameters, cp_sumd))
    parameters.update(cf_unit_pf=caps["cf"] / (CF_CODE + 1) * 1e12, cref_unit_pf=caps["cref"] / C0_CODE * 1e12,
                      cfb_pf=caps["cfb"] * 1e12, coff_pf=caps["coff"] * 1e12)
    return parameters


def plusargs(parameters, extra=()):
    """Plusargs of the model from its parameters; reported figures stay out."""
    return [f"+{name}={value:.9g}" for name, value in parameters.items() if name not in REPORTED] + list(extra)


def write_parameters(folder, parameters):
    (folder / PARAMETERS).write_text("\n".join(plusargs(parameters)) + "\n")


def read_parameters(path):
    """Plusargs that a run of this bench wrote, as a name to value map; a garbled line fails."""
    found = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        match = re.fullmatch(r"\+(\w+)=(\S+)", line.strip())
        if not match:
            raise readout.MeasurementError(f"{path}:{number}: not a plusarg")
        try:
            found[match[1]] = float(match[2])
        except ValueError:
            raise readout.MeasurementError(f"{path}:{number}: {match[2]} is not a number") from None
        if not math.isfinite(found[match[1]]):
            raise readout.MeasurementError(f"{path}:{number}: {match[1]} is not finite")
    if not found:
        raise readout.MeasurementError(f"{path} holds no parameter")
    return found

# ----------------------------------------------------------------------------
# Model run
# ----------------------------------------------------------------------------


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


def transfer_deck(values, imbalance=IMBALANCE_F):
    """The transfer bench's deck with the imbalance across converter A's Cf."""
    body = flatten(TRANSFER).splitlines()
    across = f"Cimbalance {IMBALANCE_NODES[0]} {IMBALANCE_NODES[1]} {imbalance:.6g}\n"
    return HEAD.format(title="transfer on transistors", **values) + across + "\n".join(body[1:]) + "\n"


def transistor_key(text, values, root=ROOT, cosim=COSIM):
    """Digest of every input of the transistor run, with the project's and the
    run's own folders taken out of the text, so that a copy of the project
    gives the same key."""
    def neutral(data):
        for place, name in ((values["header"], "$HEADER"), (values["netlist"], "$NETLIST"),
                            (str(root), "$ROOT")):
            data = data.replace(place, name)
        return data.encode()

    init = Path(os.environ.get("SPICE_USERINIT_DIR", "")) / ".spiceinit"
    version = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    digest = hashlib.sha256()
    for name, data in (("deck", neutral(text)),
                       ("header", neutral(Path(values["header"]).read_text())),
                       ("netlist", neutral(Path(values["netlist"]).read_text())),
                       ("cosim", Path(cosim).read_bytes()),
                       ("init", neutral(init.read_text()) if init.is_file() else b""),
                       ("ngspice", version.encode())):
        digest.update(f"{name} {len(data)}\n".encode())
        digest.update(data)
    return digest.hexdigest()


def file_digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def cached_transfer(key, folder, cache=CACHE):
    """Copies an earlier run's transfer.dat into folder when its digest holds."""
    entry = Path(cache) / key
    try:
        recorded = (entry / "transfer.sha256").read_text().strip()
    except OSError:
        return None
    if not (entry / "transfer.dat").is_file() or file_digest(entry / "transfer.dat") != recorded:
        return None
    shutil.copyfile(entry / "transfer.dat", folder / "transfer.dat")
    (folder / "transfer.cached").write_text(f"transfer.dat of an earlier run with the same inputs, {entry}\n")
    return folder / "transfer.dat"


def store_transfer(key, folder, cache=CACHE):
    entry = Path(cache) / key
    staging = Path(cache) / f".{key}.{os.getpid()}"
    shutil.rmtree(staging, ignore_errors=True)
    staging.mkdir(parents=True)
    shutil.copyfile(folder / "transfer.dat", staging / "transfer.dat")
    (staging / "transfer.sha256").write_text(file_digest(staging / "transfer.dat") + "\n")
    shutil.rmtree(entry, ignore_errors=True)
    staging.rename(entry)


def run_transistors(folder, values, cache=CACHE):
    if not COSIM.exists():
        raise readout.MeasurementError(f"{COSIM} is missing; run make cosim")
    check_extracted(Path(values["netlist"]).read_text(), EXTRACTED.read_text())
    folder.mkdir(exist_ok=True)
    text = transfer_deck(values)
    key = transistor_key(text, values)
    found = cached_transfer(key, folder, cache)
    if found:
        (folder / "transfer.sp").write_text(text)
        return found
    simulate(folder, "transfer", text, MINUTES["transfer"])
    store_transfer(key, folder, cache)
    return folder / "transfer.dat"

# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------


def transfer_pairs(path, gain):
    """Pair-averaged outputs, pair splits (CHOP = 1 less CHOP = 0) at dC = 0 to 4 pF and
    the gain error, from a file with transfer.dat's columns."""
    time, values = readout.read_columns(path, bench_post.TRANSFER_COLUMNS)
    threshold = 0.5 * max(values["valid"])
    samples = readout.held_samples(time, values, threshold=threshold)
    found = bench_post.transfer_figures(samples, gain, threshold)
    ready = [sample for sample in samples if sample["ready"] > threshold]
    splits = {round(pair["dc"], 2): pair["split"]
              for pair in readout.pair_average(ready, same=("dc",), threshold=threshold, tolerance=0.01)}
    return {"levels": [found[f"out_dc{step}_v"] for step in STEPS],
            "splits": [splits[float(step)] for step in STEPS],
            "gain_error_pct": found["gain_error_pct"]}


def error_pct(model, transistors, full_scale):
    """Largest difference of two lists of outputs, in % of full scale."""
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


def compare(folder, values, caps, parameters):
    """Model and transistors on the transfer stimulus; the printed figures of the comparison."""
    gain = readout.expected_gain(caps["cs"], caps["cfb"], caps["cf"], values["vref"])
    full_scale = gain * bench_post.FS_PF * 1e-12
    arguments = plusargs(dict(parameters, cf_across_a_pf=IMBALANCE_F * 1e12),
                         [f"+vdd={values['vdd']}", f"+vref={values['vref']}", "+noise=0"])
    model = transfer_pairs(run_model(folder / "model", arguments), gain)
    transistors = transfer_pairs(run_transistors(folder / "transistors", values), gain)
    found = {"full_scale_v": full_scale}
    for step in STEPS:
        found[f"model_dc{step}_v"] = model["levels"][step]
        found[f"transistor_dc{step}_v"] = transistors["levels"][step]
    for step in STEPS:
        found[f"model_split{step}_mv"] = model["splits"][step] * 1e3
        found[f"transistor_split{step}_mv"] = transistors["splits"][step] * 1e3
    found["model_gain_error_pct"] = model["gain_error_pct"]
    found["transistor_gain_error_pct"] = transistors["gain_error_pct"]
    found["gain_delta_pct"] = model["gain_error_pct"] - transistors["gain_error_pct"]
    found["split_error_pct"] = error_pct(model["splits"], transistors["splits"], full_scale)
    found["error_pct"] = error_pct(model["levels"], transistors["levels"], full_scale)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Real-number model against the transistors")
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--parameters", action="store_true", help="run the OTA block decks only")
    mode.add_argument("--blocks", action="store_true", help="run every block deck and write the model's parameters")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    try:
        values = corner_values()
        if args.parameters:
            for name, value in block_parameters(folder, values).items():
                show(name, value)
            return 0

        caps = design_caps(values["header"])
        parameters = model_parameters(folder, values, caps)
        write_parameters(folder, parameters)
        for name, value in parameters.items():
            show(name, value)
        if args.blocks:
            return 0
        found = compare(folder, values, caps, parameters)
    except (readout.MeasurementError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for name, value in found.items():
        show(name, value)
    print(f"note: model noise off; converter A carries {IMBALANCE_F * 1e15:.0f} fF across its Cf in the model "
          f"and the transistors; transistors with both converters as the extracted core, sequencer RTL in d_cosim")
    return 0


if __name__ == "__main__":
    sys.exit(main())
