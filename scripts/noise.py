#!/usr/bin/env python3
# ============================================================================
# noise.py                   Pair-averaged noise estimate from .noise
# ============================================================================
# ngspice has no periodic noise analysis, so each phase is a .noise run on the
# circuit as that phase leaves it, and the sampled result is estimated from
# the spectra. The figure is an estimate and is printed as such.

import math
import os
import subprocess
import sys
from pathlib import Path

import capacitance
import readout

ROOT       = Path(__file__).resolve().parents[1]
BOLTZMANN  = 1.380649e-23
TCLK       = 1 / 128e3
INTERVAL   = 9 * TCLK          # reset-level sample at edge 6, ADC hold at edge 15
CX         = 9e-12
CP2        = 20e-12
SWEEP      = "dec 40 0.1 100meg"

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

HEAD = """* {title}
.include {header}
.include {netlist}
.include {root}/bench/loops.spice
Vdda  vdda 0 {vdd}
Vssa  vssa 0 0
Vref  vref 0 DC {vref} AC {vref_ac}
Von   on   0 {vdd}
Voff  off  0 0
Xbias ib ib2 ib3 on off vdda vssa bias
Xload2 vref load2 load2 ib2 on off vdda vssa ota
Xload3 vref load3 load3 ib3 on off vdda vssa ota
Vjoin oa ob 0
"""

# Converter decks: CF = 3, the sensor (SEL) or the reference array (SELB) on
# SUM, Cs and the output wire as load. Sense has RST open and EXC at VREF;
# reset has RST closed and EXC at VSS, as just before RST opens.
SENSOR    = "on off"
REFERENCE = "off on"

SENSE = """Xloop oa ob ib off on on off {select} on off vref vdda vssa conv_loop cx={cx} cp2={cp2} cpad=80f probe={probe}
"""

RESET = """Xloop oa ob ib on off off on {select} on off vref vdda vssa conv_loop cx={cx} cp2={cp2} cpad=80f
"""

# Charge frozen on the summing island (SUM, the crossbar and the element's
# own node) when RST opens, as a voltage at the converter output: far is
# the element's node with far_cf = Cfar/Cf, near_cf = Cp/Cf - far_cf + 1
# weighs SUM, and the closed RST switch adds Cf (SUM - OUT). Noise of the
# crossbar moves charge only inside the island and drops out.
ISLAND = """Efar   island_far 0 xloop.{far} 0 {far_cf}
Enear  island_near island_far xloop.sum 0 {near_cf}
Eout   island island_near ob 0 -1
"""

# AZ open, ADC connected
AMPLIFY = """Xloop oa ob ib off on on off vref vdda vssa diff_loop cload=10p rload=1k probe={probe}
"""

# AZ closed, the OTA in unity gain; the ADC is disconnected in this phase
AUTOZERO = """Xloop oa ob ib on off on off vref vdda vssa diff_loop cload=50f rload=1
"""

NOISE_TAIL = """.control
op
print v(ob)
noise {node} vref {sweep}
setplot noise1
wrdata {name}.dat onoise_spectrum
.endc
.end
"""

GAIN_TAIL = """.control
op
print v(ob)
ac lin 1 1k 1k
print mag(v(ob))
.endc
.end
"""


