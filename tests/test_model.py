# ============================================================================
# test_model.py              Parameters and comparison of the model bench
# ============================================================================

from pathlib import Path

import pytest

import model
import readout

GAIN  = readout.expected_gain(6e-12, 3e-12, 16e-12, 0.9)

# ----------------------------------------------------------------------------
# Printed figures
# ----------------------------------------------------------------------------

AC_LOG = """Circuit: ota_ac
out_dc = 9.000198272e-01
offset_mv = 1.982720000e-02
dc_gain_db          =  1.060990e+02
gbw_40p_hz          =  3.540740e+05
pm_40p_deg = 6.094460000e+01
"""


def test_figures_read_the_last_value_of_each_name():
    text = AC_LOG + "dc_gain_db          =  9.5e+01\n"
    found = model.figures(text, ["dc_gain_db", "gbw_40p_hz", "offset_mv"], "ota_ac")
    assert found == {"dc_gain_db": 95.0, "gbw_40p_hz": 354074.0, "offset_mv": 0.0198272}


def test_a_missing_figure_fails():
    with pytest.raises(readout.MeasurementError, match="phase_40p"):
        model.figures(AC_LOG, ["phase_40p"], "ota_ac")


@pytest.mark.parametrize("garbled", ["pm_40p_deg = nan", "pm_40p_deg = 6.0e+0.1", "pm_40p_deg = failed"])
def test_a_garbled_figure_fails(garbled):
    with pytest.raises(readout.MeasurementError):
        model.figures(AC_LOG + garbled + "\n", ["pm_40p_deg"], "ota_ac")

# ----------------------------------------------------------------------------
# OTA parameters
# ----------------------------------------------------------------------------

AC    = {"gbw_40p_hz": 354074.0, "offset_mv": 0.02}
SWING = {"gain_min_db": 82.4, "out_low": 0.25, "out_high": 1.37}


def test_ota_parameters_take_the_lowest_gain_over_the_swing():
    parameters = model.ota_parameters(AC, SWING, {"slew_rise_v_per_us": 0.05, "slew_fall_v_per_us": 0.06})
    assert parameters["ota_ugb_mhz"] == pytest.approx(0.354074)
    assert parameters["ota_gain_db"] == 82.4
    assert parameters["ota_offset_mv"] == 0.02
    assert (parameters["out_low_v"], parameters["out_high_v"]) == (0.25, 1.37)


@pytest.mark.parametrize("rise, fall", [(0.05, 0.08), (0.08, 0.05)])
def test_the_slower_slew_is_taken_in_either_order(rise, fall):
    parameters = model.ota_parameters(AC, SWING, {"slew_rise_v_per_us": rise, "slew_fall_v_per_us": fall})
    assert parameters["ota_slew_v_per_us"] == 0.05


def test_an_empty_swing_fails():
    with pytest.raises(readout.MeasurementError):
        model.ota_parameters(AC, dict(SWING, out_low=1.37, out_high=0.25),
                             {"slew_rise_v_per_us": 0.05, "slew_fall_v_per_us": 0.05})


CAPS = {"cf": 16e-12, "cs": 6e-12, "cfb": 3e-12, "coff": 0.75e-12, "cref": 5e-12, "array": 7.75e-12}


def test_strays_from_noise_gains():
    sensor_gain = (16 + 9 + 20 + 0.33) / 16
    reference_gain = (16 + 7.75 + 0.41) / 16
    amplifier_gain = (12 + 3 + 0.75 + 0.28) / 3
    cp_sensor, cp_reference, cp_sumd = model.strays(CAPS, sensor_gain, reference_gain, amplifier_gain)
    assert cp_sensor == pytest.approx(0.33e-12, rel=1e-9)
    assert cp_reference == pytest.approx(0.41e-12, rel=1e-9)
    assert cp_sumd == pytest.approx(0.28e-12, rel=1e-9)


@pytest.mark.parametrize("gains", [(2.0, 1.53, 5.35), (2.85, 1.0, 5.35), (2.85, 1.53, 5.2)])
def test_a_noise_gain_below_the_known_capacitors_fails(gains):
    with pytest.raises(readout.MeasurementError):
        model.strays(CAPS, *gains)

# ----------------------------------------------------------------------------
# Block figures as the model's capacitors, charge and offset
# ----------------------------------------------------------------------------


def model_step(cf, cin, cp, gain):
    """Output step of the model's converter for a 1 V far-plate step."""
    return -cin / (cf + (cf + cin + cp) / gain)


