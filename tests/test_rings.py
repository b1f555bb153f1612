import json
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from odegen import CascodeMirror, GuardRing, Mosfet, tech
from odegen.fingers import LICON_PITCH, MCON_PITCH
from odegen.rings import main
from odegen.sweep import REFERENCE_PAIR
from odegen.tech import nm

NAME = "ring_case"
CASES = Path(__file__).parent / "cases"
PITCHES = {"licon": LICON_PITCH, "mcon": MCON_PITCH}
BANDS = {"licon": "tap", "mcon": "met1"}
INSIDE, OUTSIDE = nm(tech.nwell_6), nm(tech.nwell_5a)


def grow(box, amount):
    return (box[0] - amount, box[1] - amount, box[2] + amount, box[3] + amount)


# a p+ ring (VSUB) round a deep n-well, whose edge lies under an n-well ring (VNW)
WIDTH = 500
VNW = (0, 0, 6000, 5000)
WELL = (-400, -400, 6400, 5400)
WELL_BAND = 1500
WELL_INNER = grow(WELL, -WELL_BAND)
# the deep n-well's edge in the middle of what the two overlaps leave of the band
DNWELL = grow(WELL, -(OUTSIDE + (WELL_BAND - INSIDE - OUTSIDE) // 2))
VSUB = (-1500, -1500, 7500, 6500)


def band(outer, inner):
    return db.Region(db.Box(*outer)) - db.Region(db.Box(*inner))


def middles(outer, width):
    """A point in the middle of each side of a ring."""
    x0, y0, x1, y1 = outer
    cx, cy = (x0 + x1) // 2, (y0 + y1) // 2
    half = width // 2
    return {"bottom": (cx, y0 + half), "top": (cx, y1 - half), "left": (x0 + half, cy), "right": (x1 - half, cy)}


def sides(outer, inner):
    """Each side of a band without its corners, as x0 y0 x1 y1."""
    return {"bottom": (inner[0], outer[1], inner[2], inner[1]), "top": (inner[0], inner[3], inner[2], outer[3]),
            "left": (outer[0], inner[1], inner[0], inner[3]), "right": (inner[2], inner[1], outer[2], inner[3])}


def along(side):
    return side in ("bottom", "top")


def ends(side, box):
    """Where a side starts and stops along its axis."""
    return (box[0], box[2]) if along(side) else (box[1], box[3])


def um(value_nm):
    return f"{value_nm / 1000:g} um"


def row(side, box, pitch):
    """Centres of cuts at pitch down the middle of one side, as far from both of its ends."""
    start, stop = ends(side, box)
    middle = (box[1] + box[3]) // 2 if along(side) else (box[0] + box[2]) // 2
    number = (stop - start) // pitch
    first = start + (stop - start - (number - 1) * pitch) // 2 // 5 * 5
    return [(first + k * pitch, middle) if along(side) else (middle, first + k * pitch) for k in range(number)]


def write_case(folder, cuts=(), drop=(), bare=(), labels=None, dnwell=DNWELL, listed_dnwell=DNWELL,
               extra=(), edit=None):
    """Write gds/NAME.gds and rings/NAME.json of the test cell into folder.

    cuts: (layer, box) pairs taken out of the drawn layers; drop: layers not drawn;
    bare: (contact, net, side) rows of cuts left out; labels: (net, x, y) met1 labels, by default
    one in the middle of each ring's left side; extra: more ring list entries; edit: a function
    that may change the list before it is written.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(NAME)

    def draw(layer, region):
        for name, box in cuts:
            if name == layer:
                region -= db.Region(db.Box(*box))
        if layer not in drop:
            cell.shapes(layout.layer(*tech.LAYERS[layer])).insert(region)

    rings = []
    for net, outer in (("VNW", VNW), ("VSUB", VSUB)):
        inner = grow(outer, -WIDTH)
        for layer in ("tap", "li", "met1"):
            draw(layer, band(outer, inner))
            rings.append({"net": net, "layer": layer, "outer": list(outer), "inner": list(inner)})
        for side, box in sides(outer, inner).items():
            for contact, pitch in PITCHES.items():
                if (contact, net, side) in bare:
                    continue
                half = 170 // 2
                shapes = cell.shapes(layout.layer(*tech.LAYERS[contact]))
                for x, y in row(side, box, pitch):
                    shapes.insert(db.Box(x - half, y - half, x + half, y + half))
    draw("nwell", band(WELL, WELL_INNER))
    rings.append({"net": "VNW", "layer": "nwell", "outer": list(WELL), "inner": list(WELL_INNER)})
    if dnwell:
        draw("dnwell", db.Region(db.Box(*dnwell)))

    if labels is None:
        labels = [(net, *middles(outer, WIDTH)["left"]) for net, outer in (("VNW", VNW), ("VSUB", VSUB))]
    for net, x, y in labels:
        cell.shapes(layout.layer(*tech.LAYERS["met1_label"])).insert(db.Text(net, db.Trans(db.Vector(x, y))))

    (folder / "gds").mkdir(parents=True, exist_ok=True)
    (folder / "rings").mkdir(parents=True, exist_ok=True)
    layout.write(str(folder / "gds" / f"{NAME}.gds"))
    ring_list = {"cell": NAME, "rings": rings + list(extra),
                 "dnwell": list(listed_dnwell) if listed_dnwell else None}
    if edit:
        edit(ring_list)
    (folder / "rings" / f"{NAME}.json").write_text(json.dumps(ring_list))
    return folder


def run(folder, capsys, names=(NAME,)):
    status = main(["rings", "--build", str(folder), *names])
    return status, capsys.readouterr().out


def failures(out):
    return [line for line in out.splitlines() if line.startswith("FAIL ")]


def test_closed_rings_pass(tmp_path, capsys):
    status, out = run(write_case(tmp_path), capsys)
    assert status == 0, out
    assert out.splitlines()[-1] == "rings: 1 cell, 7 bands closed"
    assert f"ok   {NAME} VSUB tap: closed, licon gaps at most 0.68 um on 4 sides" in out
    assert f"ok   {NAME} VSUB met1: closed, mcon gaps at most 0.72 um on 4 sides, label VSUB" in out
    assert f"ok   {NAME} dnwell: one box, its edges under the n-well ring 1.03 um inside and 0.4 um outside" in out


# a gap of one grid step across the top side, on each layer of each ring
@pytest.mark.parametrize("net,layer", [("VNW", "tap"), ("VNW", "li"), ("VNW", "met1"), ("VNW", "nwell"),
                                       ("VSUB", "tap"), ("VSUB", "li"), ("VSUB", "met1")])
def test_gap_of_one_grid_step_fails(tmp_path, capsys, net, layer):
    outer, inner = {"VNW": (VNW, grow(VNW, -WIDTH)), "VSUB": (VSUB, grow(VSUB, -WIDTH))}[net]
    if layer == "nwell":
        outer, inner = WELL, WELL_INNER
    gap = (2000, inner[3], 2005, outer[3])
    status, out = run(write_case(tmp_path, cuts=[(layer, gap)]), capsys)
    assert status == 1
    assert f"FAIL {NAME} {net} {layer}: not one closed loop: 1 polygon with 0 holes in the band" in out
    # the deep n-well's edge runs under the gap in the n-well
    assert len(failures(out)) == (2 if layer == "nwell" else 1)


def test_gap_beside_a_corner_fails(tmp_path, capsys):
    x0, y0 = VSUB[0], VSUB[1]
    gap = (x0 + WIDTH, y0, x0 + WIDTH + 5, y0 + WIDTH)
    status, out = run(write_case(tmp_path, cuts=[("tap", gap)]), capsys)
    assert status == 1
    assert f"FAIL {NAME} VSUB tap: not one closed loop" in out


def test_sides_touching_at_a_corner_point_fail(tmp_path, capsys):
    corner = (VSUB[0], VSUB[1], VSUB[0] + WIDTH, VSUB[1] + WIDTH)
    status, out = run(write_case(tmp_path, cuts=[("met1", corner)]), capsys)
    assert status == 1
    assert f"FAIL {NAME} VSUB met1: not one closed loop" in out


def test_notch_that_leaves_one_grid_step_passes(tmp_path, capsys):
    notch = (2000, VSUB[3] - WIDTH + 5, 2005, VSUB[3])
    status, out = run(write_case(tmp_path, cuts=[("tap", notch)]), capsys)
    assert status == 0, out


def test_hole_inside_a_broken_side_fails(tmp_path, capsys):
    gap = (2000, VSUB[3] - WIDTH, 2005, VSUB[3])
    hole = (VSUB[0] + 100, 2000, VSUB[0] + 300, 2200)
    status, out = run(write_case(tmp_path, cuts=[("li", gap), ("li", hole)]), capsys)
    assert status == 1
    assert f"FAIL {NAME} VSUB li: not one closed loop: its hole does not enclose the inner box" in out


@pytest.mark.parametrize("layer", ["tap", "li", "met1", "nwell"])
def test_missing_layer_fails(tmp_path, capsys, layer):
    status, out = run(write_case(tmp_path, drop=[layer]), capsys)
    assert status == 1
    assert f"FAIL {NAME} VNW {layer}: missing: the band is empty" in out


def test_listed_ring_that_is_not_drawn_fails(tmp_path, capsys):
    outer, inner = grow(VSUB, 2000), grow(VSUB, 1500)
    extra = [{"net": "VDD", "layer": layer, "outer": list(outer), "inner": list(inner)}
             for layer in ("tap", "li", "met1")]
    status, out = run(write_case(tmp_path, extra=extra), capsys)
    assert status == 1
    for layer in ("tap", "li", "met1"):
        assert f"FAIL {NAME} VDD {layer}: missing: the band is empty" in out


@pytest.mark.parametrize("side", ["bottom", "top", "left", "right"])
def test_side_without_licon_fails(tmp_path, capsys, side):
    status, out = run(write_case(tmp_path, bare=[("licon", "VSUB", side)]), capsys)
    assert status == 1
    start, stop = ends(side, sides(VSUB, grow(VSUB, -WIDTH))[side])
    assert f"FAIL {NAME} VSUB tap: no licon on the {side} side ({um(stop - start)} without one, at most 0.68 um)" in out
    assert len(failures(out)) == 1


def test_side_without_mcon_fails(tmp_path, capsys):
    status, out = run(write_case(tmp_path, bare=[("mcon", "VNW", "right")]), capsys)
    assert status == 1
    start, stop = ends("right", sides(VNW, grow(VNW, -WIDTH))["right"])
    assert f"FAIL {NAME} VNW met1: no mcon on the right side ({um(stop - start)} without one, at most 0.72 um)" in out
    assert len(failures(out)) == 1


def test_short_side_without_a_cut_fails(tmp_path, capsys):
    # a ring whose sides are shorter than two pitches, with no cut at all
    outer = (VSUB[2] + 2000, 0, VSUB[2] + 2000 + 2 * WIDTH + 400, 2 * WIDTH + 400)
    inner = grow(outer, -WIDTH)
    extra = [{"net": "VDD", "layer": layer, "outer": list(outer), "inner": list(inner)}
             for layer in ("tap", "li", "met1")]
    folder = write_case(tmp_path, extra=extra)
    path = folder / "gds" / f"{NAME}.gds"
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(NAME)
    for layer in ("tap", "li", "met1"):
        cell.shapes(layout.layer(*tech.LAYERS[layer])).insert(band(outer, inner))
    x, y = middles(outer, WIDTH)["left"]
    cell.shapes(layout.layer(*tech.LAYERS["met1_label"])).insert(db.Text("VDD", db.Trans(db.Vector(x, y))))
    layout.write(str(path))

    status, out = run(folder, capsys)
    assert status == 1
    for side in ("bottom", "top", "left", "right"):
        assert f"FAIL {NAME} VDD tap: no licon on the {side} side (0.4 um without one, at most 0.68 um)" in out
        assert f"FAIL {NAME} VDD met1: no mcon on the {side} side (0.4 um without one, at most 0.72 um)" in out
    assert len(failures(out)) == 8


def test_contact_in_a_corner_alone_does_not_count(tmp_path, capsys):
    folder = write_case(tmp_path, bare=[("licon", "VSUB", "bottom")])
    path = folder / "gds" / f"{NAME}.gds"
    layout = db.Layout()
    layout.read(str(path))
    licon = layout.layer(*tech.LAYERS["licon"])
    layout.cell(NAME).shapes(licon).insert(db.Box(VSUB[0] + 165, VSUB[1] + 165, VSUB[0] + 335, VSUB[1] + 335))
    layout.write(str(path))
    status, out = run(folder, capsys)
    assert status == 1
    assert f"FAIL {NAME} VSUB tap: no licon on the bottom side" in out


@pytest.mark.parametrize("labels", [
    [("VNW", 250, 2500)],                                 # VSUB has none
    [("VNW", 250, 2500), ("VNW", -1250, 2500)],           # VSUB's band holds a label of another net
    [("VNW", 250, 2500), ("VSUB", 3000, 2500)],           # VSUB's label lies inside its ring
])
def test_ring_without_its_label_fails(tmp_path, capsys, labels):
    status, out = run(write_case(tmp_path, labels=labels), capsys)
    assert status == 1
    assert f"FAIL {NAME} VSUB met1: no met1 label VSUB in the band" in out
    assert "VNW met1: no met1 label" not in out


def _moved(side, to):
    """DNWELL with one edge moved to the coordinate `to`."""
    index = {"left": 0, "bottom": 1, "right": 2, "top": 3}[side]
    return tuple(to if k == index else v for k, v in enumerate(DNWELL))


# the deep n-well with one edge moved, what the check says, and on how many edges
@pytest.mark.parametrize("dnwell,says,lines", [
    (DNWELL, None, 0),
    (_moved("left", WELL[0] + OUTSIDE), None, 0),               # exactly the outside overlap
    (_moved("left", WELL[0] + OUTSIDE - 5), "overlaps the dnwell's left edge by 0.395 um outside it "
                                            "(at least 0.4 um, nwell.5a)", 1),
    (_moved("left", WELL_INNER[0] - INSIDE), None, 0),          # exactly the inside overlap
    (_moved("left", WELL_INNER[0] - INSIDE + 5), "overlaps the dnwell's left edge by 1.025 um inside it "
                                                 "(at least 1.03 um, nwell.6)", 1),
    (_moved("left", WELL[0]), "is not under the VNW n-well ring", 1),        # on the n-well's outer edge
    (_moved("left", WELL[0] - 200), "is not under the VNW n-well ring", 3),  # beyond it, with the ends of two more
    (_moved("top", WELL_INNER[3]), "is not under the VNW n-well ring", 1),   # on the n-well's inner edge
    (_moved("top", WELL_INNER[3] - 5), "is not under the VNW n-well ring", 1),  # inside the n-well's hole
])
def test_dnwell_edge_under_the_nwell_ring(tmp_path, capsys, dnwell, says, lines):
    status, out = run(write_case(tmp_path, dnwell=dnwell, listed_dnwell=dnwell), capsys)
    if says is None:
        assert status == 0, out
    else:
        assert status == 1
        assert f"FAIL {NAME} dnwell: " in out
        assert says in out
    assert len(failures(out)) == lines
    assert all(line.startswith(f"FAIL {NAME} dnwell: ") for line in failures(out))


def test_listed_dnwell_that_is_not_drawn_fails(tmp_path, capsys):
    status, out = run(write_case(tmp_path, dnwell=None), capsys)
    assert status == 1
    assert f"FAIL {NAME} dnwell: the listed dnwell {list(DNWELL)} is not drawn" in out


def test_dnwell_drawn_but_listed_as_none_fails(tmp_path, capsys):
    status, out = run(write_case(tmp_path, listed_dnwell=None), capsys)
    assert status == 1
    assert f"FAIL {NAME} dnwell: dnwell is drawn but the list has none" in out


def test_dnwell_other_than_listed_fails(tmp_path, capsys):
    status, out = run(write_case(tmp_path, dnwell=_moved("right", DNWELL[2] + 5)), capsys)
    assert status == 1
    assert f"not the listed {list(DNWELL)}" in out


def test_dnwell_of_two_boxes_fails(tmp_path, capsys):
    status, out = run(write_case(tmp_path, cuts=[("dnwell", (3000, DNWELL[1], 3005, DNWELL[3]))]), capsys)
    assert status == 1
    assert f"FAIL {NAME} dnwell: dnwell is 2 polygons, not one box" in out


def test_missing_gds_fails(tmp_path, capsys):
    folder = write_case(tmp_path)
    (folder / "gds" / f"{NAME}.gds").unlink()
    status, out = run(folder, capsys)
    assert status == 1
    assert f"FAIL {NAME}: no GDS" in out


def test_missing_list_fails(tmp_path, capsys):
    folder = write_case(tmp_path)
    (folder / "rings" / f"{NAME}.json").unlink()
    status, out = run(folder, capsys)
    assert status == 1
    assert f"FAIL {NAME}: no ring list" in out


def test_garbled_list_fails(tmp_path, capsys):
    folder = write_case(tmp_path)
    (folder / "rings" / f"{NAME}.json").write_text((CASES / "rings_garbled.json").read_text())
    status, out = run(folder, capsys)
    assert status == 1
    assert "is no JSON" in out


def test_garbled_gds_fails(tmp_path, capsys):
    folder = write_case(tmp_path)
    path = folder / "gds" / f"{NAME}.gds"
    path.write_bytes(path.read_bytes()[:200])
    status, out = run(folder, capsys)
    assert status == 1
    assert f"FAIL {NAME}: GDS" in out and "can't be read" in out


def test_gds_of_another_cell_fails(tmp_path, capsys):
    folder = write_case(tmp_path)
    layout = db.Layout()
    layout.read(str(folder / "gds" / f"{NAME}.gds"))
    layout.rename_cell(layout.cell(NAME).cell_index(), "other")
    layout.write(str(folder / "gds" / f"{NAME}.gds"))
    status, out = run(folder, capsys)
    assert status == 1
    assert f"has no cell {NAME}" in out


@pytest.mark.parametrize("dbu", [0.0005, 0.002])
def test_gds_in_another_database_unit_fails(tmp_path, capsys, dbu):
    # The same integer coordinates at 0.5 nm a unit draw every ring at half its size, and at 2 nm
    # at twice its size, while the list is in nm: the check must refuse the file, not measure it.
    folder = write_case(tmp_path)
    path = folder / "gds" / f"{NAME}.gds"
    layout = db.Layout()
    layout.read(str(path))
    layout.dbu = dbu
    layout.write(str(path))
    status, out = run(folder, capsys)
    assert status == 1
    assert f"FAIL {NAME}: GDS {path} has a database unit of {dbu} um, not 1 nm" in out


def test_list_that_is_a_json_string_fails(tmp_path, capsys):
    # the list's object written as one JSON string, as a second json.dumps leaves it
    folder = write_case(tmp_path)
    path = folder / "rings" / f"{NAME}.json"
    shutil.copy(CASES / "rings_string.json", path)
    status, out = run(folder, capsys)
    assert status == 1
    assert f"FAIL {NAME}: ring list {path} is no object" in out


def _drop(key):
    return lambda data: data.pop(key)


def _set(index, key, value):
    def edit(data):
        data["rings"][index][key] = value
    return edit


def _entry(index, value):
    def edit(data):
        data["rings"][index] = value
    return edit


# each list is wrong in one way
GARBLED = [
    (_drop("cell"), "has no key 'cell'"),
    (_drop("rings"), "has no key 'rings'"),
    (_drop("dnwell"), "has no key 'dnwell'"),
    (lambda data: data.update(cell="other"), "is of cell 'other'"),
    (lambda data: data.update(rings=[]), "lists no rings"),
    (lambda data: data["rings"][0].pop("net"), "has no key 'net'"),
    (lambda data: data["rings"][0].pop("layer"), "has no key 'layer'"),
    (lambda data: data["rings"][0].pop("outer"), "has no key 'outer'"),
    (lambda data: data["rings"][0].pop("inner"), "has no key 'inner'"),
    (_set(0, "net", ""), "is no name"),
    (_set(0, "net", 3), "is no name"),
    (_set(0, "layer", "met2"), "unknown ring layer 'met2'"),
    (_set(0, "layer", "diff"), "unknown ring layer 'diff'"),
    (_set(0, "outer", [0, 0, 6000]), "is not four integers"),
    (_set(0, "outer", [0, 0, 6000, 5000.0]), "is not four integers"),
    (_set(0, "outer", [0, 0, 6000, True]), "is not four integers"),
    (_set(0, "outer", "0 0 6000 5000"), "is not four integers"),
    (_set(0, "inner", [500, 500, 500, 4500]), "is empty"),
    (_set(0, "inner", [0, 500, 5500, 4500]), "is not inside the outer box"),
    (_set(0, "inner", [500, 500, 5500, 5000]), "is not inside the outer box"),
    (lambda data: data["rings"].append(dict(data["rings"][0])), "VNW tap is listed twice"),
    (lambda data: data["rings"].pop(2), "ring VNW has no met1 band"),
    (lambda data: data.update(dnwell=[600, 600, 5800]), "is not four integers"),
    (lambda data: data["rings"].pop(6), "the deep n-well needs exactly one n-well ring"),
    (lambda data: data.update(rings="VNW"), "lists no rings"),
    (_entry(0, "net layer outer inner"), "entry 0 is no object"),
    (lambda data: data.update(dnwell="600 600 5800 4800"), "is not four integers"),
]


@pytest.mark.parametrize("edit,says", GARBLED)
def test_garbled_list_entry_fails(tmp_path, capsys, edit, says):
    status, out = run(write_case(tmp_path, edit=edit), capsys)
    assert status == 1
    assert f"FAIL {NAME}: ring list" in out
    assert says in out


def test_every_wrapped_cell_needs_its_files(tmp_path, capsys):
    status, out = main(["rings", "--build", str(tmp_path)]), capsys.readouterr().out
    assert status == 1
    assert out.count("FAIL guard_") == 6


def test_real_guard_ring(tmp_path, capsys):
    cell = GuardRing(Mosfet("nfet_01v8", 0.42, 0.15, 2))
    cell.emit(tmp_path)
    status, out = run(tmp_path, capsys, names=(cell.name,))
    assert status == 0, out
    assert out.splitlines()[-1] == "rings: 1 cell, 10 bands closed"

    # cut the VSUB met1 across its right side
    ring = next(r for r in cell.ring_list()["rings"] if (r["net"], r["layer"]) == ("VSUB", "met1"))
    x0, x1 = ring["inner"][2], ring["outer"][2]
    y = ring["outer"][1] + 2000
    path = tmp_path / "gds" / f"{cell.name}.gds"
    layout = db.Layout()
    layout.read(str(path))
    met1 = layout.layer(*tech.LAYERS["met1"])
    shapes = layout.cell(cell.name).shapes(met1)
    region = db.Region(shapes) - db.Region(db.Box(x0, y, x1, y + 5))
    shapes.clear()
    shapes.insert(region)
    layout.write(str(path))
    status, out = run(tmp_path, capsys, names=(cell.name,))
    assert status == 1
    assert f"FAIL {cell.name} VSUB met1: not one closed loop" in out


# cells of the sweep, edited in their built GDS
ISSUE_CELL = GuardRing(REFERENCE_PAIR, width=0.41)
MIRROR_CELL = GuardRing(CascodeMirror("pfet_01v8", 2.0, 1.0, 0.5, 8, ratio=2, dummies=2))


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("built")
    for cell in (ISSUE_CELL, MIRROR_CELL):
        cell.emit(folder)
    return folder


def copy_of(built, tmp_path):
    return Path(shutil.copytree(built, tmp_path / "build"))


def ring_of(cell, net, layer):
    return next(r for r in cell.ring_list()["rings"] if (r["net"], r["layer"]) == (net, layer))


def side_of(cell, net, side):
    ring = ring_of(cell, net, "tap")
    return sides(ring["outer"], ring["inner"])[side]


def open_gds(folder, cell):
    path = folder / "gds" / f"{cell.name}.gds"
    layout = db.Layout()
    layout.read(str(path))
    return path, layout, layout.cell(cell.name)


def move_cuts(folder, cell, contact, side, box, change):
    """Redraw the cuts of one side of a ring at change(centres) along it, and return the old centres.

    The cuts whose centres lie in box (in the top cell) are taken out, and cuts of the same size
    are drawn at the new places in each row that there was.
    """
    path, layout, top = open_gds(folder, cell)
    shapes = top.shapes(layout.layer(*tech.LAYERS[contact]))
    found = [shape for shape in shapes.each() if db.Box(*box).contains(shape.bbox().center())]
    assert found, f"no {contact} in the {side} side {box} of {cell.name}"
    size = found[0].bbox().width()
    rows = sorted({shape.bbox().center().y if along(side) else shape.bbox().center().x for shape in found})
    centres = sorted({shape.bbox().center().x if along(side) else shape.bbox().center().y for shape in found})
    for shape in found:
        shapes.erase(shape)
    for c in change(centres):
        for r in rows:
            x, y = (c, r) if along(side) else (r, c)
            shapes.insert(db.Box(x - size // 2, y - size // 2, x + size // 2, y + size // 2))
    layout.write(str(path))
    return centres


def test_issue_case_one_cut_of_each_left(built, tmp_path, capsys):
    # the VSUB ring's left side cut down to one licon and one mcon, which DRC and LVS both pass
    folder = copy_of(built, tmp_path)
    box = side_of(ISSUE_CELL, "VSUB", "left")
    start, stop = ends("left", box)
    kept = {}
    for contact in PITCHES:
        centres = move_cuts(folder, ISSUE_CELL, contact, "left", box, lambda c: [c[len(c) // 2]])
        kept[contact] = centres[len(centres) // 2]
    status, out = run(folder, capsys, names=(ISSUE_CELL.name,))
    assert status == 1
    for contact, pitch in PITCHES.items():
        gap = max(kept[contact] - start, stop - kept[contact])
        assert (f"FAIL {ISSUE_CELL.name} VSUB {BANDS[contact]}: left side {um(gap)} without {contact} "
                f"(at most {um(2 * pitch)})") in out
    assert len(failures(out)) == 2


@pytest.mark.parametrize("contact", ["licon", "mcon"])
def test_side_stripped_of_every_cut_fails(built, tmp_path, capsys, contact):
    folder = copy_of(built, tmp_path)
    box = side_of(ISSUE_CELL, "VSUB", "left")
    start, stop = ends("left", box)
    move_cuts(folder, ISSUE_CELL, contact, "left", box, lambda c: [])
    status, out = run(folder, capsys, names=(ISSUE_CELL.name,))
    assert status == 1
    assert (f"FAIL {ISSUE_CELL.name} VSUB {BANDS[contact]}: no {contact} on the left side "
            f"({um(stop - start)} without one, at most {um(2 * PITCHES[contact])})") in out
    assert len(failures(out)) == 1


def gap_at(place, centres, start, stop, gap):
    """Centres along a side with one stretch of exactly gap nm without a cut: at its start, middle or end."""
    if place == "start":
        at = start + gap
        return [at] + [c for c in centres if c > at]
    if place == "end":
        at = stop - gap
        return [c for c in centres if c < at] + [at]
    before = centres[len(centres) // 2]
    at = before + gap
    return [c for c in centres if c <= before] + [at] + [c for c in centres if c > at]


@pytest.mark.parametrize("contact", ["licon", "mcon"])
@pytest.mark.parametrize("place,side", [("start", "bottom"), ("middle", "left"), ("end", "right"), ("end", "top")])
@pytest.mark.parametrize("excess", [0, 5])
def test_gap_just_past_two_pitches_fails(built, tmp_path, capsys, contact, place, side, excess):
    folder = copy_of(built, tmp_path)
    box = side_of(ISSUE_CELL, "VSUB", side)
    start, stop = ends(side, box)
    limit = 2 * PITCHES[contact]
    move_cuts(folder, ISSUE_CELL, contact, side, box, lambda c: gap_at(place, c, start, stop, limit + excess))
    status, out = run(folder, capsys, names=(ISSUE_CELL.name,))
    if excess == 0:
        assert status == 0, out
    else:
        assert status == 1
        assert (f"FAIL {ISSUE_CELL.name} VSUB {BANDS[contact]}: {side} side {um(limit + excess)} without "
                f"{contact} (at most {um(limit)})") in out
        assert len(failures(out)) == 1


def two_gaps(centres, start, first, second):
    """Centres with a stretch of `first` nm without a cut, then one of `second` nm.

    The first stretch runs from start, or with a start of None from a cut a third of the way along.
    """
    if start is None:
        before = centres[len(centres) // 3]
        keep = [c for c in centres if c <= before]
        a = before + first
    else:
        keep, a = [], start + first
    b = a + second
    return keep + [a, b] + [c for c in centres if c > b]


# stretches in pitches, the first one from the side's start or from a cut in the middle
@pytest.mark.parametrize("contact", ["licon", "mcon"])
@pytest.mark.parametrize("from_start,first,second", [
    (False, 3, 5), (False, 5, 3),        # both too long
    (False, 2, 3), (False, 3, 2),        # one too long
    (True, 4, 3), (True, 3, 4),          # the side's start against the middle
])
def test_longest_stretch_is_named(built, tmp_path, capsys, contact, from_start, first, second):
    folder = copy_of(built, tmp_path)
    box = side_of(ISSUE_CELL, "VNW", "top")
    start, stop = ends("top", box)
    pitch = PITCHES[contact]
    move_cuts(folder, ISSUE_CELL, contact, "top", box,
              lambda c: two_gaps(c, start if from_start else None, first * pitch, second * pitch))
    status, out = run(folder, capsys, names=(ISSUE_CELL.name,))
    assert status == 1
    longest = max(first, second) * pitch
    assert (f"FAIL {ISSUE_CELL.name} VNW {BANDS[contact]}: top side {um(longest)} without {contact} "
            f"(at most {um(2 * pitch)})") in out
    assert len(failures(out)) == 1


# deep n-well
EDGE = {"left": 0, "bottom": 1, "right": 2, "top": 3}


def set_dnwell(folder, cell, dnwell):
    """Draw the cell's deep n-well as dnwell and list it so."""
    path, layout, top = open_gds(folder, cell)
    shapes = top.shapes(layout.layer(*tech.LAYERS["dnwell"]))
    shapes.clear()
    shapes.insert(db.Box(*dnwell))
    layout.write(str(path))
    list_path = folder / "rings" / f"{cell.name}.json"
    ring_list = json.loads(list_path.read_text())
    ring_list["dnwell"] = list(dnwell)
    list_path.write_text(json.dumps(ring_list))


def cut_nwell(folder, cell, box):
    path, layout, top = open_gds(folder, cell)
    shapes = top.shapes(layout.layer(*tech.LAYERS["nwell"]))
    region = db.Region(shapes) - db.Region(db.Box(*box))
    shapes.clear()
    shapes.insert(region)
    layout.write(str(path))


def at_limit(cell, side, where):
    """The cell's deep n-well with one edge placed where the n-well band overlaps it by exactly the kit's rule."""
    ring = ring_of(cell, "VNW", "nwell")
    k = EDGE[side]
    sign = -1 if side in ("left", "bottom") else 1
    if where == "inside":
        edge = ring["inner"][k] + sign * INSIDE
    else:
        edge = ring["outer"][k] - sign * OUTSIDE
    dnwell = list(cell.ring_list()["dnwell"])
    dnwell[k] = edge
    return tuple(dnwell)


def trim(cell, side, where, depth=5, half=None):
    """depth nm of the n-well band along one side, at its inner or its outer edge, corners left whole.

    half: 0 or 1 for the first or the second half of the side only.
    """
    ring = ring_of(cell, "VNW", "nwell")
    outer, inner = ring["outer"], ring["inner"]
    k = EDGE[side]
    edge = inner[k] if where == "inside" else outer[k]
    inward = (side in ("left", "bottom")) == (where == "outside")
    a, b = (edge, edge + depth) if inward else (edge - depth, edge)
    start, stop = (inner[1], inner[3]) if side in ("left", "right") else (inner[0], inner[2])
    if half is not None:
        middle = (start + stop) // 2
        start, stop = (start, middle) if half == 0 else (middle, stop)
    return (a, start, b, stop) if side in ("left", "right") else (start, a, stop, b)


@pytest.mark.parametrize("side", ["left", "bottom", "right", "top"])
@pytest.mark.parametrize("where", ["inside", "outside"])
@pytest.mark.parametrize("fault", [None, "dnwell moved", "nwell trimmed"])
def test_dnwell_overlap_just_short_fails(built, tmp_path, capsys, side, where, fault):
    folder = copy_of(built, tmp_path)
    dnwell = list(at_limit(ISSUE_CELL, side, where))
    if fault == "dnwell moved":
        shift = 5 if (side in ("left", "bottom")) == (where == "inside") else -5
        dnwell[EDGE[side]] += shift
    set_dnwell(folder, ISSUE_CELL, tuple(dnwell))
    if fault == "nwell trimmed":
        cut_nwell(folder, ISSUE_CELL, trim(ISSUE_CELL, side, where))
    status, out = run(folder, capsys, names=(ISSUE_CELL.name,))
    if fault is None:
        assert status == 0, out
        return
    limit, rule = (INSIDE, "nwell.6") if where == "inside" else (OUTSIDE, "nwell.5a")
    assert status == 1
    assert (f"FAIL {ISSUE_CELL.name} dnwell: the VNW n-well ring overlaps the dnwell's {side} edge by "
            f"{um(limit - 5)} {where} it (at least {um(limit)}, {rule})") in out
    assert len(failures(out)) == 1


def inner_nwell(folder, cell):
    """The largest n-well of the cell's GDS that lies inside its n-well band's hole."""
    path, layout, top = open_gds(folder, cell)
    ring = ring_of(cell, "VNW", "nwell")
    region = db.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS["nwell"]))).merged()
    inside = region & db.Region(db.Box(*ring["inner"]))
    return max(inside.each(), key=lambda p: p.area()).bbox()


