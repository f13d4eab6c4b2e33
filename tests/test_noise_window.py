import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import noise_window as nw  # noqa: E402


def band_limited_autocorrelation(density, cutoff, lag):
    # one-sided flat density (V^2/Hz) from 0 to cutoff
    return density * cutoff * np.sinc(2 * cutoff * lag)


def time_domain_variance(weights, dt, density, cutoff):
    lags = np.arange(len(weights)) * dt
    r = band_limited_autocorrelation(density, cutoff, lags)
    c = np.correlate(weights, weights, mode="full")[len(weights) - 1:]
    return dt * dt * (c[0] * r[0] + 2 * np.sum(c[1:] * r[1:]))


def chopper_weights(f_tx, periods, dt):
    t = (np.arange(int(round(periods / f_tx / dt))) + 0.5) * dt
    return np.where((t * f_tx) % 1.0 < 0.5, 1.0, -1.0)


def test_chopped_window_white_noise_follows_parseval():
    f_tx, periods, density = 400e3, 32, 1e-16
    freq = np.array([1e3, 400e6])
    value = np.full(2, math.sqrt(density))
    variance = nw.weighted_variance(freq, value, lambda f: nw.chopped_window(f, f_tx, periods),
                                    f_tx / (16 * periods))
    assert variance == pytest.approx(density * periods / f_tx / 2, rel=0.01)


def test_chopped_window_against_time_domain():
    f_tx, periods, density, cutoff = 1.0, 2, 1.0, 5.0
    dt = 1 / 400
    expected = time_domain_variance(chopper_weights(f_tx, periods, dt), dt, density, cutoff)
    freq = np.array([1e-4, cutoff])
    value = np.full(2, math.sqrt(density))
    got = nw.weighted_variance(freq, value, lambda f: nw.chopped_window(f, f_tx, periods),
                               f_tx / 4096)
    assert got == pytest.approx(expected, rel=0.02)


def test_chopped_window_rejects_low_frequencies():
    # a chopped window must not pass slow noise the way a plain window does
    low = np.array([10.0, 100.0])
    assert np.all(nw.chopped_window(low, 400e3, 32) < 1e-3 * nw.plain_window(low, 80e-6))


def test_plain_window_against_time_domain():
    window, density, cutoff = 1.0, 1.0, 3.0
    dt = 1 / 2000
    expected = time_domain_variance(np.ones(int(window / dt)), dt, density, cutoff)
    freq = np.array([1e-5, cutoff])
    value = np.full(2, math.sqrt(density))
    got = nw.weighted_variance(freq, value, lambda f: nw.plain_window(f, window), 1 / 4096)
    assert got == pytest.approx(expected, rel=0.02)
    # white noise integrated plainly: S T / 2
    assert got == pytest.approx(density * window / 2, rel=0.1)


def test_low_frequency_gain_recovers_a_differentiator():
    # pin bias corner at 160 Hz, feedback pole at 4 MHz, as in the channel
    k = 8e-6
    freq = np.logspace(1, 8, 71)
    magnitude = (2 * math.pi * freq * k / np.sqrt(1 + (160 / freq) ** 2)
                 / np.sqrt(1 + (freq / 4e6) ** 2))
    assert nw.low_frequency_gain(freq, magnitude) == pytest.approx(k, rel=0.01)


def test_low_frequency_gain_needs_the_band():
    freq = np.logspace(6, 8, 21)
    with pytest.raises(nw.SpectrumError):
        nw.low_frequency_gain(freq, 2 * math.pi * freq * 8e-6)


@pytest.mark.parametrize("part", ["ahead", "behind"])
def test_white_noise_known_answer(part):
    # white noise alone in one part: sqrt(S N T / 2) / (2 N K), for the chopped and the plain window
    f_tx, periods, k, density = 400e3, 32, 8e-7, 1e-14
    flat = (np.array([1.0, 100e6]), np.full(2, math.sqrt(density)))
    silent = (np.array([1.0, 100e6]), np.full(2, 1e-30))
    spectra = {"ahead": silent, "behind": silent, "frozen": silent, part: flat}
    total, parts = nw.input_referred(spectra["ahead"], spectra["behind"], spectra["frozen"],
                                     k, f_tx, periods)
    expected = math.sqrt(density * periods / f_tx / 2) / (2 * periods * k)
    assert parts[part] == pytest.approx(expected, rel=0.02)
    assert total == pytest.approx(expected, rel=0.02)


def test_frozen_error_refers_by_half_period_over_gain():
    f_tx, periods, k = 400e3, 32, 8e-7
    sigma = 50e-6
    bandwidth = 1e6
    frozen = (np.array([1.0, bandwidth]), np.full(2, sigma / math.sqrt(bandwidth)))
    silent = (np.array([1.0, bandwidth]), np.full(2, 1e-30))
    _, parts = nw.input_referred(silent, silent, frozen, k, f_tx, periods)
    assert parts["frozen"] == pytest.approx(sigma / f_tx / (2 * k), rel=0.02)


