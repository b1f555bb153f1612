"""The shields check: every shielded route is whole in its GDS, where its route list places it.

The signal, the shields and the planes that a route must have are derived from the list's path
and widths with KLayout paths, and the list's own boxes must agree with them. The signal must be
drawn over its whole path, both shields over every segment and round every bend, each plane under
(or over) the signal and its shields, and no stretch of shield may be farther than the via pitch
from a cut to each plane. Run it as `python -m odegen.shields [--build DIR] [CELL ...]`.
"""

import sys
from pathlib import Path

import klayout.db as db

from odegen import layoutcheck, tech
from odegen.layoutcheck import box, count, read_json, region, run, swept

ROUTE_LAYERS = ("met1", "met2", "met3", "met4")
PLANE_LAYERS = ("li", "met1", "met2", "met3", "met4", "met5")
CUT_LAYERS = ("mcon", "via", "via2", "via3", "via4")
SIDES = ("left", "right")


class RouteListError(Exception):
    """A route list or GDS that can't be read as one."""


def read_list(path, name):
    """The route list at path, checked key by key; RouteListError for anything missing or malformed."""
    path = Path(path)
    data = read_json(path, "route list", RouteListError)
    where = f"route list {path}"
    for key in ("cell", "layer", "path", "signal", "shield", "via_pitch", "shields", "corners", "planes"):
        if key not in data:
            raise RouteListError(f"{where} has no key {key!r}")
    if data["cell"] != name:
        raise RouteListError(f"{where} is of cell {data['cell']!r}, not {name}")
    if data["layer"] not in ROUTE_LAYERS:
        raise RouteListError(f"{where}: {data['layer']!r} is no routing layer ({', '.join(ROUTE_LAYERS)})")

    points = _path(data["path"], where)
    signal = _object(data["signal"], ("net", "width"), f"{where}, signal")
    shield = _object(data["shield"], ("net", "width", "spacing"), f"{where}, shield")
    for part, key in ((signal, "net"), (shield, "net")):
        if not isinstance(part[key], str) or not part[key]:
            raise RouteListError(f"{where}: net {part[key]!r} is no name")
    if signal["net"] == shield["net"]:
        raise RouteListError(f"{where}: the signal and the shield are both {signal['net']}")
    width = _length(signal["width"], f"{where}, signal width", even=True)
    shield_width = _length(shield["width"], f"{where}, shield width", even=True)
    spacing = _length(shield["spacing"], f"{where}, shield spacing")
    pitch = _length(data["via_pitch"], f"{where}, via_pitch")

    segments = len(points) - 1
    shields = {}
    for number, entry in enumerate(_list(data["shields"], f"{where}, shields")):
        entry = _object(entry, ("segment", "side", "box"), f"{where}, shield {number}")
        key = (_index(entry["segment"], 0, segments - 1, f"{where}, shield {number} segment"), entry["side"])
        if entry["side"] not in SIDES:
            raise RouteListError(f"{where}, shield {number}: side {entry['side']!r} is not left or right")
        if key in shields:
            raise RouteListError(f"{where}: segment {key[0]} {key[1]} shield is listed twice")
        shields[key] = _box(entry["box"], f"{where}, shield {number} box")
    corners = {}
    for number, entry in enumerate(_list(data["corners"], f"{where}, corners", empty=True)):
        entry = _object(entry, ("bend", "side", "box"), f"{where}, corner {number}")
        key = (_index(entry["bend"], 1, segments - 1, f"{where}, corner {number} bend"), entry["side"])
        if entry["side"] not in ("outer", "inner"):
            raise RouteListError(f"{where}, corner {number}: side {entry['side']!r} is not outer or inner")
        if key in corners:
            raise RouteListError(f"{where}: bend {key[0]} {key[1]} corner is listed twice")
        corners[key] = _box(entry["box"], f"{where}, corner {number} box")
    planes = []
    for number, entry in enumerate(_list(data["planes"], f"{where}, planes")):
        entry = _object(entry, ("layer", "place", "cut", "boxes"), f"{where}, plane {number}")
        if entry["layer"] not in PLANE_LAYERS or entry["cut"] not in CUT_LAYERS:
            raise RouteListError(f"{where}, plane {number}: unknown layer {entry['layer']!r} or cut {entry['cut']!r}")
        if entry["place"] not in ("below", "above"):
            raise RouteListError(f"{where}, plane {number}: place {entry['place']!r} is not below or above")
        boxes = [_box(box, f"{where}, plane {number} box") for box in _list(entry["boxes"], f"{where}, plane {number}")]
        planes.append({"layer": entry["layer"], "place": entry["place"], "cut": entry["cut"], "boxes": boxes})

    route = {"cell": name, "layer": data["layer"], "points": points, "width": width, "spacing": spacing,
             "shield_width": shield_width, "via_pitch": pitch, "shields": shields, "corners": corners,
             "planes": planes, "signal_net": signal["net"], "shield_net": shield["net"]}
    _agree(route, where)
    return route


