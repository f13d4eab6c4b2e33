#!/usr/bin/env python3
"""Parameters of the channel model from block runs, and the model against the transistors.

Runs in the folder that signoff gives a command bench ($SIGNOFF_DIR), with the
corner's device models in $SIGNOFF_HEADER and the leaves in $SIGNOFF_NETLIST
(rx_frontend from its extracted layout). The block runs measure the charge
amplifier and buffer (.op and .ac), the integrator's input network and Cint
(transients), the cancellation charge (transients) and the decision noise
(benches/noise.spice weighted by tools/noise_window.py). The model then runs an
8-period frame at 0 and 300 fF beside the whole channel in transistors at the
same settings, and the gain error between the two is printed. Four parts with
mismatch (tools/part_params.py) are then calibrated in the model at nine
baselines, and their largest residual is printed.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import params_drift


class BenchError(Exception):
    pass


# panel of the testbenches, benches/panel.spice and benches/stimulus.spice
PANEL = {
    "vtx": 3.3,
    "tx_r": 200.0,
    "tx_edge": 20e-9,
    "line_r": 300.0,
    "line_c": 100e-12,
    "display_c": 2e-12,
    "display_mismatch": 0.01,
    "pad_c": 1e-12,
    "pin_bias_r": 1e6,
    "cm_section": 10,
}

# the frame that both the model and the transistors run
FRAME = {"len": 0, "delay": 3, "lead": 2, "touch_ff": 300.0}
CAL_TOUCH_FF = 100.0

# parts with mismatch, each calibrated at nine baselines off the round numbers at votes setting 3 with its own
# decision-noise seed
PART_SEEDS = (101, 102, 103, 104)
CALIBRATION_BASELINES_FF = (-96.7, -73.4, -48.9, -26.2, 3.7, 24.6, 51.3, 72.8, 97.1)
CALIBRATION_VOTES = 3

# signoff gives a command bench one core; the simulations that such a bench runs beside its first one yield
# to every other run, so that they fill idle cores and never slow the sign-off's longest serial run (power)
SIDE_NICENESS = 10

# integrator steps: (name, cal, lead, differential step in V, window in s)
INTEGRATOR_RUNS = [
    ("lead0", 0, 0, 0.1, 1.5e-6),
    ("lead4", 0, 4, 0.1, 1.5e-6),
    ("cal", 1, 2, 0.02, 1.0e-6),
]
INTEGRATOR_STEP_AT = 1.5e-6

# cancellation runs: (name, bits, half), code 0 and then each bit and the half unit alone
CANCEL_PIECES = [f"bit{k}" for k in range(5)] + ["half"]
CANCEL_RUNS = [("none", 0, 0)] + [(f"bit{k}", 1 << k, 0) for k in range(5)] + [("half", 0, 1)]
CANCEL_RISE_AT = 1.0e-6
CANCEL_FALL_AT = 2.2e-6
CANCEL_PIN_STEP_AT = 3.4e-6
CANCEL_PIN_STEP = 0.1

ORDER = [
    "vdd", "vtx", "tx_r", "tx_edge", "line_r", "line_c", "display_c", "display_mismatch", "pad_c",
    "pin_bias_r", "cm_section", "cin", "rfb", "cfb", "ca_tau", "buffer_gain", "buffer_tau", "buffer_tau2",
    "rint", "cint", "cint_cal", "int_gain", "lead_c", "lead_step_c", "lead_r",
    *[f"cancel_{line}_{piece}_q" for line in "ab" for piece in CANCEL_PIECES],
    "cancel_array_c", "cancel_edge", "offset_v", "cmp_offset_v", "decision_noise_v", "swing_v",
]


# measurement

def read_columns(path, columns):
    """A wrdata file with a header line of vector names and one row per point."""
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
    out = {}
    for name in columns:
        if name not in header:
            raise BenchError(f"{path}: no column {name}")
        out[name] = data[:, header.index(name)]
    return out


def at_frequency(freq, values, target):
    """The sample nearest to target, and its own frequency."""
    index = int(np.argmin(np.abs(np.log(freq / target))))
    if abs(math.log(freq[index] / target)) > 0.2:
        raise BenchError(f"no point near {target:g} Hz")
    return values[index], float(freq[index])


def two_pole_fit(freq, ratio):
    """T1 >= T2 of 1 / ((1 + s T1)(1 + s T2)) from samples of that ratio.

    1/ratio = 1 - w^2 T1 T2 + j w (T1 + T2), fitted by least squares."""
    omega = 2 * math.pi * np.asarray(freq)
    inverse = 1 / np.asarray(ratio)
    total = float(np.sum(omega * inverse.imag) / np.sum(omega ** 2))
    product = float(np.sum(omega ** 2 * (1 - inverse.real)) / np.sum(omega ** 4))
    if not (total > 0 and product >= 0):
        raise BenchError(f"two-pole fit: sum {total:g} s, product {product:g} s2")
    disc = total ** 2 - 4 * product
    if disc < 0:
        # complex poles: keep the sum, split it evenly
        return total / 2, total / 2
    root = math.sqrt(disc)
    return (total + root) / 2, (total - root) / 2


def charge_amplifier(freq, h_ca, i_pin, v_pin, band=(300e3, 3e6), f_low=10e3, f_cin=100e3):
    """Cin, Rfb, Cfb and the closed-loop pole from the .ac of rx_frontend.

    h_ca is the differential output over the differential pin voltage, i_pin the
    current that one pin source of amplitude v_pin delivers. The response is
    K s / ((1 + s Rfb Cfb)(1 + s tau)) with K = Cin Rfb; the sign is dropped. The band ends at 3 MHz,
    where the frame's charge pulses end: above 5 MHz a third pole bends the response away from two poles,
    and the fit's weights would let those few points set both time constants."""
    freq = np.asarray(freq, dtype=float)
    h_ca = np.asarray(h_ca, dtype=complex)
    gain_low, f_low = at_frequency(freq, h_ca, f_low)
    charge_gain = abs(gain_low) / (2 * math.pi * f_low)
    current, f_cin = at_frequency(freq, np.asarray(i_pin, dtype=complex), f_cin)
    cin = abs(current.imag) / (2 * math.pi * f_cin * v_pin)
    if not (charge_gain > 0 and cin > 0):
        raise BenchError("charge amplifier: no gain or no input capacitance")
    # the sign alone: the phase at f_low is the group delay, which the fit must keep
    sign = 1.0 if gain_low.imag > 0 else -1.0
    inside = (freq >= band[0]) & (freq <= band[1])
    if np.count_nonzero(inside) < 4:
        raise BenchError("charge amplifier: fewer than four points in the fit band")
    ratio = h_ca[inside] / (sign * 1j * 2 * math.pi * freq[inside] * charge_gain)
    feedback_tau, ca_tau = two_pole_fit(freq[inside], ratio)
    rfb = charge_gain / cin
    return {"cin": cin, "rfb": rfb, "cfb": feedback_tau / rfb, "ca_tau": ca_tau}


