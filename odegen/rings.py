"""The rings check: every ring of a wrapped cell's ring list is one closed loop in its GDS.

Each listed band (outer box less inner box) is cut out of the merged layer and must leave one
polygon with one hole around the inner box. Along every side of a tap ring no stretch longer than
two contact pitches may lack a licon or an mcon centre, and the met1 band needs a label of the
ring's net. A deep n-well must be one box whose every edge lies under its n-well ring, which must
overlap it by the kit's nwell.6 inside and nwell.5a outside.
Run it as `python -m odegen.rings [--build DIR] [CELL ...]`.
"""

import sys
from pathlib import Path

import klayout.db as db

from odegen import layoutcheck, tech
from odegen.fingers import LICON_PITCH, MCON_PITCH
from odegen.layoutcheck import box, count, largest_gap, read_json, region, run, swept

RING_LAYERS = ("tap", "li", "met1", "nwell")
TAP_LAYERS = ("tap", "li", "met1")
# the cut layer that each band is checked for, and the longest stretch of a side without one
CONTACTS = {"tap": ("licon", 2 * LICON_PITCH), "met1": ("mcon", 2 * MCON_PITCH)}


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


def _um(value_nm):
    return f"{value_nm / 1000:g} um"


def contact_problems(cell, contact, limit, outer, inner):
    """A line for each side of the band with a stretch longer than limit without a cut centre."""
    index = cell.layout().find_layer(*tech.LAYERS[contact])
    shapes = [] if index is None else db.Region(cell.begin_shapes_rec(index)).each()
    centres = [(p.bbox().center().x, p.bbox().center().y) for p in shapes]
    problems = []
    for name, side in _sides(outer, inner).items():
        gap, cuts = largest_gap(side, name in ("bottom", "top"), centres)
        if not cuts:
            problems.append(f"no {contact} on the {name} side ({_um(gap)} without one, at most {_um(limit)})")
        elif gap > limit:
            problems.append(f"{name} side {_um(gap)} without {contact} (at most {_um(limit)})")
    return problems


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


def _edges(box, inside, outside):
    """Each edge of a box as (side, the edge, the strip inside it, the strip outside it), in nm."""
    x0, y0, x1, y1 = box
    return [
        ("left", (x0, y0, x0, y1), (x0, y0, x0 + inside, y1), (x0 - outside, y0, x0, y1)),
        ("bottom", (x0, y0, x1, y0), (x0, y0, x1, y0 + inside), (x0, y0 - outside, x1, y0)),
        ("right", (x1, y0, x1, y1), (x1 - inside, y0, x1, y1), (x1, y0, x1 + outside, y1)),
        ("top", (x0, y1, x1, y1), (x0, y1 - inside, x1, y1), (x0, y1, x1, y1 + outside)),
    ]


def _corners(box, outside):
    """Each outer corner of a box as (name, its two sides, the corner point, the square beyond it)."""
    x0, y0, x1, y1 = box
    return [
        ("bottom left", ("bottom", "left"), (x0, y0), (x0 - outside, y0 - outside, x0, y0)),
        ("bottom right", ("bottom", "right"), (x1, y0), (x1, y0 - outside, x1 + outside, y0)),
        ("top left", ("top", "left"), (x0, y1), (x0 - outside, y1, x0, y1 + outside)),
        ("top right", ("top", "right"), (x1, y1), (x1, y1, x1 + outside, y1 + outside)),
    ]


def _reach(missing, side, edge, inward):
    """How far the cover reaches from the edge before the first missing piece, in nm."""
    hole = missing.bbox()
    x, y = edge[0], edge[1]
    if side in ("left", "right"):
        near = hole.left if (side == "left") == inward else hole.right
        return abs(near - x)
    near = hole.bottom if (side == "bottom") == inward else hole.top
    return abs(near - y)


