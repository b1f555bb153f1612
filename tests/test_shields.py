import json
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from odegen import ShieldedRoute, shields, tech
from odegen.route import CUTS
from odegen.shields import main
from odegen.sweep import CELLS
from odegen.tech import nm

NAME = "shield_case"
CASES = Path(__file__).parent / "cases"
ROUTE = json.loads((CASES / "shields_route.json").read_text())
DRAWN = json.loads((CASES / "shields_drawn.json").read_text())
LEFT_BAND = (0, 450, 5150, 850)


def cut_centres(lines, pitch):
    """Cut centres at every corner of each line and evenly between them, at most pitch apart."""
    centres = set()
    for line in lines:
        for (x0, y0), (x1, y1) in zip(line, line[1:]):
            length = abs(x1 - x0) + abs(y1 - y0)
            steps = -(-length // pitch)
            for k in range(steps + 1):
                centres.add((x0 + (x1 - x0) * k // steps // 5 * 5, y0 + (y1 - y0) * k // steps // 5 * 5))
    return centres


def inside(point, box):
    return box[0] <= point[0] <= box[2] and box[1] <= point[1] <= box[3]


def _sign(value):
    return (value > 0) - (value < 0)


def end_labels(listing):
    """(net, x, y) of the signal and of one shield, 250 nm in from each end of a route list's path."""
    points = listing["path"]
    offset = listing["signal"]["width"] // 2 + listing["shield"]["spacing"] + listing["shield"]["width"] // 2
    labels = []
    for tip, inner in ((points[0], points[1]), (points[-1], points[-2])):
        ux, uy = _sign(inner[0] - tip[0]), _sign(inner[1] - tip[1])
        x, y = tip[0] + 250 * ux, tip[1] + 250 * uy
        labels += [(listing["signal"]["net"], x, y), (listing["shield"]["net"], x - uy * offset, y + ux * offset)]
    return labels


def write_case(folder, cuts=(), extra=(), drop=(), centres=None, edit=None, cell_name=NAME, labels=None):
    """Write gds/NAME.gds and routes/NAME.json of the test route into folder.

    cuts: (layer, box) taken out of a drawn layer; extra: (layer, box) drawn as well; drop: layers
    not drawn; centres: via2 centres that replace those in the left band of segment 0; edit: a
    function that may change the route list before it is written; labels: (net, x, y) on met3
    in place of the signal and shield labels at each end.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(cell_name)
    regions = {}
    for layer in ("met3", "met2"):
        regions[layer] = db.Region()
        for box in DRAWN[layer]:
            regions[layer].insert(db.Box(*box))

    vias = DRAWN["via2"]
    points = cut_centres(vias["lines"], vias["pitch"])
    if centres is not None:
        points = {p for p in points if not inside(p, LEFT_BAND)} | set(centres)
    half = vias["size"] // 2
    regions["via2"] = db.Region()
    for x, y in points:
        regions["via2"].insert(db.Box(x - half, y - half, x + half, y + half))

    for layer, box in extra:
        regions.setdefault(layer, db.Region()).insert(db.Box(*box))
    for layer, box in cuts:
        regions[layer] -= db.Region(db.Box(*box))
    for layer, region in regions.items():
        if layer not in drop:
            cell.shapes(layout.layer(*tech.LAYERS[layer])).insert(region)
    for net, x, y in end_labels(ROUTE) if labels is None else labels:
        cell.shapes(layout.layer(*tech.LAYERS["met3_label"])).insert(db.Text(net, db.Trans(db.Vector(x, y))))

    (folder / "gds").mkdir(parents=True, exist_ok=True)
    (folder / "routes").mkdir(parents=True, exist_ok=True)
    layout.write(str(folder / "gds" / f"{NAME}.gds"))
    route = json.loads(json.dumps(ROUTE))
    if edit:
        edit(route)
    (folder / "routes" / f"{NAME}.json").write_text(json.dumps(route))
    return folder


def run(folder, capsys, names=(NAME,)):
    status = main(["shields", "--build", str(folder), *names])
    return status, capsys.readouterr().out


def failures(out):
    return [line for line in out.splitlines() if line.startswith("FAIL ")]


def test_a_whole_route_passes(tmp_path, capsys):
    status, out = run(write_case(tmp_path), capsys)
    assert status == 0, out
    assert out.splitlines()[-1] == "shields: 1 route, 3 segments shielded"
    assert f"ok   {NAME} shields: both sides of 3 segments and 2 bends covered" in out
    assert f"ok   {NAME} planes: met2 below, under the whole route" in out


def across(box, horizontal):
    """A cut of one grid step across the middle of a band."""
    if horizontal:
        x = (box[0] + box[2]) // 2 // 5 * 5
        return (x, box[1], x + 5, box[3])
    y = (box[1] + box[3]) // 2 // 5 * 5
    return (box[0], y, box[2], y + 5)


@pytest.mark.parametrize("segment,side", [(k, side) for k in range(3) for side in ("left", "right")])
def test_a_gap_of_one_grid_step_in_one_shield_fails(tmp_path, capsys, segment, side):
    box = next(s["box"] for s in ROUTE["shields"] if (s["segment"], s["side"]) == (segment, side))
    gap = across(box, horizontal=segment != 1)
    status, out = run(write_case(tmp_path, cuts=[("met3", gap)]), capsys)
    assert status == 1
    assert failures(out) == [f"FAIL {NAME} segment {segment} {side} shield: gap at {list(gap)}"]
    assert out.splitlines()[-1] == "shields: FAIL, 1 problem in 1 route"


def test_a_notch_of_one_grid_step_in_a_shield_edge_fails(tmp_path, capsys):
    notch = (3000, 845, 3005, 850)
    status, out = run(write_case(tmp_path, cuts=[("met3", notch)]), capsys)
    assert status == 1
    assert failures(out) == [f"FAIL {NAME} segment 0 left shield: gap at {list(notch)}"]


def test_a_missing_plane_under_one_segment_fails(tmp_path, capsys):
    hole = (8000, 4150, 9000, 5850)
    status, out = run(write_case(tmp_path, cuts=[("met2", hole)]), capsys)
    assert status == 1
    assert failures(out) == [f"FAIL {NAME} segment 2: met2 plane below missing at {list(hole)}"]


def test_a_plane_one_grid_step_short_fails(tmp_path, capsys):
    edge = (11995, 4150, 12000, 5850)
    status, out = run(write_case(tmp_path, cuts=[("met2", edge)]), capsys)
    assert status == 1
    assert failures(out) == [f"FAIL {NAME} segment 2: met2 plane below missing at {list(edge)}"]


def test_a_route_without_its_plane_fails_on_every_segment(tmp_path, capsys):
    status, out = run(write_case(tmp_path, drop=["met2"]), capsys)
    assert status == 1
    assert len([line for line in failures(out) if "met2 plane below missing" in line]) == 3


@pytest.mark.parametrize("bend,side,cut", [
    (1, "outer", (6450, -850, 6455, -450)),
    (1, "inner", (5545, 450, 5550, 850)),
    (2, "outer", (5150, 5845, 5550, 5850)),
    (2, "inner", (6450, 4150, 6850, 4155)),
])
def test_a_bend_whose_shield_is_cut_at_the_corner_fails(tmp_path, capsys, bend, side, cut):
    status, out = run(write_case(tmp_path, cuts=[("met3", cut)]), capsys)
    assert status == 1
    assert failures(out) == [f"FAIL {NAME} bend {bend} {side} shield: broken at the corner {list(cut)}"]


def test_a_gap_of_one_grid_step_in_the_signal_fails(tmp_path, capsys):
    status, out = run(write_case(tmp_path, cuts=[("met3", (5850, 2500, 6150, 2505))]), capsys)
    assert status == 1
    assert failures(out) == [f"FAIL {NAME} signal: broken in segment 1, not drawn at [5850, 2500, 6150, 2505]"]


def test_a_signal_bent_short_of_its_corner_fails_in_both_segments(tmp_path, capsys):
    status, out = run(write_case(tmp_path, cuts=[("met3", (6145, -150, 6150, 150))]), capsys)
    assert status == 1
    assert [line.split(", not")[0] for line in failures(out)] == [
        f"FAIL {NAME} signal: broken in segment 0", f"FAIL {NAME} signal: broken in segment 1"]


def test_metal_across_the_spacing_fails_as_metal_there_and_as_a_join(tmp_path, capsys):
    status, out = run(write_case(tmp_path, extra=[("met3", (3000, 150, 3200, 450))]), capsys)
    assert status == 1
    assert failures(out) == [
        f"FAIL {NAME} signal: metal in its spacing to the shields at [3000, 150, 3200, 450]",
        f"FAIL {NAME} signal: met3 at [3000, 150, 3200, 450] joins it to the segment 0 left shield"]


def test_metal_in_the_spacing_that_reaches_only_the_signal_fails_once(tmp_path, capsys):
    status, out = run(write_case(tmp_path, extra=[("met3", (3000, 150, 3200, 445))]), capsys)
    assert status == 1
    assert failures(out) == [f"FAIL {NAME} signal: metal in its spacing to the shields at [3000, 150, 3200, 445]"]


@pytest.mark.parametrize("centres,gap", [
    ([(x, 650) for x in (1000, 2000, 3000, 4000, 5000)], None),
    ([(x, 650) for x in (1005, 2005, 3005, 4005, 5005)], "1.005 um"),
    ([(x, 650) for x in (1100, 2400, 3300, 4200, 5100)], "1.3 um"),
    ([(x, 650) for x in (1300, 2400, 3300, 4200, 5100)], "1.3 um"),
    ([], "5.35 um"),
], ids=["at_the_pitch", "one_step_over", "larger_gap_second", "larger_gap_first", "no_cut"])
def test_cuts_along_a_shield_stand_at_most_the_pitch_apart(tmp_path, capsys, centres, gap):
    status, out = run(write_case(tmp_path, centres=centres), capsys)
    if gap is None:
        assert status == 0, out
        return
    assert status == 1
    assert failures(out) == [f"FAIL {NAME} segment 0 left shield: {gap} without a via2 to the met2 plane (at most 1 um)"]


def test_a_route_absent_from_its_gds_fails(tmp_path, capsys):
    status, out = run(write_case(tmp_path, cell_name="another_cell"), capsys)
    assert status == 1
    assert f"FAIL {NAME}: GDS {tmp_path}/gds/{NAME}.gds has no cell {NAME}, so the route is absent" in out


@pytest.mark.parametrize("damage", ["no_gds", "garbled_gds", "no_list", "garbled_list"])
def test_a_missing_or_garbled_input_fails(tmp_path, capsys, damage):
    folder = write_case(tmp_path)
    gds, listing = folder / "gds" / f"{NAME}.gds", folder / "routes" / f"{NAME}.json"
    if damage == "no_gds":
        gds.unlink()
    elif damage == "garbled_gds":
        shutil.copy(CASES / "shields_garbled_gds.txt", gds)
    elif damage == "no_list":
        listing.unlink()
    else:
        shutil.copy(CASES / "shields_garbled.json", listing)
    status, out = run(folder, capsys)
    assert status == 1
    expected = {"no_gds": "no GDS", "garbled_gds": "can't be read", "no_list": "no route list",
                "garbled_list": "is no JSON"}[damage]
    assert failures(out)[0].startswith(f"FAIL {NAME}: ") and expected in failures(out)[0]
    assert out.splitlines()[-1] == "shields: FAIL, 1 problem in 1 route"


@pytest.mark.parametrize("dbu", [0.0005, 0.002])
def test_a_gds_in_another_database_unit_fails(tmp_path, capsys, dbu):
    # The same integer coordinates at 0.5 nm a unit draw the route at half its size, and at 2 nm
    # at twice its size, while the list is in nm: the check must refuse the file, not measure it.
    folder = write_case(tmp_path)
    path = folder / "gds" / f"{NAME}.gds"
    layout = db.Layout()
    layout.read(str(path))
    layout.dbu = dbu
    layout.write(str(path))
    status, out = run(folder, capsys)
    assert status == 1
    assert failures(out) == [f"FAIL {NAME}: GDS {path} has a database unit of {dbu} um, not 1 nm"]


def test_a_list_that_is_a_json_string_fails(tmp_path, capsys):
    # the list's object written as one JSON string, as a second json.dumps leaves it
    folder = write_case(tmp_path)
    path = folder / "routes" / f"{NAME}.json"
    shutil.copy(CASES / "shields_string.json", path)
    status, out = run(folder, capsys)
    assert status == 1
    assert failures(out) == [f"FAIL {NAME}: route list {path} is no object"]


def _set(route, path, value):
    target = route
    for key in path[:-1]:
        target = target[key]
    if value is KeyError:
        del target[path[-1]]
    else:
        target[path[-1]] = value


@pytest.mark.parametrize("path,value,expected", [
    (("shields", 0, "box"), [0, 450, 5150, 855], "the shield boxes disagree"),
    (("corners", 1, "box"), [6450, -850, 6850, -455], "the shield boxes disagree"),
    (("planes", 0, "boxes", 2), [5150, 4150, 11995, 5850], "the met2 plane boxes disagree"),
    (("shields",), [], "is no list of entries"),
    (("corners",), [], "do not name the outer and inner corner"),
    (("planes",), KeyError, "has no key 'planes'"),
    (("cell",), "other_cell", "is of cell 'other_cell'"),
    (("layer",), "met5", "is no routing layer"),
    (("path", 1), [6000, 5], "is not along x or y"),
    (("path", 3), [6000, 9000], "goes straight on or turns back"),
    (("path",), [[0, 0], [6000, 0]], "three or more points"),
    (("signal", "width"), 301, "no positive even count"),
    (("shield", "spacing"), 0, "no positive count"),
    (("shield", "net"), "CLK", "both CLK"),
    (("via_pitch",), 1000.0, "no positive count"),
    (("shields", 0, "side"), "middle", "is not left or right"),
    (("planes", 0, "place"), "beside", "is not below or above"),
    (("planes", 0, "cut"), "via9", "unknown layer"),
    (("corners", 0, "bend"), 3, "is not 1 to 2"),
    (("signal",), "net width CLK", "signal is no object"),
    (("shield",), "net width spacing VSS", "shield is no object"),
    (("shields", 0), "segment side box", "shield 0 is no object"),
    (("corners", 0), "bend side box", "corner 0 is no object"),
    (("planes", 0), "layer place cut boxes", "plane 0 is no object"),
], ids=lambda value: None if not isinstance(value, tuple) else "_".join(str(k) for k in value))
def test_a_list_that_does_not_hold_together_fails(tmp_path, capsys, path, value, expected):
    status, out = run(write_case(tmp_path, edit=lambda route: _set(route, path, value)), capsys)
    assert status == 1
    assert len(failures(out)) == 1 and failures(out)[0].startswith(f"FAIL {NAME}: route list ")
    assert expected in out


def test_no_names_checks_every_swept_route_and_fails_without_a_build(tmp_path, capsys):
    status, out = run(tmp_path, capsys, names=())
    routes = [cell.name for cell in CELLS if isinstance(cell, ShieldedRoute)]
    assert status == 1
    assert len(routes) >= 3
    assert [line.split()[1].rstrip(":") for line in failures(out)] == routes
    assert all("no GDS" in line for line in failures(out))


def test_no_route_to_check_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(shields, "swept_routes", lambda: [])
    status, out = run(tmp_path, capsys, names=())
    assert status == 1
    assert "shields: FAIL, no shielded route to check" in out


def test_build_without_a_folder_is_a_usage_error(capsys):
    assert main(["shields", "--build"]) == 2


EXTRA_ROUTES = [
    # a U-turn with both planes, and right turns on met4 without the plane above
    ShieldedRoute("met1", ((0, 0), (10.0, 0), (10.0, 4.0), (0, 4.0)), 0.14, 0.32, 0.14, 0.72, plane_above=True),
    ShieldedRoute("met4", ((0, 0), (0, -30.0), (-12.0, -30.0), (-12.0, 0)), 1.0, 0.4, 0.5, 5.0),
    ShieldedRoute("met2", ((5.0, 5.0), (5.0, 20.0), (25.0, 20.0)), 0.14, 0.32, 0.14, 0.64, signal="CLKB", shield="VSS"),
]


@pytest.mark.parametrize("route", [c for c in CELLS if isinstance(c, ShieldedRoute)] + EXTRA_ROUTES,
                         ids=lambda route: route.name)
def test_every_drawn_route_passes(tmp_path, capsys, route):
    route.emit(tmp_path)
    status, out = run(tmp_path, capsys, names=(route.name,))
    assert status == 0, out


# nets and labels, on a built route
MET3 = next(cell for cell in CELLS if getattr(cell, "name", "") == "route_met3_w0p3_s0p3_sh0p4_v2_e30_n20_e30")
LISTING = MET3.route_list()
POINTS = [tuple(point) for point in LISTING["path"]]
HALF_WIDTH = LISTING["signal"]["width"] // 2
VIA2 = nm(CUTS["via2"].size)
GRID = nm(tech.grid)
DRAWING = MET3.drawing()
VIA2_CENTRES = [((x0 + x1) // 2, (y0 + y1) // 2) for layer, x0, y0, x1, y1 in DRAWING.rects if layer == "via2"]
START_PIN = next(pin[2:] for pin in DRAWING.pins if pin[0] == "SIG")
START_LABEL = ((START_PIN[0] + START_PIN[2]) // 2, (START_PIN[1] + START_PIN[3]) // 2)


def shield_box(segment, side):
    return next(s["box"] for s in LISTING["shields"] if (s["segment"], s["side"]) == (segment, side))


def square(x, y, size):
    return (x - size // 2, y - size // 2, x + size // 2, y + size // 2)


def built(folder, extra=(), relabel=None, route=MET3):
    """Emit route into folder, then draw (layer, box or text) of extra into its GDS and apply relabel.

    relabel gets the route's labels as [net, x, y] lists, ordered as drawn, and may change them.
    """
    route.emit(folder)
    path = folder / "gds" / f"{route.name}.gds"
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(route.name)
    for layer, shape in extra:
        target = cell.shapes(layout.layer(*tech.LAYERS[layer]))
        target.insert(shape if isinstance(shape, db.Text) else db.Box(*shape))
    if relabel:
        shapes = cell.shapes(layout.layer(*tech.LAYERS[route.layer + "_label"]))
        texts = list(shapes.each(db.Shapes.STexts))
        labels = [[t.text_string, t.text_pos.x, t.text_pos.y] for t in texts]
        relabel(labels)
        for text in texts:
            shapes.erase(text)
        for net, x, y in labels:
            shapes.insert(db.Text(net, db.Trans(db.Vector(x, y))))
    layout.write(str(path))
    return folder


def label_at(labels, net, end):
    """The first label of net nearest one end of the route."""
    tip = POINTS[0] if end == "start" else POINTS[-1]
    return min((label for label in labels if label[0] == net),
               key=lambda label: (label[1] - tip[0]) ** 2 + (label[2] - tip[1]) ** 2)


def check_built(folder, capsys, route=MET3):
    status, out = run(folder, capsys, names=(route.name,))
    return status, failures(out)


def test_the_met3_route_runs_along_x_and_turns_left_first():
    assert POINTS[0][1] == POINTS[1][1] and POINTS[1][0] > POINTS[0][0]
    assert POINTS[2][0] == POINTS[1][0] and POINTS[2][1] > POINTS[1][1]
    assert POINTS[-1][1] == POINTS[-2][1] and POINTS[-1][0] > POINTS[-2][0]
    assert POINTS[0][0] < START_LABEL[0] < POINTS[1][0] and START_LABEL[1] == POINTS[0][1]


def test_a_via2_under_the_signal_joining_it_to_the_plane_fails(tmp_path, capsys):
    (x0, y0), (x1, _) = POINTS[0], POINTS[1]
    via = square((x0 + x1) // 2 // GRID * GRID, y0, VIA2)
    status, lines = check_built(built(tmp_path, extra=[("via2", via)]), capsys)
    assert status == 1
    assert lines == [f"FAIL {MET3.name} signal: via2 at {list(via)} touches it, joining it to the met2 plane below"]


def test_a_shield_end_label_changed_to_the_signal_fails(tmp_path, capsys):
    changed = []

    def relabel(labels):
        label = label_at(labels, "SHIELD", "start")
        label[0] = "SIG"
        changed.append(tuple(label[1:]))

    status, lines = check_built(built(tmp_path, relabel=relabel), capsys)
    x, y = changed[0]
    assert status == 1
    assert lines == [f"FAIL {MET3.name} labels: SIG label at ({x}, {y}) on met3 sits on the shield, not on the signal"]


def test_a_met3_jumper_before_the_start_joining_the_signal_to_a_shield_fails(tmp_path, capsys):
    x0, y0 = POINTS[0]
    right = shield_box(0, "right")
    jumper = (x0 - (right[3] - right[1]), right[1], x0, y0 + HALF_WIDTH)
    status, lines = check_built(built(tmp_path, extra=[("met3", jumper)]), capsys)
    assert status == 1
    assert lines == [f"FAIL {MET3.name} signal: met3 at {list(jumper)} joins it to the segment 0 right shield"]


def test_a_met3_stub_before_the_start_one_grid_step_short_of_the_shield_passes(tmp_path, capsys):
    x0, y0 = POINTS[0]
    right = shield_box(0, "right")
    stub = (x0 - (right[3] - right[1]), right[3] + GRID, x0, y0 + HALF_WIDTH)
    status, lines = check_built(built(tmp_path, extra=[("met3", stub)]), capsys)
    assert status == 0, lines


@pytest.mark.parametrize("step,joined", [(0, True), (1, False)], ids=["at_the_corner_point", "one_step_off"])
def test_a_via2_at_the_signals_outer_corner_joins_it_when_it_touches_at_one_point(tmp_path, capsys, step, joined):
    # Segment 0 runs along +x and segment 1 along +y, so the outer corner of the signal is below and right of the bend.
    x, y = POINTS[1][0] + HALF_WIDTH + step * GRID, POINTS[1][1] - HALF_WIDTH - step * GRID
    via = (x, y - VIA2, x + VIA2, y)
    status, lines = check_built(built(tmp_path, extra=[("via2", via)]), capsys)
    if not joined:
        assert status == 0, lines
        return
    assert status == 1
    assert lines == [f"FAIL {MET3.name} signal: via2 at {list(via)} touches it, joining it to the met2 plane below"]


def test_a_jumper_from_the_signal_to_the_plane_fails(tmp_path, capsys):
    x0, y0 = POINTS[0]
    stub = (x0 - 3 * VIA2, y0 - HALF_WIDTH, x0, y0 + HALF_WIDTH)
    via = square(x0 - 3 * VIA2 // 2, y0, VIA2)
    status, lines = check_built(built(tmp_path, extra=[("met3", stub), ("met2", stub), ("via2", via)]), capsys)
    assert status == 1
    assert lines == [f"FAIL {MET3.name} signal: via2 at {list(via)} touches it, joining it to the met2 plane below"]


def test_a_via3_on_the_signal_joining_nothing_else_fails(tmp_path, capsys):
    (x0, y0), (x1, _) = POINTS[0], POINTS[1]
    via = square((x0 + x1) // 2 // GRID * GRID, y0, nm(CUTS["via3"].size))
    status, lines = check_built(built(tmp_path, extra=[("via3", via)]), capsys)
    assert status == 1
    assert lines == [f"FAIL {MET3.name} signal: via3 at {list(via)} touches it"]


def test_a_via3_and_met4_jumper_from_the_signal_to_a_shield_fails(tmp_path, capsys):
    (x0, y0), (x1, _) = POINTS[0], POINTS[1]
    x = (x0 + x1) // 2 // GRID * GRID
    left = shield_box(0, "left")
    size = nm(CUTS["via3"].size)
    on_signal, on_shield = square(x, y0, size), square(x, (left[1] + left[3]) // 2, size)
    strap = (x - size, y0 - size, x + size, left[3])
    status, lines = check_built(built(tmp_path, extra=[("via3", on_signal), ("via3", on_shield), ("met4", strap)]),
                                capsys)
    assert status == 1
    assert lines == [f"FAIL {MET3.name} signal: via3 at {list(on_signal)} touches it, joining it to the shield "
                     f"through met4 at {list(strap)}"]


@pytest.mark.parametrize("step", [0, 1], ids=["on_the_edge", "one_step_off"])
def test_a_signal_label_moved_one_grid_step_off_its_wire_fails(tmp_path, capsys, step):
    moved = []

    def relabel(labels):
        label = label_at(labels, "SIG", "start")
        label[2] = POINTS[0][1] + HALF_WIDTH + step * GRID
        moved.append(tuple(label[1:]))

    status, lines = check_built(built(tmp_path, relabel=relabel), capsys)
    if step == 0:
        assert status == 0, lines
        return
    x, y = moved[0]
    assert status == 1
    assert lines == [f"FAIL {MET3.name} labels: SIG label at ({x}, {y}) on met3 sits on no metal"]


@pytest.mark.parametrize("moved,left", [("end", "start"), ("start", "end")])
def test_a_signal_label_on_its_wire_at_the_other_end_fails(tmp_path, capsys, moved, left):
    def relabel(labels):
        label = label_at(labels, "SIG", moved)
        other = label_at(labels, "SIG", left)
        label[1:] = [other[1] + VIA2 * _sign(label[1] - other[1]), other[2]]

    status, lines = check_built(built(tmp_path, relabel=relabel), capsys)
    tip, inner = (POINTS[0], POINTS[1]) if moved == "start" else (POINTS[-1], POINTS[-2])
    middle = ((tip[0] + inner[0]) // 2, (tip[1] + inner[1]) // 2)
    stretch = [min(tip[0], middle[0]), tip[1] - HALF_WIDTH, max(tip[0], middle[0]), tip[1] + HALF_WIDTH]
    assert status == 1
    assert lines == [f"FAIL {MET3.name} labels: no SIG label at the {moved} of the route, {stretch}"]


@pytest.mark.parametrize("step", [0, 1], ids=["at_the_middle", "one_step_past"])
def test_a_signal_label_past_the_middle_of_the_first_segment_is_away_from_the_start(tmp_path, capsys, step):
    x, y = (POINTS[0][0] + POINTS[1][0]) // 2 + step * GRID, POINTS[0][1]
    status, lines = check_built(built(tmp_path, extra=[("met3_label", db.Text("SIG", db.Trans(db.Vector(x, y))))]),
                                capsys)
    if step == 0:
        assert status == 0, lines
        return
    assert status == 1
    assert lines == [f"FAIL {MET3.name} labels: SIG label at ({x}, {y}) on met3 is on the signal but away from its "
                     f"start"]


def test_a_shield_label_on_the_signal_fails(tmp_path, capsys):
    changed = []

    def relabel(labels):
        label = label_at(labels, "SIG", "end")
        label[0] = "SHIELD"
        changed.append(tuple(label[1:]))

    status, lines = check_built(built(tmp_path, relabel=relabel), capsys)
    x, y = changed[0]
    assert status == 1
    assert lines == [f"FAIL {MET3.name} labels: SHIELD label at ({x}, {y}) on met3 sits on the signal, not on a shield",
                     f"FAIL {MET3.name} labels: no SIG label at the end of the route, "
                     f"[{(POINTS[-2][0] + POINTS[-1][0]) // 2}, {POINTS[-1][1] - HALF_WIDTH}, {POINTS[-1][0]}, "
                     f"{POINTS[-1][1] + HALF_WIDTH}]"]


def test_a_signal_label_on_the_plane_under_the_signal_fails(tmp_path, capsys):
    x, y = START_LABEL
    status, lines = check_built(built(tmp_path, extra=[("met2_label", db.Text("SIG", db.Trans(db.Vector(x, y))))]),
                                capsys)
    assert status == 1
    assert lines == [f"FAIL {MET3.name} labels: SIG label at ({x}, {y}) on met2 sits on the shield, not on the signal"]


def test_a_label_of_another_net_fails(tmp_path, capsys):
    x, y = START_LABEL
    status, lines = check_built(built(tmp_path, extra=[("met3_label", db.Text("CLK", db.Trans(db.Vector(x, y))))]),
                                capsys)
    assert status == 1
    assert lines == [f"FAIL {MET3.name} labels: CLK at ({x}, {y}) on met3 names neither the signal SIG nor the "
                     f"shield SHIELD"]


def test_an_extra_cut_from_the_plane_to_a_shield_passes(tmp_path, capsys):
    left = shield_box(0, "left")
    y = (left[1] + left[3]) // 2
    first, second = sorted(x for x, y_ in VIA2_CENTRES if y_ == y and left[0] <= x <= left[2])[:2]
    via = square((first + second) // 2 // GRID * GRID, y, VIA2)
    status, lines = check_built(built(tmp_path, extra=[("via2", via)]), capsys)
    assert status == 0, lines


@pytest.mark.parametrize("layer,shape,expected", [
    ("poly", square(*START_LABEL, 2 * VIA2), "shapes on poly (66/20), a layer they are not traced over"),
    ("nwell", square(*START_LABEL, 2 * VIA2), "shapes on nwell (64/20), a layer they are not traced over"),
    ("via2", db.Text("SIG", db.Trans(db.Vector(*START_LABEL))), "a text on via2 (69/44), which names no metal"),
], ids=["poly", "nwell", "text_on_a_cut"])
def test_a_shape_the_nets_are_not_traced_over_fails(tmp_path, capsys, layer, shape, expected):
    status, lines = check_built(built(tmp_path, extra=[(layer, shape)]), capsys)
    assert status == 1
    assert len(lines) == 1 and lines[0].startswith(f"FAIL {MET3.name} nets: {expected}")


def test_a_shape_on_a_layer_without_a_name_fails(tmp_path, capsys):
    folder = built(tmp_path)
    path = folder / "gds" / f"{MET3.name}.gds"
    layout = db.Layout()
    layout.read(str(path))
    layout.cell(MET3.name).shapes(layout.layer(250, 7)).insert(db.Box(*square(*START_LABEL, 2 * VIA2)))
    layout.write(str(path))
    status, lines = check_built(folder, capsys)
    assert status == 1
    assert lines == [f"FAIL {MET3.name} nets: shapes on 250/7, a layer they are not traced over, so what they join "
                     f"is unknown"]


def test_a_route_without_labels_fails_at_both_ends(tmp_path, capsys):
    status, lines = check_built(built(tmp_path, relabel=lambda labels: labels.clear()), capsys)
    assert status == 1
    assert [line.split(" of the route")[0] for line in lines] == [
        f"FAIL {MET3.name} labels: no {net} label at the {end}" for end in ("start", "end") for net in ("SIG", "SHIELD")]


@pytest.mark.parametrize("route,plane", [(route, plane) for route in CELLS if isinstance(route, ShieldedRoute)
                                         for plane in route.planes()],
                         ids=lambda value: value.name if isinstance(value, ShieldedRoute) else value[1])
def test_a_cut_from_the_signal_to_each_plane_of_every_swept_route_fails(tmp_path, capsys, route, plane):
    layer, place, cut = plane
    (x0, y0), (x1, y1) = route.route_list()["path"][:2]
    box = square((x0 + x1) // 2 // GRID * GRID, (y0 + y1) // 2 // GRID * GRID, nm(CUTS[cut].size))
    status, lines = check_built(built(tmp_path, extra=[(cut, box)], route=route), capsys, route=route)
    assert status == 1
    assert lines == [f"FAIL {route.name} signal: {cut} at {list(box)} touches it, joining it to the {layer} plane {place}"]
