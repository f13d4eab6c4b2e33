#!/usr/bin/env python3
"""Calibration bench: the power-up search at three baselines, one ngspice run each, side by side."""
import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

from model_bench import SIDE_NICENESS, BenchError, Runner, expand, figures

DECK = "benches/calibration.spice"

# +100 and -100 fF give the gain per fF; the third baseline sits just below the step to code 13 at typical
# (13 LSB of 4.71 fF), where a truncating search would keep code 12 and leave almost a whole LSB
BASELINES = {"plus": 100.0, "minus": -100.0, "step": 60.8}
PRINTED = ["before_v", "after_v", "code_kept", "done_s"] + [f"peak{step}_v" for step in range(1, 9)]
# one vote a step: the sign, five trials and the two single decisions of the refinement
STEPS = ["sign", "bit4", "bit3", "bit2", "bit1", "bit0", "refine1", "refine2"]


def deck_body(root, baseline_ff):
    """The deck without its title and .end, at this baseline."""
    body = expand(DECK, root).split("\n", 1)[1]
    body, count = re.subn(r"^\.param dcm=\S+", f".param dcm={baseline_ff:g}f", body, count=1, flags=re.M)
    if count != 1:
        raise BenchError(f"{DECK}: no .param dcm line")
    return re.sub(r"^\.end\s*$", "", body, flags=re.M)


def combine(runs):
    """The bench's figures from each baseline's printed values. Residuals before and after calibration are
    outputs at the gain of the +100 and -100 fF frames with the channel's own offset left in, because the
    calibration cancels the offset together with the baseline; the offset alone is the two frames' midpoint."""
    missing = [name for name in BASELINES if name not in runs]
    if missing:
        raise BenchError(f"no run at {', '.join(missing)}")
    span = BASELINES["plus"] - BASELINES["minus"]
    gain = (runs["plus"]["before_v"] - runs["minus"]["before_v"]) / span
    if not gain > 0:
        raise BenchError(f"the +100 fF frame is not above the -100 fF frame (gain {gain:g} V per fF)")

    out = {}
    for index, step in enumerate(STEPS):
        out[f"{step}_step_peak_mv"] = 1000 * max(run[f"peak{index + 1}_v"] for run in runs.values())
    out["offset_ff"] = (runs["plus"]["before_v"] + runs["minus"]["before_v"]) / 2 / gain
    for name in BASELINES:
        out[f"before_{name}_ff"] = runs[name]["before_v"] / gain
    for name in BASELINES:
        out[f"code_{name}"] = runs[name]["code_kept"]
    for name in BASELINES:
        out[f"residual_{name}_ff"] = runs[name]["after_v"] / gain
    out["before_ff"] = max(abs(out[f"before_{name}_ff"]) for name in BASELINES)
    out["residual_ff"] = max(abs(out[f"residual_{name}_ff"]) for name in BASELINES)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"calibration_bench: environment: {error}", file=sys.stderr)
        return 1
    root = os.getcwd()
    try:
        runner = Runner(root, folder, header, netlist)

        # one run per baseline; each draws the same mismatch, because the seed and the circuit are the same
        def search(name):
            niceness = 0 if name == "plus" else SIDE_NICENESS
            text = runner.spice(name, f"nisrx calibration at {BASELINES[name]:g} fF", deck_body(root, BASELINES[name]),
                                niceness)
            return figures(text, PRINTED)

        with ThreadPoolExecutor(len(BASELINES)) as pool:
            futures = {name: pool.submit(search, name) for name in BASELINES}
        runs = {name: future.result() for name, future in futures.items()}
        for name, run in runs.items():
            if not 0 < run["done_s"] < 140e-6:
                raise BenchError(f"{name}: cal_done at {run['done_s']:g} s")
        out = combine(runs)
    except BenchError as error:
        print(f"calibration_bench: {error}", file=sys.stderr)
        return 1

    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
