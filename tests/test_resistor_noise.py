import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

CASE = Path(__file__).resolve().parent / "cases" / "resistor_noise.spice"
BOLTZMANN = 1.380649e-23


# the schematic's single device, and the eight fixed-width segments that the drawn core extracts to
GENERIC = "xr node 0 0 sky130_fd_pr__res_high_po w=0.35 l=200"
SEGMENTS = "\n".join(
    f"xr{index} {'node' if index == 0 else f'n{index}'} {'0' if index == 7 else f'n{index + 1}'} 0 "
    "sky130_fd_pr__res_high_po_0p35 l=24.125"
    for index in range(8))


@pytest.mark.parametrize("resistor", [GENERIC, SEGMENTS], ids=["schematic", "extracted"])
def test_rfb_sized_kit_resistor_makes_thermal_noise(tmp_path, resistor):
    ngspice = shutil.which("ngspice")
    pdk_root = os.environ.get("PDK_ROOT")
    assert ngspice, "ngspice is not installed"
    assert pdk_root, "PDK_ROOT is not set"
    models = Path(pdk_root) / "sky130A" / "libs.tech" / "combined"
    assert models.is_dir(), f"{models} is missing"
    deck = tmp_path / "deck.spice"
    deck.write_text(CASE.read_text().replace("PDK_MODELS", str(models)).replace("RESISTOR", resistor))
    result = subprocess.run([ngspice, "-b", str(deck)], capture_output=True, text=True,
                            timeout=120, cwd=tmp_path)
    figures = dict(re.findall(r"^(r_ohm|onoise_v) = (\S+)$", result.stdout, re.M))
    assert set(figures) == {"r_ohm", "onoise_v"}, result.stdout[-2000:] + result.stderr[-2000:]
    resistance = float(figures["r_ohm"])
    assert 150e3 < resistance < 250e3
    expected = math.sqrt(4 * BOLTZMANN * 300.15 * resistance)
    assert float(figures["onoise_v"]) == pytest.approx(expected, rel=0.05)
