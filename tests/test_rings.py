import json
from pathlib import Path

import klayout.db as db
import pytest

from odegen import GuardRing, Mosfet, tech
from odegen.rings import main

NAME = "ring_case"
CASES = Path(__file__).parent / "cases"

# a p+ ring (VSUB) round a deep n-well, whose edge lies under an n-well ring (VNW)
WIDTH = 500
VNW = (0, 0, 6000, 5000)
WELL = (-400, -400, 6400, 5400)
WELL_INNER = (1100, 1100, 4900, 3900)
DNWELL = (600, 600, 5800, 4400)
VSUB = (-1500, -1500, 7500, 6500)


def grow(box, amount):
    return (box[0] - amount, box[1] - amount, box[2] + amount, box[3] + amount)


def band(outer, inner):
    return db.Region(db.Box(*outer)) - db.Region(db.Box(*inner))


def middles(outer, width):
    """A point in the middle of each side of a ring."""
    x0, y0, x1, y1 = outer
    cx, cy = (x0 + x1) // 2, (y0 + y1) // 2
    half = width // 2
    return {"bottom": (cx, y0 + half), "top": (cx, y1 - half), "left": (x0 + half, cy), "right": (x1 - half, cy)}


def write_case(folder, cuts=(), drop=(), bare=(), labels=None, dnwell=DNWELL, listed_dnwell=DNWELL,
               extra=(), edit=None):
    """Write gds/NAME.gds and rings/NAME.json of the test cell into folder.

    cuts: (layer, box) pairs taken out of the drawn layers; drop: layers not drawn;
    bare: (contact, net, side) cuts left out; labels: (net, x, y) met1 labels, by default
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
        for side, (x, y) in middles(outer, WIDTH).items():
            for contact in ("licon", "mcon"):
                if (contact, net, side) not in bare:
                    size = 170
                    cell.shapes(layout.layer(*tech.LAYERS[contact])).insert(
                        db.Box(x - size // 2, y - size // 2, x + size // 2, y + size // 2))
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


def test_closed_rings_pass(tmp_path, capsys):
    status, out = run(write_case(tmp_path), capsys)
    assert status == 0, out
    assert out.splitlines()[-1] == "rings: 1 cell, 7 bands closed"
    assert f"ok   {NAME} VSUB met1: closed, mcon on 4 sides, label VSUB" in out
    assert f"ok   {NAME} dnwell: one box, its edges under the n-well ring" in out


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
    failed = [line for line in out.splitlines() if line.startswith("FAIL ")]
    # the deep n-well's edge runs under the gap in the n-well
    assert len(failed) == (2 if layer == "nwell" else 1)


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
    assert f"FAIL {NAME} VSUB tap: no licon on the {side} side" in out


def test_side_without_mcon_fails(tmp_path, capsys):
    status, out = run(write_case(tmp_path, bare=[("mcon", "VNW", "right")]), capsys)
    assert status == 1
    assert f"FAIL {NAME} VNW met1: no mcon on the right side" in out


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


@pytest.mark.parametrize("dnwell,good", [
    ((600, 600, 5800, 4400), True),
    ((-395, 600, 5800, 4400), True),                      # 5 nm inside the n-well's outer edge
    ((-400, 600, 5800, 4400), False),                     # on the n-well's outer edge
    ((-600, 600, 5800, 4400), False),                     # beyond it
    ((600, 600, 5800, 3900), False),                      # on the n-well's inner edge
    ((600, 600, 5800, 3895), False),                      # inside the n-well's hole
])
def test_dnwell_edge_under_the_nwell_ring(tmp_path, capsys, dnwell, good):
    status, out = run(write_case(tmp_path, dnwell=dnwell, listed_dnwell=dnwell), capsys)
    if good:
        assert status == 0, out
    else:
        assert status == 1
        assert f"FAIL {NAME} dnwell: dnwell edge" in out
        assert "is not under the VNW n-well ring" in out


def test_listed_dnwell_that_is_not_drawn_fails(tmp_path, capsys):
    status, out = run(write_case(tmp_path, dnwell=None), capsys)
    assert status == 1
    assert f"FAIL {NAME} dnwell: the listed dnwell [600, 600, 5800, 4400] is not drawn" in out


def test_dnwell_drawn_but_listed_as_none_fails(tmp_path, capsys):
    status, out = run(write_case(tmp_path, listed_dnwell=None), capsys)
    assert status == 1
    assert f"FAIL {NAME} dnwell: dnwell is drawn but the list has none" in out


def test_dnwell_other_than_listed_fails(tmp_path, capsys):
    status, out = run(write_case(tmp_path, dnwell=(600, 600, 5805, 4400)), capsys)
    assert status == 1
    assert "not the listed [600, 600, 5800, 4400]" in out


def test_dnwell_of_two_boxes_fails(tmp_path, capsys):
    status, out = run(write_case(tmp_path, cuts=[("dnwell", (3000, 0, 3005, 5000))]), capsys)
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


def _drop(key):
    return lambda data: data.pop(key)


def _set(index, key, value):
    def edit(data):
        data["rings"][index][key] = value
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
