"""tools/xspice_controller.py: every Yosys cell type it maps, simulated in ngspice against its truth table."""
import json
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import xspice_controller as xc  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "xspice" / "cells_case.json"
OUTPUTS = ["y_and", "y_nand", "y_or", "y_nor", "y_xor", "y_xnor", "y_andnot", "y_ornot", "y_mux", "y_not",
           "q0", "q1", "one", "pass"]
STEP = 100e-9   # each input combination a, b, s = bits of k is held from k * STEP to (k + 1) * STEP


def truth(a, b, s):
    return {"y_and": a & b, "y_nand": 1 - (a & b), "y_or": a | b, "y_nor": 1 - (a | b), "y_xor": a ^ b,
            "y_xnor": 1 - (a ^ b), "y_andnot": a & (1 - b), "y_ornot": a | (1 - b), "y_mux": b if s else a,
            "y_not": 1 - a, "one": 1, "pass": a}


def deck(subckt):
    def pwl(bit):
        points = []
        for k in range(8):
            level = 1.8 * ((k >> bit) & 1)
            points += [f"{k * STEP + 1e-9:.4g} {level}", f"{(k + 1) * STEP:.4g} {level}"]
        return "pwl(0 0 " + " ".join(points) + ")"
    nodes = " ".join(OUTPUTS)
    return f"""xspice controller cells
{subckt}
va a 0 {pwl(0)}
vb b 0 {pwl(1)}
vs s 0 {pwl(2)}
* rst_n low to 150 ns, clk rises at 250 ns (a = 0) and 550 ns (a = 1)
vr rst_n 0 pwl(0 0 150n 0 151n 1.8)
vc clk 0 pwl(0 0 250n 0 251n 1.8 300n 1.8 301n 0 550n 0 551n 1.8)
ain [a b s clk rst_n] [ad bd sd clkd rst_nd] inb
.model inb adc_bridge in_low=0.9 in_high=0.9 rise_delay=1n fall_delay=1n
x1 ad bd sd clkd rst_nd {" ".join(o + "d" for o in OUTPUTS)} cells_case_gates
aout [{" ".join(o + "d" for o in OUTPUTS)}] [{nodes}] outb
.model outb dac_bridge out_low=0 out_high=1.8 t_rise=1n t_fall=1n
.control
tran 1n 800n 0 5n
set wr_singlescale
set wr_vecnames
wrdata out.txt {nodes}
.endc
.end
"""


def test_converted_cells_follow_their_truth_tables(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    text = xc.convert(json.loads(CASE.read_text()), "cells_case")
    (tmp_path / "case.sp").write_text(deck(text))
    result = subprocess.run(["ngspice", "-b", "case.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    with open(tmp_path / "out.txt") as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    time = data[:, 0]

    def level(name, at):
        return int(np.interp(at, time, data[:, names.index(name)]) > 0.9)

    for k in range(8):
        a, b, s = k & 1, (k >> 1) & 1, (k >> 2) & 1
        for name, want in truth(a, b, s).items():
            assert level(name, (k + 0.6) * STEP) == want, f"{name} at a={a} b={b} s={s}"
    assert (level("q0", 100e-9), level("q1", 100e-9)) == (0, 1)     # in reset
    assert (level("q0", 200e-9), level("q1", 200e-9)) == (0, 1)     # reset released, no clk edge yet
    assert (level("q0", 400e-9), level("q1", 400e-9)) == (0, 0)     # clocked a = 0 at 250 ns
    assert (level("q0", 700e-9), level("q1", 700e-9)) == (1, 1)     # clocked a = 1 at 550 ns


def test_unknown_cell_or_undriven_bit_fails():
    data = json.loads(CASE.read_text())
    cells = data["modules"]["cells_case"]["cells"]
    cells["latch"] = {"type": "$_DLATCH_P_", "connections": {"D": [2], "E": [5], "Q": [19]}}
    with pytest.raises(xc.NetlistError):
        xc.convert(data, "cells_case")
    data = json.loads(CASE.read_text())
    data["modules"]["cells_case"]["cells"]["g0"]["connections"]["B"] = ["x"]
    with pytest.raises(xc.NetlistError):
        xc.convert(data, "cells_case")
    with pytest.raises(xc.NetlistError):
        xc.convert(data, "nokit_top")
