#!/usr/bin/env python3
# ============================================================================
# bench_post.py              Figures of the whole-circuit transient benches
# ============================================================================

import argparse
import os
import re
import sys
from pathlib import Path

import capacitance
import readout

ROOT      = Path(__file__).resolve().parents[1]
CF_ARRAY  = ROOT / "build/xschem/cf_array.spice"
CREF      = ROOT / "build/xschem/cref_array.spice"
DIFF_AMP  = ROOT / "spice/diff_amp.spice"
CREF_UNITS = 31
FS_PF     = 4.0

# Sequencer timing: period 1 starts on the 4th rising CLK edge after ACT,
# READY rises at edge 11 of period 3, and a period is 16 edges.
WAKE_EDGES    = 4
PERIOD_EDGES  = 16
SETTLE_PERIOD = 3
ACTIVE_PERIOD = 7

# Columns that the decks' wrdata lines write, in order.
TRANSFER_COLUMNS = ["valid", "chop", "ready", "adc", "dc", "early", "late"]
SETTLE_COLUMNS = ["valid", "chop", "ready", "adc", "act", "porb", "clk"]
CURRENT_COLUMNS = ["i_vdda", "i_vddd", "i_vref"]

SEQUENCER_OUTPUTS = ("az", "rst", "exc", "xa", "xb", "biasen", "cfs1", "cfs2", "cfs3",
                     "c0s4", "c0s3", "c0s2", "c0s1", "c0s0", "chop", "valid", "ready")

# ----------------------------------------------------------------------------
# Kit values of the design's capacitors
# ----------------------------------------------------------------------------


def design_values(cap_corner, cf_code=3, c0_code=20):
    """Cf, Cs, Cfb, Coff and Cref in farads from the netlists and the kit rule."""
    units = capacitance.netlist_mims(CF_ARRAY.read_text())
    if len(units) == 0:
        raise readout.MeasurementError("cf_array has no MIM")
    cf_all = sum(capacitance.mim(w, l, cap_corner) for _, _, _, w, l in units)
    amp = DIFF_AMP.read_text()
    values = {
        "cf": cf_all * (cf_code + 1) / 4,
        "cs": sum(capacitance.mim(w, l, cap_corner) for name, _, _, w, l in capacitance.netlist_mims(amp) if name.lower().startswith("xcsa")),
        "cfb": sum(capacitance.mim(w, l, cap_corner) for name, _, _, w, l in capacitance.netlist_mims(amp) if name.lower().startswith("xcfb")),
        "coff": sum(capacitance.mim(w, l, cap_corner) for name, _, _, w, l in capacitance.netlist_mims(amp) if name.lower().startswith("xcoff")),
    }
    cref_units = capacitance.netlist_mims(CREF.read_text())
    if len(cref_units) != CREF_UNITS:
        raise readout.MeasurementError(f"cref_array has {len(cref_units)} MIMs, not {CREF_UNITS}")
    values["cref"] = sum(capacitance.mim(w, l, cap_corner) for _, _, _, w, l in cref_units) * c0_code / CREF_UNITS
    if min(values.values()) <= 0:
        raise readout.MeasurementError(f"a capacitor of the design was not found: {values}")
    return values


CF_BITS = ("cf1", "cf0")
C0_BITS = ("c04", "c03", "c02", "c01", "c00")
PARAM   = re.compile(r"(\w+)\s*=\s*([^\s=]+)")


def deck_codes(deck_text):
    """CF and C0 codes that a run deck sets, the last .param of each bit winning as in ngspice."""
    bits = {}
    for line in deck_text.splitlines():
        if line.lower().startswith(".param"):
            for name, value in PARAM.findall(line[len(".param"):]):
                if name.lower() in CF_BITS + C0_BITS:
                    bits[name.lower()] = value
    codes = []
    for group in (CF_BITS, C0_BITS):
        code = 0
        for name in group:
            if name not in bits:
                raise readout.MeasurementError(f"the run deck sets no {name}")
            try:
                level = float(bits[name])
            except ValueError:
                raise readout.MeasurementError(f"{name} = {bits[name]} is not a code bit") from None
            if level not in (0.0, 1.0):
                raise readout.MeasurementError(f"{name} = {bits[name]} is not a code bit")
            code = 2 * code + int(level)
        codes.append(code)
    return tuple(codes)


