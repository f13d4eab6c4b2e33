import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import model_records as mr  # noqa: E402

CASES = ROOT / "tests" / "cases"


# endpoint line

def bowed(touch, bow):
    # a straight line of 2 mV/fF with a parabola of `bow` volts at mid-scale
    touch = np.asarray(touch, dtype=float)
    return 0.002 * touch + bow * 4 * touch * (300 - touch) / 300 ** 2


def test_endpoint_error_of_a_parabola():
    touch = np.arange(301)
    error, where = mr.endpoint_error(touch, bowed(touch, 0.006))
    assert error == pytest.approx(100 * 0.006 / 0.6, rel=1e-9)
    assert where == 150


def test_endpoint_error_keeps_the_sign_and_scales():
    touch = np.arange(301)
    low, _ = mr.endpoint_error(touch, bowed(touch, -0.003))
    high, _ = mr.endpoint_error(touch, bowed(touch, 0.006))
    assert low == pytest.approx(-0.5, rel=1e-9)
    assert high == pytest.approx(2 * -low, rel=1e-9)


def test_endpoint_error_of_a_falling_output_is_a_share_of_its_size():
    touch = np.arange(301)
    error, _ = mr.endpoint_error(touch, -bowed(touch, 0.006))
    assert error == pytest.approx(-1.0, rel=1e-9)


def test_endpoint_error_picks_the_larger_deviation_in_either_order():
    touch = np.array([0.0, 100.0, 200.0, 300.0])
    out = 0.002 * touch + np.array([0.0, 0.001, -0.003, 0.0])
    error, where = mr.endpoint_error(touch, out)
    assert (error, where) == (pytest.approx(-0.5), 200)
    out = 0.002 * touch + np.array([0.0, -0.003, 0.001, 0.0])
    error, where = mr.endpoint_error(touch, out)
    assert (error, where) == (pytest.approx(-0.5), 100)


def test_endpoint_error_needs_points_and_signal():
    with pytest.raises(mr.RecordError):
        mr.endpoint_error([0, 300], [0.0, 0.6])
    with pytest.raises(mr.RecordError):
        mr.endpoint_error([0, 100, 300], [0.1, 0.1, 0.1])
    with pytest.raises(mr.RecordError):
        mr.endpoint_error([0, 100, 300], [0.1, 0.2])


# worst and residuals

def test_worst_magnitude_in_both_orders():
    assert mr.worst_magnitude([1.0, -3.0, 2.0]) == -3.0
    assert mr.worst_magnitude([2.0, -3.0, 1.0]) == -3.0
    assert mr.worst_magnitude([-2.0, 4.0]) == 4.0
    assert mr.worst_magnitude([4.0, -2.0]) == 4.0
    with pytest.raises(mr.RecordError):
        mr.worst_magnitude([])


def test_residual_summary_known_answer():
    parts = {0: [1.0, -7.0, 2.0, 0.0], 1: [3.0, 5.9, -6.0, 1.0]}
    summary = mr.residual_summary(parts)
    assert summary["calibrations"] == 8
    assert summary["share_above_pct"] == pytest.approx(12.5)
    assert summary["parts_above"] == 1
    assert summary["parts"] == 2
    assert summary["mean_ff"] == pytest.approx(25.9 / 8)
    assert summary["worst_ff"] == -7.0


def test_residual_summary_worst_in_both_orders():
    first = mr.residual_summary({0: [6.5], 1: [-9.0]})
    second = mr.residual_summary({0: [-9.0], 1: [6.5]})
    assert first["worst_ff"] == second["worst_ff"] == -9.0
    assert first["parts_above"] == second["parts_above"] == 2


def test_residual_summary_needs_calibrations():
    with pytest.raises(mr.RecordError):
        mr.residual_summary({})
    with pytest.raises(mr.RecordError):
        mr.residual_summary({0: [1.0], 1: []})


# display and settling

