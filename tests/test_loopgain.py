# ============================================================================
# test_loopgain.py           Loop gain combination and phase margin
# ============================================================================

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

import loopgain
import readout


def two_pole(frequency, dc=1000.0, first=1e3, second=1e6):
    s = 1j * frequency
    return dc / ((1 + s / first) * (1 + s / second))


FREQUENCY = [10 ** (k / 20) for k in range(0, 161)]

# i(vz) when the OTA side takes all the injected current (Ti near infinity)
IZ_IDEAL = -1 + 1e-15


def test_two_pole_margin_matches_hand_value():
    # dc 1000, poles 1 kHz and 1 MHz: crossing near 786 kHz, margin 51.8 deg
    crossing, phase_margin = loopgain.margin(FREQUENCY, [two_pole(f) for f in FREQUENCY])
    assert crossing == pytest.approx(786e3, rel=0.01)
    assert phase_margin == pytest.approx(180 - math.degrees(math.atan(crossing / 1e3) + math.atan(crossing / 1e6)), abs=0.3)
    assert phase_margin == pytest.approx(51.8, abs=0.5)


def test_single_pole_has_ninety_degrees():
    _, phase_margin = loopgain.margin(FREQUENCY, [two_pole(f, second=1e12) for f in FREQUENCY])
    assert phase_margin == pytest.approx(90, abs=0.5)


def test_phase_unwraps_past_minus_180():
    # three poles take the phase below -180 before the crossing
    loop = [1e4 / (1 + 1j * f / 1e2) ** 3 for f in FREQUENCY]
    _, phase_margin = loopgain.margin(FREQUENCY, loop)
    assert phase_margin < 0


def test_middlebrook_recovers_a_known_loop():
    # with ideal injection Ti is infinite and T = Tv, in either role
    assert loopgain.middlebrook(complex(50), complex(1e12)) == pytest.approx(50, rel=1e-9)
    assert loopgain.middlebrook(complex(1e12), complex(50)) == pytest.approx(50, rel=1e-9)
    # equal ratios x give T = (x - 1) / 2, not x
    assert loopgain.middlebrook(complex(101), complex(101)) == pytest.approx(50, rel=1e-12)


def test_low_gain_and_positive_feedback_fail():
    with pytest.raises(readout.MeasurementError):
        loopgain.margin(FREQUENCY, [0.5 + 0j for _ in FREQUENCY])
    with pytest.raises(readout.MeasurementError):
        loopgain.margin(FREQUENCY, [-two_pole(f) for f in FREQUENCY])
    with pytest.raises(readout.MeasurementError):
        loopgain.margin(FREQUENCY, [1e3 + 0j for _ in FREQUENCY])


def test_worst_configuration_in_either_order(tmp_path, monkeypatch, capsys):
    def write(name, second):
        with open(tmp_path / f"{name}.dat", "w") as handle:
            for f in FREQUENCY:
                tv = two_pole(f, second=second)
                handle.write(f"{f} {tv.real} {f} {tv.imag} {f} {IZ_IDEAL} {f} 0\n")
    write("fast", 1e8)
    write("slow", 1e6)
    (tmp_path / "run.log").write_text("v(ob1) = 9.0e-01\nv(ob2) = 9.05e-01\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VREF", "0.9")
    for order in (["fast", "slow"], ["slow", "fast"]):
        assert loopgain.main(order) == 0
        text = capsys.readouterr().out
        assert "pm_deg = 51." in text
        assert "op_mv = 5\n" in text


def test_extra_configurations_stay_out_of_the_worst(tmp_path, monkeypatch, capsys):
    for name, second in (("row", 1e8), ("extra", 1e6)):
        with open(tmp_path / f"{name}.dat", "w") as handle:
            for f in FREQUENCY:
                tv = two_pole(f, second=second)
                handle.write(f"{f} {tv.real} {f} {tv.imag} {f} {IZ_IDEAL} {f} 0\n")
    (tmp_path / "run.log").write_text("v(ob1) = 0.899\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert loopgain.main(["row"], ["extra"]) == 0
    text = capsys.readouterr().out
    assert "pm_deg = 89." in text
    assert "pm_extra_deg = 51." in text


def test_missing_operating_point_fails(tmp_path, monkeypatch):
    with open(tmp_path / "row.dat", "w") as handle:
        for f in FREQUENCY:
            tv = two_pole(f)
            handle.write(f"{f} {tv.real} {f} {tv.imag} {f} {IZ_IDEAL} {f} 0\n")
    (tmp_path / "run.log").write_text("no levels here\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert loopgain.main(["row"]) == 1


def test_missing_configuration_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert loopgain.main(["absent"]) == 1
    assert loopgain.main([]) == 1


# ----------------------------------------------------------------------------
# Known loop through the stability deck's injection
# ----------------------------------------------------------------------------

KNOWN_DECK = Path(__file__).resolve().parent / "cases" / "loopgain" / "known_loop.sp"
STABILITY_DECK = Path(__file__).resolve().parents[1] / "bench" / "stability.sp"


def known_return_ratio(frequency):
    # 1 mS into 100 kohm || 2 pF, driving 20 kohm into 10 pF, whose voltage it senses
    s = 2j * math.pi * frequency
    output = 100e3 / (1 + s * 100e3 * 2e-12)
    shunt = 1 / (s * 10e-12)
    network = 20e3 + shunt
    return 1e-3 * (output * network / (output + network)) * shunt / network


def test_current_ratio_of_a_transconductor():
    # an ideal transconductor: i(vz) = -T / (1 + T), and Ti must give T back
    for loop in (complex(100), complex(3, -4), complex(0.5, 2)):
        assert loopgain.current_ratio(-loop / (1 + loop)) == pytest.approx(loop, rel=1e-12)


def test_known_loop_through_ngspice(tmp_path):
    deck = tmp_path / KNOWN_DECK.name
    shutil.copy(KNOWN_DECK, deck)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    frequency, loop = loopgain.read_loop(tmp_path / "known_loop.dat")
    for f, value in zip(frequency, loop):
        assert value == pytest.approx(known_return_ratio(f), rel=1e-4)
    crossing, phase_margin = loopgain.margin(frequency, loop)
    exact = [known_return_ratio(f) for f in frequency]
    assert phase_margin == pytest.approx(loopgain.margin(frequency, exact)[1], abs=0.05)
    assert phase_margin == pytest.approx(38.54, abs=0.1)

    # the reversed current ratio reads this loop some 10 degrees off
    _, columns = readout.read_columns(tmp_path / "known_loop.dat", ["tv_re", "tv_im", "iz_re", "iz_im"])
    reversed_loop = [loopgain.middlebrook(complex(a, b), -loopgain.current_ratio(complex(c, d)))
                     for a, b, c, d in zip(*columns.values())]
    assert abs(loopgain.margin(frequency, reversed_loop)[1] - phase_margin) > 5


def test_stability_deck_injects_as_the_known_loop():
    # Vz from the OTA output OA to the network OB, Iz from ground into OB
    def sources(path):
        found = {}
        for line in path.read_text().splitlines():
            words = line.split()
            if words and re.fullmatch(r"[VI]z\d*", words[0]):
                found[words[0]] = words[1:3]
        return found

    known = sources(KNOWN_DECK)
    assert known == {"Vz": ["oa", "ob"], "Iz": ["0", "ob"]}
    bench = sources(STABILITY_DECK)
    numbers = {name[2:] for name in bench}
    assert len(numbers) >= 18
    for n in numbers:
        assert bench[f"Vz{n}"] == [f"oa{n}", f"ob{n}"]
        assert bench[f"Iz{n}"] == ["0", f"ob{n}"]