def run_folder():
    """Run folder, its cap corner and the CF and C0 codes of its deck."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    deck = folder / "run.sp"
    if not deck.exists():
        raise readout.MeasurementError(f"no run deck in {folder}")
    text = deck.read_text()
    return folder, capacitance.cap_corner_of(text), deck_codes(text)


def samples_of(folder, name, columns):
    time, values = readout.read_columns(folder / f"{name}.dat", columns)
    threshold = 0.5 * max(values["valid"])
    return readout.held_samples(time, values, threshold=threshold), threshold


def figure(name, value):
    print(f"{name} = {value:.6g}")

# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------


def readings_by(samples, key, threshold):
    """Pair-averaged reading for each level of a bench control column, after READY."""
    ready = [s for s in samples if s["ready"] > threshold]
    pairs = readout.pair_average(ready, same=(key,), threshold=threshold, tolerance=0.01)
    readings = {}
    for pair in pairs:
        readings[round(pair[key], 2)] = pair["value"]
    return readings


def transfer_figures(samples, gain, threshold):
    """Gain error and INL from held samples carrying chop, ready and dc (pF)."""
    readings = readings_by(samples, "dc", threshold)
    steps = sorted(readings)
    if steps != [0.0, 1.0, 2.0, 3.0, 4.0]:
        raise readout.MeasurementError(f"pairs found at dC = {steps} pF, not 0 to 4 pF in 1 pF steps")
    x = [step * 1e-12 for step in steps]
    y = [readings[step] for step in steps]
    slope, _ = readout.endpoint_line(x, y)
    figures = {f"out_dc{int(step)}_v": readings[step] for step in steps}
    figures["gain_v_per_pf"] = slope * 1e-12
    figures["expected_v_per_pf"] = gain * 1e-12
    figures["gain_error_pct"] = readout.gain_error_pct(slope, gain)
    figures["inl_pct"] = readout.inl_pct(x, y)
    return figures


def hold_shift_figures(time, values, samples, gain, threshold, settle=20e-9):
    """Worst difference of the early and late probes from the ADC's held value, in % FS."""
    figures = {}
    for probe in ("early", "late"):
        differences = []
        for sample in samples:
            if sample["ready"] <= threshold:
                continue
            later = [i for i, t in enumerate(time) if t >= sample["time"] + settle]
            if not later:
                raise readout.MeasurementError(f"the run ends before the {probe} probe holds")
            differences.append(values[probe][later[0]] - sample["value"])
        figures[f"adc_{probe}_pct"] = 100.0 * readout.worst(differences) / (gain * FS_PF * 1e-12)
    return figures


def stage_figures(samples, gain, threshold, differences, stages):
    """Reading differences between stages, in fF at the expected gain."""
    readings = readings_by(samples, "stage", threshold)
    if sorted(readings) != [float(stage) for stage in range(stages)]:
        raise readout.MeasurementError(f"pairs found at stages {sorted(readings)}, not 0 to {stages - 1}")
    figures = {f"out_stage{stage}_v": readings[float(stage)] for stage in range(stages)}
    for name, (later, earlier) in differences.items():
        figures[name] = (readings[float(later)] - readings[float(earlier)]) / gain * 1e15
    return figures


# ----------------------------------------------------------------------------
# Sequencer timing and the RTL comparison
# ----------------------------------------------------------------------------


def logic_threshold(values):
    """Half the VDDD level, taken from the clock's swing."""
    swing = max(values["clk"]) - min(values["clk"])
    if swing < 1.0:
        raise readout.MeasurementError(f"CLK swings only {swing:.3g} V, so it never ran")
    return 0.5 * max(values["clk"])


def release_time(time, porb, threshold):
    """First time the power-on reset is released."""
    for t, level in zip(time, porb):
        if level >= threshold:
            return t
    raise readout.MeasurementError("the power-on reset was never released")


def start_time(time, values, threshold):
    """First time at which ACT is high with the power-on reset released."""
    for index, t in enumerate(time):
        if values["act"][index] >= threshold and values["porb"][index] >= threshold:
            return t
    raise readout.MeasurementError("ACT never rose with the power-on reset released")