def test_dnwell_edge_under_the_inner_cells_nwell_fails(built, tmp_path, capsys):
    # the right edge moved in under the pfet mirror's own n-well, with the kit's overlaps on both sides of it
    folder = copy_of(built, tmp_path)
    well = inner_nwell(folder, MIRROR_CELL)
    dnwell = list(MIRROR_CELL.ring_list()["dnwell"])
    dnwell[2] = well.right - OUTSIDE
    assert dnwell[2] - INSIDE >= well.left
    set_dnwell(folder, MIRROR_CELL, tuple(dnwell))
    status, out = run(folder, capsys, names=(MIRROR_CELL.name,))
    assert status == 1
    # the part of the edge in the band's hole
    hole = ring_of(MIRROR_CELL, "VNW", "nwell")["inner"]
    edge = db.Box(dnwell[2], hole[1], dnwell[2], hole[3])
    assert f"FAIL {MIRROR_CELL.name} dnwell: dnwell edge {edge} is not under the VNW n-well ring" in out
    assert len(failures(out)) == 1


def test_dnwell_edge_under_an_inner_nwell_that_reaches_the_band_fails(built, tmp_path, capsys):
    # As above, with the mirror's n-well drawn out to the band across the whole hole, so that every
    # point of the moved edge lies under n-well, with the kit's overlaps on both sides of it, and only
    # the band decides: the part of the edge in the hole is under the mirror's n-well, not the ring.
    folder = copy_of(built, tmp_path)
    well = inner_nwell(folder, MIRROR_CELL)
    hole = ring_of(MIRROR_CELL, "VNW", "nwell")["inner"]
    dnwell = list(MIRROR_CELL.ring_list()["dnwell"])
    dnwell[2] = well.right - OUTSIDE
    set_dnwell(folder, MIRROR_CELL, tuple(dnwell))
    path, layout, top = open_gds(folder, MIRROR_CELL)
    top.shapes(layout.layer(*tech.LAYERS["nwell"])).insert(db.Box(dnwell[2] - INSIDE, hole[1], well.right, hole[3]))
    layout.write(str(path))
    status, out = run(folder, capsys, names=(MIRROR_CELL.name,))
    assert status == 1
    edge = db.Box(dnwell[2], hole[1], dnwell[2], hole[3])
    assert f"FAIL {MIRROR_CELL.name} dnwell: dnwell edge {edge} is not under the VNW n-well ring" in out
    assert len(failures(out)) == 1


