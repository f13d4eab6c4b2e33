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


def calibration_run(residuals, gain=0.002):
    return [{"gain": 1.0, "plus_v": 100 * gain, "minus_v": -100 * gain}] + [
        {"votes": 255.0, "baseline_ff": float(k), "code": 0.0, "out_v": gain * value, "swing": 0.0}
        for k, value in enumerate(residuals)]


def test_calibration_points_known_answer():
    per_ff, steps = mr.calibration_points(calibration_run([1.0, -2.0, 0.5]), 3)
    assert per_ff == pytest.approx(0.002)
    assert [step["out_v"] / per_ff for step in steps] == pytest.approx([1.0, -2.0, 0.5])


def test_calibration_points_need_the_gain_and_every_calibration():
    with pytest.raises(mr.RecordError):
        mr.calibration_points(calibration_run([1.0, -2.0]), 3)
    with pytest.raises(mr.RecordError):
        mr.calibration_points(calibration_run([1.0])[1:], 1)
    with pytest.raises(mr.RecordError):
        mr.calibration_points(calibration_run([1.0], gain=-0.002), 1)


# parts

def test_part_of_the_parts_bench():
    part = mr.read_part(CASES / "parts" / "tt_sample_1" / "part_params.txt")
    assert part["seed"] == 1
    assert part["offset_v"] == pytest.approx(-0.00122802)
    assert part["bit_error_pct"] == pytest.approx(1.245, abs=0.001)
    assert part["half_error_pct"] == pytest.approx(0.1363, abs=0.0001)


def test_part_without_a_seed_or_a_value_fails(tmp_path):
    text = (CASES / "parts" / "tt_sample_1" / "part_params.txt").read_text()
    path = tmp_path / "part_params.txt"
    path.write_text(text.replace("mismatch seed 1", "no mismatch"))
    with pytest.raises(mr.RecordError, match="seed"):
        mr.read_part(path)
    path.write_text(text.replace("cmp_offset_v -0.00122802", "cmp_offset_v x"))
    with pytest.raises(mr.RecordError):
        mr.read_part(path)
    path.write_text("\n".join(line for line in text.splitlines() if not line.startswith("cancel_b_bit3_q")))
    with pytest.raises(mr.RecordError, match="cancel_b_bit3_q"):
        mr.read_part(path)
    with pytest.raises(mr.RecordError):
        mr.read_part(tmp_path / "missing.txt")


def test_parts_in_sample_order(tmp_path):
    for sample in (2, 10, 1):
        folder = tmp_path / f"tt_sample_{sample}"
        folder.mkdir()
        source = CASES / "parts" / f"tt_sample_{2 if sample == 2 else 1}" / "part_params.txt"
        folder.joinpath("part_params.txt").write_text(
            source.read_text().replace("mismatch seed 1", f"mismatch seed {sample}"))
    (tmp_path / "tt_vdd_1.62").mkdir()
    parts = mr.find_parts(tmp_path, ["tt"], 3)
    assert [part["seed"] for part in parts["tt"]] == [1, 2, 10]
    assert all(part["path"].is_absolute() for part in parts["tt"])


def test_parts_too_few_or_missing_fail(tmp_path):
    with pytest.raises(mr.RecordError, match="at least 3"):
        mr.find_parts(CASES / "parts", ["tt"], 3)
    with pytest.raises(mr.RecordError, match="slow_cold"):
        mr.find_parts(CASES / "parts", ["tt", "slow_cold"], 2)
    (tmp_path / "tt_sample_1").mkdir()
    with pytest.raises(mr.RecordError):
        mr.find_parts(tmp_path, ["tt"], 1)
    with pytest.raises(mr.RecordError):
        mr.find_parts(tmp_path / "missing", ["tt"], 1)


def test_parts_of_one_seed_fail(tmp_path):
    for sample in (1, 2):
        folder = tmp_path / f"tt_sample_{sample}"
        folder.mkdir()
        folder.joinpath("part_params.txt").write_text((CASES / "parts" / "tt_sample_1" / "part_params.txt").read_text())
    with pytest.raises(mr.RecordError, match="one seed"):
        mr.find_parts(tmp_path, ["tt"], 2)


def test_calibration_table_from_parts():
    gain = 0.002
    parts = {corner: [{"seed": 5, "offset_v": 0.001, "bit_error_pct": 1.2, "half_error_pct": -0.1},
                      {"seed": 6, "offset_v": -0.0005, "bit_error_pct": -0.4, "half_error_pct": 0.05}]
             for corner in mr.CORNERS}
    results = {}
    for corner in mr.CORNERS:
        for votes in mr.VOTES:
            for index in range(2):
                residuals = [1.0, -2.0] if votes > 0 else [7.0 * (1 - 2 * index), 0.5]
                steps = [{"out_v": gain * value, "swing": 0.0, "baseline_ff": 0.0, "code": 0.0} for value in residuals]
                results[(corner, index, votes)] = (gain, steps)
    del results[("fast_hot", 1, 3)]
    lines = mr.calibration_lines(results, parts, ["fast_hot seed 6 at setting 3: FAILED, crash"])
    assert lines[0].startswith("parts: 2 at each corner")
    assert "fast_hot seed 6 at setting 3: FAILED, crash" in lines
    assert "tt 0 4 50.00 2/2 3.750 +7.000 0" in lines
    assert "slow_cold 1 4 0.00 0/2 1.500 -2.000 0" in lines
    assert "fast_hot 3 2 0.00 0/1 1.500 -2.000 0" in lines
    assert "slow_cold 5 +1.000 +1.200 -0.100" in lines
    assert "fast_hot 6 -0.500 -0.400 +0.050" in lines
    assert "tt 0 6 -0.500 1 -7.000" in lines
    assert "tt 0 2 0 0 0 0 0 0 2 0 0 0" in lines
    assert "tt 0 0 -7.000 +7.000" in lines
    assert "fast_hot 3 0 -2.000 +1.000" in lines


def test_parts_are_written_over_the_committed_parameters(tmp_path):
    parts = mr.find_parts(Path(__file__).resolve().parent / "cases" / "parts", ["tt"], 2, tmp_path)
    committed = {}
    for line in (mr.ROOT / "model" / "params" / "tt.txt").read_text().splitlines():
        words = line.split("#")[0].split()
        if words:
            committed[words[0]] = float(words[1])
    for part in parts["tt"]:
        written = {}
        for line in part["path"].read_text().splitlines():
            words = line.split("#")[0].split()
            if words:
                written[words[0]] = float(words[1])
        assert part["path"].parent == tmp_path / "parts"
        assert set(written) == set(committed)
        for name, value in written.items():
            expected = part["values"][name] if name in part["values"] else committed[name]
            assert value == pytest.approx(expected, rel=1e-5)