def period_starts(time, clock, start, threshold):
    """Edge 0 of each interface period: the 4th rising CLK edge after start, then every 16th."""
    edges = [t for t in readout.rising_times(time, clock, threshold) if t > start]
    if len(edges) < WAKE_EDGES:
        raise readout.MeasurementError(f"only {len(edges)} rising CLK edges after ACT, so period 1 never started")
    return edges[WAKE_EDGES - 1::PERIOD_EDGES]


def period_of(when, starts):
    """Interface period, counted from 1, that holds a time; 0 before period 1."""
    return sum(1 for start in starts if start <= when)


def ready_period(time, ready, starts, start, threshold):
    """Period in which READY first rose after start."""
    rises = [t for t in readout.rising_times(time, ready, threshold) if t > start]
    if not rises:
        raise readout.MeasurementError("READY never rose after ACT")
    return period_of(rises[0], starts)


def settle_figures(samples, gain, threshold, starts, period=SETTLE_PERIOD):
    """Sample of one interface period against the last sample of the same chop state."""
    inside = [index for index, sample in enumerate(samples) if period_of(sample["time"], starts) == period]
    if len(inside) != 1:
        raise readout.MeasurementError(f"{len(inside)} samples in period {period}, expected one")
    taken = samples[inside[0]]
    state = taken["chop"] > threshold
    same = [s for s in samples[inside[0] + 1:] if (s["chop"] > threshold) == state]
    if len(same) < 2:
        raise readout.MeasurementError(f"too few samples after period {period} to call one settled")
    settled = same[-1]
    return {f"period{period}_v": taken["value"], "settled_v": settled["value"],
            "settle_pct": 100.0 * abs(taken["value"] - settled["value"]) / (gain * FS_PF * 1e-12)}


def active_figures(time, values, starts, threshold, first=ACTIVE_PERIOD):
    """Supply currents averaged over one chop pair, periods first and first + 1, READY high throughout."""
    if len(starts) < first + 2:
        raise readout.MeasurementError(f"the run ends before period {first + 1} is complete")
    begin, end = starts[first - 1], starts[first + 1]
    low = [t for t, level in zip(time, values["ready"]) if begin <= t <= end and level < threshold]
    if low:
        raise readout.MeasurementError(f"READY is low at {low[0]:.6g} s inside the current window")
    mean = {pin: readout.average(time, values[f"i_{pin}"], begin, end) for pin in ("vdda", "vddd", "vref")}
    return {"active_ua": -(mean["vdda"] + mean["vddd"]) * 1e6, "vdda_ua": -mean["vdda"] * 1e6,
            "vddd_ua": -mean["vddd"] * 1e6, "vref_ua": -mean["vref"] * 1e6}


def rtl_figures(time, values, threshold, start):
    """Gate-level sequencer outputs against the RTL's in the middle of every CLK phase after start."""
    edges = readout.rising_times(time, values["clk"], threshold) + readout.falling_times(time, values["clk"], threshold)
    edges = sorted(t for t in edges if t > start)
    if len(edges) < 2:
        raise readout.MeasurementError("the clock never ran after the reset, so nothing was compared")
    compared, mismatched, first = 0, 0, None
    for when in (0.5 * (a + b) for a, b in zip(edges, edges[1:])):
        differing = [name for name in SEQUENCER_OUTPUTS
                     if (readout.value_at(time, values[f"gate_{name}"], when) > threshold)
                     != (readout.value_at(time, values[f"rtl_{name}"], when) > threshold)]
        compared += 1
        if differing:
            mismatched += 1
            if first is None:
                first = (when, differing)
    if first is not None:
        print(f"bench_post: first mismatch at {first[0]:.6g} s in {', '.join(first[1])}", file=sys.stderr)
    return {"rtl_phases": compared, "rtl_mismatches": mismatched}


def sequencer_check(folder):
    """The RTL comparison that a gate-level deck writes to sequencer.dat."""
    columns = ["clk", "porb"] + [f"gate_{name}" for name in SEQUENCER_OUTPUTS] + [f"rtl_{name}" for name in SEQUENCER_OUTPUTS]
    time, values = readout.read_columns(folder / "sequencer.dat", columns)
    threshold = logic_threshold(values)
    return rtl_figures(time, values, threshold, release_time(time, values["porb"], threshold))