def test_dnwell_edge_under_an_extra_nwell_fails(built, tmp_path, capsys):
    # the left edge moved 5 nm out of the band, with n-well added under it that joins the band
    folder = copy_of(built, tmp_path)
    ring = ring_of(ISSUE_CELL, "VNW", "nwell")
    dnwell = list(ISSUE_CELL.ring_list()["dnwell"])
    dnwell[0] = ring["outer"][0] - 5
    set_dnwell(folder, ISSUE_CELL, tuple(dnwell))
    path, layout, top = open_gds(folder, ISSUE_CELL)
    top.shapes(layout.layer(*tech.LAYERS["nwell"])).insert(
        db.Box(dnwell[0] - OUTSIDE, dnwell[1] - OUTSIDE, ring["outer"][0], dnwell[3] + OUTSIDE))
    layout.write(str(path))
    status, out = run(folder, capsys, names=(ISSUE_CELL.name,))
    assert status == 1
    edge = db.Box(dnwell[0], dnwell[1], dnwell[0], dnwell[3])
    assert f"FAIL {ISSUE_CELL.name} dnwell: dnwell edge {edge} is not under the VNW n-well ring" in out


@pytest.mark.parametrize("where", ["inside", "outside"])
@pytest.mark.parametrize("depths", [(5, 10), (10, 5)])
def test_least_overlap_along_an_edge_is_named(built, tmp_path, capsys, where, depths):
    folder = copy_of(built, tmp_path)
    set_dnwell(folder, ISSUE_CELL, at_limit(ISSUE_CELL, "left", where))
    for half, depth in enumerate(depths):
        cut_nwell(folder, ISSUE_CELL, trim(ISSUE_CELL, "left", where, depth, half))
    status, out = run(folder, capsys, names=(ISSUE_CELL.name,))
    limit, rule = (INSIDE, "nwell.6") if where == "inside" else (OUTSIDE, "nwell.5a")
    assert status == 1
    assert (f"FAIL {ISSUE_CELL.name} dnwell: the VNW n-well ring overlaps the dnwell's left edge by "
            f"{um(limit - 10)} {where} it (at least {um(limit)}, {rule})") in out
    assert len(failures(out)) == 1


