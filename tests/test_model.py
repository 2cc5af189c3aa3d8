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

AC    = {"dc_gain_db": 106.1, "gbw_40p_hz": 354074.0, "pm_40p_deg": 60.9, "offset_mv": 0.02}
SWING = {"gain_min_db": 104.3, "out_low": 0.25, "out_high": 1.37}


def test_ota_parameters_convert_units():
    parameters = model.ota_parameters(AC, SWING, {"slew_rise_v_per_us": 0.05, "slew_fall_v_per_us": 0.06})
    assert parameters["ota_ugb_mhz"] == pytest.approx(0.354074)
    assert parameters["ota_gain_db"] == 106.1
    assert parameters["ota_gain_min_db"] == 104.3
    assert (parameters["out_low_v"], parameters["out_high_v"]) == (0.25, 1.37)


@pytest.mark.parametrize("rise, fall", [(0.05, 0.08), (0.08, 0.05)])
def test_the_slower_slew_is_taken_in_either_order(rise, fall):
    parameters = model.ota_parameters(AC, SWING, {"slew_rise_v_per_us": rise, "slew_fall_v_per_us": fall})
    assert parameters["ota_slew_v_per_us"] == 0.05


def test_an_empty_swing_fails():
    with pytest.raises(readout.MeasurementError):
        model.ota_parameters(AC, dict(SWING, out_low=1.37, out_high=0.25),
                             {"slew_rise_v_per_us": 0.05, "slew_fall_v_per_us": 0.05})


def test_strays_from_noise_gains():
    caps = {"cf": 16e-12, "cs": 6e-12, "cfb": 3e-12, "coff": 0.75e-12}
    sensor_gain = (16 + 9 + 20 + 0.33) / 16
    amplifier_gain = (12 + 3 + 0.75 + 0.28) / 3
    cp_sum, cp_sumd = model.strays(caps, sensor_gain, amplifier_gain)
    assert cp_sum == pytest.approx(0.33e-12, rel=1e-9)
    assert cp_sumd == pytest.approx(0.28e-12, rel=1e-9)


def test_a_noise_gain_below_the_known_capacitors_fails():
    caps = {"cf": 16e-12, "cs": 6e-12, "cfb": 3e-12, "coff": 0.75e-12}
    with pytest.raises(readout.MeasurementError):
        model.strays(caps, 2.0, 5.3)


def test_plusargs_give_one_unit_of_each_array():
    caps = {"cf": 16e-12, "cs": 6e-12, "cfb": 3e-12, "coff": 0.75e-12, "cref": 5e-12}
    arguments = model.plusargs({"ota_gain_db": 100.0, "ota_gain_min_db": 90.0}, caps, 1.8, 0.9)
    assert "+cf_unit_pf=4" in arguments
    assert "+cref_unit_pf=0.25" in arguments
    assert "+noise=0" in arguments
    assert not any(argument.startswith("+ota_gain_min_db") for argument in arguments)

# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------


LEVELS = [0.675 + 0.1125 * step for step in range(5)]


def write_transfer(path, levels=LEVELS, split=0.004):
    """transfer.dat columns with one held pair per level: CHOP = 1 above the level, CHOP = 0 below."""
    rows, time = [], 10e-6
    held = [(1.8, 0.0, 0.5, 0.0)]
    for step, level in enumerate(levels):
        held += [(1.8, 1.8, level + split / 2, step), (0.0, 1.8, level - split / 2, step)]
    for chop, ready, value, step in held:
        for valid in (1.8, 0.0):
            columns = [valid, chop, ready, value, step, value, value]
            rows.append(" ".join(f"{time:.9e} {column:.9e}" for column in columns))
            time += 1e-9
        time += 125e-6
    path.write_text("\n".join(rows) + "\n")
    return path


def test_model_samples_read_through_the_transfer_analysis(tmp_path):
    outputs = model.transfer_outputs(write_transfer(tmp_path / "transfer.dat"), GAIN)
    assert outputs == pytest.approx(LEVELS, abs=1e-9)


def test_a_garbled_sample_file_fails(tmp_path):
    path = write_transfer(tmp_path / "transfer.dat")
    lines = path.read_text().splitlines()
    lines[4] = lines[4].replace(lines[4].split()[7], "abc")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(readout.MeasurementError):
        model.transfer_outputs(path, GAIN)


def test_a_missing_sample_file_fails(tmp_path):
    with pytest.raises(OSError):
        model.transfer_outputs(tmp_path / "transfer.dat", GAIN)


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
