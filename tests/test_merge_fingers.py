import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import merge_fingers  # noqa: E402

CASES = ROOT / "tests" / "cases" / "merge"


def device_lines(text):
    return {line.split()[0]: line for line in text.splitlines() if line[:1] in "xX"}


def params(line):
    return dict(word.split("=", 1) for word in line.split() if "=" in word)


def test_swapped_fingers_merge_in_the_first_orientation():
    text, fingers, devices = merge_fingers.merge((CASES / "fingers.spice").read_text())
    lines = device_lines(text)
    assert (fingers, devices) == (6, 4)
    assert "X2" not in lines and "X6" not in lines
    merged = lines["X1"]
    assert merged.split()[1:6] == ["fa", "ina", "tail", "tail", "sky130_fd_pr__pfet_01v8_lvt"]
    values = params(merged)
    assert float(values["ad"]) == pytest.approx(1.225)
    assert float(values["as"]) == pytest.approx(2.45)
    assert float(values["pd"]) == pytest.approx(8.645)
    assert float(values["ps"]) == pytest.approx(17.29)
    assert (values["m"], values["mult"], values["w"], values["l"]) == ("2", "2", "10", "0.35")


def test_other_order_keeps_the_totals_on_the_same_nodes():
    source = (CASES / "fingers.spice").read_text().splitlines()
    first = next(i for i, line in enumerate(source) if line.startswith("X1 "))
    reordered = source[:first] + source[first + 1:first + 3] + [source[first]] + source[first + 3:]
    text, _, _ = merge_fingers.merge("\n".join(reordered))
    merged = device_lines(text)["X2"]
    assert merged.split()[1:4] == ["tail", "ina", "fa"]
    values = params(merged)
    assert float(values["ad"]) == pytest.approx(2.45)
    assert float(values["as"]) == pytest.approx(1.225)
    assert float(values["pd"]) == pytest.approx(17.29)
    assert float(values["ps"]) == pytest.approx(8.645)


def test_other_gate_width_and_elements_pass_unchanged():
    source = (CASES / "fingers.spice").read_text()
    text, _, _ = merge_fingers.merge(source)
    lines = device_lines(text)
    for name in ("X3", "X4", "X7", "X8"):
        assert lines[name] == next(line for line in source.splitlines() if line.startswith(name + " "))
    assert "Cw0 fa fb 5.56702e-15" in text
    shorted = params(lines["X5"])
    assert (float(shorted["ad"]), float(shorted["as"]), shorted["m"]) == (pytest.approx(0.15), pytest.approx(0.25), "2")


@pytest.mark.parametrize("case, words", [("garbled.spice", "four nodes"), ("multiplied.spice", "already multiplied")])
def test_bad_devices_fail(case, words):
    with pytest.raises(merge_fingers.MergeError, match=words):
        merge_fingers.merge((CASES / case).read_text())


def test_no_subcircuit_fails():
    with pytest.raises(merge_fingers.MergeError, match="no .subckt"):
        merge_fingers.merge("X1 a b c d sky130_fd_pr__nfet_01v8 ad=1 as=1 pd=1 ps=1 w=1 l=1\n")


def test_main_fails_on_missing_file_and_on_no_mosfet(tmp_path):
    assert merge_fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt empty a b\nR1 a b 1k\n.ends empty\n")
    assert merge_fingers.main([str(empty), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


def test_main_writes_the_merged_netlist(tmp_path):
    target = tmp_path / "out.spice"
    assert merge_fingers.main([str(CASES / "fingers.spice"), str(target)]) == 0
    text = target.read_text()
    assert text.startswith("* ") and "generated" in text.splitlines()[0]
    assert "mult=2 m=2" in text


def test_fingers_of_two_subcircuits_stay_apart():
    finger = "X{0} d g s b sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.3 ps=2.6 w=1 l=0.15"
    text = "\n".join([".subckt one d g s b", finger.format(1), ".ends one",
                      ".subckt two d g s b", finger.format(2), finger.format(3), ".ends two"])
    merged, fingers, devices = merge_fingers.merge(text)
    assert (fingers, devices) == (3, 2)
    lines = device_lines(merged)
    assert "mult" not in lines["X1"] and "mult=2 m=2" in lines["X2"]
