import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import params_drift  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "params"


def test_reads_a_committed_file_with_its_comment_line():
    values = params_drift.read_params(CASES / "committed.txt")
    assert values["rint"] == pytest.approx(414426)
    assert values["offset_v"] == pytest.approx(-9.94679e-05)


def test_same_values_do_not_drift():
    values = params_drift.read_params(CASES / "committed.txt")
    worst, name, lines = params_drift.drift(dict(values), values)
    assert worst == 0
    assert len(lines) == len(values)


def test_a_half_percent_move_is_at_the_tolerance():
    values = params_drift.read_params(CASES / "committed.txt")
    moved = dict(values, rint=values["rint"] * 1.0075)
    worst, name, _ = params_drift.drift(moved, values)
    assert name == "rint"
    assert worst == pytest.approx(1.5)


def test_offsets_use_an_absolute_window():
    values = params_drift.read_params(CASES / "committed.txt")
    moved = dict(values, offset_v=values["offset_v"] + 10e-6, cmp_offset_v=5e-6)
    worst, name, _ = params_drift.drift(moved, values)
    assert name == "offset_v"
    assert worst == pytest.approx(0.5)


def test_a_zero_parameter_that_moves_is_infinite():
    values = dict(params_drift.read_params(CASES / "committed.txt"), line_c=0.0)
    worst, name, _ = params_drift.drift(dict(values, line_c=1e-15), values)
    assert name == "line_c" and math.isinf(worst)


def test_a_parameter_in_one_set_only_drifts_without_bound():
    values = params_drift.read_params(CASES / "committed.txt")
    worst, name, lines = params_drift.drift(dict(values, extra=1.0), values)
    assert name == "extra" and math.isinf(worst)
    assert "extra only in the measured set" in lines


def test_no_parameters_is_an_error():
    with pytest.raises(params_drift.DriftError):
        params_drift.drift({}, {})


def test_an_unreadable_line_is_an_error():
    with pytest.raises(params_drift.DriftError):
        params_drift.read_params(CASES / "unreadable.txt")
