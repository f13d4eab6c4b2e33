#!/usr/bin/env python3
"""Input-referred noise of the chopped integrator from ngspice .noise spectra.

Every spectrum is a voltage density (V/rtHz) at the buffer output, the plane at
which the integrator converts voltage into charge, so the integrator's own
Rint*Cint cancels between the noise and the signal. Sources ahead of the chopper
take the chopped window, sources behind it the plain window, and the error
sampled onto COFF stays for the whole window. No credit is taken for the
correlation between the sampled error and the amplifier's later noise, which
makes the estimate high for flicker noise.

The signal is the gain of the 400 kHz frame, taken from a transient, so the
figure carries the frame's settling. The decision noise of one four-period
calibration step is printed from the same spectra. A decision keeps the input
network of a frame and cuts Cint to one eighth, so every part refers to the
input as in a frame.
"""

import argparse
import math
import os
import sys

import numpy as np


# one calibration decision integrates four tx periods
DECISION_PERIODS = 4


class SpectrumError(Exception):
    pass


def chopped_window(f, f_tx, periods):
    """|W(f)|^2 of a window of `periods` Tx periods, chopped at every half period."""
    f = np.asarray(f, dtype=float)
    theta = math.pi * f / f_tx
    omega = 2 * math.pi * f
    with np.errstate(divide="ignore", invalid="ignore"):
        w2 = (2 * (1 - np.cos(theta)) * (1 - np.cos(2 * periods * theta))
              / (omega ** 2 * (1 + np.cos(theta))))
    # the odd harmonics are removable 0/0 points: take the limit
    odd = np.isclose(np.cos(theta), -1.0, atol=1e-12)
    w2 = np.where(odd, 2 * 2 * (2 * periods) ** 2 / (omega ** 2 + (omega == 0)), w2)
    return np.where(f == 0, 0.0, w2)


def plain_window(f, window):
    """|W(f)|^2 of plain integration over `window` seconds."""
    f = np.asarray(f, dtype=float)
    omega = 2 * math.pi * f
    with np.errstate(divide="ignore", invalid="ignore"):
        w2 = 2 * (1 - np.cos(omega * window)) / omega ** 2
    return np.where(f == 0, window ** 2, w2)


def resample(freq, density, step):
    """Log-log interpolation of a density onto a grid that is logarithmic below `step`
    and linear from there to the last frequency."""
    low = np.logspace(np.log10(freq[0]), np.log10(step), 200) if freq[0] < step else np.empty(0)
    grid = np.unique(np.concatenate([low, np.arange(step, freq[-1], step)]))
    grid = grid[(grid >= freq[0]) & (grid <= freq[-1])]
    log_density = np.interp(np.log(grid), np.log(freq), np.log(density))
    return grid, np.exp(log_density)


def weighted_variance(freq, density, weight, step):
    grid, dens = resample(freq, density, step)
    return float(np.trapezoid(dens ** 2 * weight(grid), grid))


def read_spectrum(path):
    """Two columns (frequency, value) as ngspice's wrdata writes them."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SpectrumError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] < 2:
        raise SpectrumError(f"{path}: fewer than two points")
    freq, value = data[:, 0], data[:, 1]
    if not (np.all(np.isfinite(data[:, :2])) and np.all(freq > 0) and np.all(value >= 0)):
        raise SpectrumError(f"{path}: non-finite, negative or zero-frequency entries")
    if np.any(np.diff(freq) <= 0):
        raise SpectrumError(f"{path}: frequencies do not rise")
    if np.all(value == 0):
        raise SpectrumError(f"{path}: spectrum is zero everywhere")
    return freq, value


def read_gain(path):
    """One positive number (V*s per V), as the noise deck writes the 400 kHz gain."""
    try:
        with open(path) as handle:
            words = handle.read().split()
    except OSError as error:
        raise SpectrumError(f"{path}: {error}") from None
    try:
        if len(words) != 1:
            raise ValueError
        value = float(words[0])
    except ValueError:
        raise SpectrumError(f"{path}: not one number") from None
    if not (math.isfinite(value) and value > 0):
        raise SpectrumError(f"{path}: gain must be positive")
    return value


def low_frequency_gain(freq, magnitude, band=(10e3, 100e3)):
    """Charge-like gain K in V*s: |H(f)|/(2 pi f) where the chain differentiates.

    Below the band the pin bias against the line's capacitance takes the signal,
    above it the feedback pole of the charge amplifier does."""
    inside = (freq >= band[0]) & (freq <= band[1])
    k = magnitude[inside] / (2 * math.pi * freq[inside])
    if k.size == 0 or not np.all(np.isfinite(k)) or np.any(k <= 0):
        raise SpectrumError("gain: no usable points between 10 and 100 kHz")
    return float(np.median(k))


def input_referred(ahead, behind, frozen, gain, f_tx, periods):
    """Noise at the electrode in V rms, with its three parts."""
    period = 1.0 / f_tx
    window = periods * period
    step = f_tx / (16 * periods)
    signal = 2 * periods * gain
    parts = {
        "ahead": weighted_variance(*ahead, lambda f: chopped_window(f, f_tx, periods), step),
        "behind": weighted_variance(*behind, lambda f: plain_window(f, window), step),
        "frozen": weighted_variance(*frozen, lambda f: np.ones_like(f), step) * window ** 2,
    }
    referred = {name: math.sqrt(value) / signal for name, value in parts.items()}
    total = math.sqrt(sum(v ** 2 for v in referred.values()))
    return total, referred


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."),
                        help="folder of the spectra (default: $SIGNOFF_DIR)")
    parser.add_argument("--ahead", help="default: DIR/ahead.txt")
    parser.add_argument("--behind", help="default: DIR/behind.txt")
    parser.add_argument("--frozen", help="default: DIR/frozen.txt")
    parser.add_argument("--gain", help="settled .ac gain, default: DIR/gain.txt")
    parser.add_argument("--gain400", help="gain of the 400 kHz frame, default: DIR/gain400.txt")
    parser.add_argument("--uv-per-ff", type=float, default=3.21,
                        help="electrode step per fF of touch (3.3 V across the line's 1.03 nF)")
    parser.add_argument("--ftx", type=float, default=400e3)
    parser.add_argument("--periods", type=int, default=32)
    args = parser.parse_args(argv)
    for name in ("ahead", "behind", "frozen", "gain", "gain400"):
        if getattr(args, name) is None:
            setattr(args, name, os.path.join(args.dir, f"{name}.txt"))
    try:
        settled = low_frequency_gain(*read_spectrum(args.gain))
        gain = read_gain(args.gain400)
        spectra = [read_spectrum(path) for path in (args.ahead, args.behind, args.frozen)]
        total, parts = input_referred(*spectra, gain, args.ftx, args.periods)
        decision, decision_parts = input_referred(*spectra, gain, args.ftx, DECISION_PERIODS)
    except SpectrumError as error:
        print(f"noise_window: {error}", file=sys.stderr)
        return 1
    for name, value in parts.items():
        print(f"{name}_uv = {value * 1e6:.4g}")
    print(f"gain_ns = {settled * 1e9:.4g}")
    print(f"gain400_ns = {gain * 1e9:.4g}")
    for name, value in decision_parts.items():
        print(f"decision_{name}_uv = {value * 1e6:.4g}")
    print(f"decision_uv = {decision * 1e6:.4g}")
    print(f"decision_ff = {decision * 1e6 / args.uv_per_ff:.4g}")
    print(f"input_uv = {total * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