@pytest.mark.parametrize("gain", [1e4, 1e6])
def test_converter_cf_gives_the_model_the_measured_step(gain):
    cin, cp, nominal = 9e-12, 20.3e-12, 16e-12
    measured = model_step(16.02e-12, cin, cp, gain)
    error_pct = 100 * (measured / (-cin / nominal) - 1)
    cf = model.converter_cf(error_pct, nominal, cin, cp, gain)
    assert cf == pytest.approx(16.02e-12, rel=1e-9)
    assert model_step(cf, cin, cp, gain) == pytest.approx(measured, rel=1e-12)


def test_converter_cf_of_an_ideal_amplifier_is_the_step_ratio():
    assert model.converter_cf(-0.1, 16e-12, 9e-12, 20e-12, 1e15) == pytest.approx(16e-12 / 0.999, rel=1e-9)
    assert model.converter_cf(+0.1, 16e-12, 9e-12, 20e-12, 1e15) == pytest.approx(16e-12 / 1.001, rel=1e-9)
    with pytest.raises(readout.MeasurementError):
        model.converter_cf(-100.0, 16e-12, 9e-12, 20e-12, 1e4)


def test_converter_charge_moves_the_output_against_its_sign():
    charge = model.converter_charge(44.4e-6, 16e-12, 9e-12, 20e-12, 1e15)
    assert charge == pytest.approx(-44.4e-6 * 16e-12, rel=1e-9)
    finite = model.converter_charge(44.4e-6, 16e-12, 9e-12, 20e-12, 1e3)
    assert finite == pytest.approx(-44.4e-6 * (16e-12 + 45e-12 / 1e3), rel=1e-9)


def model_amplifier_gain(cs, cfb, coff, cpd, gain):
    return cs / (cfb + (2 * cs + cfb + coff + cpd) / gain)


@pytest.mark.parametrize("gain", [1.3e4, 1.6e5])
def test_amplifier_cs_gives_the_model_the_measured_gain(gain):
    measured = model_amplifier_gain(5.997e-12, 3e-12, 0.75e-12, 0.28e-12, gain)
    cs = model.amplifier_cs(measured, 3e-12, 0.75e-12, 0.28e-12, gain)
    assert cs == pytest.approx(5.997e-12, rel=1e-9)
    assert model.amplifier_cs(2.0, 3e-12, 0.75e-12, 0.28e-12, 1e15) == pytest.approx(6e-12, rel=1e-9)
    with pytest.raises(readout.MeasurementError):
        model.amplifier_cs(-2.0, 3e-12, 0.75e-12, 0.28e-12, gain)


def test_amplifier_level_after_the_auto_zero():
    assert model.amplifier_level(0.9, 6e-12, 3e-12, 0.75e-12, 0.28e-12, 1e15, 0.0) == pytest.approx(0.675)
    assert model.amplifier_level(0.9, 6e-12, 3e-12, 1.5e-12, 0.28e-12, 1e15, 0.0) == pytest.approx(0.45)
    total = 12e-12 + 3e-12 + 0.75e-12 + 0.28e-12
    expected = (2.25e-12 * 0.9 + total * (0.9 / 1e4 + 1e-3 / (1 + 1e4))) / (3e-12 + total / 1e4)
    assert model.amplifier_level(0.9, 6e-12, 3e-12, 0.75e-12, 0.28e-12, 1e4, 1e-3) == pytest.approx(expected, rel=1e-12)

# ----------------------------------------------------------------------------
# Decks and parameter files
# ----------------------------------------------------------------------------


def test_a_block_deck_takes_the_corner_and_drops_the_bench_title(tmp_path):
    (tmp_path / "deck.sp").write_text("* title\nC1 a b 1p\n.control\nrun\n.endc\n.end\n")
    values = {"header": "header.spice", "netlist": "cells.spice"}
    deck = model.block_deck(values, "step", tmp_path / "deck.sp", klu=True).splitlines()
    assert deck == ["* step", ".include header.spice", ".include cells.spice", ".option klu",
                    "C1 a b 1p", ".control", "run", ".endc", ".end"]


def test_parameters_are_written_and_read_back_without_the_reported_figures(tmp_path):
    parameters = {"ota_gain_db": 82.4, "cs_pf": 5.99767, "rst_charge_sensor_fc": -0.711,
                  "sensor_step_error_pct": -0.0966}
    model.write_parameters(tmp_path, parameters)
    assert model.read_parameters(tmp_path / model.PARAMETERS) == {
        "ota_gain_db": 82.4, "cs_pf": 5.99767, "rst_charge_sensor_fc": -0.711}
    assert model.plusargs(parameters, ["+noise=0"])[-1] == "+noise=0"