def test_shift_is_a_signed_share_of_the_signal():
    assert mr.shift_pct(0.66, 0.6, 0.6) == pytest.approx(10.0)
    assert mr.shift_pct(0.54, 0.6, 0.6) == pytest.approx(-10.0)
    assert mr.shift_pct(0.66, 0.6, -0.3) == pytest.approx(20.0)
    with pytest.raises(mr.RecordError):
        mr.shift_pct(0.6, 0.6, 0.0)


def test_settling_error_counts_a_loss_as_positive():
    assert mr.settling_error_pct(0.95, 1.0) == pytest.approx(5.0)
    assert mr.settling_error_pct(1.02, 1.0) == pytest.approx(-2.0)
    assert mr.settling_error_pct(0.45, 0.5) == pytest.approx(10.0)
    with pytest.raises(mr.RecordError):
        mr.settling_error_pct(1.0, 0.0)


def test_rate_at_the_limit_is_interpolated():
    rates = [100.0, 300.0, 400.0, 500.0]
    errors = [0.0, 2.0, 4.0, 8.0]
    assert mr.highest_rate_within(rates, errors) == pytest.approx(425.0)
    assert mr.highest_rate_within(list(reversed(rates)), list(reversed(errors))) == pytest.approx(425.0)
    assert mr.highest_rate_within(rates, [0.0, -2.0, -4.0, -8.0]) == pytest.approx(425.0)


def test_rate_at_the_limit_over_and_out_of_the_sweep():
    assert mr.highest_rate_within([100.0, 400.0], [0.0, 3.0]) is None
    with pytest.raises(mr.RecordError):
        mr.highest_rate_within([100.0, 400.0], [6.0, 7.0])
    with pytest.raises(mr.RecordError):
        mr.highest_rate_within([], [])


# the bench's output

def test_points_of_a_finished_run():
    points = mr.parse_points((CASES / "model_records_windows.log").read_text())
    assert len(points) == 8
    assert points[0] == {"rate": 1.0, "periods": 8.0, "zero_v": 0.000208414654, "touch100_v": 0.0459186855,
                         "full_scale_ff": 2000.0, "limited_by_cm": 1.0}
    assert points[7]["full_scale_ff"] == 262.0


def test_points_of_a_broken_run_fail():
    text = (CASES / "model_records_windows.log").read_text()
    with pytest.raises(mr.RecordError):
        mr.parse_points(text.replace("done\n", ""))
    with pytest.raises(mr.RecordError):
        mr.parse_points(text.replace("full_scale_ff=272", "full_scale_ff=x"))
    with pytest.raises(mr.RecordError):
        mr.parse_points(text.replace("periods=16", "periods16"))
    with pytest.raises(mr.RecordError):
        mr.parse_points(text.replace("zero_v=0.000208414654", "zero_v=nan"))
    with pytest.raises(mr.RecordError):
        mr.parse_points("done\n")


def test_calibration_table_from_parts():
    gain = 0.002
    results = {}
    for corner in mr.CORNERS:
        for votes in mr.VOTES:
            for part in range(2):
                residuals = [1.0, -2.0] if votes > 1 else [7.0 * (1 - 2 * part), 0.5]
                steps = [{"out_v": gain * value, "swing": 0.0, "baseline_ff": 0.0, "code": 0.0} for value in residuals]
                results[(corner, part, votes)] = (gain, steps)
    del results[("fast_hot", 1, 255)]
    lines = mr.calibration_lines(results, [0.001, -0.0005], 2, ["fast_hot part 1 at 255 votes: FAILED, crash"])
    assert "fast_hot part 1 at 255 votes: FAILED, crash" in lines
    assert "tt 1 4 50.00 2/2 3.750 +7.000 0" in lines
    assert "slow_cold 15 4 0.00 0/2 1.500 -2.000 0" in lines
    assert "fast_hot 255 2 0.00 0/1 1.500 -2.000 0" in lines
    assert "tt 1 1 -0.500 1 -7.000" in lines
    assert "tt 1 2 0 0 0 0 0 0 2 0 0 0" in lines
    assert "tt 1 0 -7.000 +7.000" in lines
    assert "fast_hot 255 0 -2.000 +1.000" in lines
