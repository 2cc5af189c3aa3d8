# ============================================================================
# test_datasheet_table.py    Electrical characteristics from sign-off values
# ============================================================================

import pytest

import datasheet_table
import readout

HEADER = "row,where,value,unit,netlist\n"


@pytest.fixture
def config(tmp_path, monkeypatch):
    path = tmp_path / "own.toml"
    path.write_text('[[spec]]\nname = "gain"\nfigure = "a.gain_pct"\nmin = -2.0\nmax = 2.0\nunit = "%"\n'
                    '[[spec]]\nname = "idd"\nfigure = "a.idd_ua"\nmax = 70.0\nunit = "uA"\ncorners = ["tt"]\n'
                    '[[spec]]\nname = "agree"\nfigure = "m.error_pct"\nmax = 0.5\nunit = "% FS"\n')
    monkeypatch.setattr(datasheet_table, "LINES", [
        {"name": "Gain", "rows": ["gain"], "conditions": "c"},
        {"name": "Current", "rows": ["idd"], "conditions": "c"},
        {"name": "Agreement", "rows": ["agree"], "conditions": "c", "pending": True},
    ])
    return path


def write(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return path


def row_of(text, name):
    return next(line for line in text.splitlines() if line.startswith(f"| {name} |"))


def test_min_typical_max_over_the_corners(tmp_path, config):
    values = write(tmp_path, ["gain,tt,-0.1,%,schematic", "gain,slow_cold,0.3,%,schematic",
                              "gain,fast_hot,-0.5,%,schematic", "idd,tt,60,uA,schematic"])
    text = datasheet_table.table(values, config, "ci 1")
    assert row_of(text, "Gain") == "| Gain | c | -0.5 (fast_hot) | -0.1 | 0.3 (slow_cold) | % | >= -2, <= 2 | schematic | ci 1 |"


def test_extremes_follow_the_values_in_either_order(tmp_path, config):
    values = write(tmp_path, ["gain,tt,0,%,schematic", "gain,slow_cold,-0.5,%,schematic",
                              "gain,fast_hot,0.3,%,schematic", "idd,tt,60,uA,schematic"])
    text = datasheet_table.table(values, config, "ci")
    assert "| -0.5 (slow_cold) | 0 | 0.3 (fast_hot) |" in row_of(text, "Gain")


def test_samples_give_their_range_and_the_tt_mean(tmp_path, config):
    values = write(tmp_path, ["gain,tt sample 1,1.0,%,schematic", "gain,tt sample 2,3.0,%,schematic",
                              "gain,fast_hot sample 1,-4.0,%,schematic", "idd,tt,60,uA,schematic"])
    text = datasheet_table.table(values, config, "ci")
    assert "| -4 (fast_hot) | 2 | 3 (tt) |" in row_of(text, "Gain")


def test_corners_without_a_row_come_from_the_bench_log(tmp_path, config):
    values = write(tmp_path, ["gain,tt,0,%,schematic", "idd,tt,60,uA,schematic"])
    for corner, current in (("slow_cold", 40.0), ("fast_hot", 85.0)):
        (tmp_path / "spec" / "a" / corner).mkdir(parents=True)
        (tmp_path / "spec" / "a" / corner / "post.log").write_text(f"gain_pct = 0.1\nidd_ua = {current}\n")
    text = datasheet_table.table(values, config, "ci", spec_folder=tmp_path / "spec")
    line = row_of(text, "Current")
    assert "| 40 (slow_cold) | 60 | 85 (fast_hot) |" in line
    assert "<= 70 at tt" in line and "bench logs" in line


def test_pending_line_says_not_recorded_and_is_filled_later(tmp_path, config):
    values = write(tmp_path, ["gain,tt,0,%,schematic", "idd,tt,60,uA,schematic"])
    assert "not yet recorded" in row_of(datasheet_table.table(values, config, "ci"), "Agreement")
    values = write(tmp_path, ["gain,tt,0,%,schematic", "idd,tt,60,uA,schematic", "agree,tt,0.2,% FS,model",
                              "agree,slow_cold,0.4,% FS,model", "agree,fast_hot,0.1,% FS,model"])
    line = row_of(datasheet_table.table(values, config, "ci 2"), "Agreement")
    assert "| 0.1 (fast_hot) | 0.2 | 0.4 (slow_cold) |" in line and "| model | ci 2 |" in line


def test_missing_row_fails(tmp_path, config):
    values = write(tmp_path, ["idd,tt,60,uA,schematic"])
    with pytest.raises(readout.MeasurementError):
        datasheet_table.table(values, config, "ci")


def test_garbled_value_or_missing_file_fails(tmp_path, config):
    values = write(tmp_path, ["gain,tt,abc,%,schematic", "idd,tt,60,uA,schematic"])
    with pytest.raises(readout.MeasurementError):
        datasheet_table.table(values, config, "ci")
    assert datasheet_table.main([str(tmp_path / "absent.csv"), "--config", str(config), "--run", "x"]) == 1


def test_update_replaces_only_the_marked_table(tmp_path):
    document = tmp_path / "sheet.md"
    document.write_text(f"before\n{datasheet_table.BEGIN}\nold\n{datasheet_table.END}\nafter\n")
    datasheet_table.update(document, "new")
    assert document.read_text() == f"before\n{datasheet_table.BEGIN}\nnew\n{datasheet_table.END}\nafter\n"
    document.write_text("no markers\n")
    with pytest.raises(readout.MeasurementError):
        datasheet_table.update(document, "new")