def buffer(freq, h_buffer, f_sign=100e3, band=(300e3, 3e6)):
    """Gain and the denominator 1 + s tau + (s tau2)^2 of rx_buffer from its .ac ratio out/in, all three
    fitted over the band of the charge amplifier's fit. The gain sags by about 0.1 % from 100 to 400 kHz,
    so one low-frequency point would read it high for the frame, whose fundamental is the Tx rate."""
    freq = np.asarray(freq, dtype=float)
    h_buffer = np.asarray(h_buffer, dtype=complex)
    reference, _ = at_frequency(freq, h_buffer, f_sign)
    sign = 1.0 if reference.real > 0 else -1.0
    inside = (freq >= band[0]) & (freq <= band[1])
    if np.count_nonzero(inside) < 4:
        raise BenchError("buffer: fewer than four points in the fit band")
    omega = 2 * math.pi * freq[inside]
    # sign / H = (1 - (w tau2)^2 + j w tau) / gain
    inverse = sign / h_buffer[inside]
    # the omega^2 column is scaled to the band's top so that both columns count in the least squares
    top = float(omega[-1])
    design = np.vstack([np.ones_like(omega), -(omega / top) ** 2]).T
    inverse_gain, scaled = np.linalg.lstsq(design, inverse.real, rcond=None)[0]
    square = scaled / top ** 2
    if not inverse_gain > 0:
        raise BenchError("buffer: no gain")
    gain = 1.0 / float(inverse_gain)
    tau = gain * float(np.sum(omega * inverse.imag) / np.sum(omega ** 2))
    if not tau > 0:
        raise BenchError(f"buffer: pole time constant {tau:g} s")
    # a slightly negative square term is a fit of a plain pole: keep the pole alone
    return {"buffer_gain": gain, "buffer_tau": tau, "buffer_tau2": math.sqrt(max(gain * float(square), 0.0))}


