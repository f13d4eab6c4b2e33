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


COUNTER = CASES / "counter.json"


def test_clock_tree_feeds_every_clock_pin_from_a_leaf():
    result = cells_spice.convert(COUNTER, KIT, "top", "top_cells", clock="clk", leaves=2)
    words = [line.split() for line in result[1:-1]]
    buffers = {w[0]: w for w in words if w[-1] == "sky130_fd_sc_hd__clkbuf_16"}
    assert buffers["xclk_root"][1:-1] == ["clk", "vss", "vss", "vdd", "vdd", "clk_root"]
    assert buffers["xclk_leaf0"][1:-1] == ["clk_root", "vss", "vss", "vdd", "vdd", "clk_leaf0"]
    assert buffers["xclk_leaf1"][1:-1] == ["clk_root", "vss", "vss", "vdd", "vdd", "clk_leaf1"]
    flops = {w[-2]: w[1] for w in words if w[-1] == "sky130_fd_sc_hd__dfxtp_1"}
    assert flops == {"q0": "clk_leaf0", "q1": "clk_leaf0", "q2": "clk_leaf1"}
    # the gate's B pin was on clk too and is a sink like the flip-flops' CLK
    nand = [w for w in words if w[-1] == "sky130_fd_sc_hd__nand2_1"][0]
    assert nand[2] == "clk_leaf1"
    assert not any("clk" == node for w in words if w[0] != "xclk_root" for node in w[1:-1])


def test_without_a_tree_the_clock_goes_straight_to_the_pins():
    result = cells_spice.convert(COUNTER, KIT, "top", "top_cells")
    flops = [line.split() for line in result if line.endswith("dfxtp_1")]
    assert [w[1] for w in flops] == ["clk", "clk", "clk"]
    assert not any(line.endswith("clkbuf_16") for line in result)


def test_clock_tree_refuses_bad_requests(tmp_path):
    with pytest.raises(cells_spice.NetlistError):
        cells_spice.convert(COUNTER, KIT, "top", "top_cells", clock="clock", leaves=2)
    with pytest.raises(cells_spice.NetlistError):
        cells_spice.convert(COUNTER, KIT, "top", "top_cells", clock="clk", leaves=5)
    with pytest.raises(cells_spice.NetlistError):
        cells_spice.convert(COUNTER, KIT, "top", "top_cells", clock="clk", leaves=0)
    no_buffer = tmp_path / "kit.spice"
    no_buffer.write_text(KIT.read_text().replace("clkbuf_16", "clkbuf_8"))
    with pytest.raises(cells_spice.NetlistError):
        cells_spice.convert(COUNTER, no_buffer, "top", "top_cells", clock="clk", leaves=2)


def test_kit_cells_are_copied_whole(tmp_path):
    output = tmp_path / "out.spice"
    cells = tmp_path / "cells.spice"
    assert cells_spice.main([str(COUNTER), str(KIT), str(output), "--top", "top", "--clock", "clk",
                             "--leaves", "2", "--kit-cells", str(cells)]) == 0
    text = cells.read_text()
    assert text.count(".subckt") == 3 and text.count(".ends") == 3
    assert ".subckt sky130_fd_sc_hd__clkbuf_16 A VGND VNB VPB VPWR X" in text
    assert "X3 X a_110_47# VPWR VPB" in text
    assert "conb_1" not in text
    assert "through a root and 2 leaf" in output.read_text().splitlines()[0]


def test_kit_cell_without_its_end_fails(tmp_path):
    kit = tmp_path / "kit.spice"
    kit.write_text(KIT.read_text().rsplit(".ends", 1)[0])
    with pytest.raises(cells_spice.NetlistError):
        cells_spice.cell_bodies(kit, ["sky130_fd_sc_hd__dfxtp_1"])
    assert len(cells_spice.cell_bodies(kit, ["sky130_fd_sc_hd__nand2_1"])) == 1