def write(path, rows):
    path.write_text("".join(f"{a:.6e} {b:.6e}\n" for a, b in rows))
    return str(path)


def run_main(tmp_path, **override):
    freq = np.logspace(3, 8, 51)
    files = {
        "ahead": write(tmp_path / "ahead.txt", [(f, 1e-7) for f in freq]),
        "behind": write(tmp_path / "behind.txt", [(f, 1e-8) for f in freq]),
        "frozen": write(tmp_path / "frozen.txt", [(f, 1e-9) for f in freq]),
        "gain": write(tmp_path / "gain.txt", [(f, 2 * math.pi * f * 8e-6) for f in freq]),
        "gain400": str(tmp_path / "gain400.txt"),
    }
    (tmp_path / "gain400.txt").write_text("7.6e-06\n")
    files.update(override)
    args = [sys.executable, str(ROOT / "tools" / "noise_window.py")]
    for name, path in files.items():
        args += [f"--{name}", path]
    return subprocess.run(args, capture_output=True, text=True)


def test_main_prints_figures(tmp_path):
    result = run_main(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["input_uv"]) > 0
    assert set(figures) == {"ahead_uv", "behind_uv", "frozen_uv", "gain_ns", "gain400_ns",
                            "decision_ahead_uv", "decision_behind_uv", "decision_frozen_uv",
                            "decision_uv", "decision_ff", "input_uv"}
    assert float(figures["gain_ns"]) == pytest.approx(8000, rel=1e-3)
    assert float(figures["gain400_ns"]) == pytest.approx(7600, rel=1e-3)


def figures_of(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in
            (line.split(" = ") for line in result.stdout.splitlines())}


def test_main_refers_with_the_400_khz_gain(tmp_path):
    first = figures_of(run_main(tmp_path))
    half = tmp_path / "half.txt"
    half.write_text("3.8e-06\n")
    second = figures_of(run_main(tmp_path, gain400=str(half)))
    assert second["input_uv"] == pytest.approx(2 * first["input_uv"], rel=1e-3)
    assert second["gain_ns"] == pytest.approx(first["gain_ns"], rel=1e-6)


def test_decision_noise_is_the_four_period_window(tmp_path):
    figures = figures_of(run_main(tmp_path))
    freq = np.logspace(3, 8, 51)
    spectra = [(freq, np.full(freq.size, value)) for value in (1e-7, 1e-8, 1e-9)]
    four, parts = nw.input_referred(*spectra, 7.6e-6, 400e3, 4)
    thirty_two, _ = nw.input_referred(*spectra, 7.6e-6, 400e3, 32)
    assert figures["decision_uv"] == pytest.approx(four * 1e6, rel=2e-3)
    for name, value in parts.items():
        assert figures[f"decision_{name}_uv"] == pytest.approx(value * 1e6, rel=2e-3)
    assert figures["input_uv"] == pytest.approx(thirty_two * 1e6, rel=2e-3)
    assert figures["decision_uv"] > 1.5 * figures["input_uv"]
    assert figures["decision_ff"] == pytest.approx(figures["decision_uv"] / 3.21, rel=2e-3)


@pytest.mark.parametrize("text", ["", "gain\n", "1e-6 2e-6\n", "-1e-6\n", "0\n", "nan\n"])
def test_main_fails_on_garbled_400_khz_gain(tmp_path, text):
    bad = tmp_path / "bad_gain.txt"
    bad.write_text(text)
    result = run_main(tmp_path, gain400=str(bad))
    assert result.returncode != 0
    assert "input_uv" not in result.stdout


def test_main_fails_on_missing_400_khz_gain(tmp_path):
    result = run_main(tmp_path, gain400=str(tmp_path / "nothing.txt"))
    assert result.returncode != 0
    assert "input_uv" not in result.stdout


def test_main_fails_on_missing_spectrum(tmp_path):
    result = run_main(tmp_path, ahead=str(tmp_path / "nothing.txt"))
    assert result.returncode != 0
    assert "input_uv" not in result.stdout


def test_main_fails_on_garbled_spectrum(tmp_path):
    bad = tmp_path / "bad.txt"
    bad.write_text("1e3 1e-7\nfrequency nan\n")
    result = run_main(tmp_path, behind=str(bad))
    assert result.returncode != 0
    assert "input_uv" not in result.stdout


def test_main_fails_on_empty_or_zero_spectrum(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    assert run_main(tmp_path, frozen=str(empty)).returncode != 0
    zero = write(tmp_path / "zero.txt", [(1e3, 0.0), (1e4, 0.0)])
    assert run_main(tmp_path, ahead=zero).returncode != 0


def test_main_fails_on_falling_frequencies(tmp_path):
    falling = write(tmp_path / "falling.txt", [(1e4, 1e-7), (1e3, 1e-7)])
    assert run_main(tmp_path, gain=falling).returncode != 0
