#!/usr/bin/env python3
"""Model parameters of one part: the charge of every bit and half unit of both cancellation arrays and the
comparator's offset, from one mismatch sample, written over a nominal parameter file.

As the `parts` command bench it runs in $SIGNOFF_DIR with signoff's header for the corner and sample, and
writes part_params.txt from model/params/CORNER.txt. The model bench calls draw_parts for parts of its own seeds.
"""

import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

from model_bench import (BIAS, CANCEL_PIECES, CANCEL_RUNS, BenchError, Runner, cancel_control, cancel_sources,
                         figures, piece_charges, read_columns, run_charge)

LINES = {"a": "rx_a", "b": "rx_b"}
CHARGES = [f"cancel_{line}_{piece}_q" for line in LINES for piece in CANCEL_PIECES]
REPLACED = CHARGES + ["cmp_offset_v"]
PRINTED = [f"cancel_{line}_{kind}_error_pct" for line in LINES for kind in ("bit", "half")] + ["cmp_offset_mv"]

# comparator strobes of a calibration hold: 16 clk high between the bridges' 2 ns edges, each decision read 12 clk
# after the rise as the controller reads it. The strobes come every 1.25 us rather than once a 15 us step.
CLK = 1 / 25.6e6
STROBE_FIRST = 100e-9
STROBE_PERIOD = 1.25e-6
STROBE_HIGH = 16 * CLK
STROBE_READ = 12 * CLK
DECISIONS = 3
SEARCH_SPAN = 10e-3
SEARCH_STEPS = 12

DECK = BIAS + """SOURCES
* both arrays at the pins, each on its own bias current, as in the channel
xcana vdd 0 rx_a cph b4 b3 b2 b1 b0 bh ib_cana rx_cancel
xcanb vdd 0 rx_b cph b4 b3 b2 b1 b0 bh ib_canb rx_cancel

* comparator on the integrator's output common mode; its strobe stays low through the cancellation runs
.param strobe=0
ecm cm 0 vmid 0 1
vdiff diff 0 dc 0
ep out_p cm diff 0 0.5
en out_n cm diff 0 -0.5
vstrobe cmp_clk 0 pulse(0 {vdd*strobe} FIRST 2n 2n HIGH PERIOD)
xcomparator vdd 0 out_p out_n cmp_clk cmp rx_comparator

.control
set wr_singlescale
set wr_vecnames
save vdd vrx_a#branch vrx_b#branch xcana.rail xcanb.rail cmp
RUNS

* trip point of out_p - out_n by bisection, each step the majority of its decisions
* vectors die with their plot at every tran, so the bounds travel as variables
alterparam strobe=1
alterparam bits=0
alterparam half=0
reset
* at the default trtol of 7 the trip point moved by up to 1.9 mV with the largest time step at fast_hot
option trtol=1
set low = -SPAN
set high = SPAN
repeat STEPS
  let middle = ($low + $high)/2
  set middle = "$&middle"
  alter vdiff dc = $middle
  tran 2n STOP
  let ones = 0
  let k = 0
  while k lt DECISIONS
    let t = FIRST + READ + k*PERIOD
    meas tran decision find v(cmp) at=$&t
    if decision gt v(vdd)[0]/2
      let ones = ones + 1
    end
    let k = k + 1
  end
  echo "search $middle $&ones"
  if ones gt DECISIONS/2
    set high = $middle
  else
    set low = $middle
  end
end
let trip = ($low + $high)/2
echo "cmp_trip_v = $&trip"
.endc
"""


def deck_body(prefix):
    """The parts deck without its title: the cancellation runs write PREFIX_cancel_RUN.txt."""
    vectors = {}
    for line, pin in LINES.items():
        vectors[f"i_pin_{line}"] = f"-v{pin}#branch"
    runs = cancel_control(vectors, f"{prefix}_cancel")
    stop = STROBE_FIRST + (DECISIONS - 1) * STROBE_PERIOD + STROBE_READ + 20e-9
    body = DECK.replace("SOURCES", cancel_sources(list(LINES.values()))).replace("RUNS", runs)
    numbers = {"FIRST": STROBE_FIRST, "HIGH": STROBE_HIGH - 2e-9, "PERIOD": STROBE_PERIOD, "READ": STROBE_READ,
               "SPAN": SEARCH_SPAN, "STOP": stop}
    for key, number in numbers.items():
        body = body.replace(key, f"{number:.6g}")
    return body.replace("STEPS", str(SEARCH_STEPS)).replace("DECISIONS", str(DECISIONS))


def comparator_offset(text):
    """cmp_offset_v of the model from the search's log. The transistors decide high above the trip point of
    out_p - out_n, and the model decides high where out_p - out_n + cmp_offset_v is positive."""
    steps = [(float(middle), float(ones)) for middle, ones in re.findall(r"^search (\S+) (\S+)\s*$", text, re.M)]
    if len(steps) != SEARCH_STEPS:
        raise BenchError(f"comparator: {len(steps)} search steps instead of {SEARCH_STEPS}")
    if any(not 0 <= ones <= DECISIONS for _, ones in steps):
        raise BenchError("comparator: a step counted more decisions than it made")
    if all(ones > DECISIONS / 2 for _, ones in steps) or all(ones < DECISIONS / 2 for _, ones in steps):
        raise BenchError(f"comparator: the trip point lies outside +-{SEARCH_SPAN * 1e3:g} mV")
    trip = figures(text, ["cmp_trip_v"])["cmp_trip_v"]
    if not abs(trip) < SEARCH_SPAN:
        raise BenchError(f"comparator: trip point {trip:g} V")
    return -trip