def integrator_step(time, i_a, i_b, out_diff, cint_diff, step, t_step, settle=0.5):
    """Rint, Cint, lead capacitance and lead resistance from one input step.

    The differential input rises by `step` at t_step. The last `settle` share of the window gives the
    steady current, step/Rint, and Cint as that current over the ramp of the voltage across the two Cint
    capacitors (cint_diff). The lead branch is read from the charge on Cint beyond the steady ramp: its
    final value and its first moment. The input current is not used for these, because part of the
    charge that enters the block stays on the input network's capacitance to ground (the poly resistors'
    substrate capacitance and the switches' junctions) and never reaches Cint."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(i_a, dtype=float) - np.asarray(i_b, dtype=float)
    out_diff = np.asarray(out_diff, dtype=float)
    cint_diff = np.asarray(cint_diff, dtype=float)
    after = time >= t_step
    if np.count_nonzero(after) < 20 or time[-1] <= t_step:
        raise BenchError("integrator: no samples after the step")
    t = time[after] - t_step
    late = t >= (1 - settle) * t[-1]
    steady = float(np.mean(current[after][late]))
    if steady == 0 or step == 0:
        raise BenchError("integrator: no steady input current")
    rint = step / steady
    voltage = cint_diff[after] - cint_diff[after][0]
    ramp = float(np.polyfit(t[late], voltage[late], 1)[0])
    if ramp == 0:
        raise BenchError("integrator: the voltage across Cint does not move")
    cint = abs(steady / ramp)
    excess = cint * voltage * math.copysign(1.0, ramp * steady) - steady * t
    lead_charge = float(np.mean(excess[late]))
    lead_moment = float(np.trapezoid(lead_charge - excess, t))
    lead_c = lead_charge / step
    if not (rint > 0 and lead_c > 0 and lead_moment > 0):
        raise BenchError(f"integrator: rint {rint:g}, lead {lead_c:g}")
    lead_tau = lead_moment / lead_charge
    swing = out_diff[after][-1] - out_diff[after][0]
    if swing == 0:
        raise BenchError("integrator: the output does not move")
    return {"rint": rint, "cint": cint, "lead_c": lead_c, "lead_r": lead_tau / lead_c,
            "sign": 1.0 if swing * step > 0 else -1.0}


def amplifier_gain(time, out_diff, x_diff, step, t_step, settle=0.5):
    """DC gain of the integrator's amplifier from the same step: while the output ramps, the node
    between rint and the chopper follows it by out/gain, in the direction of the step."""
    time = np.asarray(time, dtype=float)
    out_diff = np.asarray(out_diff, dtype=float)
    x_diff = np.asarray(x_diff, dtype=float)
    after = time >= t_step
    if np.count_nonzero(after) < 20 or time[-1] <= t_step:
        raise BenchError("integrator gain: no samples after the step")
    t = time[after] - t_step
    late = t >= (1 - settle) * t[-1]
    if np.ptp(out_diff[after][late]) == 0:
        raise BenchError("integrator gain: the output does not move")
    slope = float(np.polyfit(out_diff[after][late], x_diff[after][late], 1)[0])
    moved = x_diff[after][late][-1] - x_diff[after][late][0]
    if slope == 0 or moved * step <= 0:
        raise BenchError(f"integrator gain: the virtual ground moves {moved:g} V against a {step:g} V step")
    return 1.0 / abs(slope)


def edge_charge(time, current, start, stop):
    time = np.asarray(time, dtype=float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise BenchError(f"no samples between {start:g} and {stop:g} s")
    return float(np.trapezoid(np.asarray(current, dtype=float)[inside], time[inside]))


def run_charge(time, current):
    """Charge per full rail swing of one cancellation run: half the falling edge's charge less the rising edge's."""
    rise = edge_charge(time, current, CANCEL_RISE_AT - 0.1e-6, CANCEL_FALL_AT - 0.1e-6)
    fall = edge_charge(time, current, CANCEL_FALL_AT - 0.1e-6, CANCEL_PIN_STEP_AT - 0.1e-6)
    return (fall - rise) / 2


def piece_charges(charge):
    """Each bit's and the half unit's own charge from {run name: charge}, against the run at code 0."""
    missing = [name for name, _, _ in CANCEL_RUNS if name not in charge]
    if missing:
        raise BenchError(f"cancel: no run {', '.join(missing)}")
    out = {}
    for piece in CANCEL_PIECES:
        out[piece] = charge[piece] - charge["none"]
        if not out[piece] > 0:
            raise BenchError(f"cancel: {piece} moves {out[piece]:g} C")
    return out


def ramp_time(time, level, start, stop):
    """Full-swing time of a linear ramp between start and stop, from its 10 % and 90 % points."""
    time = np.asarray(time, dtype=float)
    level = np.asarray(level, dtype=float)
    inside = (time >= start) & (time <= stop)
    t, v = time[inside], level[inside]
    if t.size < 10:
        raise BenchError("ramp: too few samples")
    low, high = v[0], v[-1]
    if not high - low > 0:
        raise BenchError("ramp: the level does not rise")
    crossings = []
    for share in (0.1, 0.9):
        above = np.nonzero(v >= low + share * (high - low))[0]
        if above.size == 0 or above[0] == 0:
            raise BenchError("ramp: no crossing")
        k = above[0]
        target = low + share * (high - low)
        crossings.append(t[k - 1] + (target - v[k - 1]) * (t[k] - t[k - 1]) / (v[k] - v[k - 1]))
    return (crossings[1] - crossings[0]) / 0.8


def gain_error_pct(model_per_ff, transistor_per_ff):
    if not transistor_per_ff or not math.isfinite(transistor_per_ff) or not math.isfinite(model_per_ff):
        raise BenchError("gain error: no transistor gain")
    return 100 * abs(model_per_ff / transistor_per_ff - 1)


FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def figures(text, names):
    """`name = number` lines of a log; every name must appear once with a finite number."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise BenchError(f"{match.group(1)} printed twice")
            try:
                value = float(match.group(2))
            except ValueError:
                raise BenchError(f"{match.group(1)}: unparsed value {match.group(2)}") from None
            if not math.isfinite(value):
                raise BenchError(f"{match.group(1)}: {value}")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"not printed: {', '.join(missing)}")
    return found


