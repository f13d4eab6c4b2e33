#!/usr/bin/env python3

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path


class ResetTestError(Exception):
    pass


def count_unknown(log):
    figures = re.findall(r"^unknown_outputs = (\d+)\s*$", log, re.M)
    sampled = re.findall(r"^reset: (\d+) output bits sampled at (\d+) falling clk edges in reset\s*$", log, re.M)
    if len(figures) != 1 or len(sampled) != 1:
        raise ResetTestError("reset bench log has no single unknown_outputs line and sample summary")
    bits, cycles = (int(value) for value in sampled[0])
    if bits == 0 or cycles == 0:
        raise ResetTestError("reset bench sampled nothing")
    return int(figures[0])


def run(sources, bench, work, iverilog="iverilog", vvp="vvp", defines=()):
    for path in [*sources, bench]:
        if not Path(path).is_file():
            raise ResetTestError(f"missing file {path}")
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    image = work / "reset_tb.vvp"
    compile_command = [iverilog, "-g2012", "-o", str(image), *(f"-D{name}" for name in defines), *sources, bench]
    try:
        built = subprocess.run(compile_command, capture_output=True, text=True)
        (work / "compile.log").write_text(built.stdout + built.stderr)
        if built.returncode != 0 or not image.is_file():
            raise ResetTestError(f"iverilog failed:\n{built.stdout}{built.stderr}")
        ran = subprocess.run([vvp, "-n", str(image)], capture_output=True, text=True)
    except OSError as error:
        raise ResetTestError(f"simulator not runnable: {error}") from error
    log = ran.stdout + ran.stderr
    (work / "reset.log").write_text(log)
    if ran.returncode != 0:
        raise ResetTestError(f"vvp exited with {ran.returncode}:\n{log}")
    return count_unknown(log), log


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("sources", nargs="*", default=["rtl/rx_controller.sv"])
    parser.add_argument("--bench", default="benches/reset_tb.sv")
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", "build/reset"))
    parser.add_argument("--iverilog", default="iverilog")
    parser.add_argument("--vvp", default="vvp")
    parser.add_argument("--define", action="append", default=[])
    args = parser.parse_args(argv)

    try:
        unknown, log = run(args.sources, args.bench, args.work, args.iverilog, args.vvp, args.define)
    except ResetTestError as error:
        print(f"reset: {error}", file=sys.stderr)
        return 1

    for line in log.splitlines():
        if " is " in line or line.startswith("reset:"):
            print(line)
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
