import os

import pytest

import flow_report

CASES = os.path.join(os.path.dirname(__file__), "cases")
SLOW = os.path.join(CASES, "flow_timing_slow.rpt")
FAST = os.path.join(CASES, "flow_timing_fast.rpt")


def test_one_corner():
    assert flow_report.read_slacks(SLOW) == (3.9743, 0.3963)
    assert flow_report.read_slacks(FAST) == (4.5741, 0.1375)


@pytest.mark.parametrize("order", [[SLOW, FAST], [FAST, SLOW]])
def test_worst_of_both_corners(order):
    # setup is worst at slow, hold at fast
    assert flow_report.worst_slacks(order) == (3.9743, 0.1375)


def test_negative_slack_is_kept(tmp_path):
    report = tmp_path / "late.rpt"
    report.write_text("worst slack max -0.2500\nworst slack min 0.0100\n")
    assert flow_report.worst_slacks([str(report), SLOW]) == (-0.25, 0.01)


@pytest.mark.parametrize("name", ["flow_timing_garbled.rpt", "flow_timing_no_hold.rpt", "absent.rpt"])
def test_bad_report_fails(name):
    with pytest.raises((ValueError, OSError)):
        flow_report.read_slacks(os.path.join(CASES, name))


def test_unconstrained_fails(tmp_path):
    report = tmp_path / "empty.rpt"
    report.write_text("worst slack max INF\nworst slack min INF\n")
    with pytest.raises(ValueError):
        flow_report.read_slacks(str(report))


def test_route_violations():
    assert flow_report.route_violations(os.path.join(CASES, "flow_route.json")) == 3
    with pytest.raises(ValueError):
        flow_report.route_violations(os.path.join(CASES, "flow_route_no_count.json"))


def test_main_prints_figures(capsys):
    status = flow_report.main(
        ["--timing", SLOW, FAST, "--route", os.path.join(CASES, "flow_route.json")])
    assert status == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 3.9743", "hold_slack_ns = 0.1375", "route_violations = 3"]


def test_main_fails_on_missing_report(capsys):
    status = flow_report.main(
        ["--timing", SLOW, os.path.join(CASES, "absent.rpt"),
         "--route", os.path.join(CASES, "flow_route.json")])
    assert status == 1
    assert "=" not in capsys.readouterr().out