def format_parameters(values, first_line):
    lines = [f"# {first_line}"]
    for name in ORDER:
        if name not in values:
            raise BenchError(f"parameter {name} not measured")
        lines.append(f"{name} {values[name]:.6g}")
    return "\n".join(lines) + "\n"


# simulation

def expand(path, root):
    """A project file with its project .includes inlined and $ROOT resolved, as signoff does for decks."""
    out = []
    with open(os.path.join(root, path)) as handle:
        for line in handle:
            words = line.split()
            if len(words) == 2 and words[0].lower() == ".include" and not os.path.isabs(words[1]):
                out.append(expand(words[1], root))
            else:
                out.append(line.replace("$ROOT", root))
    return "".join(out)


class Runner:
    def __init__(self, root, folder, header, netlist):
        self.root = root
        self.folder = folder
        self.header = header
        self.netlist = netlist
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n")

    def spice(self, name, title, body, niceness=0, header=None):
        deck = os.path.join(self.folder, f"{name}.sp")
        with open(deck, "w") as handle:
            handle.write(f"{title}\n.include {header or self.header}\n.include {self.netlist}\n{body}\n.end\n")
        log = os.path.join(self.folder, f"{name}.log")
        result = subprocess.run(["nice", "-n", str(niceness), "ngspice", "-b", deck], cwd=self.folder,
                                capture_output=True, text=True)
        with open(log, "w") as handle:
            handle.write(result.stdout + result.stderr)
        text = result.stdout + result.stderr
        # gmin stepping that gives way to source stepping is a warning; a failed operating point ends in an error
        bad = [line for line in text.splitlines()
               if re.search(r"\berror\b|failed|no such vector|singular|timestep too small", line, re.I)
               and not re.match(r"Warning: (Dynamic|True) gmin stepping failed", line)]
        if result.returncode != 0 or bad:
            raise BenchError(f"{name}: ngspice failed, see {log}: {' | '.join(bad[:3])}")
        return text

    def command(self, name, args, niceness=0):
        log = os.path.join(self.folder, f"{name}.log")
        result = subprocess.run(["nice", "-n", str(niceness)] + args, cwd=self.folder, capture_output=True, text=True)
        with open(log, "w") as handle:
            handle.write(" ".join(args) + "\n" + result.stdout + result.stderr)
        if result.returncode != 0:
            raise BenchError(f"{name}: exit {result.returncode}, see {log}")
        return result.stdout


BIAS = """vdd vdd 0 {vdd}
iref vdd iref 5u
xbias vdd 0 iref ib_ca ib_buf ib_int ib_cana ib_canb vcm vmid rx_bias
"""

CHAIN_DECK = BIAS + """vpina rx_a 0 dc 0 ac 0.5
vpinb rx_b 0 dc 0 ac -0.5
xfrontend vdd 0 rx_a rx_b ca_a ca_b vcm ib_ca rx_frontend
xbuffer vdd 0 ca_a ca_b buf_a buf_b vcm ib_buf rx_buffer

* the integrator's input network at lead 2 into a virtual ground at vcm
xrinta buf_a ia 0 sky130_fd_pr__res_high_po w=0.35 l=410
xrleada buf_a la 0 sky130_fd_pr__res_high_po w=0.35 l=599
xcleada la ia sky130_fd_pr__cap_mim_m3_1 w=9.76 l=9.76
vprobea ia vcm 0
xrintb buf_b ib 0 sky130_fd_pr__res_high_po w=0.35 l=410
xrleadb buf_b lb 0 sky130_fd_pr__res_high_po w=0.35 l=599
xcleadb lb ib sky130_fd_pr__cap_mim_m3_1 w=9.76 l=9.76
vprobeb ib vcm 0

.control
op
let offset = v(buf_b) - v(buf_a)
echo "chain_offset = $&offset"
ac dec 20 1k 100meg
let ca_re = real(v(ca_a) - v(ca_b))
let ca_im = imag(v(ca_a) - v(ca_b))
let buf_re = real(v(buf_b) - v(buf_a))
let buf_im = imag(v(buf_b) - v(buf_a))
let pin_re = real(i(vpina))
let pin_im = imag(i(vpina))
let freq = real(frequency)
set wr_singlescale
set wr_vecnames
wrdata chain.txt freq ca_re ca_im buf_re buf_im pin_re pin_im
.endc
"""

