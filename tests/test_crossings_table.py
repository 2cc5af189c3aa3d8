# ============================================================================
# test_crossings_table.py    Record of the crossing runs
# ============================================================================

import pytest

import crossings_table

LOG = """tgate_ron ff_hot_low: ron_max_kohm=4.8168, ron_0v9_kohm=4.5838
row dr4_switch_ron, met on the schematic: 4.583752 kohm (at most 50) at ff_hot_low
tgate_ron ss_passive_low: ron_max_kohm=60.1, ron_0v9_kohm=55.2
row dr4_switch_ron, missed on the schematic: 55.2 kohm (at most 50) at ss_passive_low
run failed: ota_ac at ff_hot_low
""".splitlines()


def test_figures_and_rows_by_run():
    runs = crossings_table.parse(LOG)
    assert [(run["bench"], run["corner"]) for run in runs] == [
        ("tgate_ron", "ff_hot_low"), ("tgate_ron", "ss_passive_low"), ("ota_ac", "ff_hot_low")]
    assert runs[0]["figures"]["ron_0v9_kohm"] == "4.5838"
    assert runs[1]["rows"] == [("dr4_switch_ron", "missed", "55.2 kohm (at most 50)")]
    assert runs[2]["failed"]


def test_misses_and_failures_are_counted_and_shown():
    text = crossings_table.markdown(crossings_table.parse(LOG), "test")
    assert "1 row misses, 1 runs that failed" in text
    assert "dr4_switch_ron missed (55.2 kohm (at most 50))" in text
    assert "| ff_hot_low | run failed" in text


def test_a_corner_with_parameters_keeps_its_name():
    runs = crossings_table.parse([
        "transfer fast_hot: gain_error_pct=-0.05, inl_pct=0.001",
        "transfer fast_hot vddd=1.62: gain_error_pct=-0.19, inl_pct=0.0025",
        "row transfer, met on the schematic: -0.05 % (at least -2, at most 2) at fast_hot",
        "row r3_inl, missed on the schematic: 0.2 % FS (at most 0.1) at fast_hot vddd=1.62",
    ])
    assert [run["corner"] for run in runs] == ["fast_hot", "fast_hot vddd=1.62"]
    assert runs[0]["figures"]["inl_pct"] == "0.001"
    assert runs[1]["figures"]["inl_pct"] == "0.0025"
    assert runs[0]["rows"] == [("transfer", "met", "-0.05 % (at least -2, at most 2)")]
    assert runs[1]["rows"] == [("r3_inl", "missed", "0.2 % FS (at most 0.1)")]


def test_a_row_at_a_corner_without_figures_fails():
    with pytest.raises(crossings_table.LogError):
        crossings_table.parse(["transfer fast_hot: gain_error_pct=-0.05",
                               "row transfer, met on the schematic: -0.05 % (at most 2) at slow_cold"])


def test_a_row_line_that_does_not_parse_fails():
    with pytest.raises(crossings_table.LogError):
        crossings_table.parse(["transfer fast_hot: gain_error_pct=-0.05", "row transfer met somewhere"])


def test_garbled_line_fails():
    with pytest.raises(crossings_table.LogError):
        crossings_table.parse(["something else entirely"])


def test_row_before_figures_fails():
    with pytest.raises(crossings_table.LogError):
        crossings_table.parse(["row dr4_switch_ron, met on the schematic: 4.5 kohm (at most 50) at tt"])


def test_empty_log_fails():
    with pytest.raises(crossings_table.LogError):
        crossings_table.parse([])


def test_limit_text_stays_whole_in_the_value():
    runs = crossings_table.parse(["tswitch_leak ff_hot_low: leak_pa=-0.59",
                                  "row dr4_summing_leak, met on the schematic: -0.59 pA (at least -10, at most 10) at ff_hot_low"])
    assert runs[0]["rows"] == [("dr4_summing_leak", "met", "-0.59 pA (at least -10, at most 10)")]


def run_log(folder, bench, corner, text):
    path = folder / f"{bench}.{corner}" / "spec" / bench / corner
    path.mkdir(parents=True)
    (path / "run.log").write_text(text)


def test_a_shortened_line_is_filled_from_the_run_folder(tmp_path):
    runs = crossings_table.parse(["phase_delay ff_vddd_low: exc_delay_us=0.0358, rst_lead_ns=33.7 and 69 more"])
    run_log(tmp_path, "phase_delay", "ff_vddd_low", "gap_max_ns = 9.5\ngap_min_ns = 1.25\nother text\n")
    crossings_table.fill_from_runs(runs, tmp_path)
    assert runs[0]["figures"]["gap_min_ns"] == "1.25"
    assert runs[0]["figures"]["exc_delay_us"] == "0.0358"


def test_a_figure_of_the_post_script_is_filled_from_its_log(tmp_path):
    runs = crossings_table.parse(["stability ss_passive_low: conv_reset_cf0_small_pm_deg=77.5 and 40 more"])
    run_log(tmp_path, "stability", "ss_passive_low", "v(ob1) = 0.9\n")
    where = tmp_path / "stability.ss_passive_low" / "spec" / "stability" / "ss_passive_low"
    (where / "post.log").write_text("pm_deg = 56.94\npm_extra_deg = 54.1\nop_mv = 0.9047\n")
    crossings_table.fill_from_runs(runs, tmp_path)
    assert runs[0]["figures"]["pm_deg"] == "56.94"
    assert runs[0]["figures"]["pm_extra_deg"] == "54.1"
    assert runs[0]["figures"]["op_mv"] == "0.9047"


def test_a_missing_run_folder_fails_when_a_figure_is_short(tmp_path):
    runs = crossings_table.parse(["phase_delay ff_vddd_low: exc_delay_us=0.0358"])
    with pytest.raises(crossings_table.LogError):
        crossings_table.fill_from_runs(runs, tmp_path)


def test_a_figure_absent_from_both_stays_not_available(tmp_path):
    runs = crossings_table.parse(["phase_delay slow_cold: exc_delay_us=0.09"])
    run_log(tmp_path, "phase_delay", "slow_cold", "rst_lead_ns = 85\n")
    crossings_table.fill_from_runs(runs, tmp_path)
    text = crossings_table.markdown(runs, "test")
    assert "| slow_cold | n/a | 0.09 | 85 |" in text


def test_a_shortened_line_keeps_its_last_value_clean():
    runs = crossings_table.parse(["phase_delay tt: exc_delay_us=0.05, t_ex=6.02e-06 and 69 more"])
    assert runs[0]["figures"]["t_ex"] == "6.02e-06"