def measure_part(runner, name, header=None, niceness=0):
    """The part's twelve charges and comparator offset from one run of the parts deck."""
    text = runner.spice(name, "model parts: cancellation arrays and comparator of one mismatch sample",
                        deck_body(name), niceness, header)
    values = {}
    for line in LINES:
        charge = {}
        for run, _, _ in CANCEL_RUNS:
            data = read_columns(os.path.join(runner.folder, f"{name}_cancel_{run}.txt"), ["time", f"i_pin_{line}"])
            charge[run] = run_charge(data["time"], data[f"i_pin_{line}"])
        for piece, value in piece_charges(charge).items():
            values[f"cancel_{line}_{piece}_q"] = value
    values["cmp_offset_v"] = comparator_offset(text)
    return values


def header_settings(text):
    """Mismatch switch and seed of a header."""
    switch = re.findall(r"^\.param\s+MC_MM_SWITCH\s*=\s*(\S+)", text, re.M | re.I)
    seed = re.findall(r"^\.option\b.*?\bseed\s*=\s*(\d+)", text, re.M | re.I)
    if len(switch) != 1 or len(seed) != 1:
        raise BenchError("header: no single .param MC_MM_SWITCH line and .option line with a seed")
    return float(switch[0]) != 0, int(seed[0])


def mismatch_header(text, seed):
    """The corner's header with device mismatch on and another seed."""
    header_settings(text)
    text = re.sub(r"^(\.param\s+MC_MM_SWITCH\s*=\s*)\S+", r"\g<1>1", text, flags=re.M | re.I)
    return re.sub(r"^(\.option\b.*?\bseed\s*=\s*)\d+", rf"\g<1>{seed}", text, flags=re.M | re.I)


def draw_parts(runner, seeds, niceness=0):
    """{seed: values} of parts with mismatch at the runner's corner, one ngspice run each, side by side."""
    with open(runner.header) as handle:
        corner_header = handle.read()

    def one(seed):
        path = os.path.join(runner.folder, f"part{seed}_header.spice")
        with open(path, "w") as handle:
            handle.write(mismatch_header(corner_header, seed))
        return measure_part(runner, f"part{seed}", path, niceness)

    with ThreadPoolExecutor(len(seeds)) as pool:
        futures = {seed: pool.submit(one, seed) for seed in seeds}
    return {seed: future.result() for seed, future in futures.items()}


def part_file(nominal, values, first_line):
    """A nominal parameter file's text with the part's values in place of its own."""
    lines = [f"# {first_line}"]
    found = set()
    for line in nominal.splitlines():
        words = line.split("#")[0].split()
        if words and words[0] in REPLACED:
            if words[0] in found:
                raise BenchError(f"nominal file: {words[0]} given twice")
            found.add(words[0])
            line = f"{words[0]} {values[words[0]]:.6g}"
        lines.append(line)
    missing = [name for name in REPLACED if name not in found]
    if missing:
        raise BenchError(f"nominal file: no {', '.join(missing)}")
    return "\n".join(lines) + "\n"


def part_figures(values):
    """Each line's largest bit error against the bit's binary share of the five bits' charge and the half
    unit's against half of it, in % of that line's LSB, and the offset in mV."""
    out = {}
    for line in LINES:
        bits = [values[f"cancel_{line}_bit{k}_q"] for k in range(5)]
        lsb = sum(bits) / 31
        if not lsb > 0:
            raise BenchError(f"line {line}: no charge")
        errors = [100 * (bits[k] / lsb - (1 << k)) for k in range(5)]
        out[f"cancel_{line}_bit_error_pct"] = max(errors, key=abs)
        out[f"cancel_{line}_half_error_pct"] = 100 * (values[f"cancel_{line}_half_q"] / lsb - 0.5)
    out["cmp_offset_mv"] = 1000 * values["cmp_offset_v"]
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("nominal", nargs="?", help="nominal parameter file (default model/params/CORNER.txt)")
    args = parser.parse_args(argv)
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as error:
        print(f"part_params: environment: {error}", file=sys.stderr)
        return 1
    nominal = args.nominal or os.path.join("model", "params", f"{corner}.txt")
    try:
        with open(header) as handle:
            mismatch, seed = header_settings(handle.read())
        if "SIGNOFF_SEED" in os.environ and mismatch and os.environ["SIGNOFF_SEED"] != str(seed):
            raise BenchError(f"SIGNOFF_SEED {os.environ['SIGNOFF_SEED']} against seed {seed} in the header")
        with open(nominal) as handle:
            nominal_text = handle.read()
        runner = Runner(os.getcwd(), folder, header, netlist)
        values = measure_part(runner, "part")
        drawn = f"mismatch seed {seed}" if mismatch else "no mismatch"
        text = part_file(nominal_text, values, f"part at {corner}, {drawn}: {nominal} with the cancellation charges "
                                               "and comparator offset of tools/part_params.py (schematic leaves)")
        with open(os.path.join(folder, "part_params.txt"), "w") as handle:
            handle.write(text)
        out = part_figures(values)
    except (BenchError, OSError) as error:
        print(f"part_params: {error}", file=sys.stderr)
        return 1
    for name in PRINTED:
        print(f"{name} = {out[name]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
