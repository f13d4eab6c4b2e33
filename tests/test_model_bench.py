import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import model_bench as mb  # noqa: E402


FREQ = np.logspace(3, 8, 101)


def charge_amplifier_response(gain, t1, t2, sign=-1):
    s = 2j * math.pi * FREQ
    return sign * gain * s / ((1 + s * t1) * (1 + s * t2))


def pin_current(cin, v_pin=0.5):
    return -2j * math.pi * FREQ * cin * v_pin


# charge amplifier

def test_charge_amplifier_known_answer():
    out = mb.charge_amplifier(FREQ, charge_amplifier_response(4e-12 * 200e3, 40e-9, 8e-9), pin_current(4e-12), 0.5)
    assert out["cin"] == pytest.approx(4e-12, rel=1e-3)
    assert out["rfb"] == pytest.approx(200e3, rel=0.01)
    assert out["cfb"] == pytest.approx(200e-15, rel=0.02)
    assert out["ca_tau"] == pytest.approx(8e-9, rel=0.05)


def test_charge_amplifier_keeps_the_group_delay():
    # the 10 kHz point is 0.3 degrees late; taking its whole phase as the sign would shorten the fitted poles
    out = mb.charge_amplifier(FREQ, charge_amplifier_response(8e-7, 70e-9, 6e-9), pin_current(4e-12), 0.5)
    assert out["rfb"] * out["cfb"] + out["ca_tau"] == pytest.approx(76e-9, rel=2e-3)


def test_charge_amplifier_twice_the_feedback():
    out = mb.charge_amplifier(FREQ, charge_amplifier_response(4e-12 * 400e3, 40e-9, 8e-9), pin_current(4e-12), 0.5)
    assert out["rfb"] == pytest.approx(400e3, rel=0.01)
    assert out["cfb"] == pytest.approx(100e-15, rel=0.02)


def test_charge_amplifier_poles_in_either_order():
    one = mb.charge_amplifier(FREQ, charge_amplifier_response(8e-7, 40e-9, 8e-9), pin_current(4e-12), 0.5)
    two = mb.charge_amplifier(FREQ, charge_amplifier_response(8e-7, 8e-9, 40e-9), pin_current(4e-12), 0.5)
    assert one["cfb"] == pytest.approx(two["cfb"], rel=1e-6)
    assert one["ca_tau"] == pytest.approx(8e-9, rel=0.05)


def test_charge_amplifier_unstable_pole_fails():
    # a pole in the right half plane turns the phase the other way
    s = 2j * math.pi * FREQ
    response = -8e-7 * s / ((1 - s * 40e-9) * (1 + s * 8e-9))
    with pytest.raises(mb.BenchError):
        mb.charge_amplifier(FREQ, response, pin_current(4e-12), 0.5)


def test_charge_amplifier_no_band_fails():
    low = FREQ < 200e3
    with pytest.raises(mb.BenchError):
        mb.charge_amplifier(FREQ[low], charge_amplifier_response(8e-7, 40e-9, 8e-9)[low], pin_current(4e-12)[low], 0.5)


# buffer

def buffer_response(gain, tau, tau2):
    s = 2j * math.pi * FREQ
    return -gain / (1 + s * tau + (s * tau2) ** 2)


def test_buffer_known_answer():
    out = mb.buffer(FREQ, buffer_response(10, 15e-9, 10e-9))
    assert out["buffer_gain"] == pytest.approx(10, rel=1e-3)
    assert out["buffer_tau"] == pytest.approx(15e-9, rel=0.02)
    assert out["buffer_tau2"] == pytest.approx(10e-9, rel=0.02)


def test_buffer_wide_band():
    out = mb.buffer(FREQ, buffer_response(10, 15e-9, 10e-9), band=(300e3, 20e6))
    assert out["buffer_gain"] == pytest.approx(10, rel=1e-3)
    assert out["buffer_tau2"] == pytest.approx(10e-9, rel=0.02)


def test_buffer_twice_the_gain():
    assert mb.buffer(FREQ, buffer_response(20, 15e-9, 0))["buffer_gain"] == pytest.approx(20, rel=1e-3)


