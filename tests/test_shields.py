import json
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from odegen import ShieldedRoute, shields, tech
from odegen.shields import main
from odegen.sweep import CELLS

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


def write_case(folder, cuts=(), extra=(), drop=(), centres=None, edit=None, cell_name=NAME):
    """Write gds/NAME.gds and routes/NAME.json of the test route into folder.

    cuts: (layer, box) taken out of a drawn layer; extra: (layer, box) drawn as well; drop: layers
    not drawn; centres: via2 centres that replace those in the left band of segment 0; edit: a
    function that may change the route list before it is written.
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


def test_metal_between_the_signal_and_a_shield_fails(tmp_path, capsys):
    status, out = run(write_case(tmp_path, extra=[("met3", (3000, 150, 3200, 450))]), capsys)
    assert status == 1
    assert failures(out) == [f"FAIL {NAME} signal: metal in its spacing to the shields at [3000, 150, 3200, 450]"]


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
