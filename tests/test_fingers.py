import klayout.db as db
import pytest

from odegen import CascodeMirror, DiffPair, Mosfet, tech
from odegen.drawing import Drawing
from odegen.fingers import MCON, MCON_PITCH, RING, draw_ring, strip_x, tap_strip
from odegen.tech import nm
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


# cut spacing

CUT_SPACE = {
    "licon": nm(tech.licon_2),
    "mcon": nm(tech.ct_2),
    "via": nm(tech.via_2),
    "via2": nm(tech.via2_2),
}

# Sizes whose tap strips between rows leave less than 20 nm over the mcon
# pitch, so the strip's end cuts came within 185 nm of the ring's side
# columns, and the same sizes in one row.
ROW_END_SCAN = [
    DiffPair("pfet_01v8", 8.645, 14.475, 24, rows=2),
    DiffPair("nfet_01v8", 1.0, 0.175, 8, rows=2),
    DiffPair("nfet_01v8_lvt", 1.0, 0.235, 16, dummies=2, rows=2),
    Mosfet("pfet_01v8", 1.0, 0.225, 2, rows=2),
    Mosfet("nfet_01v8", 1.0, 0.24, 3, dummies=2, rows=3),
    Mosfet("nfet_01v8_lvt", 1.0, 0.225, 4, rows=4),
    Mosfet("pfet_01v8_lvt", 1.0, 0.385, 2, dummies=2, rows=2),
    DiffPair("pfet_01v8", 8.645, 14.475, 24),
    DiffPair("nfet_01v8", 1.0, 0.175, 8),
    Mosfet("pfet_01v8", 1.0, 0.225, 2),
]


def close_cuts(cuts, space):
    """Pairs of distinct cuts whose corner-to-corner or edge-to-edge distance is under space."""
    cuts = sorted(set(cuts))
    close = []
    for i, a in enumerate(cuts):
        for b in cuts[i + 1:]:
            if b[0] - a[2] >= space:
                break
            dx = max(b[0] - a[2], a[0] - b[2], 0)
            dy = max(b[1] - a[3], a[1] - b[3], 0)
            if dx * dx + dy * dy < space * space:
                close.append((a, b))
    return close


def cuts_of(drawing, layer):
    return [tuple(r[1:]) for r in drawing.rects if r[0] == layer]


@pytest.mark.parametrize("second, close", [
    ((355, 0, 525, 170), True),            # 185 nm beside
    ((360, 0, 530, 170), False),           # 190 nm beside
    ((355, 210, 525, 380), True),          # 185 by 40 nm, corner to corner
    ((355, 215, 525, 385), False),         # 185 by 45 nm
    ((100, 100, 270, 270), True),          # overlapping
    ((0, 355, 170, 525), True),            # 185 nm above
])
def test_close_cuts_finds_pairs_under_the_spacing_in_either_order(second, close):
    first = (0, 0, 170, 170)
    assert bool(close_cuts([first, second], 190)) == close
    assert bool(close_cuts([second, first], 190)) == close


@pytest.mark.parametrize("cell", FINGER_CELLS + [c for c in ROW_END_SCAN if c not in FINGER_CELLS],
                         ids=lambda c: c.name)
def test_every_cut_keeps_its_spacing(cell):
    drawing = cell.drawing()
    for layer, space in CUT_SPACE.items():
        cuts = cuts_of(drawing, layer)
        assert cuts or layer == "via2", layer
        assert not close_cuts(cuts, space), layer


@pytest.mark.parametrize("cell", [c for c in ROW_END_SCAN if c.rows > 1], ids=lambda c: c.name)
def test_the_row_end_scan_holds_strips_that_end_near_the_ring(cell):
    drawing = cell.drawing()
    ring = drawing.bbox(["tap"])
    length = ring[2] - ring[0] - 2 * RING - 2 * nm(tech.m1_5)
    assert (length - MCON) % MCON_PITCH < 20


@pytest.mark.parametrize("extra", range(0, MCON_PITCH, 5))
def test_tap_strip_cuts_keep_clear_of_the_ring_at_any_length(extra):
    drawing = Drawing("strip")
    ring = draw_ring(drawing, (0, 0, 4000 + extra, 3000), "p", "B")
    tap_strip(drawing, ring[0] + RING, 1000, ring[2] - RING, "p")
    strip = [c for c in cuts_of(drawing, "mcon") if ring[0] + RING <= c[0] and c[2] <= ring[2] - RING and c[1] > 1000]
    assert len(strip) >= 10
    assert not close_cuts(cuts_of(drawing, "mcon"), nm(tech.ct_2))
