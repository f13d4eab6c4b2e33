#!/usr/bin/env python3
"""Supply power of the whole channel: the analog leaves and the controller's standard cells.

Runs in the folder that signoff gives a command bench ($SIGNOFF_DIR), with the
corner's device models in $SIGNOFF_HEADER and the leaves in $SIGNOFF_NETLIST.
benches/power_analog.spice runs the channel over two frames with the controller
as XSPICE gates, which draw nothing. benches/power_logic.spice runs the controller's
synthesised netlist as kit standard cells over one 400 kHz Tx period after
reset at the same settings. Before its power is taken, the clock cycles of that
period are counted at transistor level: tx, chop and the phase counter must
each repeat after exactly 64 clk cycles.
"""

import argparse
import os
import re
import subprocess
import sys

import numpy as np


class BenchError(Exception):
    pass


CLOCK_PERIOD = 1 / 25.6e6
TX_CYCLES = 64
PHASE_BITS = 8
LOGIC_COLUMNS = ["clk", "tx", "chop"] + [f"xcontroller.phase_{bit}" for bit in range(PHASE_BITS)]

# the kit cells load in seconds under ngbehavior=hsa and in minutes without it
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


# measurement

def figures(text, names):
    """Values printed as `name = number`; each must appear and be finite."""
    found = {}
    for name in names:
        match = re.search(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.M)
        if not match:
            raise BenchError(f"no figure {name}")
        try:
            value = float(match.group(1))
        except ValueError:
            raise BenchError(f"{name} = {match.group(1)} is not a number") from None
        if not np.isfinite(value):
            raise BenchError(f"{name} = {value}")
        found[name] = value
    return found


def read_columns(path, names):
    """A wrdata file written with wr_singlescale and wr_vecnames: a header, then one row per point."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise BenchError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, header {header}")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: non-finite entries")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise BenchError(f"{path}: time does not increase")
    out = {"time": time}
    for name in names:
        if name not in header[1:]:
            raise BenchError(f"{path}: no column {name}")
        out[name] = data[:, header.index(name)]
    return out


def rising_edges(time, values, level):
    """Times at which values cross level upwards, interpolated between points."""
    values = np.asarray(values, dtype=float)
    below = values[:-1] < level
    above = values[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def levels_at(time, values, when, level):
    """Logic levels of a waveform at the given times."""
    return (np.interp(when, time, values) >= level).astype(int)


def cycles_between(clock_edges, start, stop):
    """Rising clock edges in (start, stop]."""
    clock_edges = np.asarray(clock_edges)
    return int(np.count_nonzero((clock_edges > start) & (clock_edges <= stop)))


def period_cycles(clock_edges, signal_edges):
    """Clock cycles between the first two rising edges of a signal."""
    if len(signal_edges) < 2:
        raise BenchError(f"{len(signal_edges)} rising edges, two needed")
    return cycles_between(clock_edges, signal_edges[0], signal_edges[1])


def counter_values(time, bits, clock_edges, level, settle=0.5):
    """The counter's value settle clock periods after each clock edge, bit 0 first in bits."""
    clock_edges = np.asarray(clock_edges)
    if len(clock_edges) < 2:
        raise BenchError("fewer than two clock edges")
    when = clock_edges + settle * float(np.median(np.diff(clock_edges)))
    if when[-1] > time[-1]:
        raise BenchError("the run ends before the counter settles after its last clock edge")
    value = np.zeros(len(when), dtype=int)
    for weight, bit in enumerate(bits):
        value += levels_at(time, bit, when, level) << weight
    return value


def counter_faults(values, modulus):
    """Indices of the values that are not one more than the value before, modulo modulus."""
    values = np.asarray(values)
    wrong = ((values[1:] - values[:-1]) % modulus != 1) | (values[1:] >= modulus)
    return [int(index) + 1 for index in np.nonzero(wrong)[0]]