@pytest.mark.parametrize("text", ["", "ota_gain_db=82\n", "+ota_gain_db=high\n", "+ota_gain_db=nan\n"])
def test_a_garbled_parameter_file_fails(tmp_path, text):
    (tmp_path / "parameters.txt").write_text(text)
    with pytest.raises(readout.MeasurementError):
        model.read_parameters(tmp_path / "parameters.txt")


def test_the_transistor_deck_carries_the_imbalance():
    values = {"header": "header.spice", "netlist": "cells.spice"}
    deck = model.transfer_deck(values, 16e-15).splitlines()
    assert deck[3] == "Cimbalance xdut.xcore.suma xdut.xcore.outa 1.6e-14"
    assert any(line.startswith("Xdut") for line in deck)

# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------


LEVELS = [0.675 + 0.1125 * step for step in range(5)]


def write_transfer(path, levels=LEVELS, split=0.004):
    """transfer.dat columns with one held pair per level: CHOP = 1 split/2 above the level, CHOP = 0 below."""
    rows, time = [], 10e-6
    held = [(1.8, 0.0, 0.5, 0.0)]
    splits = split if isinstance(split, list) else [split] * len(levels)
    for step, (level, gap) in enumerate(zip(levels, splits)):
        held += [(1.8, 1.8, level + gap / 2, step), (0.0, 1.8, level - gap / 2, step)]
    for chop, ready, value, step in held:
        for valid in (1.8, 0.0):
            columns = [valid, chop, ready, value, step, value, value]
            rows.append(" ".join(f"{time:.9e} {column:.9e}" for column in columns))
            time += 1e-9
        time += 125e-6
    path.write_text("\n".join(rows) + "\n")
    return path


def test_model_samples_read_through_the_transfer_analysis(tmp_path):
    splits = [0.001, -0.002, 0.0, 0.003, 0.0015]
    found = model.transfer_pairs(write_transfer(tmp_path / "transfer.dat", split=splits), GAIN)
    assert found["levels"] == pytest.approx(LEVELS, abs=1e-9)
    assert found["splits"] == pytest.approx(splits, abs=1e-9)
    assert found["gain_error_pct"] == pytest.approx(0.0, abs=1e-6)


def test_the_gain_error_follows_the_levels(tmp_path):
    levels = [0.675 + 0.1125 * 0.998 * step for step in range(5)]
    found = model.transfer_pairs(write_transfer(tmp_path / "transfer.dat", levels), GAIN)
    assert found["gain_error_pct"] == pytest.approx(-0.2, abs=1e-6)


def test_a_garbled_sample_file_fails(tmp_path):
    path = write_transfer(tmp_path / "transfer.dat")
    lines = path.read_text().splitlines()
    lines[4] = lines[4].replace(lines[4].split()[7], "abc")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(readout.MeasurementError):
        model.transfer_pairs(path, GAIN)


def test_a_missing_sample_file_fails(tmp_path):
    with pytest.raises(OSError):
        model.transfer_pairs(tmp_path / "transfer.dat", GAIN)


def test_error_is_the_largest_difference_in_either_order():
    full_scale = GAIN * 4e-12
    model_outputs = [0.675, 0.7875, 0.9, 1.0125, 1.125]
    shifted = [0.675, 0.7875 + 0.00045, 0.9, 1.0125 - 0.0009, 1.125]
    assert model.error_pct(model_outputs, shifted, full_scale) == pytest.approx(0.2)
    assert model.error_pct(shifted, model_outputs, full_scale) == pytest.approx(0.2)


def test_error_needs_as_many_outputs_on_each_side():
    with pytest.raises(readout.MeasurementError):
        model.error_pct([0.675, 0.7875], [0.675], 0.45)
    with pytest.raises(readout.MeasurementError):
        model.error_pct([], [], 0.45)

# ----------------------------------------------------------------------------
# Transistor deck
# ----------------------------------------------------------------------------


def test_flatten_writes_includes_in_place(tmp_path):
    (tmp_path / "sub").mkdir()
    (tmp_path / "sub" / "inner.spice").write_text('.model m d_cosim simulation="$ROOT/lib.so"\n')
    (tmp_path / "sub" / "outer.spice").write_text(".include inner.spice\nR1 a b 1k\n")
    (tmp_path / "deck.sp").write_text("* title\n.include sub/outer.spice\n.end\n")
    text = model.flatten(tmp_path / "deck.sp", root=Path("/project"))
    assert text.splitlines() == ["* title", '.model m d_cosim simulation="/project/lib.so"', "R1 a b 1k", ".end"]


