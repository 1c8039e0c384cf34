"""A one-resistor .noise case with a known answer: rppd 1/f and thermal noise at 100 Hz."""
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

K = 1.380649e-23
# rppd's flicker noise in the kit's r3_cmc card: S_I = kfn (I/W)^afn W/L / f, W and L in um
KFN = 4.601e-11
AFN = 1.886
CASE = Path(__file__).parent / "cases" / "rppd_noise.sp"


def _run(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
    if not kit.is_dir():
        pytest.fail(f"the kit's ngspice models are missing at {kit}")
    init = ["set ng_nomodcheck"] + [f"osdi {path}" for path in sorted((kit / "osdi").glob("*.osdi"))]
    (tmp_path / ".spiceinit").write_text("\n".join(init) + "\n")
    deck = f".lib {kit}/models/cornerRES.lib res_typ\n.temp 27\n" + CASE.read_text().split("\n", 1)[1]
    (tmp_path / "deck.sp").write_text(CASE.read_text().split("\n", 1)[0] + "\n" + deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120,
                            env={**os.environ, "SPICE_USERINIT_DIR": str(tmp_path)})
    values = dict(re.findall(r"^(v\(top\)|onoise_spectrum) = (\S+)", result.stdout, re.M))
    if result.returncode != 0 or len(values) != 2:
        pytest.fail("ngspice gave no result:\n" + result.stdout[-2000:] + result.stderr[-2000:])
    return float(values["v(top)"]), float(values["onoise_spectrum"])


def test_rppd_noise_at_100_hz_matches_its_card(tmp_path):
    voltage, noise = _run(tmp_path)
    current = 100e-6
    resistance = voltage / current
    width, length = 2.006, 20.0  # effective width as the kit's subcircuit passes it
    flicker = KFN * (current / width) ** AFN * width / length / 100
    thermal = 4 * K * 300.15 / resistance
    expected = math.sqrt(flicker + thermal) * resistance
    assert noise == pytest.approx(expected, rel=0.03)
    # the 1/f part dominates: without it the noise would be 8 times lower
    assert noise > 5 * math.sqrt(thermal) * resistance
