#!/usr/bin/env python3
"""Records of the channel model that are too long for CI, written to doc/model/."""
import argparse
import math
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import part_params

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["benches/model_records_tb.sv", "rtl/rx_controller.sv", "model/rx_channel_model.sv"]
CORNERS = ["tt", "slow_cold", "fast_hot"]
# the controller's votes setting: majority of each search step, uncounted warm-up and averaged decisions of the
# refinement; a decision takes six Tx periods of 2.5 us
VOTES = [0, 1, 2, 3]
SEARCH = {0: (1, 0, 2), 1: (15, 8, 64), 2: (15, 16, 256), 3: (15, 32, 1024)}


def search_ms(setting):
    majority, warm, averaged = SEARCH[setting]
    return (6 * majority + warm + averaged) * 6 * 2.5e-3

RESIDUAL_LIMIT_FF = 6.0
LINEARITY_LIMIT_PCT = 2.0
SETTLING_LIMIT_PCT = 5.0
DISPLAY_LIMIT_PCT = 10.0
SIGNAL_FF = 300.0

# ten points a decade from 1 kHz, the Tx rate's subharmonics and the band around 400 kHz; a pulse with
# 1 us edges and 50 % duty has no room above 500 kHz
DISPLAY_KHZ = sorted(set([round(10 ** (k / 10), 3) for k in range(0, 27)]
                         + [80.0, 100.0, 133.333, 200.0, 300.0, 380.0, 390.0, 400.0, 410.0, 420.0, 450.0, 500.0]))


class RecordError(Exception):
    pass


# parsing and figures

def parse_points(text):
    """The `point` lines of one run as dictionaries of numbers; the run must end with `done`."""
    points = []
    finished = False
    for line in text.splitlines():
        if line.strip() == "done":
            finished = True
        if not line.startswith("point "):
            continue
        point = {}
        for field in line.split()[1:]:
            if field == "gain":
                point["gain"] = 1.0
                continue
            name, sep, value = field.partition("=")
            if not sep or not name:
                raise RecordError(f"unreadable field '{field}' in: {line}")
            try:
                number = float(value)
            except ValueError:
                raise RecordError(f"'{value}' is not a number in: {line}") from None
            if not math.isfinite(number):
                raise RecordError(f"'{value}' is not finite in: {line}")
            point[name] = number
        points.append(point)
    if not finished:
        raise RecordError("the run did not finish")
    if not points:
        raise RecordError("the run printed no points")
    return points


def worst_magnitude(values):
    """The value of largest magnitude, sign kept."""
    values = list(values)
    if not values:
        raise RecordError("no values")
    return max(values, key=abs)


def endpoint_error(touch, out):
    """Largest deviation from the line through the end points, % of the end-to-end output, and where."""
    touch = np.asarray(touch, dtype=float)
    out = np.asarray(out, dtype=float)
    if touch.size < 3 or touch.size != out.size:
        raise RecordError("need at least three points of touch and output")
    order = np.argsort(touch)
    touch, out = touch[order], out[order]
    span = out[-1] - out[0]
    if span == 0:
        raise RecordError("no output change between the end points")
    line = out[0] + span * (touch - touch[0]) / (touch[-1] - touch[0])
    deviation = 100.0 * (out - line) / abs(span)
    index = int(np.argmax(np.abs(deviation)))
    return float(deviation[index]), float(touch[index])


def residual_summary(residuals_by_part, limit=RESIDUAL_LIMIT_FF):
    """Share of calibrations and of parts above the limit, mean magnitude and the worst residual."""
    if not residuals_by_part:
        raise RecordError("no parts")
    every = []
    parts_above = 0
    for residuals in residuals_by_part.values():
        if len(residuals) == 0:
            raise RecordError("a part has no calibrations")
        every.extend(residuals)
        if max(abs(value) for value in residuals) > limit:
            parts_above += 1
    magnitudes = np.abs(np.asarray(every, dtype=float))
    return {
        "calibrations": len(every),
        "share_above_pct": 100.0 * float(np.mean(magnitudes > limit)),
        "parts_above": parts_above,
        "parts": len(residuals_by_part),
        "mean_ff": float(np.mean(magnitudes)),
        "worst_ff": float(worst_magnitude(every)),
    }


