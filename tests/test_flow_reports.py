import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

import reports  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"


def text(name):
    return (CASES / name).read_text()


def test_routing_violations_counted():
    assert reports.routing_violations(text("clean_drc.rpt")) == 0
    assert reports.routing_violations(text("drc_three.rpt")) == 3


def test_antenna_nets_counted():
    assert reports.antenna_violations("") == 0
    assert reports.antenna_violations(text("antenna_two.log")) == 2
    assert reports.antenna_violations(text("antenna_summary.log")) == 1


def test_antenna_summary_disagreeing_fails():
    garbled = text("antenna_summary.log").replace("Number of nets violated: 1", "Number of nets violated: 4")
    with pytest.raises(reports.ReportError):
        reports.antenna_violations(garbled)


def test_garbled_reports_fail():
    with pytest.raises(reports.ReportError):
        reports.routing_violations("route finished\n")
    with pytest.raises(reports.ReportError):
        reports.antenna_violations("antenna check finished\n")


def test_worst_of_setup_and_hold():
    assert reports.worst_slack(text("sta_slow.log")) == pytest.approx(0.30385, abs=1e-5)
    assert reports.worst_slack(text("sta_fast.log")) == pytest.approx(-0.042)
    assert reports.worst_slack("slack setup -1.5\nslack hold 2.0\n") == -1.5
    assert reports.worst_slack("slack setup 2.0\nslack hold -1.5\n") == -1.5


def test_slack_missing_or_unconstrained_fails():
    for bad in ("slack setup 1.0\n", "slack setup 1.0\nslack hold INF\n", "slack setup 1e+30\nslack hold 1\n",
                "slack setup 1.0\nslack hold nan\n", "slack setup x\nslack hold 1\n", ""):
        with pytest.raises(reports.ReportError):
            reports.worst_slack(bad)


def flow_tree(tmp_path, drc="drc_three.rpt", antenna="antenna_two.log"):
    folder = tmp_path / "reports"
    folder.mkdir()
    if drc:
        shutil.copy(CASES / drc, folder / "5_route_drc.rpt")
    if antenna:
        shutil.copy(CASES / antenna, folder / "drt_antennas.log")
    return folder


def test_figures_add_drc_and_antennas(tmp_path):
    folder = flow_tree(tmp_path)
    values = reports.figures(folder, CASES / "sta_slow.log", CASES / "sta_fast.log")
    assert values["violations"] == 5
    assert values["slack_slow_ns"] == pytest.approx(0.30385, abs=1e-5)
    assert values["slack_fast_ns"] == pytest.approx(-0.042)


def test_missing_report_fails(tmp_path, capsys):
    for drc, antenna in (("drc_three.rpt", None), (None, "antenna_two.log")):
        base = tmp_path / f"{drc}{antenna}"
        base.mkdir()
        folder = flow_tree(base, drc, antenna)
        with pytest.raises(reports.ReportError):
            reports.figures(folder, CASES / "sta_slow.log", CASES / "sta_fast.log")
        assert reports.main([str(folder), str(CASES / "sta_slow.log"), str(CASES / "sta_fast.log")]) == 1
    whole = tmp_path / "whole"
    whole.mkdir()
    folder = flow_tree(whole)
    assert reports.main([str(folder), str(tmp_path / "no_sta.log"), str(CASES / "sta_fast.log")]) == 1