def test_a_missing_include_fails(tmp_path):
    (tmp_path / "deck.sp").write_text("* title\n.include nowhere.spice\n")
    with pytest.raises(OSError):
        model.flatten(tmp_path / "deck.sp")


CORE = """.subckt cv_core SUM OUT VREF
X1 SUM OUT sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
.ends
"""


def test_the_extracted_core_passes_and_a_schematic_fails():
    model.check_extracted("* cells\n" + CORE.replace("X1 SUM", "X1  SUM"), CORE)
    with pytest.raises(readout.MeasurementError):
        model.check_extracted(CORE.replace("l=11.03", "l=11.5"), CORE)
    with pytest.raises(readout.MeasurementError):
        model.check_extracted("* no core\n", CORE)

# ----------------------------------------------------------------------------
# Reuse of an earlier transistor run
# ----------------------------------------------------------------------------


def key_inputs(tmp_path, folder, netlist=CORE):
    """A project root with a d_cosim library, and a run folder with its header and netlist."""
    root = tmp_path / folder
    (root / "run").mkdir(parents=True)
    cosim = root / "sequencer_cosim.so"
    cosim.write_bytes(b"\x7fELF library")
    header = root / "run" / "header.spice"
    header.write_text(".temp 27\n.option reltol=1e-4\n")
    cells = root / "run" / "cells.spice"
    cells.write_text(netlist)
    values = {"header": str(header), "netlist": str(cells)}
    text = f"* transfer\n.include {header}\n.include {cells}\n.model seq d_cosim simulation=\"{root}/sequencer_cosim.so\"\n"
    return text, values, root, cosim


def test_a_copy_of_the_project_gives_the_same_key(tmp_path):
    first = key_inputs(tmp_path, "project")
    second = key_inputs(tmp_path, "copy")
    assert model.transistor_key(*first) == model.transistor_key(*second)


@pytest.mark.parametrize("change", ["netlist", "header", "deck", "cosim"])
def test_any_changed_input_gives_another_key(tmp_path, change):
    text, values, root, cosim = key_inputs(tmp_path, "project")
    before = model.transistor_key(text, values, root, cosim)
    if change == "netlist":
        Path(values["netlist"]).write_text(CORE.replace("l=11.03", "l=11.5"))
    elif change == "header":
        Path(values["header"]).write_text(".temp 85\n.option reltol=1e-4\n")
    elif change == "deck":
        text += "Cimbalance a b 1.6e-14\n"
    else:
        cosim.write_bytes(b"\x7fELF another library")
    assert model.transistor_key(text, values, root, cosim) != before


def test_a_stored_run_is_reused_and_a_damaged_one_is_not(tmp_path):
    cache, run, other = tmp_path / "cache", tmp_path / "run", tmp_path / "other"
    run.mkdir(); other.mkdir()
    write_transfer(run / "transfer.dat")
    model.store_transfer("k1", run, cache)
    found = model.cached_transfer("k1", other, cache)
    assert found == other / "transfer.dat"
    assert found.read_bytes() == (run / "transfer.dat").read_bytes()
    assert model.cached_transfer("k2", other, cache) is None
    stored = cache / "k1" / "transfer.dat"
    stored.write_bytes(stored.read_bytes()[:-20])
    (other / "transfer.dat").unlink()
    assert model.cached_transfer("k1", other, cache) is None
    assert not (other / "transfer.dat").exists()


def test_the_transistors_run_once_for_the_same_inputs(tmp_path, monkeypatch):
    text, values, root, cosim = key_inputs(tmp_path, "project")
    runs = []

    def simulate(folder, name, deck, minutes):
        runs.append(folder)
        write_transfer(folder / "transfer.dat")

    monkeypatch.setattr(model, "simulate", simulate)
    monkeypatch.setattr(model, "check_extracted", lambda netlist, extracted: None)
    monkeypatch.setattr(model, "COSIM", cosim)
    monkeypatch.setattr(model, "EXTRACTED", Path(values["netlist"]))
    monkeypatch.setattr(model, "transistor_key",
                        lambda deck, values: "same" if "l=11.03" in Path(values["netlist"]).read_text() else "changed")
    cache = tmp_path / "cache"
    first = model.run_transistors(tmp_path / "a", values, cache)
    second = model.run_transistors(tmp_path / "b", values, cache)
    assert len(runs) == 1 and first.read_bytes() == second.read_bytes()
    Path(values["netlist"]).write_text(CORE.replace("l=11.03", "l=11.5"))
    model.run_transistors(tmp_path / "c", values, cache)
    assert len(runs) == 2
