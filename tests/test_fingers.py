import klayout.db as db
import pytest

from odegen import CascodeMirror, DiffPair, Mosfet
from odegen.fingers import RING, strip_x
from odegen.resistor import XhighPoString
from odegen.sweep import CELLS
from views import covered, lef_shapes, overlap

FINGER_CELLS = [c for c in CELLS if isinstance(c, (Mosfet, DiffPair, CascodeMirror))]
MATCHED = [c for c in CELLS if isinstance(c, (DiffPair, CascodeMirror))] + [
    DiffPair("nfet_01v8", 0.42, 0.15, 12),
    CascodeMirror("nfet_01v8", 1.0, 0.5, 0.5, 4, ratio=3),
]
METALS = ("li", "met1", "met2", "met3", "met4")


def region(drawing, layer):
    return drawing.region(layer)


def gate_boxes(cell):
    """Gate area of each matched device, drawn where the primitive draws its rows."""
    drawing = cell.drawing()
    diff = region(drawing, "diff")
    boxes = {}
    for poly in region(drawing, "poly").each():
        for gate in (db.Region(poly) & diff).each():
            box = gate.bbox()
            boxes.setdefault(_device(cell, drawing, box), []).append(box)
    return drawing, boxes


def _device(cell, drawing, box):
    """Name of the device that a gate belongs to, from the strips on either side of it."""
    rows = cell.rows_drawn()
    diffs = sorted((r for r in drawing.rects if r[0] == "diff"), key=lambda r: r[2])
    row_index = next(k for k, r in enumerate(diffs) if r[2] <= box.bottom and box.top <= r[4])
    row = rows[row_index]
    _, gates = strip_x(row)
    j = next(k for k, g in enumerate(gates) if g == (box.left, box.right))
    gate = row.gates[j][0]
    if isinstance(cell, DiffPair) or gate == "B":
        return gate
    strips = {row.strips[j], row.strips[j + 1]}
    if gate == "IN":
        return "mirror_in" if "N1" in strips else "mirror_out"
    return "cascode_in" if "IN" in strips else "cascode_out"


@pytest.mark.parametrize("cell", MATCHED, ids=lambda c: c.name)
def test_matched_devices_see_the_same_metal_over_their_gates(cell):
    drawing, boxes = gate_boxes(cell)
    pairs = [("GA", "GB")] if isinstance(cell, DiffPair) else [("mirror_in", "mirror_out"), ("cascode_in", "cascode_out")]
    for first, second in pairs:
        gates = {name: db.Region() for name in (first, second)}
        for name in gates:
            for box in boxes[name]:
                gates[name].insert(box)
        for layer in METALS:
            metal = region(drawing, layer)
            share = {name: (metal & gates[name]).area() / gates[name].area() for name in gates}
            assert share[first] == pytest.approx(share[second], abs=1e-9), (layer, share)


@pytest.mark.parametrize("cell", [c for c in FINGER_CELLS if len(c.rows_drawn()) > 1],
                         ids=lambda c: c.name)
def test_a_contacted_tap_strip_lies_between_every_two_rows(cell):
    drawing = cell.drawing()
    ring = drawing.bbox(["tap"])
    width = ring[2] - ring[0] - 2 * RING
    strips = [r for r in drawing.rects if r[0] == "tap" and r[3] - r[1] == width and r[4] - r[2] == RING]
    diffs = sorted(r[2] for r in drawing.rects if r[0] == "diff")
    assert len(strips) == len(diffs) - 1
    licons = [r for r in drawing.rects if r[0] == "licon"]
    for strip in strips:
        assert sum(overlap(strip[1:], c[1:]) for c in licons) >= width // 400
    lows = sorted(s[2] for s in strips)
    for k, low in enumerate(lows):
        assert diffs[k] < low < diffs[k + 1]


def device_area(cell, drawing):
    if isinstance(cell, XhighPoString):
        marker = drawing.bbox(["poly_res"])
        return (marker[0], marker[1] + 80, marker[2], marker[3] - 80)
    gates = region(drawing, "poly") & region(drawing, "diff")
    box = gates.bbox()
    return (box.left, box.bottom, box.right, box.top)


@pytest.mark.parametrize("cell", FINGER_CELLS + [c for c in CELLS if isinstance(c, XhighPoString)],
                         ids=lambda c: c.name)
def test_lef_closes_the_device_area_and_leaves_the_pins_open(tmp_path, cell):
    drawing = cell.drawing()
    drawing.write_lef(tmp_path / "cell.lef")
    pins, obs = lef_shapes(tmp_path / "cell.lef")
    area = device_area(cell, drawing)
    for layer in ("li1", "met1", "met2", "met3", "met4", "met5"):
        assert covered(area, [box for name, box in obs if name == layer]), layer
    for net, layer, box in pins:
        assert not any(name == layer and overlap(box, other) for name, other in obs), (net, layer)


def _containing(rects, cut):
    return [r for r in rects if r[1] <= cut[1] and r[2] <= cut[2] and cut[3] <= r[3] and cut[4] <= r[4]]


@pytest.mark.parametrize("cell", FINGER_CELLS, ids=lambda c: c.name)
def test_every_via_and_via2_comes_with_a_second_cut(cell):
    drawing = cell.drawing()
    by_layer = {}
    for rect in drawing.rects:
        by_layer.setdefault(rect[0], []).append(rect)
    pins = [(layer,) + tuple(box) for _, layer, *box in drawing.pins]
    groups = {}
    for layer, below, above in (("via", "met1", "met2"), ("via2", "met2", "met3")):
        for cut in by_layer[layer]:
            lower = _containing(by_layer[below], cut)
            upper = _containing(by_layer[above], cut) if above != "met3" else _containing(pins, cut)
            column = [p for p in pins if p[0] == "met3" and p[1] <= cut[1] and cut[3] <= p[3]]
            key = (layer, tuple(lower), tuple(upper), tuple(column))
            groups.setdefault(key, []).append(cut)
    assert groups
    for key, cuts in groups.items():
        assert len(cuts) >= 2, (key[0], cuts)
