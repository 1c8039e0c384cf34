import gdstk
import pytest

from layout import core

PITCH = 0.88
CONTACT = 0.3


class Cells:
    """Stands in for the kit's PCells: HV MOS fingers of L = 0.5 um at the kit's 0.88 um pitch."""

    dry = False

    def __init__(self):
        self.wanted = {}
        self.cells = {}

    def name(self, pcell, **params):
        key = pcell + "_" + "_".join(f"{k}{v}" for k, v in sorted(params.items()))
        self.wanted[key] = (pcell, params)
        self.cells.setdefault(key, gdstk.Cell(key))
        return key

    def shapes(self, key, layer, datatype=0):
        pcell, params = self.wanted[key]
        if pcell.endswith("tap1"):
            height = params["l"]
            boxes = {"metal1": [((0.1, 0.1), (0.9, height - 0.1))], "activ": [((0.0, 0.0), (1.0, height))]}
            return boxes.get(layer, [])
        fingers, finger = params["ng"], params["w"] / params["ng"]
        stripes = [((k * PITCH, 0.0), (k * PITCH + CONTACT, finger)) for k in range(fingers + 1)]
        boxes = {"metal1": stripes,
                 "poly": [((k * PITCH + CONTACT + 0.04, -0.18), (k * PITCH + CONTACT + 0.54, finger + 0.18))
                          for k in range(fingers)],
                 "activ": [((0.0, 0.0), (fingers * PITCH + CONTACT, finger))]}
        return boxes.get(layer, [])


def drawn(kind, width, fingers):
    cells = Cells()
    core.mos(core.Row("test"), cells, kind, width, 0.5, fingers, "d", "g", "s", "b")
    return cells


@pytest.mark.parametrize("kind, tap", [("n", "ptap1"), ("p", "ntap1")])
def test_tie_is_as_tall_as_the_fingers(kind, tap):
    cells = drawn(kind, 200.0, 1)
    ties = [params for pcell, params in cells.wanted.values() if pcell == tap]
    assert ties == [{"w": 1.0, "l": 200.0}]


@pytest.mark.parametrize("kind", ["n", "p"])
def test_sixteen_fingers_fit_beside_one_tie(kind):
    drawn(kind, 80.0, 16)


@pytest.mark.parametrize("kind", ["n", "p"])
def test_wider_device_is_refused(kind):
    # 17 fingers are 15.26 um of active
    with pytest.raises(ValueError, match="too wide for a single tie"):
        drawn(kind, 85.0, 17)
    with pytest.raises(ValueError):
        drawn(kind, 400.0, 80)
