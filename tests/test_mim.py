import klayout.db as db
import pytest

from odegen import DesignError, tech
from odegen.mim import DUMMY, PLATE, STRIP, TAB, MimArray, bottom_pin, top_pin
from odegen.sweep import CELLS
from views import assert_same_ports, covered, lef_shapes, overlap

GOOD = dict(w=4.0, l=4.0, rows=2, columns=2, groups=(("CP", 2), ("CN", 2)), dummies=1)
FOUR = (("CSP", 4), ("CEP", 4), ("CEN", 4), ("CSN", 4))

# each value lies just past one limit
BAD = [
    ("w", 1.995),                  # under the kit's least side
    ("w", 20.005),                 # over the library's greatest side
    ("w", 4.0025),                 # off the grid
    ("w", "4.0"),
    ("w", True),
    ("w", None),
    ("l", 1.995),
    ("l", 20.005),
    ("l", 4.0025),
    ("l", False),
    ("rows", 0),
    ("rows", -2),
    ("rows", 9),
    ("rows", 2.0),
    ("rows", True),
    ("columns", 0),
    ("columns", 9),
    ("columns", "2"),
    ("dummies", -1),
    ("dummies", 2),
    ("dummies", True),
    ("dummies", 1.0),
    ("groups", (("CP", 2),)),                      # fills 2 of 4 units
    ("groups", (("CP", 2), ("CN", 4))),            # 6 units for 4
    ("groups", (("CP", 0), ("CN", 4))),
    ("groups", (("CP", -2), ("CN", 6))),
    ("groups", (("CP", 2.0), ("CN", 2))),
    ("groups", (("CP", True), ("CN", 3))),
    ("groups", (("CP", 1), ("CN", 3))),            # odd counts in an even array
    ("groups", (("cp", 2), ("CN", 2))),
    ("groups", (("1C", 2), ("CN", 2))),
    ("groups", (("DUM", 2), ("CN", 2))),
    ("groups", (("CP_A", 2), ("CN", 2))),
    ("groups", (("ABCDEFGHI", 2), ("CN", 2))),
    ("groups", (("", 2), ("CN", 2))),
    ("groups", ((2, 2), ("CN", 2))),
    ("groups", (("CP", 2), ("CP", 2))),
    ("groups", ()),
    ("groups", "CP"),
    ("groups", ("CP", 4)),
    ("groups", (("CP", 2, 1), ("CN", 2))),
    ("groups", None),
    ("kit", "nokit"),
]


@pytest.mark.parametrize("key,value", BAD)
def test_rejects_value_past_limit(tmp_path, key, value):
    with pytest.raises(DesignError):
        MimArray(**{**GOOD, key: value}).emit(tmp_path)
    assert not any(tmp_path.iterdir())


@pytest.mark.parametrize("arguments", [
    dict(w=4.0, l=4.0, rows=4, columns=4, groups=(("A", 4), ("B", 4), ("C", 4), ("D", 2), ("E", 2))),
    dict(w=4.375, l=2.0, rows=4, columns=4, groups=FOUR),                # no room for seven strips
    dict(w=3.075, l=2.0, rows=3, columns=3, groups=(("A", 4), ("B", 4), ("C", 1))),   # nor for five
    dict(w=4.0, l=2.0, rows=2, columns=2, groups=(("CP", 2), ("CN", 2)), dummies=0),  # no shield net
    dict(w=4.4, l=2.0, rows=4, columns=4, groups=FOUR, dummies=0),
    dict(w=4.0, l=2.0, rows=3, columns=3, groups=(("A", 3), ("B", 3), ("C", 3))),     # three odd groups
])
def test_rejects_bad_combinations(tmp_path, arguments):
    with pytest.raises(DesignError):
        MimArray(**arguments).emit(tmp_path)
    assert not any(tmp_path.iterdir())


def test_values_at_limits_are_accepted():
    MimArray(2.0, 2.0, 1, 1, (("C", 1),), dummies=0)
    MimArray(20.0, 20.0, 8, 8, tuple((name, 16) for name, _ in FOUR))
    MimArray(4.38, 2.0, 4, 4, FOUR)
    MimArray(3.08, 2.0, 3, 3, (("A", 4), ("B", 4), ("C", 1)))
    MimArray(2.0, 2.0, 2, 2, (("C", 4),), dummies=0)
    MimArray(2.0, 2.0, 2, 2, (("ABCDEFGH", 2), ("C1", 2)))


