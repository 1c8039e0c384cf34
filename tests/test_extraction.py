import pytest

from layout import extraction

HEADER = "* tiny, extracted by Magic\n.subckt tiny a b g sub vss\n"
FINGERS = [
    "X0 a g b sub sg13_hv_nmos ad=2p pd=10u as=1p ps=5u w=4u l=0.5u pre_layout=0",
    "X1 b g a sub sg13_hv_nmos ad=3p pd=12u as=4p ps=14u w=4u l=0.5u pre_layout=0",
    "X2 a g b sub sg13_hv_nmos ad=1p pd=6u as=1p ps=6u w=2u l=0.5u pre_layout=0",
    "X3 a g b sub sg13_hv_nmos ad=1p pd=6u as=1p ps=6u w=2u l=1u pre_layout=0",
    "X4 a b vss sub npn13g2 nx=8",
    "X5 b a vss sub npn13g2 nx=8",
    "Rfloat0 b 0 1e15",
]
COUPLING = ["Cw0 a b 0.4f", "Cw1 b a 2e-16", "Cw2 a g 3f", "Cw3 vss a 5f", "Cw4 g vss 1f"]
UNITS = {("a", "b", "vss"): 1}


def tiny(devices=FINGERS, capacitors=COUPLING):
    return HEADER + "\n".join([*devices, *capacitors]) + "\n.ends tiny\n"


def summary(netlist):
    devices = sorted((d.model or "", tuple(d.nodes), tuple(sorted(d.params.items()))) for d in netlist.devices)
    capacitors = {tuple(c.nodes): round(c.amount * 1e18) for c in netlist.capacitors}
    return devices, capacitors


def reduced(text, threshold=1e-15):
    return extraction.reduce(extraction.parse(text), threshold, units=UNITS)


def test_fingers_merge_with_junctions_summed():
    devices = reduced(tiny()).devices
    mos = [d for d in devices if d.model == "sg13_hv_nmos"]
    assert len(mos) == 2
    merged = next(d for d in mos if d.params["l"] == "0.5u")
    assert merged.nodes == ["a", "g", "b", "sub"]
    # X1 is drawn with source and drain swapped, so its as lands on the merged drain
    assert float(merged.params["w"]) == pytest.approx(10e-6)
    assert float(merged.params["ad"]) == pytest.approx(7e-12)
    assert float(merged.params["as"]) == pytest.approx(5e-12)
    assert float(merged.params["pd"]) == pytest.approx(30e-6)
    assert float(merged.params["ps"]) == pytest.approx(23e-6)
    assert merged.params["ng"] == "3"


def test_folded_hbt_written_as_drawn_units():
    devices = reduced(tiny()).devices
    split = [d for d in devices if d.model == "npn13g2" and d.nodes[:3] == ["a", "b", "vss"]]
    kept = [d for d in devices if d.model == "npn13g2" and d.nodes[:3] == ["b", "a", "vss"]]
    assert len(split) == 8 and {d.params["nx"] for d in split} == {"1"}
    assert len({d.name for d in split}) == 8
    assert len(kept) == 1 and kept[0].params["nx"] == "8"


def test_small_coupling_grounded_on_both_sides():
    capacitors = summary(reduced(tiny()))[1]
    # 0.4 and 0.2 fF between a and b go to vss on both sides, 3 fF stays coupling
    assert capacitors == {("a", "vss"): 5600, ("b", "vss"): 600, ("a", "g"): 3000, ("g", "vss"): 1000}


def test_threshold_zero_keeps_coupling():
    capacitors = summary(reduced(tiny(), threshold=0))[1]
    assert capacitors[("a", "b")] == 600
    assert capacitors[("a", "vss")] == 5000


def test_capacitance_is_held():
    before = sum(c.amount for c in extraction.parse(tiny()).capacitors)
    after = sum(c.amount for c in reduced(tiny()).capacitors)
    assert after == pytest.approx(before + 0.6e-15)


def canonical(netlist):
    """Every MOS device by its terminals, each diffusion with its own area and perimeter."""
    mos = set()
    for d in netlist.devices:
        if d.model == "sg13_hv_nmos":
            p = {k: round(float(v) * 1e12) for k, v in d.params.items() if k in ("w", "ad", "as", "pd", "ps")}
            sides = frozenset([(d.nodes[0], p["ad"], p["pd"]), (d.nodes[2], p["as"], p["ps"])])
            mos.add((d.nodes[1], d.nodes[3], sides, p["w"], d.params["l"], d.params["ng"]))
    return mos, summary(netlist)[1]


def test_line_and_terminal_order_do_not_matter():
    swapped = [f.replace("X1 b g a", "X1 a g b").replace("ad=3p pd=12u as=4p ps=14u", "ad=4p pd=14u as=3p ps=12u")
               for f in FINGERS]
    flipped = [" ".join([c.split()[0], c.split()[2], c.split()[1], c.split()[3]]) for c in COUPLING]
    forward = canonical(reduced(tiny()))
    assert len(forward[0]) == 2
    assert canonical(reduced(tiny(FINGERS[::-1], COUPLING[::-1]))) == forward
    assert canonical(reduced(tiny(swapped[::-1], flipped))) == forward


def test_written_netlist_reads_back():
    once = reduced(tiny())
    again = extraction.parse(extraction.write(once, "tiny.spice"))
    assert summary(again) == summary(once)


@pytest.mark.parametrize("line", [
    "X9 a g b sub sg13_hv_nmos w=4x l=0.5u",
    "Cw9 a b",
    "Cw9 a b lots",
    "Q9 a b vss npn",
    "X9 a g b sub sg13_hv_nmos w= l=0.5u",
])
def test_garbled_line_fails(line):
    with pytest.raises(extraction.NetlistError):
        extraction.parse(tiny([*FINGERS, line]))


def test_missing_ends_fails():
    with pytest.raises(extraction.NetlistError):
        extraction.parse(tiny().replace(".ends tiny\n", ""))


def test_detector_units_from_layout():
    units = extraction.drawn_units()
    for nets in (("xdet_colp", "inp", "vssdet"), ("xdet_colp", "inn", "vssdet"), ("ibdet", "ibdet", "vssdet")):
        assert units[nets] == 1