CORNERS = {"bottom left": ("left", "bottom"), "bottom right": ("right", "bottom"),
           "top left": ("left", "top"), "top right": ("right", "top")}


def corner_notches(cell, corner, across, along):
    """Two slivers out of the n-well band's outer corner.

    One is `across` nm deep from the band's vertical edge, the other `along` nm from its horizontal one.
    """
    outer = ring_of(cell, "VNW", "nwell")["outer"]
    vertical, horizontal = CORNERS[corner]
    x = outer[EDGE[vertical]]
    y = outer[EDGE[horizontal]]
    sx = 1 if vertical == "left" else -1
    sy = 1 if horizontal == "bottom" else -1

    def box(x0, y0, x1, y1):
        return (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))

    return [box(x, y, x + sx * across, y + sy * 100), box(x, y, x + sx * 100, y + sy * along)]


@pytest.mark.parametrize("corner", list(CORNERS))
@pytest.mark.parametrize("across,along", [(0, 0), (5, 0), (0, 5), (5, 10), (10, 5)])
def test_dnwell_corner_just_short_fails(built, tmp_path, capsys, corner, across, along):
    folder = copy_of(built, tmp_path)
    vertical, horizontal = CORNERS[corner]
    dnwell = list(at_limit(ISSUE_CELL, vertical, "outside"))
    dnwell[EDGE[horizontal]] = at_limit(ISSUE_CELL, horizontal, "outside")[EDGE[horizontal]]
    set_dnwell(folder, ISSUE_CELL, tuple(dnwell))
    for notch in corner_notches(ISSUE_CELL, corner, across, along):
        if notch[0] < notch[2] and notch[1] < notch[3]:
            cut_nwell(folder, ISSUE_CELL, notch)
    status, out = run(folder, capsys, names=(ISSUE_CELL.name,))
    if not across and not along:
        assert status == 0, out
        return
    assert status == 1
    assert (f"FAIL {ISSUE_CELL.name} dnwell: the VNW n-well ring overlaps the dnwell's {corner} corner by "
            f"{um(OUTSIDE - max(across, along))} outside it (at least {um(OUTSIDE)}, nwell.5a)") in out
    assert len(failures(out)) == 1