def test_objects_are_frozen_and_groups_a_tuple():
    array = MimArray(**{**GOOD, "groups": [["CP", 2], ["CN", 2]]})
    assert array.groups == (("CP", 2), ("CN", 2))
    with pytest.raises(AttributeError):
        array.w = 2.0


@pytest.mark.parametrize("array", [
    MimArray(4.4, 4.0, 4, 4, FOUR),
    MimArray(2.0, 2.0, 1, 1, (("C", 1),), dummies=0),
])
def test_views_name_the_same_ports(tmp_path, array):
    assert_same_ports(array, tmp_path)


def test_spice_has_one_line_per_unit_with_the_top_plate_first():
    array = MimArray(8.5, 7.0, 3, 5, (("CS", 9), ("CE", 6)))
    lines = [line.split() for line in array.spice().splitlines() if line.startswith("X")]
    assert len(lines) == 5 * 7
    assert all(line[3:] == ["sky130_fd_pr__cap_mim_m3_1", "w=8.5", "l=7"] for line in lines)
    pairs = [tuple(line[1:3]) for line in lines]
    assert pairs.count(("CS_TOP", "CS_BOT")) == 9
    assert pairs.count(("CE_TOP", "CE_BOT")) == 6
    assert pairs.count((DUMMY, DUMMY)) == 35 - 15
    assert "m=" not in array.spice()


LAYOUTS = [
    (4, 4, (("CS", 12), ("CE", 4))),
    (4, 4, (("CE", 4), ("CS", 12))),
    (6, 8, (("CSP", 14), ("CEP", 10), ("CEN", 10), ("CSN", 14))),
    (6, 8, (("CSN", 14), ("CEN", 10), ("CEP", 10), ("CSP", 14))),
    (3, 5, (("CS", 9), ("CE", 6))),
    (3, 5, (("CE", 6), ("CS", 9))),
]


@pytest.mark.parametrize("rows,columns,groups", LAYOUTS)
def test_every_group_is_centred(rows, columns, groups):
    array = MimArray(4.4, 4.0, rows, columns, groups)
    centre = array.centre()
    centroids = array.centroids()
    assert set(centroids) == {name for name, _ in groups}
    for x, y in centroids.values():
        assert x == pytest.approx(centre[0], abs=1e-9)
        assert y == pytest.approx(centre[1], abs=1e-9)

    # the placement holds the counts and is point-symmetric
    grid = array.placement()
    cells = [name for row in grid for name in row]
    assert {name: cells.count(name) for name, _ in groups} == dict(groups)
    for i in range(rows):
        for j in range(columns):
            if (2 * i + 1, 2 * j + 1) != (rows, columns):
                assert grid[i][j] == grid[rows - 1 - i][columns - 1 - j]


def test_centroids_describe_the_drawn_units():
    array = MimArray(4.0, 3.0, 3, 5, (("CS", 9), ("CE", 6)))
    drawn = sorted(r[1:] for r in array.drawing().rects if r[0] == "capm")
    assert drawn == sorted(u[1:] for u in array.units())


def inside(box, x0, y0, x1, y1):
    return box[0] <= x0 and box[1] <= y0 and x1 <= box[2] and y1 <= box[3]


def shapes_of(drawing, layer):
    return [tuple(box) for name, *box in drawing.rects if name == layer]


def reached_pins(drawing, layer, cut_layer, cut):
    """Pins that the piece of layer touching cut reaches through cut_layer cuts inside a pin."""
    region = db.Region()
    for box in shapes_of(drawing, layer):
        region.insert(db.Box(*box))
    piece = region.merged().interacting(db.Region(db.Box(*cut)))
    assert piece.count() == 1
    cuts = [c for c in shapes_of(drawing, cut_layer) if (db.Region(db.Box(*c)) - piece).is_empty()]
    return {net for net, pin_layer, *box in drawing.pins for c in cuts if inside(box, *c)}


