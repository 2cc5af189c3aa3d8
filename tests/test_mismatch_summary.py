# ============================================================================
# test_mismatch_summary.py   Statistics of a mismatch run
# ============================================================================

import math

import pytest

import mismatch_summary
import readout

HEADER = "row,where,value,unit,netlist\n"


def write(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return path


def test_known_mean_and_sigma(tmp_path):
    path = write(tmp_path, ["residual,tt sample 1,1.0,fF,schematic",
                            "residual,tt sample 2,3.0,fF,schematic",
                            "dr1_gp_leakage,tt,-0.4,fF,schematic"])
    result = mismatch_summary.statistics(mismatch_summary.sample_values(path, "residual"), -5, 5)
    assert result["count"] == 2
    assert result["mean"] == pytest.approx(2.0)
    assert result["sigma"] == pytest.approx(math.sqrt(2.0))
    assert result["outside"] == []


def test_worst_is_nearest_a_limit_in_either_order():
    first = mismatch_summary.statistics({1: -4.5, 2: 3.0}, -5, 5)
    second = mismatch_summary.statistics({1: 3.0, 2: -4.5}, -5, 5)
    assert first["worst"] == second["worst"] == -4.5
    assert mismatch_summary.statistics({1: 4.6, 2: -4.5}, -5, 5)["worst"] == 4.6


def test_samples_outside_are_listed():
    result = mismatch_summary.statistics({1: 5.2, 2: 0.0, 3: -6.0}, -5, 5)
    assert result["outside"] == [1, 3]
    assert result["worst"] == -6.0


def test_missing_row_fails(tmp_path):
    path = write(tmp_path, ["dr1_gp_leakage,tt,-0.4,fF,schematic"])
    with pytest.raises(readout.MeasurementError):
        mismatch_summary.sample_values(path, "residual")


def test_garbled_value_fails(tmp_path):
    path = write(tmp_path, ["residual,tt sample 1,abc,fF,schematic"])
    with pytest.raises(readout.MeasurementError):
        mismatch_summary.sample_values(path, "residual")


def test_missing_columns_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("a,b\n1,2\n")
    with pytest.raises(readout.MeasurementError):
        mismatch_summary.sample_values(path, "residual")


def test_one_sample_is_no_statistic():
    with pytest.raises(readout.MeasurementError):
        mismatch_summary.statistics({1: 0.0}, -5, 5)
