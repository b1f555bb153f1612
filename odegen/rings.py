"""The rings check: every ring of a wrapped cell's ring list is one closed loop in its GDS.

Each listed band (outer box less inner box) is cut out of the merged layer and must leave one
polygon with one hole around the inner box. The tap and met1 bands also need licon and mcon on
all four sides and a met1 label of the ring's net, and a deep n-well must be one box whose edges
lie under its n-well ring. Run it as `python -m odegen.rings [--build DIR] [CELL ...]`.
"""

import json
import sys
from pathlib import Path

import klayout.db as db

from odegen import tech

RING_LAYERS = ("tap", "li", "met1", "nwell")
TAP_LAYERS = ("tap", "li", "met1")
CONTACTS = {"tap": "licon", "met1": "mcon"}


class RingListError(Exception):
    """A ring list or GDS that can't be read as one."""


def read_list(path, name):
    """The ring list at path, checked key by key; RingListError for anything missing or malformed."""
    path = Path(path)
    if not path.is_file():
        raise RingListError(f"no ring list {path}")
    try:
        data = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise RingListError(f"ring list {path} is no JSON: {error}")
    if not isinstance(data, dict):
        raise RingListError(f"ring list {path} is no object")
    for key in ("cell", "rings", "dnwell"):
        if key not in data:
            raise RingListError(f"ring list {path} has no key {key!r}")
    if data["cell"] != name:
        raise RingListError(f"ring list {path} is of cell {data['cell']!r}, not {name}")
    if not isinstance(data["rings"], list) or not data["rings"]:
        raise RingListError(f"ring list {path} lists no rings")

    rings = []
    for number, ring in enumerate(data["rings"]):
        where = f"ring list {path}, entry {number}"
        if not isinstance(ring, dict):
            raise RingListError(f"{where} is no object")
        for key in ("net", "layer", "outer", "inner"):
            if key not in ring:
                raise RingListError(f"{where} has no key {key!r}")
        net, layer = ring["net"], ring["layer"]
        if not isinstance(net, str) or not net:
            raise RingListError(f"{where}: net {net!r} is no name")
        if layer not in RING_LAYERS:
            raise RingListError(f"{where}: unknown ring layer {layer!r} (known: {', '.join(RING_LAYERS)})")
        outer, inner = _box(ring["outer"], f"{where}, outer"), _box(ring["inner"], f"{where}, inner")
        if not (outer[0] < inner[0] and outer[1] < inner[1] and inner[2] < outer[2] and inner[3] < outer[3]):
            raise RingListError(f"{where}: the inner box {list(inner)} is not inside the outer box {list(outer)}")
        if any((net, layer) == (r["net"], r["layer"]) for r in rings):
            raise RingListError(f"{where}: {net} {layer} is listed twice")
        rings.append({"net": net, "layer": layer, "outer": outer, "inner": inner})

    # a tap ring is tap, li and met1 together
    for net in dict.fromkeys(r["net"] for r in rings):
        layers = {r["layer"] for r in rings if r["net"] == net}
        if layers & set(TAP_LAYERS) and not layers >= set(TAP_LAYERS):
            missing = ", ".join(layer for layer in TAP_LAYERS if layer not in layers)
            raise RingListError(f"ring list {path}: ring {net} has no {missing} band")

    dnwell = data["dnwell"]
    if dnwell is not None:
        dnwell = _box(dnwell, f"ring list {path}, dnwell")
        if sum(r["layer"] == "nwell" for r in rings) != 1:
            raise RingListError(f"ring list {path}: the deep n-well needs exactly one n-well ring")
    return {"cell": name, "rings": rings, "dnwell": dnwell}


def _box(value, where):
    if (not isinstance(value, list) or len(value) != 4
            or any(isinstance(v, bool) or not isinstance(v, int) for v in value)):
        raise RingListError(f"{where} {value!r} is not four integers")
    x0, y0, x1, y1 = value
    if x1 <= x0 or y1 <= y0:
        raise RingListError(f"{where} {value!r} is empty")
    return tuple(value)


