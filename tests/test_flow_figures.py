# ============================================================================
# test_flow_figures.py     Violations and slack of the routed sequencer
# ============================================================================

from pathlib import Path

import pytest

import flow_figures

CASES = Path(__file__).resolve().parent / "cases/flow"


def run(capsys, route="route_clean.log", drc=None, timing=("slow", "fast"), final="finish_clean.rpt"):
    drc_path = CASES / drc if drc else CASES / "empty.rpt"
    args = ["--route-log", str(CASES / route), "--drc-report", str(drc_path),
            "--final-report", str(CASES / final)]
    for corner in timing:
        args += ["--timing", f"{corner}={CASES / f'timing_{corner}.log'}"]
    status = flow_figures.main(args)
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return status, figures


def test_clean_route_known_answer(capsys):
    status, figures = run(capsys)
    assert status == 0
    assert figures["violations"] == 0
    assert figures["setup_slack_ns"] == pytest.approx(19.11)
    assert figures["hold_slack_ns"] == pytest.approx(0.1461)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.4812)


def test_violations_add_routing_and_last_antenna_check(capsys):
    status, figures = run(capsys, route="route_dirty.log", drc="drc_dirty.rpt")
    assert status == 0
    assert figures["violations"] == 3 + 2


def test_final_report_counts_each_drive_check(capsys):
    status, figures = run(capsys, final="finish_dirty.rpt")
    assert status == 0
    assert (figures["slew_violations"], figures["capacitance_violations"], figures["fanout_violations"]) == (137, 71, 17)
    assert figures["violations"] == 137 + 71 + 17


def test_every_kind_of_violation_adds_up(capsys):
    status, figures = run(capsys, route="route_dirty.log", drc="drc_dirty.rpt", final="finish_dirty.rpt")
    assert status == 0
    assert figures["violations"] == 3 + 2 + 137 + 71 + 17


def test_clean_final_report_reads_zero():
    counts = flow_figures.drive_violations((CASES / "finish_clean.rpt").read_text())
    assert counts == {"slew": 0, "capacitance": 0, "fanout": 0}


@pytest.mark.parametrize("old, new", [
    ("max cap violation count 71\n", ""),
    ("max slew violation count 137\n", "max slew violation count 137\nmax slew violation count 137\n"),
    ("max fanout violation count 17", "max fanout violation count -"),
    ("max fanout violation count 17", "max fanout violation count 16"),
    ("finish report_check_types -max_slew -max_cap -max_fanout -violators", "finish report_check_types"),
])
def test_garbled_final_report_fails(old, new):
    text = (CASES / "finish_dirty.rpt").read_text()
    assert text.count(old) == 1
    with pytest.raises(flow_figures.readout.MeasurementError):
        flow_figures.drive_violations(text.replace(old, new))


def test_violator_left_out_of_the_counts_fails():
    text = (CASES / "finish_clean.rpt").read_text()
    marker = "-violators\n" + "-" * 74 + "\n"
    assert text.count(marker) == 1
    text = text.replace(marker, marker + "_100_/A1    0.30    0.44   -0.14 (VIOLATED)\n")
    with pytest.raises(flow_figures.readout.MeasurementError):
        flow_figures.drive_violations(text)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_unequal_corners_in_either_order(capsys, order):
    status, figures = run(capsys, timing=order)
    assert status == 0
    assert figures["setup_slack_ns"] == pytest.approx(19.11)
    assert figures["hold_slack_ns"] == pytest.approx(0.1461)


def test_negative_slack_is_kept():
    logs = {"slow": "corner slow setup_slack_ns -0.25\ncorner slow hold_slack_ns 0.3\n",
            "fast": "corner fast setup_slack_ns 2.0\ncorner fast hold_slack_ns -0.02\n"}
    setup, hold, _ = flow_figures.worst_slack(logs)
    assert (setup, hold) == (-0.25, -0.02)


def test_missing_corner_fails(capsys):
    status, _ = run(capsys, timing=("slow",))
    assert status == 1


@pytest.mark.parametrize("text", [
    "",
    "corner slow setup_slack_ns 1.0\n",
    "corner slow setup_slack_ns 1.0\ncorner slow hold_slack_ns INF\n",
    "corner fast setup_slack_ns 1.0\ncorner fast hold_slack_ns 1.0\n",
    "corner slow setup_slack_ns 1.0\ncorner slow setup_slack_ns 2.0\ncorner slow hold_slack_ns 1.0\n",
])
def test_garbled_timing_log_fails(text):
    with pytest.raises(flow_figures.readout.MeasurementError):
        flow_figures.corner_slack(text, "slow")


def test_drc_report_that_disagrees_fails(capsys):
    status, _ = run(capsys, route="route_dirty.log")
    assert status == 1


@pytest.mark.parametrize("text", ["", "[INFO DRT-0199]   Number of violations = 0.\n",
                                  "[INFO ANT-0002] Found 0 net violations.\n"])
def test_truncated_route_log_fails(tmp_path, text):
    with pytest.raises(flow_figures.readout.MeasurementError):
        flow_figures.route_violations(text, "") + flow_figures.antenna_violations(text)


def test_missing_report_fails(capsys, tmp_path):
    args = ["--route-log", str(tmp_path / "none.log"), "--drc-report", str(CASES / "empty.rpt"),
            "--final-report", str(CASES / "finish_clean.rpt"),
            "--timing", f"slow={CASES / 'timing_slow.log'}", "--timing", f"fast={CASES / 'timing_fast.log'}"]
    assert flow_figures.main(args) == 1
    args[1] = str(CASES / "route_clean.log")
    args[3] = str(tmp_path / "none.rpt")
    assert flow_figures.main(args) == 1
    args[3] = str(CASES / "empty.rpt")
    args[5] = str(tmp_path / "none.rpt")
    assert flow_figures.main(args) == 1
    args[5] = str(CASES / "empty.rpt")
    assert flow_figures.main(args) == 1
