"""The rings check: every ring of a wrapped cell's ring list is one closed loop in its GDS.

Each listed band (outer box less inner box) is cut out of the merged layer and must leave one
polygon with one hole around the inner box. The tap and met1 bands also need licon and mcon on
all four sides and a met1 label of the ring's net, and a deep n-well must be one box whose edges
lie under its n-well ring. Run it as `python -m odegen.rings [--build DIR] [CELL ...]`.
"""

import sys
from pathlib import Path

import klayout.db as db

from odegen import layoutcheck, tech
from odegen.layoutcheck import box, count, read_json, region, run, swept

RING_LAYERS = ("tap", "li", "met1", "nwell")
TAP_LAYERS = ("tap", "li", "met1")
CONTACTS = {"tap": "licon", "met1": "mcon"}


class RingListError(Exception):
    """A ring list or GDS that can't be read as one."""


def read_list(path, name):
    """The ring list at path, checked key by key; RingListError for anything missing or malformed."""
    path = Path(path)
    data = read_json(path, "ring list", RingListError)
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
    return box(value, where, RingListError)


def read_gds(path, name):
    """The layout at path and its cell `name`; RingListError for a missing or unreadable file."""
    return layoutcheck.read_gds(path, name, RingListError)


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
        return f"not one closed loop: {count(len(polygons), 'polygon')} with {count(holes, 'hole')} in the band"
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
    drawn = region(cell, "dnwell")
    listed = ring_list["dnwell"]
    if listed is None:
        return None if drawn.is_empty() else "dnwell is drawn but the list has none"
    if drawn.is_empty():
        return f"the listed dnwell {list(listed)} is not drawn"
    polygons = list(drawn.each())
    if len(polygons) != 1 or not polygons[0].is_box():
        return f"dnwell is {count(len(polygons), 'polygon')}, not one box"
    box = polygons[0].bbox()
    if (box.left, box.bottom, box.right, box.top) != listed:
        return f"dnwell is {[box.left, box.bottom, box.right, box.top]}, not the listed {list(listed)}"
    ring = next(r for r in ring_list["rings"] if r["layer"] == "nwell")
    under = region(cell, "nwell") & _band(ring["outer"], ring["inner"])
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
        loop = loop_problem(region(cell, layer), outer, inner)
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


def wrapped_cells():
    from odegen.guard import GuardRing

    return swept(GuardRing)


def main(argv):
    return run(argv, "rings", wrapped_cells, check_cell, "rings", RingListError, "cell",
               lambda closed: f"{count(closed, 'band')} closed", "wrapped cell")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