INTEGRATOR_DECK = BIAS + """.param step=0.1 cal=0 lead=0
vina in_a vcm pwl(0 0 {tstep} 0 {tstep+1n} {step/2})
vinb in_b vcm pwl(0 0 {tstep} 0 {tstep+1n} {-step/2})
vos os 0 pwl(0 {vdd} 0.96u {vdd} 0.962u 0)
vrst rst 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
vhold hold 0 0
vchop chop 0 {vdd}
vcal cal 0 {vdd*cal}
vlead2 lead2 0 {vdd*floor(lead/4)}
vlead1 lead1 0 {vdd*(floor(lead/2)-2*floor(lead/4))}
vlead0 lead0 0 {vdd*(lead-2*floor(lead/2))}
xintegrator vdd 0 in_a in_b out_p out_n vcm vmid ib_int chop rst os cal hold lead2 lead1 lead0 rx_integrator
xcomparator vdd 0 out_p out_n 0 cmp rx_comparator

.control
set wr_singlescale
set wr_vecnames
save out_p out_n vina#branch vinb#branch xintegrator.xa xintegrator.xb xintegrator.sa xintegrator.sb xintegrator.ca xintegrator.cb
RUNS
.endc
"""

CANCEL_CODE = """.param bits=0 half=0
vcph cph 0 pwl(0 0 {trise} 0 {trise+2n} {vdd} {tfall} {vdd} {tfall+2n} 0)
vb4 b4 0 {vdd*(floor(bits/16)-2*floor(bits/32))}
vb3 b3 0 {vdd*(floor(bits/8)-2*floor(bits/16))}
vb2 b2 0 {vdd*(floor(bits/4)-2*floor(bits/8))}
vb1 b1 0 {vdd*(floor(bits/2)-2*floor(bits/4))}
vb0 b0 0 {vdd*(bits-2*floor(bits/2))}
vbh bh 0 {vdd*half}
"""

CANCEL_DECK = BIAS + """SOURCES
xcancel vdd 0 pin cph b4 b3 b2 b1 b0 bh ib_cana rx_cancel

.control
set wr_singlescale
set wr_vecnames
save vpin#branch xcancel.rail
RUNS
.endc
"""

FRAME_DECK = """.param dcm=0 code=0 rate=1 len={len} cal_en=0 votes=0 vdisplay=0 tdisplay=0 delay={delay} lead={lead}
STIMULUS
xpanel txl vcom rx_a rx_b panel cma=2p cmb={{2p-dcm}}

.control
let out = vector(2)
let index = 0
foreach touch 0 {touch}f
  alterparam dcm=$touch
  reset
  save out_p out_n valid
  tran 10n {stop} 0 100n
  meas tran tvalid when v(valid)=0.9 rise=1
  let tread = tvalid + 1u
  let vdiff = v(out_p) - v(out_n)
  meas tran vout find vdiff at=$&tread
  echo "tvalid$&index = $&tvalid"
  echo "vout$&index = $&vout"
  let index = index + 1
end
.endc
"""


def cancel_sources(pins):
    """The code and rail sources of the cancellation runs, and a source at each pin that holds it at 0 V through
    both rail edges and then steps it for the array's capacitance."""
    text = CANCEL_CODE
    for pin in pins:
        text += f"v{pin} {pin} 0 pwl(0 0 {{tpin}} 0 {{tpin+10n}} {{vpinstep}})\n"
    for key, number in (("tpin", CANCEL_PIN_STEP_AT), ("trise", CANCEL_RISE_AT), ("tfall", CANCEL_FALL_AT)):
        text = text.replace("{" + key + "+2n}", f"{number + 2e-9:.6g}").replace("{" + key + "+10n}", f"{number + 10e-9:.6g}")
        text = text.replace("{" + key + "}", f"{number:.6g}")
    return text.replace("{vpinstep}", f"{CANCEL_PIN_STEP:g}")


def cancel_control(vectors, prefix):
    """A transient for each cancellation run, writing the vectors {name: expression} to PREFIX_RUN.txt."""
    lets = "".join(f"let {name} = {expression}\n" for name, expression in vectors.items())
    runs = []
    for name, bits, half in CANCEL_RUNS:
        runs.append(f"alterparam bits={bits}\nalterparam half={half}\nreset\ntran 1n {CANCEL_PIN_STEP_AT + 1e-6:.4g}\n"
                    f"{lets}wrdata {prefix}_{name}.txt {' '.join(vectors)}")
    return "\n".join(runs)


