#!/usr/bin/env python3
"""Device tables for sizing: npn13G2 gm/IC, fT and cascode gain against current density, sg13_hv gm/ID.

Each table is simulated in ngspice on the kit's models and written to tables/ with this
script named in its first line.  Run from the project root: python3 tools/tables.py
"""
import argparse
import math
import os
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ustpixel.measure import maximum_gain

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"

# npn13G2 emitter: 0.07 x 0.9 um per Nx
EMITTER_UM2 = 0.07 * 0.9
NPN_NX = 4
NPN_VCE = 1.0
FT_FREQUENCY = 20e9

CORNERS = {
    "tt": ("tt", "typ", 2.0, 27),
    "slow_hot": ("ss", "wcs", 1.9, 85),
    "fast_cold": ("ff", "bcs", 2.1, -20),
}

# cascode cell, CE under CB of the same Nx
CASCODE_NX = (2, 4, 6, 8)
CASCODE_DENSITIES = (6, 8, 10, 12, 15, 18, 21, 25, 30, 35, 40)
CASCODE_FREQUENCY = 140e9
CASCODE_VCAS = 1.7
CASCODE_VBASE = 1.0

MOS_LENGTHS_UM = (0.5, 1.0, 2.5, 4.0)
MOS_WIDTH_UM = 10.0
MOS_VDS = 0.6


def header(corner):
    process, passive, _, temp = CORNERS[corner]
    models = MODELS / "models"
    return "\n".join([
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerHBT.lib hbt_{passive}",
        f".lib {models}/cornerRES.lib res_{passive}",
        f".temp {temp}",
    ])


def spiceinit(folder):
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {path}" for path in sorted((MODELS / "osdi").glob("*.osdi"))]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck, folder):
    path = Path(folder) / "deck.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "SPICE_USERINIT_DIR": str(folder)}, timeout=600)
    output = (result.stdout + result.stderr).lower().replace("reltol", "")
    if result.returncode != 0 or "error" in output:
        sys.stderr.write(result.stdout[-3000:] + result.stderr[-3000:])
        raise RuntimeError("ngspice failed")
    return result.stdout


def rows(text, tag):
    """Lines 'tag a b c ...' that the deck echoed, as lists of floats."""
    out = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == tag:
            out.append([float(word) for word in words[1:]])
    if not out:
        raise RuntimeError(f"ngspice printed no '{tag}' rows")
    return out


def npn_sweep(corner, folder):
    """IC, gm, beta and fT of one npn13G2 at fixed VCE, stepped in VBE."""
    deck = f"""* npn13G2 sweep at {corner}
{header(corner)}
Vc c 0 {NPN_VCE}
Vb bias 0 0.7
Lchoke bias b 1
Ib 0 b dc 0 ac 1
X1 c b 0 0 npn13G2 Nx={NPN_NX}
.control
let vbe = 0.70
while vbe < 0.995
  alter vb dc = vbe
  op
  let ic = -i(vc)
  let ibase = -i(vb)
  echo point $&vbe $&ic $&ibase
  ac lin 1 {FT_FREQUENCY} {FT_FREQUENCY}
  let ft = abs(i(vc)) * {FT_FREQUENCY}
  echo ft $&ft
  destroy all
  let vbe = vbe + 0.01
end
.endc
.end
"""
    text = run(deck, folder)
    points, fts = rows(text, "point"), rows(text, "ft")
    return [point + ft for point, ft in zip(points, fts)]


