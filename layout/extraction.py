"""Reduced extraction of the drawn core, from the netlist that `signoff extract` writes."""

import argparse
import re
import sys
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "build" / "extracted" / "core.spice"
TARGET = ROOT / "build" / "extracted" / "core_reduced.spice"

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
HBT_MODEL = "npn13g2"
# The balun's secondary resonates with the detector's input, so the inputs keep all their coupling
KEEP = ("inp", "inn")
DETECTOR_INNER = {"colp": "xdet_colp", "coln": "xdet_coln"}
JUNCTION = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
          "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)


class NetlistError(ValueError):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    scale = SUFFIX[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def number(x):
    return f"{x:.9g}"


class Device:
    def __init__(self, name, nodes, model, params):
        self.name = name
        self.nodes = nodes
        self.model = model
        self.params = params

    def line(self):
        words = [self.name, *self.nodes]
        if self.model:
            words.append(self.model)
        words += [f"{key}={text}" for key, text in self.params.items()]
        return " ".join(words)


class Netlist:
    def __init__(self, header, devices, capacitors):
        self.header = header
        self.devices = devices
        self.capacitors = capacitors


def element(words):
    head = words[0].lower()
    if head.startswith("x"):
        nodes = [w for w in words[1:] if "=" not in w]
        params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
        if len(nodes) < 2 or any(not key or not text for key, text in params.items()):
            raise NetlistError("not a device")
        for text in params.values():
            value(text)
        return Device(words[0], nodes[:-1], nodes[-1], params)
    if head[0] in "cr" and len(words) == 4:
        item = Device(words[0], words[1:3], None, {})
        item.amount = value(words[3])
        item.text = words[3]
        return item
    raise NetlistError("not a device, capacitor or resistor")


def parse(text):
    """Magic's flat core netlist: one subcircuit, devices as X, wiring as C, float ties as R."""
    header = None
    devices = []
    capacitors = []
    ended = False
    for count, raw in enumerate(text.splitlines(), 1):
        words = raw.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        try:
            if ended:
                raise NetlistError("after .ends")
            if head == ".subckt":
                if header is not None or len(words) < 2:
                    raise NetlistError("a second or empty .subckt")
                header = words[1:]
            elif head == ".ends":
                ended = True
            elif header is None:
                raise NetlistError("outside the subcircuit")
            else:
                item = element(words)
                (capacitors if head.startswith("c") else devices).append(item)
        except NetlistError as error:
            raise NetlistError(f"line {count}: {error}: {raw!r}") from None
    if header is None or not ended:
        raise NetlistError("no complete .subckt in the netlist")
    return Netlist(header, devices, capacitors)


def merge_mos(devices):
    """Parallel MOS fingers as one device: widths, junction areas, perimeters and finger counts summed."""
    merged = {}
    order = []
    for device in devices:
        if device.model is None or device.model.lower() not in MOS_MODELS:
            order.append(device)
            continue
        if len(device.nodes) != 4:
            raise NetlistError(f"{device.name}: {len(device.nodes)} terminals on a MOS device")
        drain, gate, source, bulk = device.nodes
        rest = tuple(sorted((k, v) for k, v in device.params.items() if k not in ("w", "ng", *JUNCTION)))
        key = (device.model.lower(), gate, bulk, frozenset((drain, source)), rest)
        if key not in merged:
            first = Device(device.name, list(device.nodes), device.model, dict(device.params))
            first.sums = {k: 0.0 for k in ("w", *JUNCTION)}
            first.fingers = 0
            merged[key] = first
            order.append(first)
        first = merged[key]
        swapped = drain != source and drain == first.nodes[2]
        first.fingers += int(value(device.params.get("ng", "1")))
        for k in first.sums:
            given = device.params.get(k)
            if given is None:
                raise NetlistError(f"{device.name}: no {k}")
            first.sums[JUNCTION[k] if swapped and k in JUNCTION else k] += value(given)
    for device in order:
        if hasattr(device, "sums"):
            for k, total in device.sums.items():
                device.params[k] = number(total)
            # The model reads its width a finger as w / ng, and one 4 mm finger gave a wake-up 30%
            # slower than the drawn 200 um fingers do.
            device.params["ng"] = str(device.fingers)
    return order


def split_hbts(devices, units):
    """Write a folded npn13G2 back as the drawn instances, so that every one draws its own mismatch."""
    out = []
    for device in devices:
        if device.model is None or device.model.lower() != HBT_MODEL:
            out.append(device)
            continue
        nx = int(round(value(device.params.get("nx", "1"))))
        unit = units.get(tuple(device.nodes[:3]))
        if unit is None or nx == unit:
            out.append(device)
            continue
        if nx % unit:
            raise NetlistError(f"{device.name}: nx={nx} is no multiple of the drawn {unit}")
        for index in range(nx // unit):
            params = dict(device.params, nx=str(unit))
            out.append(Device(f"{device.name}_{index + 1}", list(device.nodes), device.model, params))
    return out


def ground_capacitors(capacitors, ground, threshold, keep=()):
    """Coupling below the threshold goes to ground on both sides; then one capacitor a node pair."""
    totals = Counter()
    for cap in capacitors:
        a, b = cap.nodes
        if a == b:
            continue
        if ground not in (a, b) and cap.amount < threshold and a not in keep and b not in keep:
            totals[(a, ground)] += cap.amount
            totals[(b, ground)] += cap.amount
        else:
            if a == ground or (b != ground and b < a):
                a, b = b, a
            totals[(a, b)] += cap.amount
    out = []
    for index, ((a, b), total) in enumerate(sorted(totals.items())):
        item = Device(f"Cw{index}", [a, b], None, {})
        item.amount = total
        item.text = number(total)
        out.append(item)
    return out


def drawn_units():
    """Emitter count of every drawn npn13G2 in the detector array, by collector, base and emitter net."""
    sys.path.insert(0, str(ROOT))
    from layout import core

    # The dummies stay folded: they carry no current, so their draw moves nothing. The pairs'
    # collectors are nets of the detector alone, which the extraction names after the instance.
    units = {}
    for pattern in (core.DETECTOR_P, core.DETECTOR_Q):
        for letter in pattern:
            collector, base = core.DETECTOR_NETS[letter]
            units[(DETECTOR_INNER.get(collector, collector), base, "vssdet")] = 1
    return units


def reduce(netlist, threshold, ground="vss", keep=KEEP, units=None, merge=True):
    devices = [d for d in netlist.devices if d.model is None or len(set(d.nodes)) > 1]
    if merge:
        devices = merge_mos(devices)
    if units:
        devices = split_hbts(devices, units)
    capacitors = ground_capacitors(netlist.capacitors, ground, threshold, keep)
    return Netlist(netlist.header, devices, capacitors)


def write(netlist, source):
    lines = [f"* core, reduced by layout/extraction.py from {source}",
             ".subckt " + " ".join(netlist.header)]
    lines += [device.line() if device.model else f"{device.name} {' '.join(device.nodes)} {device.text}"
              for device in netlist.devices]
    lines += [f"{cap.name} {cap.nodes[0]} {cap.nodes[1]} {cap.text}" for cap in netlist.capacitors]
    lines.append(f".ends {netlist.header[0]}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", nargs="?", type=Path, default=SOURCE)
    parser.add_argument("target", nargs="?", type=Path, default=TARGET)
    parser.add_argument("--threshold", type=float, default=1e-15, help="coupling grounded below this (F)")
    parser.add_argument("--no-merge", action="store_true")
    parser.add_argument("--no-split", action="store_true")
    args = parser.parse_args(argv)

    netlist = parse(args.source.read_text())
    units = None if args.no_split else drawn_units()
    reduced = reduce(netlist, args.threshold, units=units, merge=not args.no_merge)
    args.target.parent.mkdir(parents=True, exist_ok=True)
    args.target.write_text(write(reduced, args.source.name))

    kinds = Counter((d.model or d.name[0]).lower() for d in reduced.devices)
    before = sum(c.amount for c in netlist.capacitors)
    after = sum(c.amount for c in reduced.capacitors)
    print(f"{args.target}: {len(netlist.devices)} devices to {len(reduced.devices)} "
          f"({', '.join(f'{n} {k}' for k, n in sorted(kinds.items()))}), "
          f"{len(netlist.capacitors)} capacitors to {len(reduced.capacitors)}, "
          f"{before * 1e12:.2f} pF to {after * 1e12:.2f} pF")


if __name__ == "__main__":
    main()
