#!/usr/bin/env python3
import argparse
import math
import re
import sys
from pathlib import Path


class ReportError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text()


def routing_violations(text):
    # detailed routing writes one block per violation and an empty file when clean
    blocks = re.findall(r"^\s*violation type:", text, re.M)
    if text.strip() and not blocks:
        raise ReportError("routing DRC report has text but no violation entries")
    return len(blocks)


def antenna_violations(text):
    # nets are listed with their pins, and a ratio over its limit carries a star
    nets = re.split(r"^(?=Net\b)", text, flags=re.M)
    violated = sum(1 for block in nets if block.startswith("Net") and "*" in block)
    summary = re.findall(r"^Number of nets violated:\s*(\d+)\s*$", text, re.M)
    if summary and int(summary[-1]) != violated:
        raise ReportError(f"antenna report counts {summary[-1]} nets, its entries {violated}")
    if text.strip() and not nets[1:] and not summary:
        raise ReportError("antenna report has text but no net entries")
    return violated


def worst_slack(text):
    slacks = {}
    for kind in ("setup", "hold"):
        found = re.findall(rf"^slack {kind} (\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise ReportError(f"no single {kind} slack in the timing log")
        try:
            value = float(found[0])
        except ValueError:
            raise ReportError(f"{kind} slack '{found[0]}' is not a number") from None
        if not math.isfinite(value) or abs(value) > 1e6:
            raise ReportError(f"{kind} slack {found[0]}: no constrained path")
        slacks[kind] = value
    return min(slacks.values())


def figures(reports, sta_slow, sta_fast):
    reports = Path(reports)
    violations = (routing_violations(read(reports / "5_route_drc.rpt"))
                  + antenna_violations(read(reports / "drt_antennas.log")))
    return {
        "violations": violations,
        "slack_slow_ns": worst_slack(read(sta_slow)),
        "slack_fast_ns": worst_slack(read(sta_fast)),
    }


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("reports")
    parser.add_argument("sta_slow")
    parser.add_argument("sta_fast")
    args = parser.parse_args(argv)
    try:
        values = figures(args.reports, args.sta_slow, args.sta_fast)
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"violations = {values['violations']}")
    print(f"slack_slow_ns = {values['slack_slow_ns']:.3f}")
    print(f"slack_fast_ns = {values['slack_fast_ns']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