def measure_blocks(runner, vdd):
    values = {}

    # charge amplifier and buffer
    text = runner.spice("chain", "model bench: charge amplifier and buffer", CHAIN_DECK, SIDE_NICENESS)
    offset_raw = figures(text, ["chain_offset"])["chain_offset"]
    chain = read_columns(os.path.join(runner.folder, "chain.txt"),
                         ["freq", "ca_re", "ca_im", "buf_re", "buf_im", "pin_re", "pin_im"])
    h_ca = chain["ca_re"] + 1j * chain["ca_im"]
    h_buf = (chain["buf_re"] + 1j * chain["buf_im"]) / h_ca
    values.update(charge_amplifier(chain["freq"], h_ca, chain["pin_re"] + 1j * chain["pin_im"], 0.5))
    values.update(buffer(chain["freq"], h_buf))

    # integrator: one step per run
    runs = []
    for name, cal, lead, step, window in INTEGRATOR_RUNS:
        runs.append(f"alterparam step={step}\nalterparam cal={cal}\nalterparam lead={lead}\nreset\n"
                    f"tran 0.5n {INTEGRATOR_STEP_AT + window:.4g}\n"
                    f"let out_diff = v(out_p) - v(out_n)\nlet i_a = vina#branch\nlet i_b = vinb#branch\n"
                    f"let x_diff = v(xintegrator.xa) - v(xintegrator.xb)\n"
                    f"let cint_diff = v(xintegrator.ca) - v(xintegrator.sa) - v(xintegrator.cb) + v(xintegrator.sb)\n"
                    f"wrdata integrator_{name}.txt out_diff i_a i_b x_diff cint_diff")
    deck = INTEGRATOR_DECK.replace("RUNS", "\n".join(runs)).replace("{tstep}", f"{INTEGRATOR_STEP_AT:.4g}") \
        .replace("{tstep+1n}", f"{INTEGRATOR_STEP_AT + 1e-9:.6g}")
    runner.spice("integrator", "model bench: integrator input network and cint", deck, SIDE_NICENESS)
    steps = {}
    for name, cal, lead, step, window in INTEGRATOR_RUNS:
        data = read_columns(os.path.join(runner.folder, f"integrator_{name}.txt"),
                            ["time", "out_diff", "i_a", "i_b", "x_diff", "cint_diff"])
        # current into the block is minus the source's branch current
        steps[name] = integrator_step(data["time"], -data["i_a"], -data["i_b"], data["out_diff"], data["cint_diff"],
                                      step, INTEGRATOR_STEP_AT + 0.5e-9)
        if name == "lead0":
            values["int_gain"] = amplifier_gain(data["time"], data["out_diff"], data["x_diff"], step,
                                                INTEGRATOR_STEP_AT + 0.5e-9)
    normal, wide, cal = steps["lead0"], steps["lead4"], steps["cal"]
    values["rint"] = normal["rint"]
    values["cint"] = normal["cint"]
    values["lead_c"] = normal["lead_c"]
    values["lead_step_c"] = (wide["lead_c"] - normal["lead_c"]) / 4
    values["lead_r"] = (normal["lead_r"] + wide["lead_r"]) / 2
    values["cint_cal"] = cal["cint"]
    if values["lead_step_c"] <= 0:
        raise BenchError("integrator: the lead setting does not add capacitance")
    # the model's chop = 1 integrates its input upwards; map the transistor's input onto that
    values["offset_v"] = normal["sign"] * offset_raw

    # cancellation array: each bit and the half unit alone, the same charges for both lines
    deck = CANCEL_DECK.replace("SOURCES", cancel_sources(["pin"]))
    deck = deck.replace("RUNS", cancel_control({"i_pin": "-vpin#branch", "rail": "v(xcancel.rail)"}, "cancel"))
    runner.spice("cancel", "model bench: cancellation charge per rail edge", deck, SIDE_NICENESS)
    charge = {}
    for name, bits, half in CANCEL_RUNS:
        data = read_columns(os.path.join(runner.folder, f"cancel_{name}.txt"), ["time", "i_pin", "rail"])
        charge[name] = run_charge(data["time"], data["i_pin"])
        if name == "none":
            values["cancel_edge"] = ramp_time(data["time"], data["rail"], CANCEL_RISE_AT - 0.05e-6,
                                              CANCEL_FALL_AT - 0.1e-6)
            values["cancel_array_c"] = edge_charge(data["time"], data["i_pin"], CANCEL_PIN_STEP_AT - 0.05e-6,
                                                   CANCEL_PIN_STEP_AT + 0.9e-6) / CANCEL_PIN_STEP
    for piece, value in piece_charges(charge).items():
        for line in "ab":
            values[f"cancel_{line}_{piece}_q"] = value
    if not values["cancel_array_c"] > 0:
        raise BenchError(f"cancel: array {values['cancel_array_c']:g} F")
    return values


