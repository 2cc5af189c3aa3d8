#!/usr/bin/env python3
# ============================================================================
# loopgain.py                Crossover and phase margin of a broken loop
# ============================================================================

import cmath
import math
import os
import re
import sys
from pathlib import Path

import readout


def middlebrook(tv, ti):
    """Loop gain from the voltage and current injection ratios."""
    return (tv * ti - 1) / (tv + ti + 2)


def current_ratio(iz):
    """Ti from i(vz) per unit current injected into the network side.

    i(vz) flows from the OTA output into the network, so the OTA side takes
    -i(vz) of the injected current and the network 1 + i(vz).
    """
    return -iz / (1 + iz)


def unwrapped_phase(values):
    phases, previous = [], None
    for value in values:
        phase = math.degrees(cmath.phase(value))
        if previous is not None:
            while phase - previous > 180:
                phase -= 360
            while phase - previous < -180:
                phase += 360
        phases.append(phase)
        previous = phase
    return phases


def margin(frequency, loop):
    """Unity-gain frequency and phase margin; the first downward crossing of |T| = 1 counts."""
    if len(frequency) != len(loop) or len(loop) < 2:
        raise readout.MeasurementError("a loop gain needs two or more points")
    if abs(loop[0]) <= 1:
        raise readout.MeasurementError("the loop gain is below 1 at the lowest frequency")
    phase = unwrapped_phase(loop)
    if abs(phase[0]) > 90:
        raise readout.MeasurementError("the loop gain is negative at the lowest frequency, so the loop is not negative feedback")
    for i in range(len(loop) - 1):
        high, low = abs(loop[i]), abs(loop[i + 1])
        if high > 1 >= low:
            share = math.log(high) / (math.log(high) - math.log(low))
            crossing = math.exp(math.log(frequency[i]) + share * (math.log(frequency[i + 1]) - math.log(frequency[i])))
            at = phase[i] + share * (phase[i + 1] - phase[i])
            return crossing, 180.0 + at
    raise readout.MeasurementError("the loop gain never falls through 1")


def read_loop(path):
    """wrdata of re(tv) im(tv) re(iz) im(iz) against frequency, iz being i(vz) of the current injection."""
    frequency, columns = readout.read_columns(path, ["tv_re", "tv_im", "iz_re", "iz_im"])
    loop = []
    for a, b, c, d in zip(columns["tv_re"], columns["tv_im"], columns["iz_re"], columns["iz_im"]):
        iz = complex(c, d)
        if iz == -1:
            raise readout.MeasurementError(f"{path}: the network side took none of the injected current")
        loop.append(middlebrook(complex(a, b), current_ratio(iz)))
    return frequency, loop


def operating_point_mv(log, reference):
    """Largest distance of the printed v(obN) levels from the reference, in mV."""
    levels = [float(line.split("=", 1)[1]) for line in Path(log).read_text().splitlines()
              if re.fullmatch(r"v\(ob\d+\)", line.split("=", 1)[0].strip())]
    if not levels:
        raise readout.MeasurementError(f"{log} has no operating point of the loop outputs")
    return 1e3 * max(abs(level - reference) for level in levels)


def main(names, extra=()):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    results = {}
    try:
        if not names:
            raise readout.MeasurementError("no configuration named")
        for name in [*names, *extra]:
            frequency, loop = read_loop(folder / f"{name}.dat")
            crossing, phase_margin = margin(frequency, loop)
            results[name] = phase_margin
            print(f"{name}_dc_db = {20 * math.log10(abs(loop[0])):.4g}")
            print(f"{name}_fu_khz = {crossing / 1e3:.4g}")
            print(f"{name}_pm_deg = {phase_margin:.4g}")
        reference = float(os.environ.get("SIGNOFF_VREF", "0.9"))
        print(f"op_mv = {operating_point_mv(folder / 'run.log', reference):.4g}")
    except (readout.MeasurementError, OSError, ValueError) as error:
        print(f"loopgain: {error}", file=sys.stderr)
        return 1
    print(f"pm_deg = {min(results[name] for name in names):.4g}")
    if extra:
        print(f"pm_extra_deg = {min(results[name] for name in extra):.4g}")
    return 0


if __name__ == "__main__":
    arguments = sys.argv[1:]
    split = arguments.index("--extra") if "--extra" in arguments else len(arguments)
    sys.exit(main(arguments[:split], arguments[split + 1:]))
