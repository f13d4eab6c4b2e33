#!/usr/bin/env python3
"""The controller's bench around the channel model, in Verilator."""
import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["benches/logic_tb.sv", "rtl/rx_controller.sv", "model/rx_channel_model.sv"]

# group, plusargs; the comparator offset of 2 mV is about a fF, so the search must carry it
NOISELESS = ["+decision_noise_v=0"]
GROUPS = [
    ("sweep", NOISELESS + ["+cmp_offset_v=0"]),
    ("noise", ["+cmp_offset_v=0.002", "+model_seed=3"]),
    ("preload", NOISELESS + ["+cmp_offset_v=0"]),
    ("windows", NOISELESS + ["+cmp_offset_v=0"]),
    ("warmup", NOISELESS + ["+cmp_offset_v=0"]),
    ("reset", NOISELESS + ["+cmp_offset_v=0.002"]),
]

SUMMARY = re.compile(r"^(checks|failed) = (\d+)$")


class BenchError(Exception):
    pass


def parse_log(text):
    """Checks, failures and failure lines of one run; a run without its whole summary is an error."""
    counts = {}
    failed_lines = []
    for line in text.splitlines():
        if line.startswith("FAIL "):
            failed_lines.append(line)
            continue
        match = SUMMARY.match(line.strip())
        if match:
            if match.group(1) in counts:
                raise BenchError(f"second '{match.group(1)}' line")
            counts[match.group(1)] = int(match.group(2))
    if "checks" not in counts or "failed" not in counts:
        raise BenchError("no summary: the run did not finish")
    if counts["failed"] != len(failed_lines):
        raise BenchError(f"summary says {counts['failed']} failed, the log lists {len(failed_lines)}")
    if counts["checks"] < counts["failed"] or counts["checks"] == 0:
        raise BenchError(f"{counts['checks']} checks for {counts['failed']} failures")
    return counts["checks"], counts["failed"], failed_lines


def build(work):
    # four compile jobs: the planted controller fault rebuilds this after every other row, when the cores are idle
    command = ["verilator", "--binary", "--timing", "-j", "4", "-Wno-fatal", "-Wno-lint", "-Wno-style",
               "--top-module", "logic_tb", "-Mdir", str(work / "obj"), "-o", "logic_tb"]
    command += [str(ROOT / source) for source in SOURCES]
    with open(work / "build.log", "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, cwd=work)
    binary = work / "obj" / "logic_tb"
    if result.returncode != 0 or not binary.exists():
        raise BenchError(f"verilator build failed, see {work / 'build.log'}")
    return binary


def run_group(binary, work, group, params, extra):
    command = [str(binary), f"+group={group}", f"+model_params={params}"] + extra
    result = subprocess.run(command, capture_output=True, text=True, cwd=work)
    (work / f"{group}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"group {group} exited with {result.returncode}, see {work / (group + '.log')}")
    return parse_log(result.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("params", help="model parameter file, for example model/params/tt.txt")
    parser.add_argument("--out", help="work folder (default: $SIGNOFF_DIR or a new one under /tmp)")
    parser.add_argument("--groups", default=",".join(name for name, _ in GROUPS))
    args = parser.parse_args(argv)

    params = Path(args.params)
    if not params.is_absolute():
        params = ROOT / params
    if not params.is_file():
        print(f"logic bench: no parameter file {params}", file=sys.stderr)
        return 1
    out = args.out or os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_", dir="/tmp")
    work = Path(out).resolve()
    work.mkdir(parents=True, exist_ok=True)

    selected = args.groups.split(",")
    unknown = [name for name in selected if name not in dict(GROUPS)]
    if unknown:
        print(f"logic bench: unknown groups {unknown}", file=sys.stderr)
        return 1

    total_checks = 0
    total_failures = 0
    try:
        binary = build(work)
        for name, extra in GROUPS:
            if name not in selected:
                continue
            checks, failures, lines = run_group(binary, work, name, params, extra)
            for line in lines:
                print(line)
            print(f"group {name}: {checks} checks, {failures} failed")
            total_checks += checks
            total_failures += failures
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    print(f"checks = {total_checks}")
    print(f"failures = {total_failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