def decision_noise(runner):
    """decision_ff of the noise bench: .noise of the chain, window weighting by tools/noise_window.py."""
    folder = os.path.join(runner.folder, "noise")
    os.makedirs(folder, exist_ok=True)
    body = expand("benches/noise.spice", runner.root).split("\n", 1)[1]
    body = body.replace("wrdata ahead.txt", "wrdata noise/ahead.txt").replace("wrdata behind.txt", "wrdata noise/behind.txt")
    body = body.replace("wrdata frozen.txt", "wrdata noise/frozen.txt").replace("wrdata gain.txt", "wrdata noise/gain.txt")
    body = body.replace("> gain400.txt", "> noise/gain400.txt")
    body = re.sub(r"^\.end\s*$", "", body, flags=re.M)
    runner.spice("noise", "model bench: decision noise (.noise estimate)", body, SIDE_NICENESS)
    out = runner.command("noise_window", [sys.executable, os.path.join(runner.root, "tools/noise_window.py"),
                                          "--dir", folder])
    return figures(out, ["decision_ff"])["decision_ff"]


def transistor_frame(runner):
    stimulus = expand("benches/stimulus.spice", runner.root)
    stop = 32e-6
    body = FRAME_DECK.format(len=FRAME["len"], delay=FRAME["delay"], lead=FRAME["lead"],
                             touch=f"{FRAME['touch_ff']:g}", stop=f"{stop * 1e6:g}u").replace("STIMULUS", stimulus)
    text = runner.spice("frame", "model bench: 8-period frame of the channel in transistors", body)
    found = figures(text, ["tvalid0", "tvalid1", "vout0", "vout1"])
    for key in ("tvalid0", "tvalid1"):
        if not 5e-6 < found[key] < stop - 1.5e-6:
            raise BenchError(f"frame: valid rises at {found[key]:g} s")
    return found["vout0"], found["vout1"]


def build_model(runner):
    sources = [os.path.join(runner.root, path) for path in
               ("rtl/rx_controller.sv", "model/rx_channel_model.sv", "model/rx_channel_model_tb.sv")]
    runner.command("verilator", ["verilator", "--binary", "-Wno-fatal", "-Wno-lint", "-Wno-style", "--unroll-count", "4",
                                 "-CFLAGS", "-O1", "--top-module", "rx_channel_model_tb", "-Mdir", "model_obj",
                                 "-o", "frame"] + sources, SIDE_NICENESS)
    return os.path.join(runner.folder, "model_obj", "frame")


def build_records(runner):
    sources = [os.path.join(runner.root, path) for path in
               ("benches/model_records_tb.sv", "rtl/rx_controller.sv", "model/rx_channel_model.sv")]
    runner.command("records_verilator", ["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style",
                                         "--unroll-count", "4", "--top-module", "model_records_tb", "-Mdir",
                                         "records_obj", "-o", "model_records_tb"] + sources, SIDE_NICENESS)
    return os.path.join(runner.folder, "records_obj", "model_records_tb")


def blocks_and_parts(runner, vdd):
    # imported here, because part_params and model_records import this module
    import part_params

    values = measure_blocks(runner, vdd)
    return values, part_params.draw_parts(runner, PART_SEEDS, SIDE_NICENESS)


def calibrate_parts(runner, binary, params, parts):
    """{seed: residuals in fF} of each part's power-up calibrations, measured as the calibration record does."""
    import model_records
    import part_params

    with open(params) as handle:
        nominal = handle.read()
    baselines = ",".join(f"{baseline:g}" for baseline in CALIBRATION_BASELINES_FF)

    def one(seed):
        path = os.path.join(runner.folder, f"part{seed}_params.txt")
        with open(path, "w") as handle:
            handle.write(part_params.part_file(nominal, parts[seed], f"part of mismatch seed {seed} over this run's "
                                                                     "parameters"))
        out = runner.command(f"calibration_part{seed}", [binary, "+record=calibration", f"+model_params={path}",
                                                          f"+model_seed={seed}", f"+baselines={baselines}",
                                                          f"+votes={CALIBRATION_VOTES}"], SIDE_NICENESS)
        try:
            per_ff, steps = model_records.calibration_points(model_records.parse_points(out),
                                                             len(CALIBRATION_BASELINES_FF))
        except model_records.RecordError as error:
            raise BenchError(f"calibration of part {seed}: {error}") from None
        if [step["baseline_ff"] for step in steps] != list(CALIBRATION_BASELINES_FF):
            raise BenchError(f"calibration of part {seed}: baselines {[step['baseline_ff'] for step in steps]}")
        return [step["out_v"] / per_ff for step in steps]

    with ThreadPoolExecutor(len(parts)) as pool:
        futures = {seed: pool.submit(one, seed) for seed in parts}
    residuals = {seed: future.result() for seed, future in futures.items()}
    with open(os.path.join(runner.folder, "calibration_parts.txt"), "w") as handle:
        handle.write(f"seed cmp_offset_mv residual_ff at {baselines} fF\n")
        for seed, values_ff in residuals.items():
            handle.write(f"{seed} {parts[seed]['cmp_offset_v'] * 1e3:+.4f} "
                         + " ".join(f"{value:+.3f}" for value in values_ff) + "\n")
    return residuals


