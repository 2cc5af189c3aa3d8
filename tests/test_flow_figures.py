# ============================================================================
# test_flow_figures.py     Violations and slack of the routed sequencer
# ============================================================================

from pathlib import Path

import pytest

import flow_figures

CASES = Path(__file__).resolve().parent / "cases/flow"


def run(capsys, route="route_clean.log", drc=None, timing=("slow", "fast")):
    drc_path = CASES / drc if drc else CASES / "empty.rpt"
    args = ["--route-log", str(CASES / route), "--drc-report", str(drc_path)]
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
            "--timing", f"slow={CASES / 'timing_slow.log'}", "--timing", f"fast={CASES / 'timing_fast.log'}"]
    assert flow_figures.main(args) == 1
    args[1] = str(CASES / "route_clean.log")
    args[3] = str(tmp_path / "none.rpt")
    assert flow_figures.main(args) == 1
