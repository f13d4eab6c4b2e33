import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import model_bench as mb  # noqa: E402
import part_params as pp  # noqa: E402

CASES = ROOT / "tests" / "cases" / "parts"
NOMINAL = ROOT / "model" / "params" / "tt.txt"


def binary_part(unit=13.7e-15, offset=0.0):
    values = {}
    for line in "ab":
        for k in range(5):
            values[f"cancel_{line}_bit{k}_q"] = unit * (1 << k)
        values[f"cancel_{line}_half_q"] = unit / 2
    values["cmp_offset_v"] = offset
    return values


# comparator search

def test_offset_takes_the_model_sign():
    # the transistors trip at +1.228 mV of out_p - out_n, so the model adds -1.228 mV
    assert pp.comparator_offset((CASES / "search.log").read_text()) == pytest.approx(-0.00122802)


def test_offset_of_a_search_cut_short_fails():
    lines = (CASES / "search.log").read_text().splitlines()
    cut = "\n".join(line for line in lines if line != "search 0.00122558 1")
    with pytest.raises(mb.BenchError):
        pp.comparator_offset(cut)


def test_offset_outside_the_span_fails():
    span = pp.SEARCH_SPAN
    steps = [f"search {span - span / 2 ** k:g} 0" for k in range(pp.SEARCH_STEPS)]
    with pytest.raises(mb.BenchError, match="outside"):
        pp.comparator_offset("\n".join(steps + [f"cmp_trip_v = {span * 0.999:g}"]))


def test_offset_without_its_figure_fails():
    text = (CASES / "search.log").read_text().replace("cmp_trip_v = 0.00122802", "")
    with pytest.raises(mb.BenchError):
        pp.comparator_offset(text)


def test_offset_with_too_many_decisions_fails():
    text = (CASES / "search.log").read_text().replace("search 0.00122558 1", "search 0.00122558 4")
    with pytest.raises(mb.BenchError):
        pp.comparator_offset(text)


# headers

def test_header_settings_of_the_nominal_header():
    assert pp.header_settings((CASES / "header_tt.spice").read_text()) == (False, 1)


def test_mismatch_header_switches_mismatch_on_with_its_seed():
    nominal = (CASES / "header_tt.spice").read_text()
    drawn = pp.mismatch_header(nominal, 7)
    assert pp.header_settings(drawn) == (True, 7)
    assert ".option seed=7 num_threads=1 xtrtol=3" in drawn.splitlines()
    changed = [pair for pair in zip(nominal.splitlines(), drawn.splitlines()) if pair[0] != pair[1]]
    assert len(changed) == 2
    assert len(drawn.splitlines()) == len(nominal.splitlines())


@pytest.mark.parametrize("remove", [".param MC_MM_SWITCH=0", ".option seed=1 num_threads=1 xtrtol=3"])
def test_mismatch_header_without_its_lines_fails(remove):
    text = (CASES / "header_tt.spice").read_text().replace(remove + "\n", "")
    with pytest.raises(mb.BenchError):
        pp.mismatch_header(text, 7)


def test_mismatch_header_with_a_seedless_option_line_fails():
    text = (CASES / "header_tt.spice").read_text().replace("seed=1 ", "")
    with pytest.raises(mb.BenchError):
        pp.mismatch_header(text, 7)


# part files

def test_part_file_replaces_the_part_values_only():
    nominal = NOMINAL.read_text()
    text = pp.part_file(nominal, binary_part(14e-15, 0.5e-3), "test part")
    lines = text.splitlines()
    assert lines[0] == "# test part"
    assert lines[1:] != nominal.splitlines()
    assert len(lines) == len(nominal.splitlines()) + 1
    assert "cancel_b_bit4_q 2.24e-13" in lines
    assert "cmp_offset_v 0.0005" in lines
    kept = [line for line in nominal.splitlines() if line.split()[0] not in pp.REPLACED]
    assert kept == [line for line in lines[1:] if line.split()[0] not in pp.REPLACED]


def test_part_file_needs_each_name_once():
    nominal = NOMINAL.read_text()
    with pytest.raises(mb.BenchError, match="cancel_a_half_q"):
        pp.part_file(nominal.replace("cancel_a_half_q", "cancel_a_halfq"), binary_part(), "test")
    with pytest.raises(mb.BenchError, match="twice"):
        pp.part_file(nominal + "cmp_offset_v 0\n", binary_part(), "test")


def test_part_file_loads_every_model_name():
    names = [line.split()[0] for line in pp.part_file(NOMINAL.read_text(), binary_part(), "test").splitlines()
             if not line.startswith("#")]
    assert sorted(names) == sorted(mb.ORDER)


# figures

def test_binary_part_has_no_error():
    out = pp.part_figures(binary_part(offset=-1.5e-3))
    for line in "ab":
        assert out[f"cancel_{line}_bit_error_pct"] == pytest.approx(0, abs=1e-9)
        assert out[f"cancel_{line}_half_error_pct"] == pytest.approx(0, abs=1e-9)
    assert out["cmp_offset_mv"] == pytest.approx(-1.5)


def test_bit_error_against_the_binary_share():
    values = binary_part(10e-15)
    # bit 4 is 1 % of an LSB heavy and bit 0 half of that light; the LSB is the five bits' charge over 31
    values["cancel_b_bit4_q"] += 0.01 * 10e-15
    values["cancel_b_bit0_q"] -= 0.005 * 10e-15
    values["cancel_a_half_q"] = 0.48 * 10e-15
    out = pp.part_figures(values)
    lsb = (310e-15 + 0.1e-15 - 0.05e-15) / 31
    assert out["cancel_b_bit_error_pct"] == pytest.approx(100 * ((160e-15 + 0.1e-15) / lsb - 16), rel=1e-6)
    assert out["cancel_a_bit_error_pct"] == pytest.approx(0, abs=1e-9)
    assert out["cancel_a_half_error_pct"] == pytest.approx(-2.0)


def test_figures_of_a_dead_line_fail():
    values = binary_part()
    for k in range(5):
        values[f"cancel_a_bit{k}_q"] = 0.0
    with pytest.raises(mb.BenchError):
        pp.part_figures(values)


# deck

def test_deck_holds_both_arrays_and_the_comparator():
    body = pp.deck_body("part7")
    assert "xcana vdd 0 rx_a cph b4 b3 b2 b1 b0 bh ib_cana rx_cancel" in body
    assert "xcanb vdd 0 rx_b cph b4 b3 b2 b1 b0 bh ib_canb rx_cancel" in body
    assert "xcomparator vdd 0 out_p out_n cmp_clk cmp rx_comparator" in body
    assert "xbias vdd 0 iref ib_ca ib_buf ib_int ib_cana ib_canb vcm vmid rx_bias" in body
    assert f"repeat {pp.SEARCH_STEPS}" in body
    for name, _, _ in mb.CANCEL_RUNS:
        assert f"wrdata part7_cancel_{name}.txt i_pin_a i_pin_b" in body
    for word in ("SOURCES", "RUNS", "FIRST", "HIGH", "PERIOD", "READ", "SPAN", "STOP", "STEPS", "DECISIONS"):
        assert word not in body
