import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model" / "rx_channel_model.sv"
BENCH = ROOT / "tests" / "cases" / "model_frame_tb.sv"
IDEAL = ROOT / "tests" / "cases" / "model_ideal.txt"


def parameters(path=IDEAL):
    values = {}
    for line in path.read_text().splitlines():
        words = line.split("#")[0].split()
        if words:
            values[words[0]] = float(words[1])
    return values


def gain_equation(touch_ff, periods=32):
    """Vout = N 2 Vtx (dCm / Cline) Cin Rfb G / (Rint Cint), each line's own capacitance in Cline."""
    p = parameters()

    def line_total(cm):
        return p["line_c"] * 10 + p["display_c"] * 10 + p["pad_c"] + p["cin"] + p["cancel_array_c"] + cm

    cm_a, cm_b = 2000e-15, (2000 - touch_ff) * 1e-15
    step = p["vtx"] * (cm_a / line_total(cm_a) - cm_b / line_total(cm_b))
    return periods * 2 * step * p["cin"] * p["rfb"] * p["buffer_gain"] / (p["rint"] * p["cint"])


@pytest.fixture(scope="module")
def icarus(tmp_path_factory):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    folder = tmp_path_factory.mktemp("icarus")
    binary = folder / "frame.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(MODEL), str(BENCH)], check=True)
    return binary


def run(binary, *args, vvp=True):
    command = (["vvp", "-n", str(binary)] if vvp else [str(binary)]) + list(args)
    return subprocess.run(command, capture_output=True, text=True, timeout=120)


def output(result):
    match = re.search(r"^out_v = (\S+)$", result.stdout, re.M)
    assert result.returncode == 0 and match, result.stdout + result.stderr
    return float(match.group(1))


def test_ideal_frame_meets_gain_equation(icarus):
    touched = output(run(icarus, f"+model_params={IDEAL}", "+touch_ff=300"))
    zero = output(run(icarus, f"+model_params={IDEAL}", "+touch_ff=0"))
    assert abs(zero) < 1e-6
    assert touched == pytest.approx(gain_equation(300), rel=0.005)
    assert touched == pytest.approx(0.6, rel=0.01)


def test_touch_on_line_a_is_negative(icarus):
    assert output(run(icarus, f"+model_params={IDEAL}", "+touch_ff=-300")) == pytest.approx(-gain_equation(300), rel=0.01)


def test_plusarg_overrides_the_file(icarus):
    doubled = output(run(icarus, f"+model_params={IDEAL}", "+touch_ff=300", "+buffer_gain=20"))
    assert doubled == pytest.approx(2 * gain_equation(300), rel=0.005)


def test_eight_periods_are_a_quarter(icarus):
    eight = output(run(icarus, f"+model_params={IDEAL}", "+touch_ff=300", "+periods=8"))
    assert eight == pytest.approx(gain_equation(300, periods=8), rel=0.005)


@pytest.mark.parametrize("change, message", [
    (lambda text: text + "lead_gain 2\n", "unknown parameter lead_gain"),
    (lambda text: text.replace("cint 2e-12\n", ""), "has no cint"),
    (lambda text: text.replace("cint 2e-12", "cint 2e-12x"), "is not a number"),
    (lambda text: text.replace("cint 2e-12", "cint"), "expected 'name value'"),
])
def test_bad_parameter_file_stops(icarus, tmp_path, change, message):
    path = tmp_path / "params.txt"
    path.write_text(change(IDEAL.read_text()))
    result = run(icarus, f"+model_params={path}", "+touch_ff=300")
    assert result.returncode != 0
    assert message in result.stdout + result.stderr
    assert "out_v" not in result.stdout


def test_missing_parameter_file_stops(icarus, tmp_path):
    result = run(icarus, f"+model_params={tmp_path / 'none.txt'}")
    assert result.returncode != 0 and "cannot open" in result.stdout + result.stderr
    result = run(icarus)
    assert result.returncode != 0 and "no +model_params" in result.stdout + result.stderr


def test_verilator_agrees_with_icarus(icarus, tmp_path):
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not installed")
    subprocess.run(["verilator", "--binary", "-Wno-fatal", "-Wno-lint", "-Wno-style", "--unroll-count", "4",
                    "-CFLAGS", "-O1", "--top-module", "model_frame_tb", "-Mdir", str(tmp_path / "obj"),
                    "-o", "frame", str(MODEL), str(BENCH)], check=True, capture_output=True)
    binary = tmp_path / "obj" / "frame"
    compiled = output(run(binary, f"+model_params={IDEAL}", "+touch_ff=300", vvp=False))
    assert compiled == pytest.approx(output(run(icarus, f"+model_params={IDEAL}", "+touch_ff=300")), rel=1e-9)
