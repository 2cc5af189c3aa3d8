# ============================================================================
# test_results_table.py      README table from sign-off values
# ============================================================================

import pytest

import results_table


@pytest.fixture
def config(tmp_path):
    (tmp_path / "limits.toml").write_text('[[spec]]\nname = "gain"\nfigure = "a.b"\nmin = -1.0\nmax = 1.0\nunit = "%"\n')
    path = tmp_path / "own.toml"
    path.write_text(f'include = "{tmp_path / "limits.toml"}"\n[[spec]]\nname = "wide"\nfigure = "a.c"\nmax = 15.0\nunit = "fF"\nstretch = true\n')
    return path


def test_rows_carry_limit_corner_view_and_run(tmp_path, config):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\ngain,tt,-0.01,%,schematic\nwide,slow_cold,3.2,fF,schematic\n")
    text = results_table.table(values, config, "ci 1")
    assert "| gain | -0.01 % | >= -1, <= 1 | tt | schematic | ci 1 |" in text
    assert "| wide (stretch) | 3.2 fF | <= 15 | slow_cold | schematic | ci 1 |" in text


def test_mismatch_samples_fold_into_their_range(tmp_path, config):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\ngain,tt sample 1,0.3,%,schematic\n"
                      "gain,tt sample 2,-0.5,%,schematic\ngain,tt sample 3,0.1,%,schematic\n")
    text = results_table.table(values, config, "ci")
    assert "| gain | -0.5 to 0.3 % | >= -1, <= 1 | tt, 3 mismatch samples | schematic | ci |" in text
    assert text.count("| gain |") == 1


def test_unknown_row_or_empty_file_fails(tmp_path, config):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nother,tt,1,%,schematic\n")
    with pytest.raises(ValueError):
        results_table.table(values, config, "ci")
    values.write_text("row,where,value,unit,netlist\n")
    with pytest.raises(ValueError):
        results_table.table(values, config, "ci")


def test_missing_file_fails(tmp_path, config):
    assert results_table.main([str(tmp_path / "absent.csv"), "--config", str(config), "--run", "x"]) == 1


def test_rows_of_a_bench_that_reaches_an_extracted_cell_say_so(tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "bench").mkdir()
    (tmp_path / "spice" / "top.spice").write_text(".include core.spice\n")
    (tmp_path / "spice" / "core.spice").write_text(".subckt top a\nXcv a 0 blk\n.ends\n")
    (tmp_path / "bench" / "whole.sp").write_text("* whole\n.include ../spice/top.spice\nx1 a top\n")
    (tmp_path / "bench" / "leaf.sp").write_text("* leaf\nx1 a b other\n")
    (tmp_path / "bench" / "root.sp").write_text("* root\n.include $ROOT/spice/top.spice\n")
    config = tmp_path / "c.toml"
    config.write_text('[[cell]]\nname = "blk"\nextracted = "x.spice"\n'
                      '[[bench]]\nname = "whole"\ndeck = "bench/whole.sp"\n'
                      '[[bench]]\nname = "leaf"\ndeck = "bench/leaf.sp"\n'
                      '[[bench]]\nname = "root"\ndeck = "bench/root.sp"\n'
                      '[[spec]]\nname = "g"\nfigure = "whole.g"\nmax = 1.0\nunit = "%"\n'
                      '[[spec]]\nname = "h"\nfigure = "leaf.h"\nmax = 1.0\nunit = "%"\n'
                      '[[spec]]\nname = "r"\nfigure = "root.r"\nmax = 1.0\nunit = "%"\n')
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\ng,tt,0.5,%,schematic\nh,tt,0.2,%,schematic\n"
                      "r,tt,0.1,%,schematic\n")
    text = results_table.table(values, config, "ci", tmp_path)
    assert "| g | 0.5 % | <= 1 | tt | schematic, blk extracted | ci |" in text
    assert "| h | 0.2 % | <= 1 | tt | schematic | ci |" in text
    assert "| r | 0.1 % | <= 1 | tt | schematic, blk extracted | ci |" in text


def test_a_missing_deck_fails(tmp_path):
    config = tmp_path / "c.toml"
    config.write_text('[[cell]]\nname = "blk"\nextracted = "x.spice"\n'
                      '[[bench]]\nname = "whole"\ndeck = "bench/absent.sp"\n'
                      '[[spec]]\nname = "g"\nfigure = "whole.g"\nmax = 1.0\nunit = "%"\n')
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\ng,tt,0.5,%,schematic\n")
    with pytest.raises(ValueError):
        results_table.table(values, config, "ci", tmp_path)


def test_command_benches_take_their_cells_and_the_model_says_so(tmp_path):
    config = tmp_path / "c.toml"
    config.write_text('[[cell]]\nname = "blk"\nextracted = "x.spice"\n'
                      '[[bench]]\nname = "model"\ncommand = "true"\ncell = ["blk", "ota"]\n'
                      '[[bench]]\nname = "params"\ncommand = "true"\ncell = ["ota"]\n'
                      '[[spec]]\nname = "m"\nfigure = "model.m"\nmax = 1.0\nunit = "%"\n'
                      '[[spec]]\nname = "p"\nfigure = "params.p"\nmin = 80.0\nunit = "dB"\n')
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nm,tt,0.1,%,schematic\np,tt,90,dB,schematic\n")
    text = results_table.table(values, config, "ci", tmp_path)
    assert "| m | 0.1 % | <= 1 | tt | model against schematic, blk extracted | ci |" in text
    assert "| p | 90 dB | >= 80 | tt | schematic | ci |" in text


def test_power_down_rows_say_the_kit_cells_read_low(tmp_path):
    (tmp_path / "limits.toml").write_text('[[spec]]\nname = "powerdown_current"\nfigure = "p.i"\nmax = 500.0\nunit = "nA"\n'
                                          '[[spec]]\nname = "active_current"\nfigure = "w.i"\nmax = 70.0\nunit = "uA"\n')
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\npowerdown_current,fast_hot,119,nA,schematic\n"
                      "active_current,tt,63,uA,schematic\n")
    text = results_table.table(values, tmp_path / "limits.toml", "ci")
    assert f"| fast_hot | schematic; {results_table.KIT_CELLS} | ci |" in text
    assert "| tt | schematic | ci |" in text
    assert "reads low" in results_table.KIT_CELLS