def _object(value, keys, where):
    if not isinstance(value, dict):
        raise RouteListError(f"{where} is no object")
    for key in keys:
        if key not in value:
            raise RouteListError(f"{where} has no key {key!r}")
    return value


def _list(value, where, empty=False):
    if not isinstance(value, list) or (not value and not empty):
        raise RouteListError(f"{where} is no list of entries")
    return value


def _integer(value):
    return isinstance(value, int) and not isinstance(value, bool)


def _length(value, where, even=False):
    if not _integer(value) or value <= 0 or (even and value % 2):
        raise RouteListError(f"{where} {value!r} is no positive{' even' if even else ''} count of nm")
    return value


def _index(value, least, greatest, where):
    if not _integer(value) or not least <= value <= greatest:
        raise RouteListError(f"{where} {value!r} is not {least} to {greatest}")
    return value


def _box(value, where):
    return box(value, where, RouteListError)


def _path(value, where):
    """Points of a Manhattan path with a right-angle bend at every inner point."""
    if not isinstance(value, list) or len(value) < 3:
        raise RouteListError(f"{where}: path {value!r} is no list of three or more points")
    points = []
    for point in value:
        if not isinstance(point, list) or len(point) != 2 or not all(_integer(v) for v in point):
            raise RouteListError(f"{where}: path point {point!r} is not two integers")
        points.append(tuple(point))
    directions = []
    for a, b in zip(points, points[1:]):
        dx, dy = b[0] - a[0], b[1] - a[1]
        if (dx == 0) == (dy == 0):
            raise RouteListError(f"{where}: path step {list(a)} to {list(b)} is not along x or y")
        directions.append(((dx > 0) - (dx < 0), (dy > 0) - (dy < 0)))
    for u, v in zip(directions, directions[1:]):
        if u[0] * v[0] + u[1] * v[1]:
            raise RouteListError(f"{where}: the path goes straight on or turns back")
    return points


# expected shapes
def _path_region(points, width, extend_ends=False):
    end = width // 2 if extend_ends else 0
    return db.Region(db.Path([db.Point(x, y) for x, y in points], width, end, end).polygon())


def signal_region(route):
    return _path_region(route["points"], route["width"])


def corridor(route):
    """Signal, spacing and shields, as one region."""
    half = route["width"] // 2 + route["spacing"] + route["shield_width"]
    return _path_region(route["points"], 2 * half)


def shield_region(route):
    inner = route["width"] + 2 * route["spacing"]
    return corridor(route) - _path_region(route["points"], inner)


def _union(boxes):
    region = db.Region()
    for box in boxes:
        region.insert(db.Box(*box))
    return region.merged()


def _agree(route, where):
    """The list's shield, corner and plane boxes must be exactly what its path and widths give."""
    segments = len(route["points"]) - 1
    wanted = {(k, side) for k in range(segments) for side in SIDES}
    if set(route["shields"]) != wanted:
        raise RouteListError(f"{where}: the shields do not name both sides of all {segments} segments")
    if set(route["corners"]) != {(k, side) for k in range(1, segments) for side in ("outer", "inner")}:
        raise RouteListError(f"{where}: the corners do not name the outer and inner corner of every bend")
    listed = _union(list(route["shields"].values()) + list(route["corners"].values()))
    if not (listed ^ shield_region(route)).is_empty():
        raise RouteListError(f"{where}: the shield boxes disagree with the path and widths")
    for plane in route["planes"]:
        if not (_union(plane["boxes"]) ^ corridor(route)).is_empty():
            raise RouteListError(f"{where}: the {plane['layer']} plane boxes disagree with the path and widths")


def read_gds(path, name):
    """The layout at path and its cell `name`; RouteListError for a missing or unreadable file."""
    return layoutcheck.read_gds(path, name, RouteListError, ", so the route is absent")


def _where(region):
    box = region.bbox()
    return f"[{box.left}, {box.bottom}, {box.right}, {box.top}]"


def _um(value_nm):
    return f"{value_nm / 1000:g} um"


