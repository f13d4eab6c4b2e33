import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import logic_bench as lb  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_clean_log_counts_checks():
    checks, failed, lines = lb.parse_log((CASES / "logic_clean.log").read_text())
    assert (checks, failed, lines) == (4655, 0, [])


def test_failures_are_listed_and_counted():
    checks, failed, lines = lb.parse_log((CASES / "logic_failing.log").read_text())
    assert checks == 579
    assert failed == 2
    assert lines[0].startswith("FAIL windows: window of 576 clk")
    assert lines[1].startswith("FAIL warmup: first frame")


def test_fail_lines_must_match_the_count():
    text = (CASES / "logic_failing.log").read_text()
    with pytest.raises(lb.BenchError):
        lb.parse_log(text.replace("failed = 2", "failed = 1"))
    with pytest.raises(lb.BenchError):
        lb.parse_log(text.replace("failed = 2", "failed = 4"))


def test_run_cut_short_fails():
    text = (CASES / "logic_clean.log").read_text()
    with pytest.raises(lb.BenchError):
        lb.parse_log(text.split("checks =")[0])
    with pytest.raises(lb.BenchError):
        lb.parse_log(text.replace("failed = 0\n", ""))
    with pytest.raises(lb.BenchError):
        lb.parse_log("")


def test_garbled_or_doubled_summary_fails():
    text = (CASES / "logic_clean.log").read_text()
    with pytest.raises(lb.BenchError):
        lb.parse_log(text.replace("checks = 4655", "checks = many"))
    with pytest.raises(lb.BenchError):
        lb.parse_log(text + "checks = 12\n")
    with pytest.raises(lb.BenchError):
        lb.parse_log(text.replace("checks = 4655", "checks = 0"))


def test_missing_parameter_file_fails(tmp_path, capsys):
    assert lb.main([str(tmp_path / "none.txt"), "--out", str(tmp_path)]) == 1
    assert "no parameter file" in capsys.readouterr().err


def test_unknown_group_fails(tmp_path):
    params = tmp_path / "params.txt"
    params.write_text("vdd 1.8\n")
    assert lb.main([str(params), "--out", str(tmp_path), "--groups", "sweep,nothing"]) == 1
