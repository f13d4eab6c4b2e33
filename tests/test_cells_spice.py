import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import cells_spice  # noqa: E402

CASES = ROOT / "tests" / "cases" / "cells"
KIT = CASES / "kit.spice"
NETLIST = CASES / "nand.json"


def lines(netlist=NETLIST):
    return cells_spice.convert(netlist, KIT, "top", "top_cells")


def test_ports_and_pin_order():
    result = lines()
    assert result[0] == ".subckt top_cells vdd vss a b1 b0 y"
    assert result[-1] == ".ends top_cells"
    instances = {line.split()[-1] + ":" + line.split()[1]: line.split() for line in result[1:-1]}
    first = instances["sky130_fd_sc_hd__nand2_1:a"]
    assert first[1:-1] == ["a", "b1", "vss", "vss", "vdd", "vdd", "inner"]
    second = instances["sky130_fd_sc_hd__nand2_1:inner"]
    assert second[1:-1] == ["inner", "n7", "vss", "vss", "vdd", "vdd", "y"]


def test_open_output_gets_its_own_node():
    tie = [line.split() for line in lines() if line.endswith("conb_1")]
    assert len(tie) == 1
    assert tie[0][1] == "n7"
    assert tie[0][2].startswith("open") and tie[0][3:7] == ["vss", "vss", "vdd", "vdd"]


def broken(tmp_path, change):
    design = json.loads(NETLIST.read_text())
    change(design["modules"]["top"]["cells"])
    path = tmp_path / "broken.json"
    path.write_text(json.dumps(design))
    return path


def test_unknown_cell_fails(tmp_path):
    path = broken(tmp_path, lambda cells: cells["g1"].update(type="sky130_fd_sc_hd__nand9_1"))
    with pytest.raises(cells_spice.NetlistError):
        lines(path)


def test_open_input_fails(tmp_path):
    path = broken(tmp_path, lambda cells: cells["g1"]["connections"].pop("B"))
    with pytest.raises(cells_spice.NetlistError):
        lines(path)


def test_undefined_bit_fails(tmp_path):
    path = broken(tmp_path, lambda cells: cells["g1"]["connections"].update(B=["x"]))
    with pytest.raises(cells_spice.NetlistError):
        lines(path)


def test_missing_files_fail(tmp_path):
    output = tmp_path / "out.spice"
    assert cells_spice.main([str(tmp_path / "none.json"), str(KIT), str(output), "--top", "top"]) == 1
    assert cells_spice.main([str(NETLIST), str(tmp_path / "none.spice"), str(output), "--top", "top"]) == 1
    assert cells_spice.main([str(NETLIST), str(KIT), str(output), "--top", "other"]) == 1
    assert not output.exists()
    assert cells_spice.main([str(NETLIST), str(KIT), str(output), "--top", "top"]) == 0
    assert output.read_text().splitlines()[1].startswith(".subckt rx_controller_cells vdd vss a b1 b0 y")