# problems
def signal_problems(route, metal):
    """Where the signal is not drawn, segment by segment, and any metal between it and the shields."""
    problems = []
    points, whole = route["points"], signal_region(route)
    for k, (a, b) in enumerate(zip(points, points[1:])):
        # square ends fill each bend, and the whole path's flush ends trim them at the path ends
        piece = _path_region([a, b], route["width"], extend_ends=True) & whole
        missing = piece - metal
        if not missing.is_empty():
            problems.append(f"signal: broken in segment {k}, not drawn at {_where(missing)}")
    spacing = _path_region(points, route["width"] + 2 * route["spacing"]) - whole
    stray = metal & spacing
    if not stray.is_empty():
        problems.append(f"signal: metal in its spacing to the shields at {_where(stray)}")
    return problems


def shield_problems(route, metal):
    problems = []
    for (k, side), box in sorted(route["shields"].items()):
        missing = db.Region(db.Box(*box)) - metal
        if not missing.is_empty():
            problems.append(f"segment {k} {side} shield: gap at {_where(missing)}")
    for (k, side), box in sorted(route["corners"].items()):
        missing = db.Region(db.Box(*box)) - metal
        if not missing.is_empty():
            problems.append(f"bend {k} {side} shield: broken at the corner {_where(missing)}")
    return problems


def plane_problems(route, cell):
    problems = []
    for plane in route["planes"]:
        metal = region(cell, plane["layer"])
        for k, box in enumerate(plane["boxes"]):
            missing = db.Region(db.Box(*box)) - metal
            if not missing.is_empty():
                problems.append(f"segment {k}: {plane['layer']} plane {plane['place']} missing at {_where(missing)}")
    return problems


def stretch(route, k, side):
    """Segment k's shield on one side with the corner boxes at its ends, and whether it runs along x."""
    box = route["shields"][(k, side)]
    band = db.Box(*box)
    for corner in route["corners"].values():
        other = db.Box(*corner)
        if band.touches(other):
            band += other
    a, b = route["points"][k], route["points"][k + 1]
    return band, a[1] == b[1]


def largest_gap(band, along_x, centres):
    """The longest stretch of band, along its axis, with no cut centre in it, in nm."""
    start, stop = (band.left, band.right) if along_x else (band.bottom, band.top)
    inside = sorted(x if along_x else y for x, y in centres if band.contains(db.Point(x, y)))
    marks = [start] + inside + [stop]
    return max(b - a for a, b in zip(marks, marks[1:]))


def cut_problems(route, cell):
    problems = []
    for plane in route["planes"]:
        cuts = region(cell, plane["cut"])
        centres = [(p.bbox().center().x, p.bbox().center().y) for p in cuts.each()]
        for (k, side) in sorted(route["shields"]):
            band, along_x = stretch(route, k, side)
            gap = largest_gap(band, along_x, centres)
            if gap > route["via_pitch"]:
                problems.append(f"segment {k} {side} shield: {_um(gap)} without a {plane['cut']} to the "
                                f"{plane['layer']} plane (at most {_um(route['via_pitch'])})")
    return problems


def check_route(name, gds, route_list):
    """Print a line for each part of the route; return the count of segments and of problems."""
    # Hold the layout as long as the cell: a cell dies with its layout.
    layout, cell = read_gds(gds, name)
    route = read_list(route_list, name)
    metal = region(cell, route["layer"])
    segments = len(route["points"]) - 1
    parts = (
        ("signal", signal_problems(route, metal), f"whole over {segments} segments and clear of the shields"),
        ("shields", shield_problems(route, metal), f"both sides of {segments} segments and {segments - 1} "
                                                   f"bend{'s' if segments > 2 else ''} covered"),
        ("planes", plane_problems(route, cell),
         ", ".join(f"{p['layer']} {p['place']}" for p in route["planes"]) + ", under the whole route"),
        ("cuts", cut_problems(route, cell), f"a cut to every plane within {_um(route['via_pitch'])} "
                                            f"along both shields"),
    )
    failures = 0
    for part, problems, summary in parts:
        for problem in problems:
            print(f"FAIL {name} {problem}")
        if not problems:
            print(f"ok   {name} {part}: {summary}")
        failures += len(problems)
    return segments, failures


def swept_routes():
    from odegen.route import ShieldedRoute

    return swept(ShieldedRoute)


def main(argv):
    return run(argv, "shields", swept_routes, check_route, "routes", RouteListError, "route",
               lambda segments: f"{count(segments, 'segment')} shielded", "shielded route")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