def test_buffer_plain_pole():
    out = mb.buffer(FREQ, buffer_response(10, 15e-9, 0))
    assert out["buffer_tau"] == pytest.approx(15e-9, rel=0.02)
    assert out["buffer_tau2"] < 1e-9


def test_buffer_gain_from_the_band():
    # a 0.5 % sag below the band, as a zero and pole near 100 kHz, is left out of the gain
    s = 2j * math.pi * FREQ
    sag = (1 + s / (2 * math.pi * 100e3)) / (1 + s / (2 * math.pi * 100e3 * 1.005))
    out = mb.buffer(FREQ, buffer_response(10, 15e-9, 10e-9) / sag)
    assert out["buffer_gain"] == pytest.approx(10 / 1.005, rel=2e-3)
    assert out["buffer_tau"] == pytest.approx(15e-9, rel=0.05)


def test_buffer_swapped_phase_fails():
    with pytest.raises(mb.BenchError):
        mb.buffer(FREQ, np.conj(buffer_response(10, 15e-9, 0)))


# integrator step

def integrator_waves(rint=410e3, cint=2e-12, lead_c=200e-15, lead_r=600e3, parked_c=40e-15, parked_tau=3e-9,
                     step=0.1, t_step=1e-6, window=1.5e-6):
    """Input current, output and the voltage across Cint; parked_c charges to ground and never reaches Cint."""
    time = np.linspace(0, t_step + window, 20001)
    t = np.clip(time - t_step, 0, None)
    on = time >= t_step
    lead_tau = lead_r * lead_c
    reaching = on * (step / rint + step / lead_r * np.exp(-t / lead_tau))
    parked = on * step * parked_c / parked_tau * np.exp(-t / parked_tau)
    charge = on * (step * t / rint + step * lead_c * (1 - np.exp(-t / lead_tau)))
    current = reaching + parked
    return time, current / 2, -current / 2, charge / cint, charge / cint


def test_integrator_known_answer():
    out = mb.integrator_step(*integrator_waves(), 0.1, 1e-6)
    assert out["rint"] == pytest.approx(410e3, rel=1e-3)
    assert out["cint"] == pytest.approx(2e-12, rel=1e-3)
    assert out["lead_c"] == pytest.approx(200e-15, rel=0.02)
    assert out["lead_r"] == pytest.approx(600e3, rel=0.03)
    assert out["sign"] == 1.0


def test_integrator_parked_charge_left_out():
    parked = mb.integrator_step(*integrator_waves(parked_c=100e-15), 0.1, 1e-6)
    clean = mb.integrator_step(*integrator_waves(parked_c=0), 0.1, 1e-6)
    for name in ("cint", "lead_c", "lead_r"):
        assert parked[name] == pytest.approx(clean[name], rel=1e-3)


def test_integrator_twice_cint():
    assert mb.integrator_step(*integrator_waves(cint=4e-12), 0.1, 1e-6)["cint"] == pytest.approx(4e-12, rel=0.01)


def test_integrator_inverted_output():
    time, i_a, i_b, out, across = integrator_waves()
    inverted = mb.integrator_step(time, i_a, i_b, -out, -across, 0.1, 1e-6)
    assert inverted["sign"] == -1.0
    assert inverted["lead_c"] == pytest.approx(200e-15, rel=0.02)


def test_integrator_swapped_current_fails():
    time, i_a, i_b, out, across = integrator_waves()
    with pytest.raises(mb.BenchError):
        mb.integrator_step(time, i_b, i_a, out, across, 0.1, 1e-6)


def test_integrator_still_cint_fails():
    time, i_a, i_b, out, across = integrator_waves()
    with pytest.raises(mb.BenchError):
        mb.integrator_step(time, i_a, i_b, out, 0 * across, 0.1, 1e-6)


def test_integrator_no_step_fails():
    time, i_a, i_b, out, across = integrator_waves()
    with pytest.raises(mb.BenchError):
        mb.integrator_step(time, i_a, i_b, out, across, 0.1, 5e-6)