def cascode_sweep(corner, nx, folder):
    """Bias and S-parameters at CASCODE_FREQUENCY of one cascode cell, stepped in emitter current."""
    vdd = CORNERS[corner][2]
    currents = " ".join(f"{density * nx * EMITTER_UM2 * 1e-3:.6g}" for density in CASCODE_DENSITIES)
    deck = f"""* npn13G2 cascode cell, Nx={nx}, at {corner}
{header(corner)}
Vcc vcc 0 {vdd}
Vcas vcas 0 {CASCODE_VCAS}
Vbase vbase 0 {CASCODE_VBASE}
Vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
Vp2 p2 0 dc 0 ac 0 portnum 2 z0 50
Cin p1 b 1n
Lbase vbase b 1u
Xce x b e 0 npn13G2 Nx={nx}
Iemitter e 0 dc 1m
Cemitter e 0 1n
Xcb c cb x 0 npn13G2 Nx={nx}
Lcas vcas cb 1u
Ccas cb 0 1n
Lchoke vcc c 1u
Cout c p2 1n

* Without a starting point the slow_hot Nx=8 cell at 5 mA fails its DC solution (NaN at every node).
.nodeset v(e)=0.1 v(x)=0.8 v(c)={vdd} v(cb)={CASCODE_VCAS} v(b)={CASCODE_VBASE}
.control
foreach current {currents}
  alter iemitter dc = $current
  op
  let ic = -i(vcc)
  let vce_ce = v(x) - v(e)
  let vce_cb = v(c) - v(x)
  echo bias $current $&ic $&vce_ce $&vce_cb
  sp lin 1 {CASCODE_FREQUENCY} {CASCODE_FREQUENCY}
  let s11r = real(S_1_1)
  let s11i = imag(S_1_1)
  let s12r = real(S_1_2)
  let s12i = imag(S_1_2)
  let s21r = real(S_2_1)
  let s21i = imag(S_2_1)
  let s22r = real(S_2_2)
  let s22i = imag(S_2_2)
  echo sparam $&s11r $&s11i $&s12r $&s12i $&s21r $&s21i $&s22r $&s22i
  destroy all
end
.endc
.end
"""
    text = run(deck, folder)
    biases, sparams = rows(text, "bias"), rows(text, "sparam")
    complete = [len(row) == 4 for row in biases] + [len(row) == 8 for row in sparams]
    if len(complete) != 2 * len(CASCODE_DENSITIES) or not all(complete):
        raise RuntimeError(f"cascode Nx={nx} at {corner}: incomplete bias or sparam rows")
    return [bias + [complex(*sparam[index:index + 2]) for index in range(0, 8, 2)]
            for bias, sparam in zip(biases, sparams)]


def mos_sweep(kind, corner, folder):
    """ID and gm of an sg13_hv device at fixed VDS, stepped in VGS, for several lengths."""
    device = f"sg13_hv_{kind}"
    sign = 1 if kind == "nmos" else -1
    width = MOS_WIDTH_UM
    lines = []
    for index, length in enumerate(MOS_LENGTHS_UM):
        diffusion = width * 0.29
        lines.append(f"Vd{index} d{index} 0 {sign * MOS_VDS}")
        lines.append(f"X{index} d{index} g 0 0 {device} w={width}u l={length}u "
                     f"as={diffusion:.3f}p ad={diffusion:.3f}p ps={2 * (width + 0.29):.2f}u pd={2 * (width + 0.29):.2f}u")
    probes = " ".join(f"$&id{index}" for index in range(len(MOS_LENGTHS_UM)))
    measure = "\n".join(f"  let id{index} = abs(i(vd{index}))" for index in range(len(MOS_LENGTHS_UM)))
    deck = f"""* {device} sweep at {corner}
{header(corner)}
Vg g 0 0
{chr(10).join(lines)}
.control
let vgs = 0.30
while vgs < 1.505
  alter vg dc = {sign} * vgs
  op
{measure}
  echo point $&vgs {probes}
  destroy all
  let vgs = vgs + 0.025
end
.endc
.end
"""
    return rows(run(deck, folder), "point")


def write(path, columns, table, note):
    with open(path, "w") as handle:
        handle.write(f"# generated by tools/tables.py; {note}\n")
        handle.write(",".join(columns) + "\n")
        for row in table:
            handle.write(",".join(f"{value:.5g}" if isinstance(value, float) else str(value) for value in row) + "\n")