def check_logic(columns, vdd, start, stop, cycles=TX_CYCLES):
    """Clock cycles of tx, chop and the phase counter; the counter is read over (start, stop].

    Raises unless tx and chop repeat after `cycles` clock cycles and the counter steps by one
    on every clock edge of the window, which must hold `cycles` edges."""
    level = vdd / 2
    time = columns["time"]
    clock = rising_edges(time, columns["clk"], level)
    found = {"tx_cycles": period_cycles(clock, rising_edges(time, columns["tx"], level)),
             "chop_cycles": period_cycles(clock, rising_edges(time, columns["chop"], level))}

    before = clock[clock <= start]
    if len(before) == 0:
        raise BenchError("no clock edge before the window")
    edges = np.concatenate([before[-1:], clock[(clock > start) & (clock <= stop)]])
    phase = counter_values(time, [columns[f"xcontroller.phase_{bit}"] for bit in range(PHASE_BITS)],
                           edges, level)
    found["phase_cycles"] = len(edges) - 1

    for name in ("tx_cycles", "chop_cycles", "phase_cycles"):
        if found[name] != cycles:
            raise BenchError(f"{name} = {found[name]}, not {cycles}")
    faults = counter_faults(phase, cycles)
    if faults:
        steps = ", ".join(f"{phase[index - 1]} to {phase[index]}" for index in faults[:3])
        raise BenchError(f"the phase counter stepped {steps}")
    return found


# runs

def expand(path, root):
    """A project deck with its project .includes inlined and $ROOT resolved, as signoff does for decks."""
    out = []
    with open(os.path.join(root, path)) as handle:
        for line in handle:
            words = line.split()
            if len(words) == 2 and words[0].lower() == ".include" and not os.path.isabs(words[1]):
                out.append(expand(words[1], root))
            else:
                out.append(line.replace("$ROOT", root))
    return "".join(out)


def body(path, root):
    """A deck without its title line and its .end."""
    lines = expand(path, root).splitlines()
    while lines and lines[-1].strip().lower() in ("", ".end"):
        lines.pop()
    return "\n".join(lines[1:])


class Runner:
    def __init__(self, root, folder, header):
        self.root = root
        self.folder = folder
        self.header = header
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write(SPICEINIT)

    def spice(self, name, title, includes, text):
        deck = os.path.join(self.folder, f"{name}.sp")
        lines = [title, f".include {self.header}"] + [f".include {path}" for path in includes]
        with open(deck, "w") as handle:
            handle.write("\n".join(lines) + "\n" + text + "\n.end\n")
        log = os.path.join(self.folder, f"{name}.log")
        result = subprocess.run(["ngspice", "-b", deck], cwd=self.folder, capture_output=True, text=True)
        output = result.stdout + result.stderr
        with open(log, "w") as handle:
            handle.write(output)
        bad = [line for line in output.splitlines()
               if re.search(r"\berror\b|failed|no such vector|singular|timestep too small", line, re.I)
               and not re.match(r"Warning: (Dynamic|True) gmin stepping failed", line)]
        if result.returncode != 0 or bad:
            raise BenchError(f"{name}: ngspice failed, see {log}: {' | '.join(bad[:3])}")
        return output


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"power_bench: environment: {error}", file=sys.stderr)
        return 1
    root = os.getcwd()
    try:
        runner = Runner(root, folder, header)
        analog = runner.spice("analog", "nisrx power: the channel with the controller as XSPICE gates", [netlist],
                              body("benches/power_analog.spice", root))
        analog_mw = figures(analog, ["analog_mw"])["analog_mw"]

        logic = runner.spice("logic", "nisrx power: the controller as kit standard cells", [],
                             body("benches/power_logic.spice", root))
        found = figures(logic, ["tfirst", "tsecond", "logic_uw"])
        columns = read_columns(os.path.join(folder, "power_logic.txt"), LOGIC_COLUMNS)
        cycles = check_logic(columns, vdd, found["tfirst"], found["tsecond"])
        if not (analog_mw > 0 and found["logic_uw"] > 0):
            raise BenchError(f"analog {analog_mw} mW, logic {found['logic_uw']} uW")
    except BenchError as error:
        print(f"power_bench: {error}", file=sys.stderr)
        return 1

    logic_mw = found["logic_uw"] / 1000
    print(f"total_mw = {analog_mw + logic_mw:.5g}")
    print(f"analog_mw = {analog_mw:.5g}")
    print(f"logic_mw = {logic_mw:.5g}")
    print(f"tx_cycles = {cycles['tx_cycles']}")
    print(f"chop_cycles = {cycles['chop_cycles']}")
    print(f"phase_cycles = {cycles['phase_cycles']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
