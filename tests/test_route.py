import json
import math

import klayout.db as db
import pytest

from odegen import DesignError, ShieldedRoute, tech
from odegen.route import CUTS, PIN
from odegen.sweep import CELLS
from views import assert_same_ports, covered, lef_shapes, overlap

L_PATH = ((0, 0), (10.0, 0), (10.0, 10.0))
MET3 = dict(layer="met3", path=L_PATH, width=0.3, shield_width=0.4, spacing=0.3, via_pitch=2.0)
ROUTES = [c for c in CELLS if isinstance(c, ShieldedRoute)] + [
    ShieldedRoute("met1", ((0, 0), (10.0, 0), (10.0, 4.0), (0, 4.0)), 0.14, 0.32, 0.14, 0.72, plane_above=True),
    ShieldedRoute("met4", ((0, 0), (0, -30.0), (-12.0, -30.0), (-12.0, 0)), 1.0, 0.4, 0.5, 5.0),
]


def route(**changes):
    return ShieldedRoute(**{**MET3, **changes})


@pytest.mark.parametrize("changes", [
    dict(layer="met5"), dict(layer="li"), dict(layer=3), dict(layer=None),
    dict(path=((0, 0), (10.0, 0))),
    dict(path=((0, 0), (10.0, 0), (10.0, 5.0), (10.0, 10.0))),
    dict(path=((0, 0), (10.0, 0), (0, 0))),
    dict(path=((0, 0), (10.0, 0), (10.0, 0), (10.0, 10.0))),
    dict(path=((0, 0), (10.0, 0), (20.0, 10.0))),
    dict(path=((0, 0), (10.0, 0), (10.0, 10.002))),
    dict(path=((0, 0), (10.0, 0), (10.0, math.nan))),
    dict(path=((0, 0), (10.0, 0), (10.0, True))),
    dict(path=((0, 0), (10.0, 0), (10.0,))),
    dict(path=((0, 0), (10.0, 0), "10,10")),
    dict(path="0,0 10,0 10,10"),
    dict(path=tuple((10.0 * (k // 2 + k % 2), 10.0 * (k // 2)) for k in range(18))),
    dict(path=((0, 0), (600.0, 0), (600.0, 10.0))),
    dict(path=((0, 0), (5000.005, 0), (5000.005, 10.0))),
    dict(width=0.29), dict(width=2.01), dict(width=0.305), dict(width=0.3025),
    dict(spacing=0.295), dict(spacing=2.005),
    dict(shield_width=0.32), dict(shield_width=2.01), dict(shield_width=0.405),
    dict(via_pitch=0.795), dict(via_pitch=5.005),
    dict(plane_above=1), dict(plane_above="yes"), dict(plane_above=None),
    dict(signal="sig"), dict(signal="CLOCKLINE"), dict(signal="1CLK"), dict(shield=""), dict(shield=None),
    dict(signal="VSS", shield="VSS"),
    dict(kit="nokit"),
], ids=lambda changes: "_".join(f"{k}={v!r}"[:40] for k, v in changes.items()))
def test_a_bad_value_is_refused_before_any_geometry(tmp_path, changes):
    with pytest.raises(DesignError):
        route(**changes).emit(tmp_path)
    assert not any(tmp_path.iterdir())


@pytest.mark.parametrize("changes", [
    dict(width=0.3), dict(width=2.0), dict(spacing=0.3), dict(spacing=2.0), dict(shield_width=0.33),
    dict(shield_width=2.0), dict(via_pitch=0.8), dict(via_pitch=5.0), dict(signal="C", shield="VSS12345"),
    dict(path=tuple((10.0 * (k // 2 + k % 2), 10.0 * (k // 2)) for k in range(17))),
    dict(path=((0, 0), (500.0, 0), (500.0, 10.0))),
])
def test_values_at_the_limits_are_accepted(changes):
    route(**changes)


@pytest.mark.parametrize("layer,plane_above,least", [
    ("met1", False, 0.29), ("met1", True, 0.32),      # mcon and m1.5; via and via.5a
    ("met2", False, 0.32), ("met2", True, 0.37),      # via and m2.5; via2 and via2.5
    ("met3", False, 0.33), ("met3", True, 0.38),      # via2 and m3.4; via3 and via3.5
    ("met4", False, 0.33), ("met4", True, 1.18),      # via3 and m4.3; via4 and via4.4
])
def test_the_shield_must_hold_its_cuts(layer, plane_above, least):
    width = max(0.3, {"met1": 0.14, "met2": 0.14}.get(layer, 0.3))
    arguments = dict(layer=layer, width=width, spacing=0.3, plane_above=plane_above, via_pitch=5.0,
                     path=((0, 0), (20.0, 0), (20.0, 20.0)))
    ShieldedRoute(shield_width=least, **arguments)
    with pytest.raises(DesignError):
        ShieldedRoute(shield_width=round(least - 0.01, 2), **arguments)


def test_the_least_pitch_is_twice_the_cut_and_its_spacing():
    met4 = dict(MET3, layer="met4", shield_width=1.2, path=((0, 0), (20.0, 0), (20.0, 20.0)))
    ShieldedRoute(**{**met4, "via_pitch": 3.2}, plane_above=True)
    with pytest.raises(DesignError):
        ShieldedRoute(**{**met4, "via_pitch": 3.195}, plane_above=True)
    ShieldedRoute(**{**met4, "via_pitch": 0.8})


def test_segments_shorter_than_the_least_are_refused():
    least = route().segment_min() / 1000
    assert least == pytest.approx(2 * 0.85 + 2 * 0.4)
    route(path=((0, 0), (least, 0), (least, least)))
    with pytest.raises(DesignError):
        route(path=((0, 0), (least - 0.005, 0), (least - 0.005, least)))
    with pytest.raises(DesignError):
        route(path=((0, 0), (least, 0), (least, least - 0.005)))


@pytest.mark.parametrize("side", [1, -1])
def test_segments_that_come_close_are_refused(side):
    probe = route()
    reach = (probe.half_width() + probe.clearance()) / 1000
    # a spiral whose last segment stops just far enough from the first, then one grid step closer
    for end, accepted in ((reach, True), (round(reach - 0.005, 3), False)):
        path = ((0, 0), (10.0, 0), (10.0, side * 10.0), (0, side * 10.0), (0, side * end))
        if accepted:
            route(path=path)
        else:
            with pytest.raises(DesignError, match="come .* close"):
                route(path=path)


def test_a_u_turn_needs_the_least_segment_between_its_legs():
    least = route().segment_min() / 1000
    route(path=((0, 0), (10.0, 0), (10.0, least), (0, least)))
    with pytest.raises(DesignError):
        route(path=((0, 0), (10.0, 0), (10.0, least - 0.005), (0, least - 0.005)))


def test_a_spiral_onto_its_own_start_is_refused():
    with pytest.raises(DesignError):
        route(path=((0, 0), (10.0, 0), (10.0, 10.0), (5.0, 10.0), (5.0, -5.0)))


def test_the_name_carries_every_parameter():
    assert route().name == "route_met3_w0p3_s0p3_sh0p4_v2_e10_n10"
    assert route(plane_above=True, signal="CLK", shield="VSS").name == \
        "route_met3_w0p3_s0p3_sh0p4_v2_pa_net_clk_vss_e10_n10"
    assert route(path=((0, 0), (-10.0, 0), (-10.0, -7.5))).name.endswith("_w10_s7p5")
    names = {r.name for r in ROUTES}
    assert len(names) == len(ROUTES)


def test_the_cell_is_drawn_from_its_first_point():
    shifted = route(path=((3.0, -4.0), (13.0, -4.0), (13.0, 6.0)))
    assert shifted.name == route().name
    assert shifted.drawing().rects == route().drawing().rects


def test_the_schematic_holds_the_two_ports_and_no_device():
    text = route(signal="CLK", shield="VSS").spice()
    lines = [line for line in text.splitlines() if line and not line.startswith("*")]
    assert lines == [f".subckt {route(signal='CLK', shield='VSS').name} CLK VSS",
                     f".ends {route(signal='CLK', shield='VSS').name}"]


@pytest.mark.parametrize("cell", ROUTES[:2] + [route(signal="CLK", shield="VSS")], ids=lambda c: c.name)
def test_views_name_the_same_ports(tmp_path, cell):
    assert_same_ports(cell, tmp_path)


def _cuts(drawing, layer):
    return [r[1:] for r in drawing.rects if r[0] == layer]


@pytest.mark.parametrize("cell", ROUTES, ids=lambda c: c.name)
def test_every_cut_is_enclosed_and_spaced_by_its_rules(cell):
    drawing = cell.drawing()
    for cut in cell.cuts():
        boxes = _cuts(drawing, cut.layer)
        assert boxes
        size = tech.nm(cut.size)
        assert all(b[2] - b[0] == size and b[3] - b[1] == size for b in boxes)
        for metal, enclosure in ((cut.lower, cut.lower_enclosure), (cut.upper, cut.upper_enclosure)):
            grown = db.Region([db.Box(*b).enlarged(tech.nm(enclosure), tech.nm(enclosure)) for b in boxes])
            assert (grown - drawing.region(metal)).is_empty(), (cut.layer, metal)
        cuts = db.Region([db.Box(*b) for b in boxes])
        assert cuts.space_check(tech.nm(cut.space)).is_empty(), cut.layer


@pytest.mark.parametrize("cell", ROUTES, ids=lambda c: c.name)
def test_planes_and_shields_meet_their_width_and_the_route_is_one_signal(cell):
    drawing = cell.drawing()
    for layer, _, _ in cell.planes():
        width = tech.nm({"li": tech.li_1, "met1": tech.m1_1, "met2": tech.m2_1, "met3": tech.m3_1,
                         "met4": tech.m4_1, "met5": tech.m5_1}[layer])
        region = drawing.region(layer)
        assert region.count() == 1
        assert region.width_check(width).is_empty(), layer
    metal = drawing.region(cell.layer)
    assert metal.count() == 3        # the signal and the two shields
    assert metal.space_check(tech.nm(cell.spacing)).is_empty()


@pytest.mark.parametrize("cell", ROUTES, ids=lambda c: c.name)
def test_lef_closes_the_route_on_its_layers_and_leaves_the_pins_open(tmp_path, cell):
    drawing = cell.drawing()
    drawing.write_lef(tmp_path / "cell.lef")
    pins, obs = lef_shapes(tmp_path / "cell.lef")
    half = cell.half_width()
    lef_name = {"li": "li1"}
    for layer in [cell.layer] + [plane for plane, _, _ in cell.planes()]:
        name = lef_name.get(layer, layer)
        for k in range(len(cell.segments())):
            corridor = cell._corridor(k, half)
            boxes = [box for n, box in obs if n == name] + [box for _, n, box in pins if n == name]
            assert covered(corridor, boxes), (layer, k)
    for net, layer, box in pins:
        assert not any(name == layer and overlap(box, other) for name, other in obs), (net, layer)
    assert {net for net, _, _ in pins} == set(cell.ports)
    assert len([p for p in pins if p[0] == cell.signal]) == 2
    assert len([p for p in pins if p[0] == cell.shield]) == 4
    assert all(PIN in (b[2] - b[0], b[3] - b[1]) for _, _, b in pins)


def test_the_route_list_records_path_widths_and_planes(tmp_path):
    cell = route(plane_above=True, path=((2.0, 2.0), (12.0, 2.0), (12.0, 12.0), (22.0, 12.0)))
    *_, path = cell.emit(tmp_path)
    listing = json.loads(path.read_text())
    assert path == tmp_path / "routes" / f"{cell.name}.json"
    assert listing["cell"] == cell.name
    assert listing["path"] == [[0, 0], [10000, 0], [10000, 10000], [20000, 10000]]
    assert listing["signal"] == {"net": "SIG", "width": 300}
    assert listing["shield"] == {"net": "SHIELD", "width": 400, "spacing": 300}
    assert listing["via_pitch"] == 2000
    assert [(p["layer"], p["place"], p["cut"]) for p in listing["planes"]] == [
        ("met2", "below", "via2"), ("met4", "above", "via3")]
    assert len(listing["shields"]) == 6
    assert {(c["bend"], c["side"]) for c in listing["corners"]} == {
        (bend, side) for bend in (1, 2) for side in ("outer", "inner")}


def test_cut_table_follows_the_layer_stack():
    for name, cut in CUTS.items():
        assert cut.layer == name
        assert name in tech.LAYERS and cut.lower in tech.LAYERS and cut.upper in tech.LAYERS
