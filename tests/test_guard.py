import json

import pytest

from odegen import CascodeMirror, DesignError, DiffPair, GuardRing, MimArray, Mosfet, XhighPoString
from views import assert_same_ports

NFET_PAIR = DiffPair("nfet_01v8", 1.0, 0.15, 4)
PFET_MIRROR = CascodeMirror("pfet_01v8", 1.0, 0.5, 0.5, 4)
MIM = MimArray(4.0, 4.0, 2, 2, (("CP", 2), ("CN", 2)))
STRING = XhighPoString(0.69, 2.0, 2)


class Bodiless(Mosfet):
    """A pfet row that has lost its body pin."""

    ports = ("D", "G", "S")


@pytest.mark.parametrize("inner", ["pair", None, 3, {"inner": NFET_PAIR}, GuardRing(NFET_PAIR)],
                         ids=["text", "none", "number", "dict", "wrapped"])
def test_an_inner_cell_that_is_not_ours_is_refused(inner):
    with pytest.raises(DesignError):
        GuardRing(inner)


@pytest.mark.parametrize("width", [0.405, 2.005, 0.5025, 0, -0.5, "0.5", True, None, float("nan"), float("inf"), [0.5]])
def test_a_width_past_the_rules_is_refused(tmp_path, width):
    with pytest.raises(DesignError):
        GuardRing(NFET_PAIR, width=width).emit(tmp_path)
    assert not any(tmp_path.iterdir())


def test_widths_at_the_limits_are_accepted():
    GuardRing(NFET_PAIR, width=0.41)
    GuardRing(NFET_PAIR, width=2.0)


@pytest.mark.parametrize("deep_nwell", [1, 0, "yes", None])
def test_deep_nwell_must_be_true_or_false(deep_nwell):
    with pytest.raises(DesignError):
        GuardRing(NFET_PAIR, deep_nwell=deep_nwell)


def test_an_nwell_cell_without_a_body_pin_is_refused():
    row = Bodiless("pfet_01v8", 1.0, 0.15, 2)
    for deep_nwell in (True, False):
        with pytest.raises(DesignError):
            GuardRing(row, deep_nwell=deep_nwell)


def test_an_unknown_kit_is_refused():
    with pytest.raises(DesignError):
        GuardRing(NFET_PAIR, kit="nokit")


@pytest.mark.parametrize("inner,deep_nwell,rings,tie", [
    (NFET_PAIR, True, ("VPW", "VNW", "VSUB"), "VPW"),
    (NFET_PAIR, False, ("VSUB",), "VSUB"),
    (PFET_MIRROR, True, ("VPW", "VNW", "VSUB"), "VNW"),
    (PFET_MIRROR, False, ("VNW", "VSUB"), "VNW"),
    (MIM, True, ("VPW", "VNW", "VSUB"), None),
    (MIM, False, ("VSUB",), None),
    (STRING, True, ("VPW", "VNW", "VSUB"), "VPW"),
    (STRING, False, ("VSUB",), "VSUB"),
])
def test_rings_and_the_body_tie(inner, deep_nwell, rings, tie):
    cell = GuardRing(inner, deep_nwell=deep_nwell)
    assert cell.rings() == rings
    assert cell.tie() == tie
    assert "B" not in cell.ports
    assert set(cell.ports) == (set(inner.ports) - {"B"}) | set(rings)
    own = cell.spice().split(f".subckt {cell.name} ")[1]
    line = next(text.split() for text in own.splitlines() if text.startswith("X1 "))
    assert line[-1] == inner.name
    assert line[1:-1] == [tie if port == "B" else port for port in inner.ports]
    assert "m=" not in cell.spice()


@pytest.mark.parametrize("cell", [GuardRing(NFET_PAIR), GuardRing(PFET_MIRROR, deep_nwell=False), GuardRing(MIM)],
                         ids=lambda c: c.name)
def test_views_name_the_same_ports(tmp_path, cell):
    assert_same_ports(cell, tmp_path)


def test_the_ring_list_nests_its_bands(tmp_path):
    cell = GuardRing(PFET_MIRROR)
    *_, path = cell.emit(tmp_path)
    listing = json.loads(path.read_text())
    assert listing["cell"] == cell.name
    order = []
    for ring in listing["rings"]:
        if ring["net"] not in order:
            order.append(ring["net"])
        outer, inner = ring["outer"], ring["inner"]
        assert outer[0] < inner[0] and outer[1] < inner[1] and inner[2] < outer[2] and inner[3] < outer[3]
    assert order == ["VPW", "VNW", "VSUB"]
    assert {(r["net"], r["layer"]) for r in listing["rings"]} == {
        (net, layer) for net in order for layer in ("tap", "li", "met1")} | {("VNW", "nwell")}
    dnwell = listing["dnwell"]
    band = next(r for r in listing["rings"] if r["layer"] == "nwell")
    assert band["outer"][0] < dnwell[0] < band["inner"][0]
    assert band["inner"][2] < dnwell[2] < band["outer"][2]
    assert GuardRing(PFET_MIRROR, deep_nwell=False).ring_list()["dnwell"] is None


def test_the_body_ring_is_strapped_on_four_sides():
    drawing = GuardRing(NFET_PAIR).drawing()
    inner = NFET_PAIR.drawing()
    straps = [r for r in drawing.rects if r[0] == "met2" and r not in inner.rects]
    assert len(straps) == 4
    vias = [r for r in drawing.rects if r[0] == "via" and r not in inner.rects]
    assert len(vias) == 16
    assert not [r for r in GuardRing(MIM).drawing().rects if r[0] == "met2" and r not in MIM.drawing().rects]
