"""The shields check: every shielded route is whole in its GDS, where its route list places it.

The signal, the shields and the planes that a route must have are derived from the list's path
and widths with KLayout paths, and the list's own boxes must agree with them. The signal must be
drawn over its whole path, both shields over every segment and round every bend, each plane under
(or over) the signal and its shields, and no stretch of shield may be farther than the via pitch
from a cut to each plane. The cell's nets are then traced over li to met5 and their cuts, as LVS
would, so that no metal or cut may join the signal to a shield or a plane and every end label must
sit on its own wire. Run it as `python -m odegen.shields [--build DIR] [CELL ...]`.
"""

import sys
from pathlib import Path

import klayout.db as db

from odegen import layoutcheck, tech
from odegen.layoutcheck import box, count, largest_gap, read_json, region, run, swept

ROUTE_LAYERS = ("met1", "met2", "met3", "met4")
PLANE_LAYERS = ("li", "met1", "met2", "met3", "met4", "met5")
CUT_LAYERS = ("mcon", "via", "via2", "via3", "via4")
SIDES = ("left", "right")

# what the nets are traced over
METALS = ("li", "met1", "met2", "met3", "met4", "met5")
JOINS = {"mcon": ("li", "met1"), "via": ("met1", "met2"), "via2": ("met2", "met3"),
         "via3": ("met3", "met4"), "via4": ("met4", "met5")}
PURPOSES = ("", "_pin", "_label")
# the cell's outline, which joins nothing
MARKERS = ("prbndry",)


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


def cut_problems(route, cell):
    problems = []
    for plane in route["planes"]:
        cuts = region(cell, plane["cut"])
        centres = [(p.bbox().center().x, p.bbox().center().y) for p in cuts.each()]
        for (k, side) in sorted(route["shields"]):
            band, along_x = stretch(route, k, side)
            gap, _ = largest_gap(band, along_x, centres)
            if gap > route["via_pitch"]:
                problems.append(f"segment {k} {side} shield: {_um(gap)} without a {plane['cut']} to the "
                                f"{plane['layer']} plane (at most {_um(route['via_pitch'])})")
    return problems


# nets
class Nets:
    """The cell's metal on li to met5, in pieces, joined into nets by the cuts between the layers.

    Pin shapes count as metal. Unlike the checks above, which need metal to prove the route whole,
    shapes that touch at a single point are joined here, and so is a cut that touches a metal at a
    point: a route must never owe its isolation to a gap of zero width.
    """

    def __init__(self, cell):
        self.pieces = {}
        for metal in METALS:
            shapes = _shapes(cell, metal) + _shapes(cell, metal + "_pin")
            self.pieces[metal] = [db.Region(polygon) for polygon in shapes.merged().each()]
        self.parent = {(metal, i): (metal, i) for metal in METALS for i in range(len(self.pieces[metal]))}
        self.cuts = {}
        for cut, (lower, upper) in JOINS.items():
            cuts = _shapes(cell, cut).merged()
            self.cuts[cut] = cuts
            if cuts.is_empty():
                continue
            for i, below in enumerate(self.pieces[lower]):
                landing = cuts.interacting(below)
                if landing.is_empty():
                    continue
                for j, above in enumerate(self.pieces[upper]):
                    if not landing.interacting(above).is_empty():
                        self._join((lower, i), (upper, j))

    def _join(self, a, b):
        self.parent[self.net(a)] = self.net(b)

    def net(self, piece):
        while self.parent[piece] != piece:
            self.parent[piece] = self.parent[self.parent[piece]]
            piece = self.parent[piece]
        return piece

    def on(self, metal, region):
        """Pieces of one metal that overlap region."""
        return [(metal, i) for i, piece in enumerate(self.pieces[metal]) if not piece.overlapping(region).is_empty()]

    def touching(self, metal, region):
        """Pieces of one metal that region overlaps or touches, at a point or more."""
        return [(metal, i) for i, piece in enumerate(self.pieces[metal]) if not piece.interacting(region).is_empty()]

    def under(self, metal, x, y):
        """The piece of one metal under a point, edge included, or None."""
        point = db.Point(x, y)
        for i, piece in enumerate(self.pieces[metal]):
            if any(polygon.inside(point) for polygon in piece.each()):
                return (metal, i)
        return None

    def region(self, piece):
        return self.pieces[piece[0]][piece[1]]


