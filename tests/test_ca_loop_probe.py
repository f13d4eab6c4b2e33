import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "ca_loop.spice"
NETLISTS = ROOT / "build" / "xschem"
TOLERANCE_DEG = 3.0

TIAN_CONTROL = """
.control
set noglob
op
* run 1: series voltages, run 2: shunt currents, at both break points
alter @vpc[acmag] = 1
alter @vpa[acmag] = 0.5
alter @vpb[acmag] = 0.5
alter @vpb[acphase] = 180
ac dec 40 10k 2g
alter @vpc[acmag] = 0
alter @vpa[acmag] = 0
alter @vpb[acmag] = 0
alter @ipc[acmag] = 1
alter @ipa[acmag] = 0.5
alter @ipb[acmag] = 0.5
alter @ipb[acphase] = 180
ac dec 40 10k 2g

* middlebrook's general loop gain from the two injections
let tv_cm = -ac1.v(vcmfb_x) / ac1.v(vcmfb_y)
let ti_cm = -i(vpc) / (1 + i(vpc))
let t_cm = (tv_cm * ti_cm - 1) / (tv_cm + ti_cm + 2)
let tv_dm = -(ac1.v(drain_a) - ac1.v(drain_b)) / (ac1.v(ca_a) - ac1.v(ca_b))
let ti_dm = -(i(vpa) - i(vpb)) / (1 + i(vpa) - i(vpb))
let t_dm = (tv_dm * ti_dm - 1) / (tv_dm + ti_dm + 2)

let cm_db = db(t_cm)
let cm_ph = 180 / pi * cph(t_cm)
meas ac cm_fc when cm_db=0 fall=last
meas ac cm_at find cm_ph at=cm_fc
let tian_cm_pm_deg = 180 + cm_at - 360 * ceil(cm_at / 360)
echo "tian_cm_pm_deg = $&tian_cm_pm_deg"

let dm_db = db(t_dm)
let dm_ph = 180 / pi * cph(t_dm)
meas ac dm_fc when dm_db=0 fall=last
meas ac dm_at find dm_ph at=dm_fc
let tian_dm_pm_deg = 180 + dm_at - 360 * ceil(dm_at / 360)
echo "tian_dm_pm_deg = $&tian_dm_pm_deg"
.endc
"""

PROBES = """
* tian probes: vcmfb to the sink gates, and the amplifier drains to the outputs
vpc vcmfb_x vcmfb_y dc 0 ac 0
ipc 0 vcmfb_y dc 0 ac 0
vpa drain_a ca_a dc 0 ac 0
vpb drain_b ca_b dc 0 ac 0
ipa 0 ca_a dc 0 ac 0
ipb 0 ca_b dc 0 ac 0
"""


def header(models):
    return "\n".join([
        ".lib {} tt".format(models / "sky130.lib.spice"),
        ".option num_threads=1",
        ".temp 27",
        ".param vdd=1.8",
        ".include {}".format(NETLISTS / "rx_bias.spice"),
        ".include {}".format(NETLISTS / "rx_buffer.spice"),
    ]) + "\n"


def probed_frontend():
    text = (NETLISTS / "rx_frontend.spice").read_text()
    text = text.replace(".subckt rx_frontend vdd vss rx_a rx_b out_a out_b vcm ib",
                        ".subckt rx_frontend_probed vdd vss rx_a rx_b out_a out_b vcm ib "
                        "vcmfb vcmfb_y drain_a drain_b")
    lines = []
    for line in text.splitlines():
        name = line.split(" ", 1)[0]
        if name in ("XM6", "XM7"):
            line = line.replace(" vcmfb ", " vcmfb_y ", 1)
        elif name in ("XM8", "XM12"):
            line = line.replace(" out_a ", " drain_a ", 1)
        elif name in ("XM9", "XM13"):
            line = line.replace(" out_b ", " drain_b ", 1)
        lines.append(line)
    return "\n".join(lines) + "\n"


def run(deck, tmp_path, name):
    path = tmp_path / name
    path.write_text(deck)
    result = subprocess.run([shutil.which("ngspice"), "-b", str(path)], capture_output=True,
                            text=True, timeout=300, cwd=tmp_path)
    return dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)), result


def test_port_loop_gain_agrees_with_inserted_probes(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not installed"
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set"
    models = Path(pdk_root) / "sky130A" / "libs.tech" / "combined"
    for cell in ("rx_bias", "rx_frontend", "rx_buffer"):
        assert (NETLISTS / f"{cell}.spice").is_file(), f"{cell} netlist missing: run make netlists"
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\n")

    bench = BENCH.read_text()
    title, body = bench.split("\n", 1)
    frontend = ".include {}\n".format(NETLISTS / "rx_frontend.spice")
    port, result = run(title + "\n" + header(models) + frontend + body, tmp_path, "port.spice")
    assert {"dm_pm_deg", "cm_pm_deg"} <= set(port), result.stdout[-3000:] + result.stderr[-2000:]

    circuit = body.split(".control")[0]
    instance = "x1 vdd_ca 0 rx_a rx_b ca_a ca_b vcm_ca ib_ca rx_frontend\n"
    assert instance in circuit
    circuit = circuit.replace(instance, "x1 vdd_ca 0 rx_a rx_b ca_a ca_b vcm_ca ib_ca vcmfb_x vcmfb_y "
                              "drain_a drain_b rx_frontend_probed\n")
    deck = (title + " with inserted probes\n" + header(models) + probed_frontend()
            + circuit + PROBES + TIAN_CONTROL + ".end\n")
    tian, result = run(deck, tmp_path, "tian.spice")
    assert {"tian_dm_pm_deg", "tian_cm_pm_deg"} <= set(tian), result.stdout[-3000:] + result.stderr[-2000:]

    for kind in ("dm", "cm"):
        port_pm = float(port[f"{kind}_pm_deg"])
        tian_pm = float(tian[f"tian_{kind}_pm_deg"])
        assert abs(port_pm - tian_pm) <= TOLERANCE_DEG, f"{kind}: port {port_pm:.2f}, probe {tian_pm:.2f} deg"