def read_gds(path, name):
    """The layout at path and its cell `name`; RingListError for a missing or unreadable file."""
    path = Path(path)
    if not path.is_file():
        raise RingListError(f"no GDS {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RingListError(f"GDS {path} can't be read: {error}")
    if layout.dbu != 0.001:
        raise RingListError(f"GDS {path} has a database unit of {layout.dbu} um, not 1 nm")
    cell = layout.cell(name)
    if cell is None:
        raise RingListError(f"GDS {path} has no cell {name}")
    return layout, cell


def _region(cell, layer):
    index = cell.layout().find_layer(*tech.LAYERS[layer])
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    # Shapes that only touch at a corner are not joined on silicon, so keep them apart.
    region.min_coherence = True
    return region.merged()


def _band(outer, inner):
    return db.Region(db.Box(*outer)) - db.Region(db.Box(*inner))


def _sides(outer, inner):
    """The four sides of a band without its corners."""
    return {
        "bottom": db.Box(inner[0], outer[1], inner[2], inner[1]),
        "top": db.Box(inner[0], inner[3], inner[2], outer[3]),
        "left": db.Box(outer[0], inner[1], inner[0], inner[3]),
        "right": db.Box(inner[2], inner[1], outer[2], inner[3]),
    }


def loop_problem(region, outer, inner):
    """Why region, cut to the band, is not one closed loop around the inner box, or None."""
    cut = region & _band(outer, inner)
    cut.min_coherence = True
    cut = cut.merged()
    if cut.is_empty():
        return "missing: the band is empty"
    polygons = list(cut.each())
    holes = sum(p.holes() for p in polygons)
    if len(polygons) != 1 or holes != 1:
        return f"not one closed loop: {_count(len(polygons), 'polygon')} with {_count(holes, 'hole')} in the band"
    hole = db.Region(db.Polygon(list(polygons[0].each_point_hole(0))))
    if not (db.Region(db.Box(*inner)) - hole).is_empty():
        return "not one closed loop: its hole does not enclose the inner box"
    return None


def contact_problem(cell, contact, outer, inner):
    """The sides of the band that hold no cut of the contact layer, or None."""
    index = cell.layout().find_layer(*tech.LAYERS[contact])
    cuts = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    bare = [side for side, box in _sides(outer, inner).items() if cuts.inside(db.Region(box)).is_empty()]
    if bare:
        return f"no {contact} on the {', '.join(bare)} side{'' if len(bare) == 1 else 's'}"
    return None


def has_label(cell, net, outer, inner):
    index = cell.layout().find_layer(*tech.LAYERS["met1_label"])
    if index is None:
        return False
    for text in db.Texts(cell.begin_shapes_rec(index)).each():
        if text.string != net:
            continue
        x, y = text.trans.disp.x, text.trans.disp.y
        in_outer = outer[0] <= x <= outer[2] and outer[1] <= y <= outer[3]
        in_inner = inner[0] < x < inner[2] and inner[1] < y < inner[3]
        if in_outer and not in_inner:
            return True
    return False


def dnwell_problem(cell, ring_list):
    """What is wrong with the cell's deep n-well against its list, or None."""
    drawn = _region(cell, "dnwell")
    listed = ring_list["dnwell"]
    if listed is None:
        return None if drawn.is_empty() else "dnwell is drawn but the list has none"
    if drawn.is_empty():
        return f"the listed dnwell {list(listed)} is not drawn"
    polygons = list(drawn.each())
    if len(polygons) != 1 or not polygons[0].is_box():
        return f"dnwell is {_count(len(polygons), 'polygon')}, not one box"
    box = polygons[0].bbox()
    if (box.left, box.bottom, box.right, box.top) != listed:
        return f"dnwell is {[box.left, box.bottom, box.right, box.top]}, not the listed {list(listed)}"
    ring = next(r for r in ring_list["rings"] if r["layer"] == "nwell")
    under = _region(cell, "nwell") & _band(ring["outer"], ring["inner"])
    edges = drawn.edges()
    outside = edges - edges.inside_part(under)
    if not outside.is_empty():
        return f"dnwell edge {outside.bbox()} is not under the {ring['net']} n-well ring"
    return None


def check_cell(name, gds, ring_list):
    """Print a line for each band and the deep n-well; return the count of closed bands and of failures."""
    # Hold the layout as long as the cell: a cell dies with its layout.
    layout, cell = read_gds(gds, name)
    rings = read_list(ring_list, name)
    closed, failures = 0, 0
    for ring in rings["rings"]:
        net, layer, outer, inner = ring["net"], ring["layer"], ring["outer"], ring["inner"]
        problems = []
        loop = loop_problem(_region(cell, layer), outer, inner)
        if loop:
            problems.append(loop)
        else:
            closed += 1
        notes = ["closed"] if not loop else []
        contact = CONTACTS.get(layer)
        if contact:
            bare = contact_problem(cell, contact, outer, inner)
            if bare:
                problems.append(bare)
            else:
                notes.append(f"{contact} on 4 sides")
        if layer == "met1":
            if has_label(cell, net, outer, inner):
                notes.append(f"label {net}")
            else:
                problems.append(f"no met1 label {net} in the band")
        for problem in problems:
            print(f"FAIL {name} {net} {layer}: {problem}")
        if not problems:
            print(f"ok   {name} {net} {layer}: {', '.join(notes)}")
        failures += len(problems)

    problem = dnwell_problem(cell, rings)
    if problem:
        print(f"FAIL {name} dnwell: {problem}")
        failures += 1
    elif rings["dnwell"] is not None:
        print(f"ok   {name} dnwell: one box, its edges under the n-well ring")
    return closed, failures


def _count(number, noun):
    return f"{number} {noun}{'' if number == 1 else 's'}"


def wrapped_cells():
    from odegen.guard import GuardRing
    from odegen.sweep import CELLS

    return [cell.name for cell in CELLS if isinstance(cell, GuardRing)]


def main(argv):
    args = list(argv[1:])
    build = Path("build")
    if args[:1] == ["--build"]:
        if len(args) < 2:
            print("usage: python -m odegen.rings [--build DIR] [CELL ...]")
            return 2
        build, args = Path(args[1]), args[2:]
    names = args or wrapped_cells()
    if not names:
        print("rings: FAIL, no wrapped cell to check")
        return 1

    closed, failures = 0, 0
    for name in names:
        try:
            done, failed = check_cell(name, build / "gds" / f"{name}.gds", build / "rings" / f"{name}.json")
        except RingListError as error:
            print(f"FAIL {name}: {error}")
            failures += 1
            continue
        closed += done
        failures += failed
    if failures:
        print(f"rings: FAIL, {_count(failures, 'problem')} in {_count(len(names), 'cell')}")
        return 1
    print(f"rings: {_count(len(names), 'cell')}, {_count(closed, 'band')} closed")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
