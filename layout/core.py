"""Places and routes the core (detector, video amplifier, bias) into build/gds/core.gds."""
import json
import math
import os
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout"
TARGET = ROOT / "build" / "gds" / "core.gds"

GRID = 0.005
LIMIT_UM = 40.0

LAYER = {"activ": 1, "poly": 5, "cont": 6, "metal1": 8, "metal2": 10, "psd": 14, "via1": 19, "via2": 29,
         "metal3": 30, "nwell": 31, "tgo": 44, "via3": 49, "metal4": 50, "via4": 66, "metal5": 67,
         "topvia1": 125, "topmetal1": 126}

# track and spine widths, um
WIDE = {"vdd": 2.0, "vss": 2.0, "vssdet": 2.0, "inp": 1.0, "inn": 1.0,
        "ibl1": 1.0, "ibl2": 1.0, "ibl3": 1.0, "ibl4": 1.0, "ibdet": 1.0, "detp": 1.0, "detn": 1.0}
SPINE_WIDE = {"vdd": 3.0, "vss": 3.0, "vssdet": 2.0, "inp": 2.0, "inn": 2.0}
TRACK = 0.4
SPINE = 0.6
GAP = 0.4
# The detector inputs' wiring capacitance detunes the balun. Narrow input tracks with wide gaps
# (42 fF an input) gave three times the responsivity of 2 um tracks at 0.4 um (71 fF).
CLEAR = {"inp": 1.2, "inn": 1.2}
STUB = 0.3

PORTS = ["inp", "inn", "vbdet", "vssdet", "vop", "von", "ibl1", "ibl2", "ibl3", "ibl4", "vcas", "iref", "pd",
         "gain0", "gain1", "gain2", "gain3", "gain4", "gain5", "vdd", "vss"]
LOCAL = ("inp", "inn", "vssdet")


def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, x0, y0, x1, y1, datatype=0):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=LAYER[layer], datatype=datatype))


def vias(cell, cut, x0, y0, x1, y1, size=0.19, space=0.22):
    """Fills a box with as many cuts as fit, centred."""
    pitch = size + space
    columns = max(1, int((x1 - x0 - size) / pitch) + 1)
    rows = max(1, int((y1 - y0 - size) / pitch) + 1)
    left = (x0 + x1 - (columns - 1) * pitch - size) / 2
    bottom = (y0 + y1 - (rows - 1) * pitch - size) / 2
    for i in range(columns):
        for j in range(rows):
            box(cell, cut, left + i * pitch, bottom + j * pitch, left + i * pitch + size, bottom + j * pitch + size)


