"""Draw the datasheet's plots from the committed records.

Every plot names the record it comes from and whether its figures come from the model or from transistors.
A record that is missing, or a line of it that does not parse, stops the script.
"""

import csv
import sys
from pathlib import Path

CORNERS = ("tt", "slow_cold", "fast_hot")
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}


class RecordError(Exception):
    pass


def table_rows(path, columns, width=None):
    """Rows of the table in a model record whose header names `columns`, as (corner, [numbers]).

    A header is a line of column names, either "... corner NAME ..." or "CORNER: NAME ..."; its rows follow,
    each a corner and one number per column, up to the next line that starts with no corner. A row of
    another length or with a word that is not a number is an error, and so is a record with no such row.
    `width` is the count of numbers per row where a header name stands for several columns.
    """
    width = width or len(columns)
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    rows = []
    reading = False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if "corner" in words:
            header = words[words.index("corner") + 1:]
        elif words and words[0].endswith(":") and words[0][:-1] in CORNERS:
            header = words[1:]
        else:
            header = None
        if header is not None:
            reading = header == list(columns)
            continue
        if not words or words[0] not in CORNERS:
            reading = False
            continue
        if not reading:
            continue
        if len(words) - 1 != width:
            raise RecordError(f"{path}:{number}: {len(words) - 1} fields, expected {width}")
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number in '{line}'") from None
        rows.append((words[0], values))
    if not rows:
        raise RecordError(f"{path}: no table of {' '.join(columns)}")
    return rows


def linearity(path):
    """{corner: [(touch_ff, out_mv)]} from make model-linearity."""
    curves = {}
    for corner, (touch, out, _deviation) in table_rows(path, ("touch_ff", "out_mv", "deviation_pct")):
        curves.setdefault(corner, []).append((touch, out))
    return curves


def settling(path):
    """{corner: [(tx_khz, error_pct)]} from make model-settling."""
    curves = {}
    for corner, (rate, _period, _out, error) in table_rows(path, ("tx_khz", "period_clk", "output_mv_for_300ff", "error_pct")):
        curves.setdefault(corner, []).append((rate, error))
    return curves


def display(path):
    """{corner: [(display_khz, worst_pct)]} at a 400 kHz Tx, from make model-display."""
    curves = {}
    for corner, values in table_rows(path, ("tx_khz", "display_khz", "shift_pct_phase0..3", "worst_pct"), 7):
        tx_khz, display_khz, worst = values[0], values[1], values[6]
        if tx_khz == 400:
            curves.setdefault(corner, []).append((display_khz, worst))
    return curves


def calibration(path, corner="tt"):
    """{votes: [(baseline_ff, lowest_ff, highest_ff)]} over the parts at one corner, from make model-calibration."""
    points = {}
    for row_corner, (votes, baseline, lowest, highest) in table_rows(
            path, ("votes", "baseline_ff", "lowest_ff", "highest_ff")):
        if row_corner == corner:
            points.setdefault(int(votes), []).append((baseline, lowest, highest))
    if not points:
        raise RecordError(f"{path}: no calibration rows at {corner}")
    return points


def values(path, row):
    """[(where, value)] of one row from a sign-off run's values.csv, in the file's order."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    found = []
    with path.open(newline="") as handle:
        for record in csv.DictReader(handle):
            if record.get("row") != row:
                continue
            try:
                found.append((record["where"], float(record["value"])))
            except (KeyError, TypeError, ValueError):
                raise RecordError(f"{path}: row {row} at '{record.get('where')}' does not parse") from None
    if not found:
        raise RecordError(f"{path}: no {row} rows")
    return found


def noise(path, row="noise"):
    """[(temperature_c, input_uv)] of one row from a sign-off run's values.csv."""
    points = []
    for where, value in values(path, row):
        temps = [word.split("=", 1)[1] for word in where.split() if word.startswith("temp=")]
        if len(temps) != 1:
            raise RecordError(f"{path}: row {row} at '{where}' names no temperature")
        try:
            points.append((float(temps[0]), value))
        except ValueError:
            raise RecordError(f"{path}: row {row} at '{where}' does not parse") from None
    return sorted(points)


def by_corner(path, row):
    """{corner: value} of a row run once at each corner, from a sign-off run's values.csv."""
    found = {}
    for where, value in values(path, row):
        corner = where.split()[0]
        if corner not in CORNERS or corner in found:
            raise RecordError(f"{path}: row {row} at '{where}' is not one run per corner")
        found[corner] = value
    return found


