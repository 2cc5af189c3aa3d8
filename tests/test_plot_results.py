# ============================================================================
# test_plot_results.py       Figures behind the datasheet plots
# ============================================================================

import math

import pytest

import plot_results
import readout


def test_endpoint_deviation_of_a_bowed_line():
    steps = [0.0, 1.0, 2.0, 3.0, 4.0]
    levels = [0.675 + 0.1125 * step for step in steps]
    levels[2] += 0.1125e-3
    deviation = plot_results.endpoint_deviation_ff(steps, levels)
    assert deviation[2] == pytest.approx(1.0)
    assert deviation[0] == deviation[4] == pytest.approx(0.0)
    falling = [-level for level in levels]
    assert plot_results.endpoint_deviation_ff(steps, falling)[2] == pytest.approx(1.0)


def test_flat_levels_fail():
    with pytest.raises(readout.MeasurementError):
        plot_results.endpoint_deviation_ff([0.0, 1.0], [0.5, 0.5])


def noise_log(folder, terms, reading=None, drop=None):
    lines = [f"{name} = {value}" for name, value in terms.items() if name != drop]
    reading = math.sqrt(sum(v * v for v in terms.values())) if reading is None else reading
    lines += [f"reading_ff = {reading}", f"noise_ff = {reading / math.sqrt(2)}"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "command.log").write_text("\n".join(lines) + "\n")


def test_noise_terms_add_to_the_reading(tmp_path):
    terms = {name: 0.5 for name, _ in plot_results.NOISE_TERMS}
    terms["autozero_ff"] = 1.4
    noise_log(tmp_path, terms)
    figures = plot_results.noise_terms(tmp_path)
    assert figures["autozero_ff"] == 1.4
    assert figures["noise_ff"] == pytest.approx(math.sqrt(8 * 0.25 + 1.96) / math.sqrt(2))


def test_noise_terms_that_miss_the_reading_or_a_line_fail(tmp_path):
    terms = {name: 0.5 for name, _ in plot_results.NOISE_TERMS}
    noise_log(tmp_path, terms, reading=3.0)
    with pytest.raises(readout.MeasurementError):
        plot_results.noise_terms(tmp_path)
    noise_log(tmp_path, terms, drop="farplate_ff")
    with pytest.raises(readout.MeasurementError):
        plot_results.noise_terms(tmp_path)


def test_stray_points_keep_their_sign(tmp_path):
    (tmp_path / "post.log").write_text("shift_ff = -0.4\nshift50_ff = 4.1\n")
    assert plot_results.stray_points(tmp_path) == [(0.0, 0.0), (20.0, -0.4), (50.0, 4.1)]
    (tmp_path / "post.log").write_text("shift_ff = -0.4\n")
    with pytest.raises(readout.MeasurementError):
        plot_results.stray_points(tmp_path)


def test_record_column_skips_comments_and_fails_on_garbage(tmp_path):
    path = tmp_path / "record.csv"
    path.write_text("# made by a record\nsample,residual_ff\n1,-0.3\n2,1.5\n")
    assert plot_results.record_column(path, "residual_ff") == [-0.3, 1.5]
    with pytest.raises(readout.MeasurementError):
        plot_results.record_column(path, "other")
    path.write_text("sample,residual_ff\n1,x\n")
    with pytest.raises(readout.MeasurementError):
        plot_results.record_column(path, "residual_ff")
    path.write_text("sample,residual_ff\n")
    with pytest.raises(readout.MeasurementError):
        plot_results.record_column(path, "residual_ff")


def test_missing_run_folder_fails(tmp_path):
    assert plot_results.main([str(tmp_path / "absent"), "--out", str(tmp_path)]) == 1


def test_record_rows_read_blank_cells_only_where_allowed(tmp_path):
    path = tmp_path / "swing.csv"
    path.write_text("# record\ncf,c0,span_pf\n3,20,6.0\n0,31,\n")
    rows = plot_results.record_rows(path, ["cf", "c0", "span_pf"], blank=("span_pf",))
    assert [(r["cf"], r["c0"], r["span_pf"]) for r in rows] == [(3.0, 20.0, 6.0), (0.0, 31.0, None)]
    with pytest.raises(readout.MeasurementError):
        plot_results.record_rows(path, ["cf", "c0", "span_pf"])
