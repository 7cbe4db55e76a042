"""Figures of an OpenROAD flow run."""

import shutil
from pathlib import Path

import pytest

from measure.flow_report import ReportError, main, read_corner_report, read_flow

CASES = Path(__file__).parent / "cases"


def make_run(folder, corners="flow_corners.txt", route="flow_route.txt", metrics="flow_metrics.json"):
    """Lay out a run's reports and logs as the flow names them; None leaves a file out."""
    reports, logs = folder / "reports", folder / "logs"
    reports.mkdir()
    logs.mkdir()
    for case, target in (
        (corners, reports / "6_finish_corners.rpt"),
        (route, logs / "5_2_route.log"),
        (metrics, logs / "6_report.json"),
    ):
        if case is not None:
            shutil.copy(CASES / case, target)
    return reports, logs


def test_known_answer(tmp_path):
    figures = read_flow(*make_run(tmp_path))
    assert figures["setup_slack_ns"] == pytest.approx(798.4283, abs=1e-4)
    assert figures["hold_slack_ns"] == pytest.approx(0.0938, abs=1e-4)
    assert figures["violations"] == 0
    assert figures["area_um2"] == pytest.approx(1863.04, abs=0.01)
    assert figures["core_area_um2"] == pytest.approx(4444.26, abs=0.01)


def test_negative_slacks_and_violations_add_up(tmp_path):
    run = make_run(tmp_path, corners="flow_corners_negative.txt", route="flow_route_violations.txt")
    figures = read_flow(*run)
    assert figures["setup_slack_ns"] == pytest.approx(-1.25, abs=1e-4)
    assert figures["hold_slack_ns"] == pytest.approx(-0.042, abs=1e-4)
    assert (figures["drc_violations"], figures["antenna_violations"], figures["unrouted_nets"]) == (3, 2, 1)
    assert figures["violations"] == 6


@pytest.mark.parametrize("case", ["flow_corners.txt", "flow_corners_negative.txt"])
def test_worst_slack_in_either_order(tmp_path, case):
    lines = (CASES / case).read_text().splitlines()
    forward = read_corner_report(CASES / case)
    backward_path = tmp_path / "reversed.rpt"
    backward_path.write_text("\n".join(reversed(lines)) + "\n")
    backward = read_corner_report(backward_path)
    assert forward == backward
    slacks = {}
    for line in lines[:4]:
        corner, check, value = line.split()
        slacks.setdefault(check, []).append(float(value))
    assert forward["setup_slack_ns"] == min(slacks["setup_slack_ns"])
    assert forward["hold_slack_ns"] == min(slacks["hold_slack_ns"])


def test_missing_corner_fails(tmp_path):
    path = tmp_path / "slow_only.rpt"
    lines = (CASES / "flow_corners.txt").read_text().splitlines()
    path.write_text("\n".join(line for line in lines if not line.startswith("fast")) + "\n")
    with pytest.raises(ReportError, match="fast"):
        read_corner_report(path)


@pytest.mark.parametrize("case", ["flow_corners_garbled.txt", "flow_corners_no_path.txt"])
def test_garbled_slack_fails(tmp_path, case):
    with pytest.raises(ReportError):
        read_flow(*make_run(tmp_path, corners=case))


def test_garbled_metrics_fail(tmp_path):
    with pytest.raises(ReportError):
        read_flow(*make_run(tmp_path, metrics="flow_corners.txt"))


@pytest.mark.parametrize("left_out", ["corners", "route", "metrics"])
def test_missing_report_fails(tmp_path, left_out):
    with pytest.raises(ReportError, match="cannot read"):
        read_flow(*make_run(tmp_path, **{left_out: None}))


def test_stopped_before_detailed_routing_fails(tmp_path, capsys):
    reports, logs = make_run(tmp_path, corners=None, route=None, metrics=None)
    assert main([str(reports), str(logs)]) == 1
    assert "=" not in capsys.readouterr().out


def test_stopped_during_detailed_routing_fails(tmp_path, capsys):
    reports, logs = make_run(tmp_path, route="flow_route_stopped.txt")
    assert main([str(reports), str(logs)]) == 1
    output = capsys.readouterr()
    assert "=" not in output.out
    assert "did not complete" in output.err


def test_cli_prints_the_figures(tmp_path, capsys):
    reports, logs = make_run(tmp_path)
    assert main([str(reports), str(logs)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "setup_slack_ns = 798.4283" in lines
    assert "hold_slack_ns = 0.0938" in lines
    assert "violations = 0" in lines
    assert "area_um2 = 1863.04" in lines
