import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import reset_test  # noqa: E402

BENCH = str(ROOT / "benches" / "reset_tb.sv")
CASE = str(ROOT / "tests" / "cases" / "reset_x_sources.sv")



def unknown(tmp_path, *defines, sources=(CASE,), bench=BENCH):
    count, _ = reset_test.run(list(sources), bench, tmp_path, defines=defines)
    return count


def test_clean_copy_counts_nothing(tmp_path):
    assert unknown(tmp_path) == 0


def test_unreset_register_counts_each_sample(tmp_path):
    assert unknown(tmp_path, "UNRESET_VALID") == 16


def test_floating_output_counts(tmp_path):
    assert unknown(tmp_path, "FLOATING_CODE") == 16


def test_two_sources_add(tmp_path):
    assert unknown(tmp_path, "UNRESET_VALID", "FLOATING_CODE") == 32


def test_missing_simulator_fails(tmp_path):
    with pytest.raises(reset_test.ResetTestError):
        reset_test.run([CASE], BENCH, tmp_path, iverilog=str(tmp_path / "no-iverilog"))
    assert reset_test.main([CASE, "--bench", BENCH, "--work", str(tmp_path), "--iverilog", str(tmp_path / "no-iverilog")]) == 1


def test_missing_file_fails(tmp_path):
    with pytest.raises(reset_test.ResetTestError):
        reset_test.run([str(tmp_path / "missing.sv")], BENCH, tmp_path)
    with pytest.raises(reset_test.ResetTestError):
        reset_test.run([CASE], str(tmp_path / "missing_tb.sv"), tmp_path)


def test_compile_error_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module rx_controller (input logic clk;\n")
    assert reset_test.main([str(broken), "--bench", BENCH, "--work", str(tmp_path)]) == 1


def test_bench_without_figure_fails(tmp_path):
    with pytest.raises(reset_test.ResetTestError):
        reset_test.run([CASE], str(ROOT / "tests" / "cases" / "reset_silent_tb.sv"), tmp_path)


def test_garbled_log_fails():
    with pytest.raises(reset_test.ResetTestError):
        reset_test.count_unknown("unknown_outputs = 3\n")
    with pytest.raises(reset_test.ResetTestError):
        reset_test.count_unknown("reset: 28 output bits sampled at 16 falling clk edges in reset\nunknown_outputs = x\n")
    assert reset_test.count_unknown(
        "reset: 28 output bits sampled at 16 falling clk edges in reset\nunknown_outputs = 3\n") == 3