def _corner_reach(missing, point):
    """How far the cover reaches from a corner, along x and y alike, before the first missing piece, in nm."""
    x, y = point
    reach = []
    for piece in missing.decompose_trapezoids_to_region().each():
        box = piece.bbox()
        dx = max(box.left - x, x - box.right, 0)
        dy = max(box.bottom - y, y - box.top, 0)
        reach.append(max(dx, dy))
    return min(reach)


def dnwell_problems(cell, ring_list):
    """What is wrong with the cell's deep n-well against its list, one line each."""
    drawn = region(cell, "dnwell")
    listed = ring_list["dnwell"]
    if listed is None:
        return [] if drawn.is_empty() else ["dnwell is drawn but the list has none"]
    if drawn.is_empty():
        return [f"the listed dnwell {list(listed)} is not drawn"]
    polygons = list(drawn.each())
    if len(polygons) != 1 or not polygons[0].is_box():
        return [f"dnwell is {count(len(polygons), 'polygon')}, not one box"]
    box = polygons[0].bbox()
    if (box.left, box.bottom, box.right, box.top) != listed:
        return [f"dnwell is {[box.left, box.bottom, box.right, box.top]}, not the listed {list(listed)}"]

    # Only the n-well inside the listed band counts, so an edge under another n-well fails.
    ring = next(r for r in ring_list["rings"] if r["layer"] == "nwell")
    under = region(cell, "nwell") & _band(ring["outer"], ring["inner"])
    inside, outside = tech.nm(tech.nwell_6), tech.nm(tech.nwell_5a)
    problems, failed = [], set()
    for side, edge, strip_in, strip_out in _edges(listed, inside, outside):
        bare = db.Edges(db.Edge(*edge)) - db.Edges(db.Edge(*edge)).inside_part(under)
        if not bare.is_empty():
            problems.append(f"dnwell edge {bare.bbox()} is not under the {ring['net']} n-well ring")
            failed.add(side)
            continue
        for strip, inward, limit, rule in ((strip_in, True, inside, "nwell.6"),
                                           (strip_out, False, outside, "nwell.5a")):
            missing = db.Region(db.Box(*strip)) - under
            if not missing.is_empty():
                reach = _reach(missing, side, edge, inward)
                problems.append(f"the {ring['net']} n-well ring overlaps the dnwell's {side} edge by "
                                f"{_um(reach)} {'inside' if inward else 'outside'} it "
                                f"(at least {_um(limit)}, {rule})")
                failed.add(side)

    # A corner is judged only where both edges beside it pass, so one short edge gives one line.
    for corner, beside, point, square in _corners(listed, outside):
        missing = db.Region(db.Box(*square)) - under
        if not missing.is_empty() and not failed & set(beside):
            problems.append(f"the {ring['net']} n-well ring overlaps the dnwell's {corner} corner by "
                            f"{_um(_corner_reach(missing, point))} outside it (at least {_um(outside)}, nwell.5a)")
    return problems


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
        if layer in CONTACTS:
            contact, limit = CONTACTS[layer]
            gaps = contact_problems(cell, contact, limit, outer, inner)
            problems += gaps
            if not gaps:
                notes.append(f"{contact} gaps at most {_um(limit)} on 4 sides")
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

    problems = dnwell_problems(cell, rings)
    for problem in problems:
        print(f"FAIL {name} dnwell: {problem}")
    failures += len(problems)
    if not problems and rings["dnwell"] is not None:
        print(f"ok   {name} dnwell: one box, its edges under the n-well ring "
              f"{_um(tech.nm(tech.nwell_6))} inside and {_um(tech.nm(tech.nwell_5a))} outside")
    return closed, failures


def wrapped_cells():
    from odegen.guard import GuardRing

    return swept(GuardRing)


def main(argv):
    return run(argv, "rings", wrapped_cells, check_cell, "rings", RingListError, "cell",
               lambda closed: f"{count(closed, 'band')} closed", "wrapped cell")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