def draw(doc, out):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    out.mkdir(parents=True, exist_ok=True)

    def finish(figure, axes, name, source):
        axes.grid(True, alpha=0.3)
        figure.text(0.01, 0.01, source, fontsize=6, color="0.35")
        figure.tight_layout(rect=(0, 0.04, 1, 1))
        figure.savefig(out / name, dpi=100)
        plt.close(figure)

    figure, axes = plt.subplots(figsize=(4.8, 3.4))
    for corner, points in linearity(doc / "model/linearity.txt").items():
        axes.plot(*zip(*points), color=COLOURS[corner], label=corner)
    for corner, output_mv in by_corner(doc / "records/signoff_values.csv", "channel").items():
        axes.plot([300], [output_mv], "o", color=COLOURS[corner], markersize=4)
    axes.set_xlabel("touch (fF)")
    axes.set_ylabel("output (mV), 32 periods")
    axes.legend(fontsize=7)
    finish(figure, axes, "output_vs_touch.png",
           "lines: model, doc/model/linearity.txt; dots: extracted core, bench channel (doc/records)")

    figure, axes = plt.subplots(figsize=(4.8, 3.4))
    for corner, points in settling(doc / "model/settling.txt").items():
        axes.plot(*zip(*points), color=COLOURS[corner], label=corner)
    for corner, error in by_corner(doc / "records/signoff_values.csv", "settling").items():
        axes.plot([400], [error], "o", color=COLOURS[corner], markersize=4)
    axes.axhline(5, color="0.2", linestyle="--", linewidth=0.8, label="limit")
    axes.set_xlabel("Tx rate (kHz)")
    axes.set_ylabel("charge lost against 100 kHz (%)")
    axes.legend(fontsize=7)
    finish(figure, axes, "settling_vs_rate.png",
           "lines: model, doc/model/settling.txt; dots: extracted core, bench settling (doc/records)")

    figure, axes = plt.subplots(figsize=(4.8, 3.4))
    for row, style in (("noise", "o-"),):
        points = noise(doc / "records/signoff_values.csv", row)
        axes.plot(*zip(*points), style, color=COLOURS["tt"], label="tt, .noise estimate")
    axes.axhline(30, color="0.2", linestyle="--", linewidth=0.8, label="limit")
    axes.axhline(20, color="0.5", linestyle=":", linewidth=0.8, label="stretch goal")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("input-referred noise (uV rms)")
    axes.set_ylim(0, 35)
    axes.legend(fontsize=7)
    finish(figure, axes, "noise_vs_temperature.png",
           "extracted core, doc/records/signoff_values.csv (signoff run, bench noise)")

    figure, axes = plt.subplots(figsize=(4.8, 3.4))
    residuals = calibration(doc / "model/calibration.txt")
    for votes in (1, 15, 63, 255):
        if votes in residuals:
            baseline, lowest, highest = zip(*residuals[votes])
            axes.fill_between(baseline, lowest, highest, step="mid", alpha=0.45, linewidth=0, label=f"{votes} votes")
    axes.axhline(6, color="0.2", linestyle="--", linewidth=0.8)
    axes.axhline(-6, color="0.2", linestyle="--", linewidth=0.8)
    axes.set_xlabel("baseline (fF)")
    axes.set_ylabel("residual after calibration (fF)")
    axes.legend(fontsize=7, ncol=2)
    finish(figure, axes, "calibration_residual.png",
           "model with decision noise, tt, spread over the parts, doc/model/calibration.txt (make model-calibration)")

    figure, axes = plt.subplots(figsize=(4.8, 3.4))
    for corner, points in display(doc / "model/display.txt").items():
        frequency, shift = zip(*sorted(points))
        axes.semilogx(frequency, [abs(value) for value in shift], color=COLOURS[corner], label=corner)
    axes.axhline(10, color="0.2", linestyle="--", linewidth=0.8, label="limit")
    axes.set_xlabel("display pulse rate (kHz), Tx at 400 kHz")
    axes.set_ylabel("output shift (% of 300 fF)")
    axes.legend(fontsize=7)
    finish(figure, axes, "display_vs_frequency.png", "model, doc/model/display.txt (make model-display)")


if __name__ == "__main__":
    root = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("doc")
    try:
        draw(root, root / "plots")
    except RecordError as error:
        sys.exit(f"datasheet_plots: {error}")