SHAPED = [
    MimArray(8.5, 7.0, 3, 5, (("CS", 9), ("CE", 6))),
    MimArray(4.38, 2.0, 4, 4, FOUR),
    MimArray(3.08, 2.0, 3, 3, (("A", 4), ("B", 1), ("C", 4))),
    MimArray(2.0, 2.0, 2, 2, (("C", 4),), dummies=0),
    MimArray(2.0, 2.0, 1, 1, (("C", 1),)),
]


@pytest.mark.parametrize("array", SHAPED)
def test_each_unit_reaches_its_own_pins(array):
    drawing = array.drawing()
    via2, via3 = shapes_of(drawing, "via2"), shapes_of(drawing, "via3")
    for net, x0, y0, x1, y1 in array.units():
        top = DUMMY if net == DUMMY else top_pin(net)
        cuts = [c for c in via3 if inside((x0, y0, x1, y1), *c)]
        assert cuts
        assert all(reached_pins(drawing, "met4", "via3", c) == {top} for c in cuts)

        # bottom-plate cuts in the tab, under the plate
        tab = (x0 - PLATE, y0 - TAB, x1 + PLATE, y0)
        tab2 = [c for c in via2 if inside(tab, *c)]
        tab3 = [c for c in via3 if inside(tab, *c)]
        if net == DUMMY:
            assert not tab2 and tab3
            assert all(reached_pins(drawing, "met4", "via3", c) == {DUMMY} for c in tab3)
        else:
            assert not tab3 and len(tab2) >= 2
            assert all(reached_pins(drawing, "met2", "via2", c) == {bottom_pin(net)} for c in tab2)


def strips_by_net(drawing):
    """(layer, net, box) of every met4 and met2 strip, its net found from the cuts on its pin buses."""
    strips = []
    for layer, cut_layer in (("met4", "via3"), ("met2", "via2")):
        cuts = shapes_of(drawing, cut_layer)
        for box in shapes_of(drawing, layer):
            nets = {net for net, _, *pin in drawing.pins for c in cuts if inside(box, *c) and inside(pin, *c)}
            if nets:
                assert len(nets) == 1
                strips.append((layer, nets.pop(), box))
    return strips


MULTI = ([cell for cell in CELLS if isinstance(cell, MimArray) and len(cell.groups) > 1]
         + [SHAPED[2], MimArray(4.385, 2.0, 4, 4, FOUR), MimArray(3.085, 2.0, 3, 3, (("A", 4), ("B", 1), ("C", 4)))])


@pytest.mark.parametrize("array", MULTI + SHAPED[3:], ids=lambda a: a.name)
def test_strips_keep_their_spacing_and_the_cut_enclosure(array):
    px, _ = array.pitch()
    w = round(array.w * 1000)
    for column in range(array.drawn_columns()):
        edges = [(a - column * px, b - column * px) for _, a, b in array.strips(column)]
        assert edges[0][0] + (STRIP - tech.via3_1 * 1000) // 2 >= tech.capm_4 * 1000
        assert edges[-1][1] - (STRIP - tech.via3_1 * 1000) // 2 <= w - tech.capm_4 * 1000
        for (_, right), (left, _) in zip(edges, edges[1:]):
            assert left - right >= tech.m4_2 * 1000 - 1e-6


@pytest.mark.parametrize("array", MULTI, ids=lambda a: a.name)
def test_a_dum_strip_lies_between_any_two_groups(array):
    drawing = array.drawing()
    met4 = [(net, box) for layer, net, box in strips_by_net(drawing) if layer == "met4"]
    px, _ = array.pitch()
    for column in range(array.drawn_columns()):
        x0, x1 = column * px, column * px + round(array.w * 1000)
        row = sorted((box[0], net) for net, box in met4 if x0 <= box[0] and box[2] <= x1)
        nets = [net for _, net in row]
        assert nets.count(DUMMY) >= 1
        for left, right in zip(nets, nets[1:]):
            assert DUMMY in (left, right), (column, nets)
    assert {net for net, _ in met4} == {DUMMY} | {top_pin(name) for name, _ in array.groups}