def virtual_ground(out, gain, step=0.1, offset=3e-4):
    """The node before the chopper: a fixed drop plus the output over the gain, along the step."""
    return offset + np.sign(step) * np.abs(out) / gain


def test_amplifier_gain_known_answer():
    time, _, _, out, _ = integrator_waves()
    assert mb.amplifier_gain(time, out, virtual_ground(out, 2000), 0.1, 1e-6) == pytest.approx(2000, rel=1e-3)


def test_amplifier_gain_half_the_gain():
    time, _, _, out, _ = integrator_waves()
    assert mb.amplifier_gain(time, out, virtual_ground(out, 1000), 0.1, 1e-6) == pytest.approx(1000, rel=1e-3)


def test_amplifier_gain_inverted_output():
    time, _, _, out, _ = integrator_waves()
    assert mb.amplifier_gain(time, -out, virtual_ground(out, 2000), 0.1, 1e-6) == pytest.approx(2000, rel=1e-3)


def test_amplifier_gain_against_the_step_fails():
    time, _, _, out, _ = integrator_waves()
    with pytest.raises(mb.BenchError):
        mb.amplifier_gain(time, out, virtual_ground(out, 2000, step=-0.1), 0.1, 1e-6)


def test_amplifier_gain_still_output_fails():
    time, _, _, out, _ = integrator_waves()
    with pytest.raises(mb.BenchError):
        mb.amplifier_gain(time, 0 * out, virtual_ground(out, 2000), 0.1, 1e-6)


def test_amplifier_gain_no_step_fails():
    time, _, _, out, _ = integrator_waves()
    with pytest.raises(mb.BenchError):
        mb.amplifier_gain(time, out, virtual_ground(out, 2000), 0.1, 5e-6)


# cancellation edges

def test_ramp_time_known_answer():
    time = np.linspace(0, 1e-6, 1001)
    rail = np.clip((time - 0.2e-6) / 120e-9, 0, 1) * 1.8
    assert mb.ramp_time(time, rail, 0, 1e-6) == pytest.approx(120e-9, rel=0.01)


def test_ramp_time_falling_edge_fails():
    time = np.linspace(0, 1e-6, 1001)
    rail = 1.8 - np.clip((time - 0.2e-6) / 120e-9, 0, 1) * 1.8
    with pytest.raises(mb.BenchError):
        mb.ramp_time(time, rail, 0, 1e-6)


def test_edge_charge_known_answer():
    time = np.linspace(0, 1e-6, 1001)
    current = np.where((time > 0.2e-6) & (time < 0.3e-6), 1e-7, 0.0)
    assert mb.edge_charge(time, current, 0, 1e-6) == pytest.approx(1e-14, rel=0.02)
    with pytest.raises(mb.BenchError):
        mb.edge_charge(time, current, 2e-6, 3e-6)


def cancel_current(charge, rise_at=mb.CANCEL_RISE_AT, fall_at=mb.CANCEL_FALL_AT):
    """Pin current of one cancellation run: `charge` out of the pin on the rising rail edge and back on the falling one,
    each over 100 ns, with a leak that both windows see alike."""
    time = np.linspace(0, mb.CANCEL_PIN_STEP_AT + 1e-6, 44001)
    current = np.full_like(time, 1e-9)
    current[(time >= rise_at) & (time < rise_at + 100e-9)] -= charge / 100e-9
    current[(time >= fall_at) & (time < fall_at + 100e-9)] += charge / 100e-9
    return time, current


def test_run_charge_known_answer():
    time, current = cancel_current(20e-15)
    # the leak adds 1 nA over each 1.2 us window, the same on both edges
    assert mb.run_charge(time, current) == pytest.approx(20e-15, rel=0.01)
    time, current = cancel_current(-5e-15)
    assert mb.run_charge(time, current) == pytest.approx(-5e-15, rel=0.01)