def simulate(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise readout.MeasurementError(f"ngspice failed on {name}; see {name}.log")
    return result.stdout


def printed_value(stdout, name, label):
    lines = [line for line in stdout.splitlines() if line.strip().startswith(f"{label} =")]
    if not lines:
        raise readout.MeasurementError(f"{name}: {label} was not printed")
    return float(lines[-1].split("=")[1])


def run_phase(folder, name, body, values, node="v(ob)"):
    """Operating level of the loop output and the output noise density (V2/Hz) at node."""
    text = HEAD.format(title=name, vref_ac=1, **values) + body.format(**values)
    stdout = simulate(folder, name, text + NOISE_TAIL.format(name=name, node=node, sweep=SWEEP))
    level = printed_value(stdout, name, "v(ob)")
    frequency, columns = readout.read_columns(folder / f"{name}.dat", ["density"])
    return level, frequency, [value ** 2 for value in columns["density"]]


def noise_gain(folder, name, body, values):
    """Gain from the OTA's input to the loop output with the loop closed, 1 + Cp/Cf or Ctot/Cfb."""
    text = HEAD.format(title=name, vref_ac=0, **values) + body.format(**dict(values, probe=1))
    stdout = simulate(folder, name, text + GAIN_TAIL)
    gain = printed_value(stdout, name, "mag(v(ob))")
    if not 1.0 <= gain < 100.0:
        raise readout.MeasurementError(f"{name}: a noise gain of {gain:.4g} is not a closed loop's")
    return gain


# ----------------------------------------------------------------------------
# Combination of the phases
# ----------------------------------------------------------------------------

def split(frequency, density, corner):
    """The spectrum below and from a corner frequency, each as (frequency, density)."""
    low = [(f, d) for f, d in zip(frequency, density) if f < corner]
    high = [(f, d) for f, d in zip(frequency, density) if f >= corner]
    if len(low) < 2 or len(high) < 2:
        raise readout.MeasurementError(f"the spectrum does not span {corner:.3g} Hz")
    return tuple(zip(*low)), tuple(zip(*high))


def above(spectrum, interval):
    """Variance of a single sample above 1/T, where it is uncorrelated with the other sample."""
    _, high = split(*spectrum, 1 / interval)
    return readout.integrate(*high)


def double_sample(spectrum, interval):
    """Variance of a difference of two samples of one phase: once each above 1/T, CDS-weighted below."""
    low, high = split(*spectrum, 1 / interval)
    return readout.integrate(*high) + readout.cds_rms(*low, interval) ** 2


def converter_terms(sense, reset_out, frozen, interval):
    """Output variances of one converter's reading, each spectrum a (frequency, density) pair.

    The amplifier takes the reset level at edge 6, while RST still holds the
    converter in unity gain (reset_out). RST opens at edge 7 and freezes the
    summing island's charge (frozen, already scaled to the output). The
    signal level at the ADC hold is the sense phase's. Below 1/T the three
    cancel as a double sample of the sense phase.
    """
    return {
        "sense": double_sample(sense, interval),
        "sample": above(reset_out, interval),
        "frozen": above(frozen, interval),
    }


def amplifier_terms(amplify, autozero, noise_gain, interval):
    """Output variances of the amplifier's two samples, each spectrum a (frequency, density) pair.

    The auto-zero level frozen at edge 6 on the summing node and the
    amplified level at the ADC hold come from different phases. Above 1/T
    they are uncorrelated and add once each, the auto-zero one times the
    noise gain. Below 1/T they cancel as a double sample of the amplify-phase
    spectrum.
    """
    return double_sample(amplify, interval), noise_gain ** 2 * above(autozero, interval)


def far_plate_variance(temperature_c, cfb):
    """kT/C of Cfb's far plate, frozen when AZ opens and seen whole at the output."""
    return BOLTZMANN * (temperature_c + 273.15) / cfb


def pair_noise(sensor_ff, reference_ff, amplifier_ff):
    """One reading holds both converters, one in each role, and the amplifier; a pair averages two."""
    reading = math.sqrt(sensor_ff ** 2 + reference_ff ** 2 + amplifier_ff ** 2)
    return reading, reading / math.sqrt(2)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def island_weights(gain, far, cf):
    """Weights of the island probe: Cfar/Cf on the element's node, the rest of Cp/Cf plus one on SUM."""
    far_cf = far / cf
    if not 0 < far_cf < gain - 1:
        raise readout.MeasurementError(f"the element's {far * 1e12:.3g} pF does not fit a noise gain of {gain:.4g}")
    return far_cf, gain - far_cf


def converter(folder, role, select, far_node, far, values, caps, levels):
    local = dict(values, select=select, probe=0)
    level, *sense = run_phase(folder, f"sense_{role}", SENSE, local)
    levels.append(level)
    level, *reset_out = run_phase(folder, f"reset_{role}", RESET, local)
    levels.append(level)
    gain = noise_gain(folder, f"gain_{role}", SENSE, local)
    print(f"{role}_noise_gain = {gain:.4g}")
    far_cf, near_cf = island_weights(gain, far, caps["cf"])
    island = dict(local, far=far_node, far_cf=far_cf, near_cf=near_cf)
    _, *frozen = run_phase(folder, f"frozen_{role}", RESET + ISLAND, island, node="v(island)")
    terms = converter_terms(sense, reset_out, frozen, INTERVAL)
    scale = caps["cf"] / values["vref"] * 1e15
    for name, value in terms.items():
        print(f"{role}_{name}_ff = {math.sqrt(value) * scale:.4g}")
    return math.sqrt(sum(terms.values())) * scale


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        print("noise: SIGNOFF_HEADER and SIGNOFF_NETLIST must be set", file=sys.stderr)
        return 1
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    vref = float(os.environ.get("SIGNOFF_VREF", "0.9"))
    temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
    cap_corner = capacitance.cap_corner_of(Path(header).read_text())
    values = dict(header=header, netlist=netlist, root=ROOT, vdd=vdd, vref=vref, cx=CX, cp2=CP2)
    try:
        sys.path.insert(0, str(ROOT / "scripts"))
        from bench_post import design_values
        caps = design_values(cap_corner)
        gain = readout.expected_gain(caps["cs"], caps["cfb"], caps["cf"], vref)

        levels = []
        array = design_values(cap_corner, c0_code=31)["cref"]
        sensor_ff = converter(folder, "sensor", SENSOR, "sns", CX + CP2, values, caps, levels)
        reference_ff = converter(folder, "reference", REFERENCE, "rsns", array, values, caps, levels)

        level, *amplify = run_phase(folder, "amplify", AMPLIFY, dict(values, probe=0))
        levels.append(level)
        level, *autozero = run_phase(folder, "autozero", AUTOZERO, values, node="v(xloop.sumd)")
        levels.append(level)
        print(f"op_mv = {1e3 * max(abs(value - vref) for value in levels):.4g}")

        # the summing node's own parasitics count, so the gain is measured
        amplifier_gain = noise_gain(folder, "gain_amplifier", AMPLIFY, values)
        print(f"amplifier_noise_gain = {amplifier_gain:.4g}")
        amplify_v2, autozero_v2 = amplifier_terms(amplify, autozero, amplifier_gain, INTERVAL)
        plate_v2 = far_plate_variance(temp, caps["cfb"])
        for name, value in (("amplify", amplify_v2), ("autozero", autozero_v2), ("farplate", plate_v2)):
            print(f"{name}_ff = {math.sqrt(value) / gain * 1e15:.4g}")
        amplifier_ff = math.sqrt(amplify_v2 + autozero_v2 + plate_v2) / gain * 1e15
    except (readout.MeasurementError, OSError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1

    reading_ff, pair_ff = pair_noise(sensor_ff, reference_ff, amplifier_ff)
    print(f"sensor_ff = {sensor_ff:.4g}")
    print(f"reference_ff = {reference_ff:.4g}")
    print(f"amplifier_ff = {amplifier_ff:.4g}")
    print(f"reading_ff = {reading_ff:.4g}")
    print(f"noise_ff = {pair_ff:.4g}")
    print("note: estimate from .noise per phase, CDS weighting 4 sin^2(pi f T), T = 70.3 us")
    return 0


if __name__ == "__main__":
    sys.exit(main())