# ----------------------------------------------------------------------------
# Bench entries
# ----------------------------------------------------------------------------


def bench_setting(args):
    """Run folder, the design's capacitors at its corner, and the expected gain."""
    folder, corner, (cf_code, c0_code) = run_folder()
    caps = design_values(corner, cf_code, c0_code)
    return folder, caps, readout.expected_gain(caps["cs"], caps["cfb"], caps["cf"], args.vref)


def transfer(args):
    folder, caps, gain = bench_setting(args)
    time, values = readout.read_columns(folder / "transfer.dat", TRANSFER_COLUMNS)
    threshold = 0.5 * max(values["valid"])
    samples = readout.held_samples(time, values, threshold=threshold)
    for key, value in caps.items():
        figure(f"{key}_pf", value * 1e12)
    for key, value in transfer_figures(samples, gain, threshold).items():
        figure(key, value)
    for key, value in hold_shift_figures(time, values, samples, gain, threshold).items():
        figure(key, value)


def settle(args, name, currents=False):
    folder, _, gain = bench_setting(args)
    columns = SETTLE_COLUMNS + (CURRENT_COLUMNS if currents else [])
    time, values = readout.read_columns(folder / f"{name}.dat", columns)
    threshold = 0.5 * max(values["valid"])
    samples = readout.held_samples(time, values, threshold=threshold)
    logic = logic_threshold(values)
    start = start_time(time, values, logic)
    starts = period_starts(time, values["clk"], start, logic)
    figures = settle_figures(samples, gain, threshold, starts)
    figures["ready_period"] = ready_period(time, values["ready"], starts, start, logic)
    if currents:
        figures.update(active_figures(time, values, starts, logic))
    figures.update(sequencer_check(folder))
    for key, value in figures.items():
        figure(key, value)


def stray(args):
    folder, _, gain = bench_setting(args)
    samples, threshold = samples_of(folder, "stray", ["valid", "chop", "ready", "adc", "stage"])
    figures = stage_figures(samples, gain, threshold, {"shift_ff": (1, 0), "shift50_ff": (3, 2)}, 4)
    for key, value in figures.items():
        figure(key, value)


def residual(args):
    folder, caps, gain = bench_setting(args)
    used = readout.printed((folder / "run.log").read_text(), "cx0_pf")
    if abs(used * 1e-12 / caps["cref"] - 1) > 1e-4:
        raise readout.MeasurementError(f"the deck set Cx = {used} pF, the reference array is {caps['cref'] * 1e12:.5f} pF")
    samples, threshold = samples_of(folder, "residual", ["valid", "chop", "ready", "adc", "stage"])
    zero = args.vref * (1 - caps["coff"] / caps["cfb"])
    readings = readings_by(samples, "stage", threshold)
    figure("cref_pf", caps["cref"] * 1e12)
    figure("zero_v", zero)
    for key, value in residual_figures(readings, zero, gain).items():
        figure(key, value)


def residual_figures(readings, zero, gain):
    """Residual of stage 0 (Gp = 1 nS) and, where stage 1 (Gp = 0) ran,
    the Gp difference, in fF from pair-averaged readings in V."""
    if sorted(readings) not in ([0.0], [0.0, 1.0]):
        raise readout.MeasurementError(f"pairs found at stages {sorted(readings)}, not 0, or 0 and 1")
    figures = {"residual_ff": (readings[0.0] - zero) / gain * 1e15}
    if 1.0 in readings:
        figures["gp_delta_ff"] = (readings[0.0] - readings[1.0]) / gain * 1e15
    return figures


def powerdown(args):
    for key, value in sequencer_check(Path(os.environ.get("SIGNOFF_DIR", "."))).items():
        figure(key, value)


BENCHES = {"transfer": transfer, "stray": stray, "residual": residual,
           "wakeup": lambda args: settle(args, "wakeup", currents=True),
           "powerup": lambda args: settle(args, "powerup"), "powerdown": powerdown}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the whole-circuit transient benches")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--vref", type=float, default=float(os.environ.get("SIGNOFF_VREF", "0.9")))
    args = parser.parse_args(argv)
    try:
        BENCHES[args.bench](args)
    except (readout.MeasurementError, OSError, ValueError) as error:
        print(f"bench_post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