def _shapes(cell, name):
    index = cell.layout().find_layer(*tech.LAYERS[name])
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))


def _texts(cell, index):
    shapes = cell.begin_shapes_rec(index)
    shapes.shape_flags = db.Shapes.STexts
    while not shapes.at_end():
        yield shapes.shape().text.transformed(shapes.trans())
        shapes.next()


def layer_problems(cell):
    """Shapes that the nets leave out, so that the check can't tell what they join."""
    layout = cell.layout()
    names = {number: name for name, number in tech.LAYERS.items()}
    metals = {tech.LAYERS[metal + purpose] for metal in METALS for purpose in PURPOSES}
    cuts = {tech.LAYERS[cut] for cut in JOINS}
    metals |= {tech.LAYERS[marker] for marker in MARKERS}
    problems = []
    numbered = sorted(((layout.get_info(i).layer, layout.get_info(i).datatype), i) for i in layout.layer_indexes())
    for number, index in numbered:
        if number in metals or cell.begin_shapes_rec(index).at_end():
            continue
        name = f"{number[0]}/{number[1]}"
        if number in names:
            name = f"{names[number]} ({name})"
        if number not in cuts:
            problems.append(f"nets: shapes on {name}, a layer they are not traced over, so what they join is unknown")
        elif next(_texts(cell, index), None) is not None:
            problems.append(f"nets: a text on {name}, which names no metal, so what it labels is unknown")
    return problems


def shield_names(route, region):
    """The shield and corner boxes of the list that region touches."""
    names = [f"the segment {k} {side} shield" for (k, side), box in sorted(route["shields"].items())
             if not region.interacting(db.Region(db.Box(*box))).is_empty()]
    names += [f"the bend {k} {side} shield" for (k, side), box in sorted(route["corners"].items())
              if not region.interacting(db.Region(db.Box(*box))).is_empty()]
    return names


def net_problems(route, nets):
    """Metal or cuts that join the signal to a shield or a plane."""
    layer = route["layer"]
    path, shields = signal_region(route), shield_region(route)
    signal = nets.on(layer, path)
    shield = set(nets.on(layer, shields))
    planes = {piece: plane for plane in route["planes"]
              for piece in nets.on(plane["layer"], _union(plane["boxes"]))}
    problems, seen = [], set()
    for piece in signal:
        metal = nets.region(piece)
        own = metal
        if piece in shield:
            own = metal - shields
            extra = own - path
            joined = shield_names(route, extra) or shield_names(route, metal)
            problems.append(f"signal: {layer} at {_where(extra if not extra.is_empty() else metal)} joins it to "
                            f"{' and '.join(joined)}")

        # No cut may touch the signal: the route list never places one there.
        for cut, (lower, upper) in JOINS.items():
            if layer not in (lower, upper):
                continue
            other = upper if layer == lower else lower
            for polygon in nets.cuts[cut].interacting(own).each():
                box = polygon.bbox()
                if (cut, box) in seen:
                    continue
                seen.add((cut, box))
                touched = db.Region(polygon)
                joining = _joining(nets, nets.touching(other, touched), planes, shield)
                problems.append(f"signal: {cut} at {_where(touched)} touches it{joining}")
    return problems


def _joining(nets, beyond, planes, shield):
    """What the metal beyond a cut on the signal is, as the end of its problem line."""
    for piece in beyond:
        if piece in planes:
            plane = planes[piece]
            return f", joining it to the {plane['layer']} plane {plane['place']}"
    shield_nets = {nets.net(p) for p in list(shield) + list(planes)}
    for piece in beyond:
        if nets.net(piece) in shield_nets:
            return f", joining it to the shield through {piece[0]} at {_where(nets.region(piece))}"
    return ""


# labels
def read_labels(cell):
    """(text, metal, x, y) of every text on a metal's drawing, pin or label layer."""
    layout = cell.layout()
    labels = []
    for metal in METALS:
        for purpose in PURPOSES:
            index = layout.find_layer(*tech.LAYERS[metal + purpose])
            if index is not None:
                labels += [(text.string, metal, text.x, text.y) for text in _texts(cell, index)]
    return labels