def stack(cell, x, y):
    """Vias from Metal2 up to Metal5 on top of each other."""
    for lower, cut, upper in (("metal2", "via2", "metal3"), ("metal3", "via3", "metal4"), ("metal4", "via4", "metal5")):
        box(cell, lower, x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        box(cell, cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        box(cell, upper, x - 0.25, y - 0.25, x + 0.25, y + 0.25)


class PCells:
    """The kit's device cells, written once by KLayout and read back here."""

    def __init__(self):
        self.wanted = {}
        self.cells = None

    @property
    def dry(self):
        """True while the floorplan only collects the cells that it needs."""
        return self.cells is None

    def name(self, pcell, **params):
        key = pcell + "_" + "_".join(f"{k}{v}" for k, v in sorted(params.items()))
        key = key.replace(".", "p").replace("-", "m")
        self.wanted[key] = [pcell, {k: (f"{v}u" if isinstance(v, float) else v) for k, v in params.items()}]
        return key

    def load(self):
        BUILD.mkdir(parents=True, exist_ok=True)
        request = BUILD / "pcells.json"
        target = BUILD / "pcells.gds"
        text = json.dumps(self.wanted, indent=1, sort_keys=True)
        if not target.exists() or not request.exists() or request.read_text() != text:
            request.write_text(text)
            python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
            subprocess.run([python, str(ROOT / "layout" / "pcells.py"), str(request), str(target)], check=True)
        self.library = gdstk.read_gds(str(target))
        self.cells = {cell.name: cell for cell in self.library.cells}

    def shapes(self, key, layer, datatype=0):
        cell = self.cells[key].copy(key + "_flat")
        cell.flatten()
        found = [p.bounding_box() for p in cell.polygons if p.layer == LAYER[layer] and p.datatype == datatype]
        return sorted(found, key=lambda b: (b[0][0], b[0][1]))

    def bbox(self, key):
        return self.cells[key].bounding_box()


class Row:
    """Devices placed left to right; every terminal drops an M2 stub into the channel above or below."""

    def __init__(self, name, first=()):
        self.cell = gdstk.Cell(name)
        self.x = 0.0
        self.landings = []
        self.y = 0.0
        self.first = list(first)

    def land(self, net, x, y, side, width=STUB):
        self.landings.append((net, snap(x), snap(y), side, width))

    def skip(self, space):
        self.x += space


def placed(row, pcells, key, x, y):
    row.cell.add(gdstk.Reference(pcells.cells[key], (snap(x), snap(y))))


def tie_key(pcells, kind, height):
    return pcells.name("ptap1" if kind == "n" else "ntap1", w=1.0, l=height)


def tie(row, pcells, kind, x, net, height):
    """Substrate (ptap1) or well (ntap1) tie as tall as the fingers, with its stub going down."""
    key = tie_key(pcells, kind, height)
    placed(row, pcells, key, x, 0)
    (mx0, my0), (mx1, my1) = pcells.shapes(key, "metal1")[0]
    xm, ym = x + (mx0 + mx1) / 2, my0 + 0.25
    box(row.cell, "via1", xm - 0.095, ym - 0.095, xm + 0.095, ym + 0.095)
    row.land(net, xm, ym + 0.145, "down")
    return x + max(c[0] for a, c in pcells.shapes(key, "activ"))


def mos(row, pcells, kind, w, l, ng, d, g, s, b):
    """HV MOS from the kit's PCell, with a gate bar, source and drain buses on Metal2 and well or substrate ties."""
    key = pcells.name("nmosHV" if kind == "n" else "pmosHV", w=w, l=l, ng=ng)
    finger = w / ng
    if pcells.dry:
        tie_key(pcells, kind, finger)
        return
    # The well reaches 1.5 um past every ntap1 so that the kit's own nBuLay in the tie merges
    # into the one that the DRC deck derives from the well (NBL.a).
    x0 = row.x + (0.62 if kind == "n" else 1.5)
    active = tie(row, pcells, kind, x0, b, finger) + 1.2
    placed(row, pcells, key, active, 0)

    stripes = [((a[0] + c[0]) / 2 + active) for a, c in pcells.shapes(key, "metal1")]
    gates = [(a[0] + active, c[0] + active) for a, c in pcells.shapes(key, "poly")]
    width = max(c[0] for a, c in pcells.shapes(key, "activ"))
    # one tie on the left keeps every part of the active within 20 um of it (LU.a, LU.b)
    if width > 15:
        raise ValueError(f"{kind}MOS of {ng} fingers is too wide for a single tie")
    bus = 1.0 if finger >= 4 else 0.3
    levels = {"s": (0.05, 0.05 + bus), "d": (finger - 0.05 - bus, finger - 0.05)}
    for terminal, (y0, y1) in levels.items():
        picked = stripes[0::2] if terminal == "s" else stripes[1::2]
        ym = (y0 + y1) / 2
        for x in picked:
            box(row.cell, "metal1", x - 0.105, ym - 0.145, x + 0.105, ym + 0.145)
            box(row.cell, "via1", x - 0.095, ym - 0.095, x + 0.095, ym + 0.095)
        box(row.cell, "metal2", picked[0] - 0.15, y0, picked[-1] + 0.15, y1)
    row.land(s, stripes[0], sum(levels["s"]) / 2, "down")
    row.land(d, stripes[1::2][-1], sum(levels["d"]) / 2, "up")

    # gate bar: poly over the finger ends, one contact a finger, Metal1 on top
    top = finger + 0.18
    box(row.cell, "poly", gates[0][0], top, gates[-1][1], top + 0.46)
    for g0, g1 in gates:
        xm = (g0 + g1) / 2
        box(row.cell, "cont", xm - 0.08, top + 0.15, xm + 0.08, top + 0.31)
    box(row.cell, "metal1", gates[0][0], top + 0.10, gates[-1][1], top + 0.36)
    xg = gates[0][0] + 0.15
    box(row.cell, "via1", xg - 0.095, top + 0.135, xg + 0.095, top + 0.325)
    row.land(g, xg, top + 0.085, "up")
    box(row.cell, "tgo", active - 0.27, -0.52, active + width + 0.27, top + 0.73)
    if kind == "n":
        row.x = active + width + 0.27 + 1.5
        return

    right = active + width + 0.62
    box(row.cell, "psd", active - 0.18, -0.4, active + width + 0.18, top + 0.64)
    box(row.cell, "nwell", row.x, -1.5, right, max(top + 0.73, finger + 1.5))
    row.x = right + 2.0


def npn(row, pcells, nx, c, b, e, dummy=None):
    """npn13G2 from the kit's PCell; collector up, base and emitter down. A dummy is shorted to its given net."""
    key = pcells.name("npn13G2", Nx=nx)
    if pcells.dry:
        return
    (left, bottom), (right, _) = pcells.bbox(key)
    xo, yo = row.x - left, -bottom
    placed(row, pcells, key, xo, yo)
    strips = pcells.shapes(key, "metal1", 2)
    base, collector = sorted(strips, key=lambda s: s[0][1])
    (ex0, ey0), (ex1, _) = pcells.shapes(key, "metal2")[0]
    if dummy:
        box(row.cell, "metal1", xo - 0.08, yo + base[1][1] - 0.01, xo + 0.08, yo + collector[0][1] + 0.01)
    elif b == c:
        # diode: base tied to collector beside the emitter, so only the collector lands
        box(row.cell, "metal1", xo + base[1][0] - 0.36, yo + base[1][1] - 0.01, xo + base[1][0] - 0.12,
            yo + collector[0][1] + 0.01)
    if not dummy:
        xc = xo + collector[0][0] + 0.45
        yc = yo + collector[1][1]
        box(row.cell, "metal1", xc - 0.15, yc - 0.05, xc + 0.15, yc + 0.5)
        box(row.cell, "via1", xc - 0.095, yc + 0.16, xc + 0.095, yc + 0.35)
        row.land(c, xc, yc + 0.11, "up")
        xe = xo + ex0 + 0.4
        row.land(e, xe, yo + ey0 + 0.2, "down")
    if b != c or dummy:
        xb = xo + base[1][0] - 0.45
        yb = yo + base[0][1]
        box(row.cell, "metal1", xb - 0.15, yb - 0.5, xb + 0.15, yb + 0.05)
        box(row.cell, "via1", xb - 0.095, yb - 0.35, xb + 0.095, yb - 0.16)
        row.land(dummy or b, xb, yb - 0.11, "down")
    row.x += right - left


def rppd(row, pcells, w, l, a, b, name, segments=1):
    resistor_group(row, pcells, w, [(name, l, a, b, segments)])


def resistor_group(row, pcells, w, members, order=None):
    """rppd resistors of one width cut into series segments, interleaved in the given order of
    member indices. The nodes between segments become nets of the channels."""
    chains = []
    for name, l, a, b, segments in members:
        nodes = [a] + [f"{name}_{k}" for k in range(1, segments)] + [b]
        piece = math.floor(l / segments / GRID) * GRID
        lengths = [piece] * (segments - 1) + [l - piece * (segments - 1)]
        chains.append([(nodes[k], nodes[k + 1], lengths[k]) for k in range(segments)])
    order = order or [m for m, chain in enumerate(chains) for _ in chain]
    used = [0] * len(chains)
    for m in order:
        lower, upper, length = chains[m][used[m]]
        flipped = used[m] % 2 == 1
        used[m] += 1
        key = pcells.name("rppd", w=w, l=round(length, 3))
        if pcells.dry:
            continue
        x0 = row.x + 0.2
        placed(row, pcells, key, x0, 0.61)
        bottom_net, top_net = (upper, lower) if flipped else (lower, upper)
        for net, y, side in ((bottom_net, 0.61 - 0.28, "down"), (top_net, 0.61 + length + 0.28, "up")):
            span = min(w - 0.3, 10.0)
            xm = x0 + w / 2
            vias(row.cell, "via1", xm - span / 2, y - 0.095, xm + span / 2, y + 0.095)
            box(row.cell, "metal2", xm - span / 2 - 0.06, y - 0.145, xm + span / 2 + 0.06, y + 0.145)
            row.land(net, xm, y - 0.145 if side == "up" else y + 0.145, side)
        row.x = x0 + w + 0.2 + 1.0


def mim(row, pcells, side, top_net, bottom_net):
    """cap_cmim with its top plate taken up through TopVia1 and its bottom plate down, both to Metal2."""
    key = pcells.name("cmim", w=side, l=side)
    if pcells.dry:
        return
    x0, y0 = row.x + 0.6, 4.2
    placed(row, pcells, key, x0, y0)
    xm = x0 + side / 2
    box(row.cell, "metal5", xm - 1.0, y0 - 3.6, xm + 1.0, y0 - 0.5)
    stack(row.cell, xm, y0 - 2.6)
    row.land(bottom_net, xm, y0 - 2.6 + 0.25, "down")
    yt = y0 + side + 2.2
    box(row.cell, "topmetal1", xm - 1.0, y0 + side - 2.0, xm + 1.0, yt + 1.0)
    box(row.cell, "metal5", xm - 0.8, y0 + side + 1.2, xm + 0.8, yt + 1.0)
    box(row.cell, "topvia1", xm - 0.21, yt - 0.21, xm + 0.21, yt + 0.21)
    stack(row.cell, xm, yt)
    row.land(top_net, xm, yt - 0.25, "up")
    row.x = x0 + side + 0.6 + 1.5


# detector array rows: A = Q1 (INP), B = Q2 (INN), C = Q3, D = Q4 (dummy pair), E = Q5 (reference diode).
# Every row mirrors onto itself with Q1 and Q2 (and Q3 and Q4) swapped, so the INP and INN
# feeds are mirror images, and rows P, Q, Q, P put every device's centroid in the middle.
DETECTOR_P = "ACEDBACEDB"
DETECTOR_Q = "BDECABDECA"
DETECTOR_NETS = {"A": ("colp", "inp"), "B": ("colp", "inn"), "C": ("coln", "vbdet"), "D": ("coln", "vbdet"),
                 "E": ("ibdet", "ibdet")}
# gain code fingers a bit: pMOS width, its fingers, source resistor length and its segments
GAIN_FINGERS = [(12.9, 1, 357.6, 4), (25.8, 1, 178.8, 2), (51.6, 1, 89.4, 1), (103.2, 2, 44.7, 1),
                (206.4, 3, 22.35, 1), (412.8, 5, 11.18, 1)]
# video pair rows, P = xqp (collector VON, base DETN), N = xqn (VOP, DETP), dummies at the ends
VIDEO_ROWS = ("PNNPPNNP", "NPPNNPPN")
VIDEO_NETS = {"P": ("von", "detn", "emitp"), "N": ("vop", "detp", "emitn")}


def detector_row(row, pcells, pattern):
    start = row.x
    npn(row, pcells, 1, None, None, None, dummy="vssdet")
    for letter in pattern:
        collector, base = DETECTOR_NETS[letter]
        npn(row, pcells, 1, collector, base, "vssdet")
    npn(row, pcells, 1, None, None, None, dummy="vssdet")
    return start, row.x


def video_row(row, pcells, pattern):
    npn(row, pcells, 8, None, None, None, dummy="vss")
    for letter in pattern:
        npn(row, pcells, 8, *VIDEO_NETS[letter])
    npn(row, pcells, 8, None, None, None, dummy="vss")


SPINE_GAP = 2.5


def floorplan(pcells):
    """The rows from the bottom up."""
    rows = []

    # Fingers are up to 200 um tall in the nMOS row, as tall as the video resistors beside them,
    # and up to about 175 um in the pMOS row, which keeps the core within its old area with the
    # cascodes and the gain fingers added. Each bias resistor sits next to its transistor.

    # video loads and tails (ABBA, so that each pair shares its centroid), nMOS mirror
    row = Row("row_nmos")
    resistor_group(row, pcells, 44.0, [("xrlp", 600.0, "vdd", "vop", 4), ("xrln", 600.0, "vdd", "von", 4)],
                   [0, 1, 1, 0, 0, 1, 1, 0])
    row.skip(3)
    resistor_group(row, pcells, 44.0, [("xrtp", 790.0, "emitp", "tailcom", 4),
                                       ("xrtn", 790.0, "emitn", "tailcom", 4)], [0, 1, 1, 0, 0, 1, 1, 0])
    row.skip(3)
    # The large nMOS mirror gate net (gate_n, about 20 pF of gate) is one Metal3 track in the
    # channel above this row, over every mirror gate from xn_ref to xn_shunt. Its Metal4 spine
    # at the left edge climbs past the pMOS row to the IREF switch and the clamp xoff_nref.
    rppd(row, pcells, 10.0, 126.9, "src_nref", "vss", "xr_nref")
    for half in ("ref", "det", "det", "ref"):
        drain = "gate_n" if half == "ref" else "gate_pdet"
        mos(row, pcells, "n", 400.0, 2.5, 2, drain, "gate_n", f"src_n{half}", "vss")
    rppd(row, pcells, 10.0, 126.9, "src_ndet", "vss", "xr_ndet")
    rppd(row, pcells, 10.0, 507.7, "src_nline", "vss", "xr_nline", 3)
    mos(row, pcells, "n", 200.0, 2.5, 1, "gate_pline", "gate_n", "src_nline", "vss")
    rppd(row, pcells, 10.0, 507.7, "src_ncas", "vss", "xr_ncas", 3)
    mos(row, pcells, "n", 200.0, 2.5, 1, "gate_pcas", "gate_n", "src_ncas", "vss")
    rows.append(row)

    # detector loads, then the pMOS mirrors, xp_det's two halves among xp_ibdet's ten
    row = Row("row_pmos")
    resistor_group(row, pcells, 150.0, [("xrdp", 349.0, "vdd", "detp", 2), ("xrdn", 349.0, "vdd", "detn", 2)],
                   [0, 1, 1, 0])
    row.skip(3)
    rppd(row, pcells, 10.0, 173.1, "vdd", "src_pdet", "xr_pdet")
    for unit in "IIIDIIIIDIII":
        if unit == "D":
            mos(row, pcells, "p", 400.0, 2.5, 4, "gate_pdet", "gate_pdet", "src_pdet", "src_pdet")
        else:
            mos(row, pcells, "p", 400.0, 2.5, 4, "ibdet", "gate_pdet", "src_ibdet", "src_ibdet")
    rppd(row, pcells, 10.0, 34.62, "vdd", "src_ibdet", "xr_ibdet")
    rppd(row, pcells, 4.0, 11.54, "vdd", "src_ibl1", "xr_ibl1")
    mos(row, pcells, "p", 800.0, 0.5, 5, "ibl1", "gate_pline", "src_ibl1", "src_ibl1")
    rppd(row, pcells, 4.0, 184.6, "vdd", "src_pline", "xr_pline", 2)
    mos(row, pcells, "p", 50.0, 0.5, 1, "gate_pline", "gate_pline", "src_pline", "src_pline")
    rppd(row, pcells, 4.0, 92.31, "vdd", "src_ibvid", "xr_ibvid")
    mos(row, pcells, "p", 100.0, 0.5, 1, "ibvid", "gate_pline", "src_ibvid", "src_ibvid")
    rows.append(row)

    # VCAS, the IREF switch, power-down, the video tail switch, and the MIM capacitors
    row = Row("row_misc")
    mos(row, pcells, "p", 60.0, 1.0, 1, "gate_pcas", "gate_pcas", "vdd", "vdd")
    mos(row, pcells, "p", 200.0, 0.5, 4, "vcas", "pd", "vdd", "vdd")
    mos(row, pcells, "n", 4.0, 0.5, 1, "vcas", "pd", "vss", "vss")
    mos(row, pcells, "p", 80.0, 0.5, 1, "gate_n", "pd", "iref", "iref")
    mos(row, pcells, "n", 40.0, 0.5, 1, "iref", "pd_b", "gate_n", "vss")
    mos(row, pcells, "n", 4.0, 0.5, 1, "gate_n", "pd", "vss", "vss")
    mos(row, pcells, "p", 4.0, 0.5, 1, "pd_b", "pd", "vdd", "vdd")
    mos(row, pcells, "n", 2.0, 0.5, 1, "pd_b", "pd", "vss", "vss")
    for gate, width in (("gate_pdet", 40.0), ("gate_pline", 4.0), ("gate_pcas", 4.0)):
        mos(row, pcells, "p", width, 0.5, 1, gate, "pd_b", "vdd", "vdd")
    for line in ("ibl1", "ibl2", "ibl3", "ibl4", "ibdet", "ibvid"):
        mos(row, pcells, "n", 4.0, 0.5, 1, line, "pd", "vss", "vss")
    mos(row, pcells, "n", 5.0, 1.0, 1, "ibvid", "ibvid", "vss", "vss")
    mos(row, pcells, "n", 80.0, 0.5, 1, "tailcom", "ibvid", "vss", "vss")
    mos(row, pcells, "n", 5.0, 1.0, 1, "sense", "ibvid", "vss", "vss")
    rppd(row, pcells, 0.5, 192.0, "vdd", "sense", "xrsense", 2)
    mos(row, pcells, "p", 2.0, 0.5, 1, "release", "sense", "vdd", "vdd")
    mos(row, pcells, "n", 1.0, 0.5, 1, "release", "sense", "vss", "vss")
    mos(row, pcells, "p", 10.0, 0.5, 1, "tailcom", "release", "vdd", "vdd")
    rppd(row, pcells, 2.0, 42.8, "emitp", "emitn", "xrdeg")
    row.skip(3)

    # VCDET replica, its bypass and its power-down pull-down
    mos(row, pcells, "p", 60.0, 1.0, 1, "vcdet", "gate_pcas", "vdd", "vdd")
    mos(row, pcells, "n", 20.0, 0.5, 1, "vcdet", "vcdet", "src_cdet", "vss")
    rppd(row, pcells, 2.0, 184.6, "src_cdet", "vss", "xr_cdet", 2)
    mim(row, pcells, 25.8, "vcdet", "vss")
    mos(row, pcells, "n", 4.0, 0.5, 1, "vcdet", "pd", "vss", "vss")
    row.skip(3)

    # Gain code: each bit's inverter, pass gate and off clamp, then its finger of stages 2 to 4.
    # The fingers are cut to this row's height, which leaves the pMOS row no wider. Every net
    # but the code pins lands on one side of the row, so that it needs no spine.
    for bit, (width, fingers, length, segments) in enumerate(GAIN_FINGERS):
        mos(row, pcells, "p", 2.0, 0.5, 1, f"gain{bit}_b", f"gain{bit}", "vdd", "vdd")
        mos(row, pcells, "n", 1.0, 0.5, 1, f"gain{bit}_b", f"gain{bit}", "vss", "vss")
        mos(row, pcells, "n", 4.0, 0.5, 1, f"gate_g{bit}", f"gain{bit}", "gate_pline", "vss")
        mos(row, pcells, "p", 8.0, 0.5, 1, f"gate_g{bit}", f"gain{bit}_b", "gate_pline", "vdd")
        mos(row, pcells, "p", 2.0, 0.5, 1, f"gate_g{bit}", f"gain{bit}", "vdd", "vdd")
        for line in (2, 3, 4):
            ends = ("vdd", f"src_ibl{line}_{bit}") if segments % 2 == 0 else (f"src_ibl{line}_{bit}", "vdd")
            rppd(row, pcells, 2.0, length, *ends, f"xr_ibl{line}_{bit}", segments)
            mos(row, pcells, "p", width, 0.5, fingers, f"ibl{line}", f"gate_g{bit}", f"src_ibl{line}_{bit}",
                f"src_ibl{line}_{bit}")
    row.skip(3)
    mim(row, pcells, 36.5, "detp", "vss")
    mim(row, pcells, 36.5, "detn", "vss")
    mim(row, pcells, 36.0, "vop", "vss")
    mim(row, pcells, 36.0, "von", "vss")
    rows.append(row)

    # video pair, two rows, each ending in half of both detector cascodes, crossed between the
    # rows so that the two share a centroid. Fingers of 5 um keep them to the height of the
    # HBT rows, and DETP and DETN already run in these channels. Each half is five units of
    # 16 fingers, each beside its own substrate tie, because 80 fingers in one piece reach 70 um
    # from the tie on their left.
    for k, pattern in enumerate(VIDEO_ROWS):
        row = Row(f"row_video{k}")
        video_row(row, pcells, pattern)
        row.skip(3)
        for half in ("pn" if k == 0 else "np"):
            for _ in range(5):
                mos(row, pcells, "n", 80.0, 0.5, 16, f"det{half}", "vcdet", f"col{half}", "vss")
        rows.append(row)

    # detector array, four rows, with the centre-tap resistor and bypass at the right.
    # INP and INN run on either side of the emitter return and swap sides in the inner rows,
    # so that both see the same neighbours and reach as far from their pins.
    # The collector capacitors sit beside the centre-tap bypass.
    spans = []
    for k, pattern in enumerate((DETECTOR_P, DETECTOR_Q, DETECTOR_Q, DETECTOR_P)):
        row = Row(f"row_detector{k}", ("inp", "vssdet", "inn") if k in (0, 3) else ("inn", "vssdet", "inp"))
        row.skip(4 * SPINE_GAP)
        spans.append(detector_row(row, pcells, pattern))
        row.skip(4 * SPINE_GAP)
        if k == 2:
            rppd(row, pcells, 2.0, 0.8, "ibdet", "vbdet", "xrbias")
        elif k == 3:
            mim(row, pcells, 18.0, "vbdet", "vssdet")
            mim(row, pcells, 18.0, "colp", "vssdet")
            mim(row, pcells, 18.0, "coln", "vssdet")
        rows.append(row)
    left = min(s[0] for s in spans)
    right = max(s[1] for s in spans)
    local = {"inp": [left - SPINE_GAP], "vssdet": [left - 3 * SPINE_GAP, right + 3 * SPINE_GAP],
             "inn": [right + SPINE_GAP]}
    return rows, local


def assign_tracks(entries):
    """Packs (net, x0, x1, width) intervals into tracks, first fit from the left."""
    tracks = []
    for net, x0, x1, width in sorted(entries, key=lambda e: (e[1], e[0])):
        for track in tracks:
            if track["end"] + GAP + max(track["width"], width) / 2 < x0:
                track["nets"].append((net, x0, x1, width))
                track["end"] = x1
                track["width"] = max(track["width"], width)
                break
        else:
            tracks.append({"nets": [(net, x0, x1, width)], "end": x1, "width": width})
    return tracks


PH_PER_UM = 0.5
OHM_PER_SQUARE = 0.088


def route_estimate(taps, spines, pin_y, spine_width, track_width):
    """Series L and R of a route that feeds equal currents into many devices.

    Every piece of spine and track is weighted by the square of its share of the current, which
    gives the loss and stored energy of the real spread. Each device is fed from the nearer spine."""
    count = len(taps)
    inductance = resistance = 0.0

    def add(length, share, width):
        nonlocal inductance, resistance
        inductance += PH_PER_UM * length * share ** 2
        resistance += OHM_PER_SQUARE * length / width * share ** 2

    for spine in spines:
        fed = [(y, x) for y, x in taps if min(spines, key=lambda s: abs(s - x)) == spine]
        for direction in (1, -1):
            side = [(y, x) for y, x in fed if (y - pin_y) * direction > 0]
            here = pin_y
            for level in sorted({y for y, x in side}, key=lambda y: abs(y - pin_y)):
                beyond = sum(1 for y, x in side if abs(y - pin_y) >= abs(level - pin_y))
                add(abs(level - here), beyond / count, spine_width)
                here = level
        for level in {y for y, x in fed}:
            xs = sorted((x for y, x in fed if y == level), key=lambda x: abs(x - spine))
            here = spine
            for k, x in enumerate(xs):
                add(abs(x - here), (len(xs) - k) / count, track_width)
                here = x
    return inductance, resistance


def spine_places(rows, local):
    """x of the Metal4 spine of every net seen in two channels or more, or at a port.

    Spines that serve no common channel share a column, longest first and nearest the core.
    Every track that passes a spine on its way out couples to it, and each such pair of nets
    costs the transient runs a matrix entry, so the columns are kept few."""
    channels = {}
    for index, row in enumerate(rows):
        for net, x, y, side, width in row.landings:
            channels.setdefault(net, set()).add(2 * index + (side == "up"))
    places = {net: xs for net, xs in local.items()}
    spined = [net for net in channels if net not in LOCAL and (len(channels[net]) > 1 or net in PORTS)]
    columns = []
    for net in sorted(spined, key=lambda n: (min(channels[n]) - max(channels[n]), n)):
        low, high = min(channels[net]), max(channels[net])
        width = SPINE_WIDE.get(net, SPINE)
        for column in columns:
            if all(high + 2 <= other_low or other_high + 2 <= low for other_low, other_high in column["spans"]):
                break
        else:
            column = {"spans": [], "width": 0.0}
            columns.append(column)
        column["spans"].append((low, high))
        column["width"] = max(column["width"], width)
        column.setdefault("nets", []).append(net)
    cursor = -2.0
    for column in columns:
        for net in column["nets"]:
            places[net] = [snap(cursor - column["width"] / 2)]
        cursor -= column["width"] + 1.0
    return places


def channel(row, side, places, edge):
    """Tracks for one side of a row, packed outward from the row's edge at y = edge."""
    entries = []
    for net in sorted({landing[0] for landing in row.landings if landing[3] == side}):
        xs = [landing[1] for landing in row.landings if landing[0] == net and landing[3] == side]
        xs += places.get(net, [])
        entries.append((net, min(xs) - 1.6, max(xs) + 1.6, WIDE.get(net, TRACK)))
    depth = 0.8
    tracks = {}
    ahead = [{"nets": [entry], "width": entry[3]} for net in row.first for entry in entries if entry[0] == net]
    rest = [entry for entry in entries if entry[0] not in row.first]
    previous = GAP
    for track in ahead + assign_tracks(rest):
        clear = max([GAP] + [CLEAR.get(entry[0], GAP) for entry in track["nets"]])
        depth += max(clear, previous) - GAP + track["width"] / 2
        for net, x0, x1, width in track["nets"]:
            y = edge - depth if side == "down" else edge + depth
            tracks[net] = (y, x0, x1, width)
        depth += track["width"] / 2 + GAP
        previous = clear
    return tracks, depth


def build():
    pcells = PCells()
    floorplan(pcells)
    pcells.load()
    rows, local = floorplan(pcells)
    places = spine_places(rows, local)

    # rows from the bottom up, each between its own two channels; M2 stubs drop onto the tracks
    top = gdstk.Cell("core")
    levels, tracks, taps = {}, [], {}
    y = 0.0
    for row in rows:
        (_, low), (_, high) = row.cell.bounding_box()
        row.y = y + channel(row, "down", places, 0.0)[1] - low
        for side in ("down", "up"):
            found, depth = channel(row, side, places, row.y + (low if side == "down" else high))
            for net, (level, x0, x1, width) in found.items():
                box(top, "metal3", x0, level - width / 2, x1, level + width / 2)
                levels.setdefault(net, []).append(level)
                tracks.append((net, x1 - x0))
            for net, x, start, landing_side, width in row.landings:
                if landing_side != side:
                    continue
                level = found[net][0]
                if net in local:
                    taps.setdefault(net, []).append((level, x))
                end = level - 0.145 if side == "down" else level + 0.145
                box(top, "metal2", x - width / 2, row.y + start, x + width / 2, end)
                box(top, "via2", x - 0.095, level - 0.095, x + 0.095, level + 0.095)
        top.add(gdstk.Reference(row.cell, (0, snap(row.y))))
        y = row.y + high + depth

    # Metal4 spines; a port's pin sits at the foot of its spine, while the detector's own
    # routes have theirs halfway up
    pins = {}
    for net, xs in places.items():
        ys = sorted(levels[net])
        width = SPINE_WIDE.get(net, SPINE)
        for x in xs:
            box(top, "metal4", x - width / 2, ys[0] - 0.5, x + width / 2, ys[-1] + 0.5)
            for level in ys:
                vias(top, "via3", x - width / 2 + 0.05, level - 0.25, x + width / 2 - 0.05, level + 0.25)
        if net in PORTS:
            pins[net] = ys[0]
            if net in LOCAL:
                # INP and INN share their pins' height, so that the two feeds stay mirror images
                group = [level for name in (("inp", "inn") if net in ("inp", "inn") else (net,)) for level in levels[name]]
                pins[net] = snap((min(group) + max(group)) / 2)
            top.add(gdstk.rectangle((xs[0] - width / 2, pins[net] - 0.5), (xs[0] + width / 2, pins[net] + 0.5),
                                    layer=LAYER["metal4"], datatype=2))
            top.add(gdstk.Label(net.upper(), (xs[0], pins[net]), layer=LAYER["metal4"], texttype=25))

    library = gdstk.Library("core", unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    TARGET.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(TARGET))

    # area and the detector's routes
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"core: {x1 - x0:.1f} x {y1 - y0:.1f} um, {(x1 - x0) * (y1 - y0) / 1e6:.4f} mm2")
    failed = False
    for net in LOCAL:
        reach = max(abs(level - pins[net]) for level in levels[net])
        longest = max(length for name, length in tracks if name == net)
        inductance, resistance = route_estimate(taps[net], local[net], pins[net], SPINE_WIDE[net], WIDE[net])
        flag = "" if reach <= LIMIT_UM else f", over {LIMIT_UM:g} um"
        failed |= reach > LIMIT_UM
        print(f"route {net}: {reach:.1f} um from the pin to the farthest row{flag}, "
              f"row tracks up to {longest:.1f} um, about {inductance:.1f} pH and {resistance:.2f} ohm")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(build())