def run_model(runner, binary, params, name, args, figure):
    out = runner.command(name, [binary, f"+model_params={params}"] + args)
    return figures(out, [figure])[figure]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        vtx = float(os.environ.get("SIGNOFF_VTX", PANEL["vtx"]))
    except (KeyError, ValueError) as error:
        print(f"model_bench: environment: {error}", file=sys.stderr)
        return 1
    root = os.getcwd()
    try:
        runner = Runner(root, folder, header, netlist)
        values = dict(PANEL, vdd=vdd, vtx=vtx, cmp_offset_v=0.0, swing_v=0.5, decision_noise_v=0.0)
        # the block runs and then the parts, the noise run, the transistor frame and the two builds share nothing,
        # so they run side by side; a planted fault reruns this bench after every other row, when the cores are idle
        with ThreadPoolExecutor(5) as pool:
            blocks = pool.submit(blocks_and_parts, runner, vdd)
            noise = pool.submit(decision_noise, runner)
            frame = pool.submit(transistor_frame, runner)
            model = pool.submit(build_model, runner)
            records = pool.submit(build_records, runner)
        measured, parts = blocks.result()
        values.update(measured)
        decision_ff = noise.result()
        zero, touched = frame.result()
        transistor_per_ff = (touched - zero) / FRAME["touch_ff"]
        binary = model.result()
        records_binary = records.result()

        params = os.path.join(folder, "model_params.txt")
        with open(params, "w") as handle:
            handle.write(format_parameters(values, "noiseless draft of this run"))
        settings = [f"+len={FRAME['len']}", f"+delay={FRAME['delay']}", f"+lead={FRAME['lead']}"]
        model_zero = run_model(runner, binary, params, "model_zero", settings + ["+touch_ff=0"], "out_v")
        model_touched = run_model(runner, binary, params, "model_touch",
                                  settings + [f"+touch_ff={FRAME['touch_ff']:g}"], "out_v")
        model_per_ff = (model_touched - model_zero) / FRAME["touch_ff"]

        # a calibration step's gain turns the noise bench's decision_ff into volts at the comparator
        cal = [f"+delay={FRAME['delay']}", f"+lead={FRAME['lead']}", "+cal_en=1"]
        step_zero = run_model(runner, binary, params, "model_step_zero", cal + ["+touch_ff=0"], "step_v")
        step_touched = run_model(runner, binary, params, "model_step_touch",
                                 cal + [f"+touch_ff={CAL_TOUCH_FF:g}"], "step_v")
        step_per_ff = abs(step_touched - step_zero) / CAL_TOUCH_FF
        values["decision_noise_v"] = decision_ff * step_per_ff

        source = (f"block runs of the model bench at {corner} (schematic leaves, rx_frontend extracted); "
                  f"decision noise from the .noise estimate")
        with open(params, "w") as handle:
            handle.write(format_parameters(values, source))
        error = gain_error_pct(model_per_ff, transistor_per_ff)

        # the controller's bench and the records read the committed file, so it must still be this run's
        committed = os.path.join(root, "model", "params", f"{corner}.txt")
        try:
            drift, drift_name, drift_lines = params_drift.drift(params_drift.read_params(params),
                                                                params_drift.read_params(committed))
        except params_drift.DriftError as failure:
            raise BenchError(f"parameter drift: {failure}") from None
        with open(os.path.join(folder, "params_drift.txt"), "w") as handle:
            handle.write(f"# this run against {committed}\n" + "\n".join(drift_lines) + "\n")

        residuals = calibrate_parts(runner, records_binary, params, parts)
        worst_ff = max(abs(value) for values_ff in residuals.values() for value in values_ff)
    except BenchError as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    print(f"model_uv_per_ff = {model_per_ff * 1e6:.5g}")
    print(f"transistor_uv_per_ff = {transistor_per_ff * 1e6:.5g}")
    print(f"gain_error_pct = {error:.4g}")
    print(f"cin_pf = {values['cin'] * 1e12:.4g}")
    print(f"rfb_kohm = {values['rfb'] * 1e-3:.4g}")
    print(f"cfb_ff = {values['cfb'] * 1e15:.4g}")
    print(f"ca_tau_ns = {values['ca_tau'] * 1e9:.4g}")
    print(f"buffer_gain = {values['buffer_gain']:.4g}")
    print(f"buffer_tau_ns = {values['buffer_tau'] * 1e9:.4g}")
    print(f"rint_kohm = {values['rint'] * 1e-3:.4g}")
    print(f"cint_pf = {values['cint'] * 1e12:.4g}")
    print(f"cancel_unit_fc = {sum(values[f'cancel_a_bit{k}_q'] for k in range(5)) / 31 * 1e15:.4g}")
    print(f"decision_ff = {decision_ff:.4g}")
    print(f"decision_noise_mv = {values['decision_noise_v'] * 1e3:.4g}")
    print(f"calibration_worst_ff = {worst_ff:.4g}")
    print(f"calibration_parts = {len(residuals)}")
    print(f"params_drift = {drift:.4g}")
    print(f"params_drift_worst: {drift_name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