def calibration_points(points, count):
    """Gain per fF of the frames at code 0 (+100 and -100 fF) and the `count` calibrations of one run."""
    gain = [point for point in points if "gain" in point]
    steps = [point for point in points if "votes" in point]
    if len(gain) != 1 or len(steps) != count:
        raise RecordError(f"{len(gain)} gain points and {len(steps)} calibrations instead of 1 and {count}")
    per_ff = (gain[0]["plus_v"] - gain[0]["minus_v"]) / 200.0
    if not per_ff > 0:
        raise RecordError(f"gain {per_ff:g} V per fF")
    return per_ff, steps


def read_part(path):
    """Seed, comparator offset and worst bit and half-unit errors of a part's parameter file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RecordError(str(error)) from None
    lines = text.splitlines()
    match = re.search(r"\bmismatch seed (\d+)\b", lines[0]) if lines else None
    if not match:
        raise RecordError(f"{path}: its first line names no mismatch seed")
    values = {}
    for number, line in enumerate(lines, 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        try:
            values[words[0]] = float(words[1]) if len(words) == 2 else float("nan")
        except ValueError:
            values[words[0]] = float("nan")
        if not math.isfinite(values[words[0]]):
            raise RecordError(f"{path}:{number}: unreadable line '{line}'")
    missing = [name for name in part_params.REPLACED if name not in values]
    if missing:
        raise RecordError(f"{path}: no {', '.join(missing)}")
    try:
        out = part_params.part_figures(values)
    except part_params.BenchError as error:
        raise RecordError(f"{path}: {error}") from None
    return {"path": Path(path), "seed": int(match.group(1)), "offset_v": values["cmp_offset_v"],
            "values": {name: values[name] for name in part_params.REPLACED},
            "bit_error_pct": worst_magnitude([out["cancel_a_bit_error_pct"], out["cancel_b_bit_error_pct"]]),
            "half_error_pct": worst_magnitude([out["cancel_a_half_error_pct"], out["cancel_b_half_error_pct"]])}


def find_parts(folder, corners, minimum, work=None):
    """{corner: parts} from the parts bench's sample folders CORNER_sample_K, in order of K. Every sample folder
    must hold its part_params.txt, and each corner at least `minimum` parts. With a work folder, each part's own
    values (its arrays' charges and comparator offset) are written over the committed model/params/CORNER.txt
    there, so that the parts follow the committed parameters even when the parts bench ran on older ones."""
    folder = Path(folder).resolve()
    if not folder.is_dir():
        raise RecordError(f"no folder {folder}")
    parts = {}
    for corner in corners:
        samples = []
        for sample in folder.iterdir():
            match = re.fullmatch(rf"{re.escape(corner)}_sample_(\d+)", sample.name)
            if match and sample.is_dir():
                samples.append((int(match.group(1)), sample / "part_params.txt"))
        parts[corner] = [read_part(file) for _, file in sorted(samples)]
        if len(parts[corner]) < minimum:
            raise RecordError(f"{corner}: {len(parts[corner])} parts in {folder}, at least {minimum} needed")
        seeds = [part["seed"] for part in parts[corner]]
        if len(set(seeds)) != len(seeds):
            raise RecordError(f"{corner}: two parts of one seed")
        if work is not None:
            nominal = params_file(corner)
            (Path(work) / "parts").mkdir(parents=True, exist_ok=True)
            for part in parts[corner]:
                try:
                    text = part_params.part_file(nominal.read_text(), part["values"],
                                                 f"part of mismatch seed {part['seed']} from {part['path']}, "
                                                 f"over {nominal.relative_to(ROOT)}")
                except part_params.BenchError as error:
                    raise RecordError(f"{nominal}: {error}") from None
                part["path"] = Path(work) / "parts" / f"{corner}_seed{part['seed']}.txt"
                part["path"].write_text(text)
    return parts


def shift_pct(out_on, out_quiet, signal):
    if signal == 0:
        raise RecordError("no signal to compare the shift with")
    return 100.0 * (out_on - out_quiet) / abs(signal)


def settling_error_pct(charge, charge_100k):
    if charge_100k == 0:
        raise RecordError("no charge at 100 kHz")
    return 100.0 * (charge_100k - charge) / charge_100k


def highest_rate_within(rates, errors, limit=SETTLING_LIMIT_PCT):
    """Rate at which |error| first passes the limit going up from the lowest rate, interpolated;
    None when it never does."""
    pairs = sorted(zip(rates, errors))
    if not pairs or abs(pairs[0][1]) > limit:
        raise RecordError("the lowest rate already misses the limit")
    for (rate_low, error_low), (rate_high, error_high) in zip(pairs, pairs[1:]):
        if abs(error_high) > limit:
            low, high = abs(error_low), abs(error_high)
            return rate_low + (rate_high - rate_low) * (limit - low) / (high - low)
    return None


# simulation

def build(work):
    # -O3 in both Verilator and the compiler: about 15 % off the calibration record
    command = ["verilator", "--binary", "--timing", "-O3", "-CFLAGS", "-O3", "-j", "4", "-Wno-fatal", "-Wno-lint",
               "-Wno-style", "--unroll-count", "4", "--top-module", "model_records_tb", "-Mdir", str(work / "obj"),
               "-o", "model_records_tb"]
    command += [str(ROOT / source) for source in SOURCES]
    with open(work / "build.log", "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, cwd=work)
    binary = work / "obj" / "model_records_tb"
    if result.returncode != 0 or not binary.exists():
        raise RecordError(f"verilator build failed, see {work / 'build.log'}")
    return binary


def params_file(corner):
    path = ROOT / "model" / "params" / f"{corner}.txt"
    if not path.is_file():
        raise RecordError(f"no parameter file {path}")
    return path


def run(binary, work, name, params, record, extra=()):
    command = [str(binary), f"+record={record}", f"+model_params={params}"] + list(extra)
    result = subprocess.run(command, capture_output=True, text=True, cwd=work)
    (work / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RecordError(f"{name} exited with {result.returncode}, see {work / (name + '.log')}")
    return parse_points(result.stdout)


def header(target, what, files=None):
    files = files or "parameter files " + ", ".join(f"model/params/{corner}.txt" for corner in CORNERS)
    return [f"# made by make {target}: {what}",
            f"# {files}; every figure comes from the channel model (rx_channel_model) with",
            "# rx_controller in Verilator, not from transistors"]


def each_corner(function, binary, work, lines):
    """Runs one corner after another; a corner that fails is written down and the record goes on."""
    failed = []
    for corner in CORNERS:
        try:
            lines.extend(function(binary, work, corner))
        except RecordError as error:
            lines.append(f"{corner}: FAILED, {error}")
            failed.append(corner)
    return failed


# records

def linearity(binary, work, corner):
    points = run(binary, work, f"linearity_{corner}", params_file(corner), "linearity")
    touch = [point["touch_ff"] for point in points]
    out = [point["out_v"] for point in points]
    if touch != [float(step) for step in range(301)]:
        raise RecordError("the sweep does not hold every fF from 0 to 300")
    error, where = endpoint_error(touch, out)
    swings = sum(int(point["swing"]) for point in points)
    verdict = "within" if abs(error) <= LINEARITY_LIMIT_PCT else "OVER"
    lines = [f"{corner}: worst deviation {error:+.4f} % at {where:.0f} fF ({verdict} the 2 % limit), "
             f"output at 300 fF {1000 * (out[-1] - out[0]):.2f} mV above 0 fF, frames out of swing {swings}",
             f"{corner}: touch_ff out_mv deviation_pct"]
    span = out[-1] - out[0]
    for value_touch, value_out in zip(touch, out):
        line = out[0] + span * value_touch / 300.0
        lines.append(f"{corner} {value_touch:.0f} {1000 * value_out:.4f} {100 * (value_out - line) / abs(span):+.4f}")
    return lines


def windows(binary, work, corner):
    points = run(binary, work, f"windows_{corner}", params_file(corner), "windows")
    if len(points) != 8:
        raise RecordError(f"{len(points)} windows instead of 8")
    lines = [f"{corner}: rate_khz periods gain_mv_per_ff full_scale_ff"]
    for point in points:
        gain = 1000.0 * (point["touch100_v"] - point["zero_v"]) / 100.0
        full = f"{point['full_scale_ff']:.0f}"
        if point["limited_by_cm"]:
            full = "above 2000 (no swing flag with all of Cm removed)"
        lines.append(f"{corner} {400 if point['rate'] else 100} {point['periods']:.0f} {gain:.4f} {full}")
    return lines


def settling(binary, work, corner):
    points = run(binary, work, f"settling_{corner}", params_file(corner), "settling")
    charge = {point["tx_khz"]: point["touch_v"] - point["zero_v"] for point in points}
    if 100.0 not in charge:
        raise RecordError("no 100 kHz run")
    rates = sorted(charge)
    errors = [settling_error_pct(charge[rate], charge[100.0]) for rate in rates]
    crossing = highest_rate_within(rates, errors)
    at_400 = errors[rates.index(400.0)] if 400.0 in rates else float("nan")
    where = (f"the channel meets 5 % up to {crossing:.0f} kHz" if crossing is not None
             else f"the channel meets 5 % over the whole sweep up to {rates[-1]:.1f} kHz")
    lines = [f"{corner}: {where}; error at 400 kHz {at_400:+.3f} %",
             f"{corner}: tx_khz period_clk output_mv_for_300ff error_pct"]
    for rate, error in zip(rates, errors):
        lines.append(f"{corner} {rate:.2f} {25600.0 / rate:.0f} {1000 * charge[rate]:.3f} {error:+.3f}")
    return lines


def display(binary, work, corner):
    rates = ",".join(f"{rate:g}" for rate in DISPLAY_KHZ)
    points = run(binary, work, f"display_{corner}", params_file(corner), "display", [f"+display_khz={rates}"])
    quiet = {point["tx_khz"]: point for point in points if point["display_khz"] == 0}
    if set(quiet) != {400.0, 100.0}:
        raise RecordError("no quiet frame at each Tx rate")
    shifts = {}
    for point in points:
        if point["display_khz"] == 0:
            continue
        reference = quiet[point["tx_khz"]]
        signal = reference["out_v"] - reference["zero_v"]
        key = (point["tx_khz"], point["display_khz"])
        shifts.setdefault(key, []).append(shift_pct(point["out_v"], reference["out_v"], signal))
    if any(len(values) != 4 for values in shifts.values()):
        raise RecordError("a display rate lacks one of its four phases")
    worst = {key: worst_magnitude(values) for key, values in shifts.items()}
    lines = [f"{corner}: shift at a 100 kHz display: {worst[(400.0, 100.0)]:+.3f} % at a 400 kHz Tx, "
             f"{worst[(100.0, 100.0)]:+.3f} % at a 100 kHz Tx; at a 400 kHz display {worst[(400.0, 400.0)]:+.3f} % "
             f"at a 400 kHz Tx (worst of four phases, share of a 300 fF signal)",
             f"{corner}: tx_khz display_khz shift_pct_phase0..3 worst_pct"]
    for key in sorted(shifts):
        values = " ".join(f"{value:+.4f}" for value in shifts[key])
        lines.append(f"{corner} {key[0]:.0f} {key[1]:g} {values} {worst[key]:+.4f}")
    return lines


def calibration(binary, work, parts, workers, settings=VOTES):
    """Every part of {corner: parts} at every vote setting; each part keeps its mismatch seed as its decision-noise
    seed."""
    # the longest searches first, so the workers finish together
    jobs = [(corner, index, votes) for votes in sorted(settings, reverse=True) for corner in CORNERS
            for index in range(len(parts[corner]))]

    def one(job):
        corner, index, votes = job
        part = parts[corner][index]
        name = f"calibration_{corner}_seed{part['seed']}_votes{votes}"
        points = run(binary, work, name, part["path"], "calibration",
                     [f"+model_seed={part['seed']}", "+low_ff=-100", "+high_ff=100", f"+votes={votes}"])
        try:
            return calibration_points(points, 201)
        except RecordError as error:
            raise RecordError(f"{name}: {error}") from None

    results = {}
    failed = []
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {job: pool.submit(one, job) for job in jobs}
        for job, future in futures.items():
            try:
                results[job] = future.result()
            except RecordError as error:
                seed = parts[job[0]][job[1]]["seed"]
                failed.append(f"{job[0]} seed {seed} at setting {job[2]}: FAILED, {error}")

    return calibration_lines(results, parts, failed, settings), bool(failed)


def calibration_lines(results, parts, failed=(), settings=VOTES):
    """The record's table from {(corner, part index, votes): (gain per fF, points)} and {corner: parts}."""
    counts = sorted({len(parts[corner]) for corner in CORNERS})
    lines = [f"parts: {' or '.join(str(count) for count in counts)} at each corner, each a mismatch sample of the "
             "parts bench (tools/part_params.py, rx_bias, rx_cancel and rx_comparator as schematics): the "
             "corner's parameter file with the charge of every bit and half unit of both cancellation arrays and the "
             "comparator offset of that sample, and the sample's mismatch seed as its decision-noise seed",
             "each part is calibrated at every baseline from -100 to 100 fF in 1 fF steps (delay 3, lead 2, 400 kHz); "
             "the residual is the output of the second 8-period frame after the search, divided by the gain per fF "
             "of 8-period frames at code 0 (+100 and -100 fF), with the channel's own offset left in",
             "a part is counted above 6 fF when any of its 201 calibrations is; bit errors are each line's largest "
             "against the bit's binary share of its five bits, and the half unit's against half an LSB, in % of an "
             "LSB, the worse of the two lines",
             "settings (votes): " + "; ".join(f"{setting}: majority of {SEARCH[setting][0]} per search step, "
                                            f"{SEARCH[setting][2]} decisions averaged after {SEARCH[setting][1]}, "
                                            f"search {search_ms(setting):.2f} ms" for setting in settings), ""]
    lines += list(failed)
    lines.append("corner setting calibrations share_above_6ff_pct parts_above_6ff mean_abs_ff worst_ff swing_frames")
    table = ["", "parts: corner seed offset_mv worst_bit_error_pct worst_half_error_pct"]
    for corner in CORNERS:
        for part in parts[corner]:
            table.append(f"{corner} {part['seed']} {1000 * part['offset_v']:+.3f} {part['bit_error_pct']:+.3f} "
                         f"{part['half_error_pct']:+.3f}")
    detail = ["", "per part: corner setting seed offset_mv calibrations_above_6ff worst_ff"]
    spread = ["", "residual spread: corner setting, then the count of calibrations in each 1 fF bin of |residual| "
                  "from 0-1 to 9-10 fF and above 10 fF"]
    baselines = ["", "per baseline, over the parts: corner setting baseline_ff lowest_ff highest_ff"]
    for corner in CORNERS:
        for votes in settings:
            by_part = {}
            swings = 0
            for index, part in enumerate(parts[corner]):
                if (corner, index, votes) not in results:
                    continue
                per_ff, steps = results[(corner, index, votes)]
                by_part[index] = [step["out_v"] / per_ff for step in steps]
                swings += sum(int(step["swing"]) for step in steps)
                above = sum(abs(value) > RESIDUAL_LIMIT_FF for value in by_part[index])
                detail.append(f"{corner} {votes} {part['seed']} {1000 * part['offset_v']:+.3f} {above} "
                              f"{worst_magnitude(by_part[index]):+.3f}")
            if not by_part:
                lines.append(f"{corner} {votes}: no part finished")
                continue
            summary = residual_summary(by_part)
            lines.append(f"{corner} {votes} {summary['calibrations']} {summary['share_above_pct']:.2f} "
                         f"{summary['parts_above']}/{summary['parts']} {summary['mean_ff']:.3f} "
                         f"{summary['worst_ff']:+.3f} {swings}")
            magnitudes = np.abs([value for values in by_part.values() for value in values])
            counts = np.histogram(np.minimum(magnitudes, 10.5), bins=np.arange(12))[0]
            spread.append(f"{corner} {votes} " + " ".join(str(count) for count in counts))
            by_baseline = {}
            for index in by_part:
                per_ff, steps = results[(corner, index, votes)]
                for step in steps:
                    by_baseline.setdefault(step["baseline_ff"], []).append(step["out_v"] / per_ff)
            for baseline in sorted(by_baseline):
                values = by_baseline[baseline]
                baselines.append(f"{corner} {votes} {baseline:g} {min(values):+.3f} {max(values):+.3f}")
    lines += table + detail + spread + baselines
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", choices=["linearity", "calibration", "display", "windows", "settling"])
    parser.add_argument("--out", help="work folder (default: a new one under /tmp)")
    parser.add_argument("--parts", type=int, default=32, help="fewest parts at each corner (calibration)")
    parser.add_argument("--parts-dir", help="the parts bench's folder of samples, OUT/spec/parts (calibration)")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--votes", default=",".join(str(setting) for setting in VOTES),
                        help="vote settings of the calibration record, for example 3 or 0,1,2,3")
    args = parser.parse_args(argv)

    work = Path(args.out or tempfile.mkdtemp(prefix=f"model_{args.record}_", dir="/tmp")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    target = f"model-{args.record}"
    if args.record == "calibration" and args.votes != ",".join(str(setting) for setting in VOTES):
        target += f" RECORD_VOTES={args.votes}"
    record = ROOT / "doc" / "model" / f"{args.record}.txt"
    record.parent.mkdir(parents=True, exist_ok=True)

    what = {
        "linearity": "output of a 32-period frame at 400 kHz (delay 3, lead 2) for every fF of touch from 0 to 300 fF, "
                     "each read from the second frame after the touch is set; deviation from the line through 0 and "
                     "300 fF as a share of the 300 fF output",
        "calibration": "power-up calibration of the controller with decision noise, residual per part",
        "display": "shift of the 32-period output of a 300 fF touch by a 1 V display pulse (50 % duty, 1 us edges) "
                   "against the display rate, share of the 300 fF signal; the pulse runs from the power-up reset, "
                   "starting at four phases a quarter of its period apart, and the second frame is read (delay 3, "
                   "lead 2)",
        "windows": "gain per fF (frames at 0 and 100 fF) and full-scale touch (largest whole-fF touch whose frame "
                   "the model's swing check passes, at most the 2000 fF of Cm) for each window at 400 and 100 kHz, "
                   "delay 3, lead 2",
        "settling": "output of 8 periods after 2 from rest against the Tx rate (whole clk periods, chopper 3 clk "
                    "behind Tx, lead 2), 300 fF against 0 fF, error against 100 kHz; the sweep ends at 492 kHz, "
                    "the fastest rate of an even number of clk cycles below 500 kHz",
    }[args.record]
    files = None
    if args.record == "calibration":
        files = (f"each part's own values from {args.parts_dir}/CORNER_sample_K/part_params.txt of the parts "
                 "bench, written over model/params/CORNER.txt")
    lines = header(target, what, files)
    try:
        if args.record == "calibration":
            if not args.parts_dir:
                raise RecordError("no --parts-dir")
            parts = find_parts(args.parts_dir, CORNERS, args.parts, work)
            settings = [int(word) for word in args.votes.split(",")]
            if not settings or any(setting not in VOTES for setting in settings):
                raise RecordError(f"vote settings {args.votes}: each must be one of {VOTES}")
            body, failed = calibration(build(work), work, parts, args.jobs, settings)
            lines += body
        else:
            binary = build(work)
            function = {"linearity": linearity, "display": display, "windows": windows, "settling": settling}
            failed = bool(each_corner(function[args.record], binary, work, lines))
    except RecordError as error:
        lines.append(f"FAILED: {error}")
        failed = True
    record.write_text("\n".join(lines) + "\n")
    long_tables = args.record in ("linearity", "display")
    print(f"{record.relative_to(ROOT)}:")
    print("\n".join(line for line in lines if not long_tables or ": " in line or line.startswith("#")))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