def test_piece_charges_against_code_zero():
    charge = {"none": 1e-16, "half": 7e-15 + 1e-16}
    charge.update({f"bit{k}": 14e-15 * (1 << k) + 1e-16 for k in range(5)})
    pieces = mb.piece_charges(charge)
    assert list(pieces) == mb.CANCEL_PIECES
    assert pieces["bit3"] == pytest.approx(112e-15)
    assert pieces["half"] == pytest.approx(7e-15)


def test_piece_charges_need_every_run_and_a_positive_charge():
    charge = {"none": 0.0, "half": 7e-15}
    charge.update({f"bit{k}": 14e-15 * (1 << k) for k in range(5)})
    with pytest.raises(mb.BenchError, match="bit2"):
        mb.piece_charges({name: value for name, value in charge.items() if name != "bit2"})
    charge["bit0"] = -1e-17
    with pytest.raises(mb.BenchError, match="bit0"):
        mb.piece_charges(charge)


def test_cancel_runs_set_one_piece_each():
    assert mb.CANCEL_RUNS[0] == ("none", 0, 0)
    assert [bits for _, bits, _ in mb.CANCEL_RUNS[1:6]] == [1, 2, 4, 8, 16]
    assert mb.CANCEL_RUNS[6] == ("half", 0, 1)


def test_cancel_deck_text():
    sources = mb.cancel_sources(["rx_a", "rx_b"])
    assert "vrx_a rx_a 0 pwl(0 0 3.4e-06 0 3.41e-06 0.1)" in sources
    assert "vcph cph 0 pwl(0 0 1e-06 0 1.002e-06 {vdd} 2.2e-06 {vdd} 2.202e-06 0)" in sources
    control = mb.cancel_control({"i_a": "-vrx_a#branch"}, "part").splitlines()
    assert control.count("reset") == len(mb.CANCEL_RUNS)
    assert "alterparam bits=16" in control
    assert "wrdata part_bit4.txt i_a" in control


def test_parameter_order_is_the_models():
    text = (ROOT / "model" / "rx_channel_model.sv").read_text()
    names = re.findall(r'^\s*\d+:\s+return "(\w+)";', text, re.M)
    count = int(re.search(r"localparam int COUNT = (\d+);", text).group(1))
    assert names == mb.ORDER
    assert count == len(mb.ORDER)


# figures and files

def test_gain_error_both_orders():
    assert mb.gain_error_pct(1.03, 1.0) == pytest.approx(3.0)
    assert mb.gain_error_pct(0.97, 1.0) == pytest.approx(3.0)
    assert mb.gain_error_pct(2.0, 1.0) == pytest.approx(100.0)
    with pytest.raises(mb.BenchError):
        mb.gain_error_pct(1.0, 0.0)


def test_figures_parse():
    text = "tvalid = 2.5e-05\nnoise\nvout = 0.1385\n"
    assert mb.figures(text, ["tvalid", "vout"]) == {"tvalid": 2.5e-05, "vout": 0.1385}


@pytest.mark.parametrize("text", ["vout = 0.13x\n", "vout = nan\n", "other = 1\n", "vout = 1\nvout = 2\n", ""])
def test_figures_garbled_or_missing_fail(text):
    with pytest.raises(mb.BenchError):
        mb.figures(text, ["vout"])


def test_read_columns(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time a b\n0 1 2\n1 3 4\n")
    assert list(mb.read_columns(path, ["time", "b"])["b"]) == [2, 4]
    with pytest.raises(mb.BenchError):
        mb.read_columns(path, ["c"])
    path.write_text("time a b\n0 1 2\n1 x 4\n")
    with pytest.raises(mb.BenchError):
        mb.read_columns(path, ["a"])
    with pytest.raises(mb.BenchError):
        mb.read_columns(tmp_path / "missing.txt", ["a"])


def test_parameter_file_needs_every_name():
    values = {name: 1.0 for name in mb.ORDER}
    text = mb.format_parameters(values, "test")
    assert text.splitlines()[0] == "# test"
    assert len(text.splitlines()) == len(mb.ORDER) + 1
    del values["cint"]
    with pytest.raises(mb.BenchError):
        mb.format_parameters(values, "test")