def log_slope(x, y):
    """d ln(y) / dx by central differences, one-sided at the ends."""
    logs = [math.log(value) for value in y]
    slopes = []
    for index in range(len(x)):
        low, high = max(index - 1, 0), min(index + 1, len(x) - 1)
        slopes.append((logs[high] - logs[low]) / (x[high] - x[low]))
    return slopes


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default=str(ROOT / "tables"))
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    with tempfile.TemporaryDirectory() as folder:
        spiceinit(folder)
        area = NPN_NX * EMITTER_UM2

        gm_table, ft_table = [], []
        for corner in CORNERS:
            sweep = npn_sweep(corner, folder)
            vbe = [row[0] for row in sweep]
            slopes = log_slope(vbe, [row[1] for row in sweep])
            for (voltage, ic, ibase, ft), gm_over_ic in zip(sweep, slopes):
                density = ic / area * 1e3
                if corner == "tt":
                    gm_table.append([round(voltage, 3), ic, density, gm_over_ic * ic, gm_over_ic, ic / ibase])
                ft_table.append([corner, round(voltage, 3), ic, density, ft / 1e9])
        write(out / "npn13g2_gm_ic.csv", ["vbe_v", "ic_a", "jc_ma_um2", "gm_s", "gm_over_ic_1_v", "beta"], gm_table,
              f"npn13G2 Nx={NPN_NX}, VCE = {NPN_VCE} V, tt, 27 C; jc per um2 of drawn emitter (0.07 x 0.9 um per Nx)")
        write(out / "npn13g2_ft.csv", ["corner", "vbe_v", "ic_a", "jc_ma_um2", "ft_ghz"], ft_table,
              f"npn13G2 Nx={NPN_NX}, VCE = {NPN_VCE} V; fT = f |h21| at {FT_FREQUENCY / 1e9:g} GHz; corners tt (27 C), "
              "slow_hot (ss, wcs, 85 C), fast_cold (ff, bcs, -20 C)")

        cascode_table = []
        for corner in CORNERS:
            for nx in CASCODE_NX:
                sweep = cascode_sweep(corner, nx, folder)
                for density, (_, ic, vce_ce, vce_cb, *sparameters) in zip(CASCODE_DENSITIES, sweep):
                    gain_db, k, delta, stable = maximum_gain(*sparameters)
                    cascode_table.append([corner, nx, density, ic * 1e3, vce_ce, vce_cb, gain_db,
                                          "MAG" if stable else "MSG", k, delta])
        write(out / "npn13g2_cascode.csv",
              ["corner", "nx", "je_ma_um2", "ic_ma", "vce_ce_v", "vce_cb_v", "gain_db", "gain", "k", "delta_abs"],
              cascode_table,
              f"npn13G2 cascode cell (CE under CB, same Nx) between 50 ohm ports, .sp at "
              f"{CASCODE_FREQUENCY / 1e9:g} GHz; ideal emitter current at je per um2 of CE emitter, CE base at "
              f"{CASCODE_VBASE} V and collector at the corner's VDD through ideal chokes, VCAS = {CASCODE_VCAS} V, "
              "1 nF CB base bypass and DC blocks; gain is MAG where k > 1 and |Delta| < 1, else MSG; corners "
              "tt (27 C), slow_hot (ss, wcs, 85 C), fast_cold (ff, bcs, -20 C)")

        mos_table = []
        for kind in ("nmos", "pmos"):
            sweep = mos_sweep(kind, "tt", folder)
            vgs = [row[0] for row in sweep]
            for index, length in enumerate(MOS_LENGTHS_UM):
                currents = [row[1 + index] for row in sweep]
                for voltage, current, gm_over_id in zip(vgs, currents, log_slope(vgs, currents)):
                    mos_table.append([kind, length, round(voltage, 3), current / MOS_WIDTH_UM, gm_over_id])
        write(out / "hv_gmid.csv", ["type", "l_um", "vgs_v", "id_over_w_a_um", "gm_over_id_1_v"], mos_table,
              f"sg13_hv_nmos and sg13_hv_pmos, W = {MOS_WIDTH_UM} um, |VDS| = {MOS_VDS} V, tt, 27 C")


if __name__ == "__main__":
    main()
