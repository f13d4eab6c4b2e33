import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import calibration_bench  # noqa: E402
from model_bench import BenchError  # noqa: E402

GAIN = 0.5e-3
OFFSET = 2e-3


def run(baseline_ff, after_v, code, peaks=(0.1, 0.2, 0.15, 0.12, 0.13, 0.11, 0.09, 0.08)):
    values = {"before_v": OFFSET + baseline_ff * GAIN, "after_v": after_v, "code_kept": code, "done_s": 91e-6}
    values.update({f"peak{step}_v": peak for step, peak in enumerate(peaks, 1)})
    return values


def runs(after_plus=1e-3, after_minus=-0.5e-3, after_step=0.25e-3, **peaks):
    return {"plus": run(100, after_plus, 21, **peaks), "minus": run(-100, after_minus, -22),
            "step": run(60.8, after_step, 13)}


def test_known_answer():
    out = calibration_bench.combine(runs())
    assert out["offset_ff"] == pytest.approx(4.0)
    assert out["before_plus_ff"] == pytest.approx(104.0)
    assert out["before_minus_ff"] == pytest.approx(-96.0)
    assert out["before_step_ff"] == pytest.approx(64.8)
    assert out["residual_plus_ff"] == pytest.approx(2.0)
    assert out["residual_minus_ff"] == pytest.approx(-1.0)
    assert out["residual_step_ff"] == pytest.approx(0.5)
    assert out["before_ff"] == pytest.approx(104.0)
    assert out["residual_ff"] == pytest.approx(2.0)
    assert (out["code_plus"], out["code_minus"], out["code_step"]) == (21, -22, 13)


def test_worst_residual_in_both_orders():
    assert calibration_bench.combine(runs(after_plus=1e-3, after_minus=-2e-3))["residual_ff"] == pytest.approx(4.0)
    assert calibration_bench.combine(runs(after_plus=2e-3, after_minus=-1e-3))["residual_ff"] == pytest.approx(4.0)


def test_step_peaks_are_the_largest_of_the_runs_in_both_orders():
    high = calibration_bench.combine(runs(peaks=(0.3, 0.2, 0.15, 0.12, 0.13, 0.11, 0.09, 0.08)))
    low = calibration_bench.combine(runs(peaks=(0.05, 0.2, 0.15, 0.12, 0.13, 0.11, 0.09, 0.08)))
    assert high["sign_step_peak_mv"] == pytest.approx(300.0)
    assert low["sign_step_peak_mv"] == pytest.approx(100.0)
    assert low["bit4_step_peak_mv"] == pytest.approx(200.0)


def test_swapped_frames_and_a_missing_run_fail():
    swapped = runs()
    swapped["plus"], swapped["minus"] = swapped["minus"], swapped["plus"]
    with pytest.raises(BenchError, match="not above"):
        calibration_bench.combine(swapped)
    partial = runs()
    del partial["step"]
    with pytest.raises(BenchError, match="no run at step"):
        calibration_bench.combine(partial)


def test_deck_body_sets_the_baseline(tmp_path):
    body = calibration_bench.deck_body(str(ROOT), -100.0)
    assert ".param dcm=-100f code=0" in body
    assert body.count(".param dcm=") == 1
    assert ".end\n" not in body.replace(".endc", "")


def test_deck_without_baseline_fails(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "calibration.spice").write_text("title\n.param code=0\n.end\n")
    with pytest.raises(BenchError, match="no .param dcm"):
        calibration_bench.deck_body(str(tmp_path), 100.0)


def test_main_needs_the_signoff_environment(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert calibration_bench.main([]) == 1
