import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import power_bench as pb  # noqa: E402

VDD = 1.8
PERIOD = pb.CLOCK_PERIOD
EDGE = 2e-9
FIRST_EDGE = 20e-9


def controller(half_period=32, delay=3, cycles=80, skip=None, step=0.1e-9):
    """Waveforms of the phase counter, tx and chop after a clock of ideal ramps.

    The counter starts at 2 * half_period - 1; skip = (edge, value) loads value at that edge."""
    time = np.arange(0, FIRST_EDGE + cycles * PERIOD, step)
    phase_in_period = (time - FIRST_EDGE) % PERIOD
    clock = np.clip(phase_in_period / EDGE, 0, 1) - np.clip((phase_in_period - PERIOD / 2) / EDGE, 0, 1)
    clock[time < FIRST_EDGE] = 0

    phase = [2 * half_period - 1]
    for edge in range(1, cycles + 1):
        if skip and edge == skip[0]:
            phase.append(skip[1])
        else:
            phase.append(0 if phase[-1] == 2 * half_period - 1 else phase[-1] + 1)
    tx = [0] + [int(value < half_period) for value in phase[1:]]
    chop = [0] * delay + tx[:len(tx) - delay]

    # the clock crosses mid-rail 1 ns into its edge, the outputs step 2.5 ns into it
    edges = np.floor((time - FIRST_EDGE - 2.5e-9) / PERIOD).astype(int) + 1
    edges = np.clip(edges, 0, cycles)
    columns = {"time": time, "clk": VDD * clock}
    for name, values in (("tx", tx), ("chop", chop)):
        columns[name] = VDD * np.asarray(values)[edges]
    for bit in range(pb.PHASE_BITS):
        columns[f"xcontroller.phase_{bit}"] = VDD * ((np.asarray(phase)[edges] >> bit) & 1)
    return columns


def window(columns):
    chop = pb.rising_edges(columns["time"], columns["chop"], VDD / 2)
    return chop[0], chop[1]


def test_ideal_controller_runs_64_cycles():
    columns = controller()
    start, stop = window(columns)
    assert stop - start == pytest.approx(64 * PERIOD, abs=0.2e-9)
    assert pb.check_logic(columns, VDD, start, stop) == {"tx_cycles": 64, "chop_cycles": 64, "phase_cycles": 64}


def test_half_the_period_fails():
    columns = controller(half_period=16)
    start, stop = window(columns)
    with pytest.raises(pb.BenchError, match="tx_cycles = 32"):
        pb.check_logic(columns, VDD, start, stop)


def test_a_counter_that_steps_back_fails():
    # the failure seen with coarse time steps: 43 went to 41, which made a 67-cycle period
    columns = controller(skip=(45, 41))
    start, stop = window(columns)
    with pytest.raises(pb.BenchError, match="tx_cycles = 67"):
        pb.check_logic(columns, VDD, start, stop)
    with pytest.raises(pb.BenchError, match="43 to 41"):
        pb.check_logic(columns, VDD, start, stop, cycles=67)


def test_window_of_the_wrong_length_fails():
    columns = controller()
    start, stop = window(columns)
    with pytest.raises(pb.BenchError, match="phase_cycles = 63"):
        pb.check_logic(columns, VDD, start, stop - PERIOD)


def test_rising_edges_interpolate_and_ignore_falling_ones():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 0.0, 0.5, 1.5])
    assert pb.rising_edges(time, values, 0.5) == pytest.approx([0.5, 3.0])
    assert pb.rising_edges(time, values[::-1], 0.5) == pytest.approx([2.5])
    assert len(pb.rising_edges(time, np.array([1.5, 1.2, 1.0, 0.5, 0.0]), 0.5)) == 0


def test_counter_reads_bit_zero_first():
    time = np.array([0.0, 10.0])
    bits = [np.full(2, VDD), np.zeros(2), np.full(2, VDD)] + [np.zeros(2)] * 5
    assert list(pb.counter_values(time, bits, np.array([1.0, 2.0]), VDD / 2)) == [5, 5]
    assert list(pb.counter_values(time, bits[::-1], np.array([1.0, 2.0]), VDD / 2)) == [160, 160]


def test_counter_faults_in_both_directions():
    assert pb.counter_faults([62, 63, 0, 1], 64) == []
    assert pb.counter_faults([62, 63, 64, 65], 64) == [2, 3]
    assert pb.counter_faults([5, 4, 5], 64) == [1]
    assert pb.counter_faults([5, 7, 8], 64) == [1]


def test_counter_past_the_end_of_the_run_fails():
    time = np.array([0.0, 10.0])
    bits = [np.zeros(2)] * 8
    with pytest.raises(pb.BenchError):
        pb.counter_values(time, bits, np.array([1.0, 9.9]), VDD / 2)


def test_period_needs_two_edges():
    with pytest.raises(pb.BenchError):
        pb.period_cycles(np.arange(10.0), np.array([2.5]))
    assert pb.period_cycles(np.arange(10.0), np.array([2.5, 6.5])) == 4


def test_figures_known_missing_and_garbled():
    text = "tfirst              =  3.330420e-07\nlogic_uw = 49.4711\n"
    assert pb.figures(text, ["tfirst", "logic_uw"]) == {"tfirst": 3.33042e-07, "logic_uw": 49.4711}
    with pytest.raises(pb.BenchError, match="no figure"):
        pb.figures(text, ["analog_mw"])
    with pytest.raises(pb.BenchError):
        pb.figures("logic_uw = \n", ["logic_uw"])
    with pytest.raises(pb.BenchError):
        pb.figures("logic_uw = nan\n", ["logic_uw"])
    with pytest.raises(pb.BenchError):
        pb.figures("logic_uw = 4x9\n", ["logic_uw"])


def write(path, header, rows):
    path.write_text(" ".join(header) + "\n" + "\n".join(" ".join(f"{v:g}" for v in row) for row in rows) + "\n")


def test_columns_read_and_refused(tmp_path):
    path = tmp_path / "data.txt"
    write(path, ["time", "clk", "tx"], [[0, 0, 1], [1e-9, 1.8, 0], [2e-9, 0, 1]])
    columns = pb.read_columns(path, ["clk", "tx"])
    assert list(columns["tx"]) == [1, 0, 1]
    assert list(columns["clk"]) == [0, 1.8, 0]
    with pytest.raises(pb.BenchError, match="no column"):
        pb.read_columns(path, ["chop"])
    write(path, ["time", "clk", "tx"], [[0, 0, 1], [1e-9, 1.8, 0], [1e-9, 0, 1]])
    with pytest.raises(pb.BenchError, match="increase"):
        pb.read_columns(path, ["clk"])
    path.write_text("time clk\n0 0\n1e-9 garbled\n")
    with pytest.raises(pb.BenchError):
        pb.read_columns(path, ["clk"])
    path.write_text("time clk tx\n0 0\n1e-9 1.8\n")
    with pytest.raises(pb.BenchError):
        pb.read_columns(path, ["clk"])
    with pytest.raises(pb.BenchError):
        pb.read_columns(tmp_path / "none.txt", ["clk"])


def test_missing_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert pb.main([]) == 1