def turned(box, centre):
    cx2, cy2 = centre
    return (cx2 - box[2], cy2 - box[3], cx2 - box[0], cy2 - box[1])


@pytest.mark.parametrize("array", MULTI, ids=lambda a: a.name)
def test_a_half_turn_maps_each_group_onto_its_partner(array):
    """Strips and buses turned by 180 degrees about the array centre land on the partner's.

    The met2 pads and via2 in the tabs break the symmetry, because every tab
    lies below its capm. A DUM strip in the middle of a column may land 5 nm
    off another, when w leaves an odd number of 5 nm steps to share.
    """
    drawing = array.drawing()
    units = array.units()
    centre = (min(u[1] for u in units) + max(u[3] for u in units), min(u[2] for u in units) + max(u[4] for u in units))
    assert centre == (round(array.centre()[0] * 2000), round(array.centre()[1] * 2000))

    def partner_net(net):
        if net == DUMMY:
            return DUMMY
        group, kind = net.rsplit("_", 1)
        return f"{array.partner(group)}_{kind}"

    strips = strips_by_net(drawing)
    buses = [("met3", net, tuple(box)) for net, layer, *box in drawing.pins]
    shapes = set(strips + buses)
    checked = 0
    for layer, net, box in strips + buses:
        group = None if net == DUMMY else net.rsplit("_", 1)[0]
        if group is not None and array.partner(group) is None:
            continue
        image = turned(box, centre)
        if net == DUMMY and layer != "met3":
            assert any((layer, DUMMY, (image[0] + dx, image[1], image[2] + dx, image[3])) in shapes
                       for dx in (-5, 0, 5)), (layer, net, box)
        else:
            assert (layer, partner_net(net), image) in shapes, (layer, net, box)
            checked += 1
    assert checked


D = DUMMY


@pytest.mark.parametrize("groups,above,below", [
    (FOUR, [D, "CSP_TOP", D, "CEP_TOP", D, "CSN_BOT", "CEN_BOT"], [D, "CSN_TOP", D, "CEN_TOP", D, "CSP_BOT", "CEP_BOT"]),
    ((("A", 4), ("B", 1), ("C", 4)), [D, "A_TOP", D, "B_TOP", D, "C_BOT"], [D, "C_TOP", D, "B_BOT", D, "A_BOT"]),
    ((("CP", 8), ("CN", 8)), [D, "CP_TOP", D, "CN_BOT"], [D, "CN_TOP", D, "CP_BOT"]),
    ((("C", 16),), [D, "C_TOP"], [D, "C_BOT"]),
])
def test_buses_are_mirrored(groups, above, below):
    count = sum(units for _, units in groups)
    rows, columns = (3, 3) if count == 9 else (4, 4)
    array = MimArray(4.4, 2.0, rows, columns, groups)
    drawing = array.drawing()
    units = array.units()
    capm_bottom = min(u[2] for u in units)
    capm_top = max(u[4] for u in units)
    pins = [(box[1], net) for net, _, *box in drawing.pins]
    assert [net for y, net in sorted(pins) if y > capm_top] == above
    assert [net for y, net in sorted(pins, reverse=True) if y < capm_bottom] == below
    assert array.buses() == (above, below)

    # a top-plate bus has DUM on both sides, or is the outermost
    for side in (above, below):
        for inner, outer in zip(side, side[1:]):
            if inner.endswith("_TOP") or outer.endswith("_TOP"):
                assert D in (inner, outer)


@pytest.mark.parametrize("array", [cell for cell in CELLS if isinstance(cell, MimArray)], ids=lambda a: a.name)
def test_lef_closes_the_array_and_leaves_the_pins_open(tmp_path, array):
    _, _, lef = array.emit(tmp_path)
    pins, obs = lef_shapes(lef)
    units = array.units()
    capm = (min(u[1] for u in units), min(u[2] for u in units), max(u[3] for u in units), max(u[4] for u in units))
    for layer in tech.LEF_LAYERS.values():
        assert covered(capm, [box for name, box in obs if name == layer]), layer
    assert {net for net, _, _ in pins} == set(array.ports)
    for net, layer, box in pins:
        assert not any(name == layer and overlap(box, other) for name, other in obs), (net, layer, box)