def end_stretches(route):
    """The half of the first and of the last segment next to the route's two ends, signal and shields."""
    points, half = route["points"], route["width"] // 2 + route["spacing"] + route["shield_width"]
    stretches = {}
    for end, (tip, inner) in (("start", points[:2]), ("end", points[:-3:-1])):
        middle = ((tip[0] + inner[0]) // 2, (tip[1] + inner[1]) // 2)
        stretches[end] = _path_region([tip, middle], 2 * half)
    return stretches


def _inside(region, x, y):
    return any(polygon.inside(db.Point(x, y)) for polygon in region.each())


def label_problems(route, nets, labels):
    """Every label must name the signal or the shield and sit on that wire at the end nearest it."""
    layer, sig, shield = route["layer"], route["signal_net"], route["shield_net"]
    path = signal_region(route)
    stretches = end_stretches(route)
    signal_nets = {nets.net(p) for p in nets.on(layer, path)}
    shield_nets = {nets.net(p) for p in nets.on(layer, shield_region(route))}
    tips = {"start": route["points"][0], "end": route["points"][-1]}
    named = set()
    problems = []
    for text, metal, x, y in labels:
        where = f"at ({x}, {y}) on {metal}"
        if text not in (sig, shield):
            problems.append(f"labels: {text} {where} names neither the signal {sig} nor the shield {shield}")
            continue
        end = min(tips, key=lambda e: (tips[e][0] - x) ** 2 + (tips[e][1] - y) ** 2)
        named.add((end, text))
        piece = nets.under(metal, x, y)
        if piece is None:
            problems.append(f"labels: {text} label {where} sits on no metal")
            continue
        net = nets.net(piece)
        if text == sig:
            if net not in signal_nets:
                wire = "the shield" if net in shield_nets else "metal off the signal"
                problems.append(f"labels: {sig} label {where} sits on {wire}, not on the signal")
            elif metal != layer or not _inside(path, x, y):
                problems.append(f"labels: {sig} label {where} is on the signal's net but off its path")
            elif not _inside(stretches[end], x, y):
                problems.append(f"labels: {sig} label {where} is on the signal but away from its {end}")
        else:
            if net not in shield_nets:
                wire = "the signal" if net in signal_nets else "metal off the shields"
                problems.append(f"labels: {shield} label {where} sits on {wire}, not on a shield")
            elif not _inside(stretches[end], x, y):
                problems.append(f"labels: {shield} label {where} is on a shield but away from the route's {end}")
    for end in ("start", "end"):
        for text, wire in ((sig, path & stretches[end]), (shield, stretches[end] - path)):
            if (end, text) not in named:
                problems.append(f"labels: no {text} label at the {end} of the route, {_where(wire)}")
    return problems


def check_route(name, gds, route_list):
    """Print a line for each part of the route; return the count of segments and of problems."""
    # Hold the layout as long as the cell: a cell dies with its layout.
    layout, cell = read_gds(gds, name)
    route = read_list(route_list, name)
    metal = region(cell, route["layer"])
    nets = Nets(cell)
    segments = len(route["points"]) - 1
    parts = (
        ("signal", signal_problems(route, metal), f"whole over {segments} segments and clear of the shields"),
        ("shields", shield_problems(route, metal), f"both sides of {segments} segments and {segments - 1} "
                                                   f"bend{'s' if segments > 2 else ''} covered"),
        ("planes", plane_problems(route, cell),
         ", ".join(f"{p['layer']} {p['place']}" for p in route["planes"]) + ", under the whole route"),
        ("cuts", cut_problems(route, cell), f"a cut to every plane within {_um(route['via_pitch'])} "
                                            f"along both shields"),
        ("nets", layer_problems(cell) + net_problems(route, nets),
         "the signal joined to no shield or plane and touched by no cut, over li to met5"),
        ("labels", label_problems(route, nets, read_labels(cell)),
         f"{route['signal_net']} and {route['shield_net']} labelled at both ends, each on its own wire"),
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
