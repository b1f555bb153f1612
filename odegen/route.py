"""Shielded routes: a signal wire between two shield wires on one layer, over a plane.

The signal follows a Manhattan path on met1 to met4. A shield wire runs on each
side of it on the same layer, a plane lies on the layer below (and optionally
one on the layer above), and rows of cuts tie the shields to the planes, so the
shields and planes form one net. Every shield and plane is recorded in a route
list beside the views, which the shields check reads.
"""

import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

from odegen import tech
from odegen.drawing import Drawing
from odegen.errors import DesignError
from odegen.tech import nm
from odegen.views import check_count, check_kit, check_length, emit_views, size_text

ROUTE_LAYERS = ("met1", "met2", "met3", "met4")
BELOW = {"met1": "li", "met2": "met1", "met3": "met2", "met4": "met3"}
ABOVE = {"met1": "met2", "met2": "met3", "met3": "met4", "met4": "met5"}

# width, spacing, and spacing of metal wider than 3 um
METAL = {
    "li": (tech.li_1, tech.li_3, tech.li_3),
    "met1": (tech.m1_1, tech.m1_2, tech.m1_3ab),
    "met2": (tech.m2_1, tech.m2_2, tech.m2_3ab),
    "met3": (tech.m3_1, tech.m3_2, tech.m3_3cd),
    "met4": (tech.m4_1, tech.m4_2, tech.m4_5ab),
    "met5": (tech.m5_1, tech.m5_2, tech.m5_2),
}


@dataclass(frozen=True)
class Cut:
    """A cut layer between two metals, with each metal's enclosure drawn on all four sides."""

    layer: str
    size: float
    space: float
    lower: str
    lower_enclosure: float
    upper: str
    upper_enclosure: float

    def enclosure(self, metal):
        return self.lower_enclosure if metal == self.lower else self.upper_enclosure


# Each enclosure is the larger of the all-sides and the one-direction rule, so
# a cut at a corner of a shield needs no case of its own.
CUTS = {
    "mcon": Cut("mcon", tech.ct_1, tech.ct_2, "li", 0.0, "met1", tech.m1_5),    # ct.4: li covers mcon
    "via": Cut("via", tech.via_1a, tech.via_2, "met1", tech.via_5a, "met2", tech.m2_5),
    "via2": Cut("via2", tech.via2_1a, tech.via2_2, "met2", tech.via2_5, "met3", tech.m3_4),
    "via3": Cut("via3", tech.via3_1, tech.via3_2, "met3", tech.via3_5, "met4", tech.m4_3),
    "via4": Cut("via4", tech.via4_1, tech.via4_2, "met4", tech.via4_4, "met5", tech.m5_3),
}
CUT_BELOW = {"met1": "mcon", "met2": "via", "met3": "via2", "met4": "via3"}
CUT_ABOVE = {"met1": "via", "met2": "via2", "met3": "via3", "met4": "via4"}

# the library's own limits
WIDTH_MAX = 2.0             # signal and shield width and spacing, under the 3 um of wide-metal spacing
PITCH_MAX = 5.0             # no stretch of shield is more than this from a cut to a plane
SEGMENT_MAX = 500.0
SEGMENTS_MAX = 16
COORDINATE_MAX = 5000.0
WIDTH_STEP = 10             # nm, so that every centre line stays on the 5 nm grid
PIN = 500                   # pin length at each end of the signal and the shields
NET_NAME = re.compile(r"[A-Z][A-Z0-9]{0,7}")
MOVES = {(1, 0): "e", (-1, 0): "w", (0, 1): "n", (0, -1): "s"}


@dataclass(frozen=True)
class ShieldedRoute:
    """A signal of `width` um on `layer` along `path`, between shields of `shield_width` um `spacing` um away.

    path is a sequence of (x, y) points in um, each segment along x or y and
    every inner point a right-angle bend. The cell is drawn with the first
    point at its origin. via_pitch is the greatest distance between
    neighbouring cuts along a shield.
    """

    layer: str
    path: tuple
    width: float
    shield_width: float
    spacing: float
    via_pitch: float
    plane_above: bool = False
    signal: str = "SIG"
    shield: str = "SHIELD"
    kit: str = "sky130A"

    def __post_init__(self):
        owner = type(self).__name__
        check_kit(owner, self.kit)
        if not isinstance(self.layer, str) or self.layer not in ROUTE_LAYERS:
            raise DesignError(f"{owner}: layer {self.layer!r} is not one of {', '.join(ROUTE_LAYERS)}")
        if not isinstance(self.plane_above, bool):
            raise DesignError(f"{owner}: plane_above must be True or False, not {self.plane_above!r}")
        for role in ("signal", "shield"):
            name = getattr(self, role)
            if not isinstance(name, str) or not NET_NAME.fullmatch(name):
                raise DesignError(f"{owner}: {role} net {name!r} must be 1 to 8 capitals and digits, "
                                  f"starting with a capital")
        if self.signal == self.shield:
            raise DesignError(f"{owner}: the signal and the shield are both named {self.signal}")

        width, spacing = METAL[self.layer][:2]
        check_length(owner, "width", self.width, width, WIDTH_MAX)
        check_length(owner, "spacing", self.spacing, spacing, WIDTH_MAX)
        check_length(owner, "shield_width", self.shield_width, self.shield_width_min(), WIDTH_MAX)
        for name in ("width", "shield_width"):
            if nm(getattr(self, name)) % WIDTH_STEP:
                raise DesignError(f"{owner}: {name} = {getattr(self, name)} um is no multiple of 0.01 um, "
                                  f"so its centre line would fall off the 5 nm grid")
        check_length(owner, "via_pitch", self.via_pitch, self.via_pitch_min(), PITCH_MAX)
        object.__setattr__(self, "path", self._checked_path(owner))
        self._check_segments(owner)

    def _checked_path(self, owner):
        path = self.path
        if isinstance(path, (str, bytes)) or not isinstance(path, (tuple, list)):
            raise DesignError(f"{owner}: path must be a sequence of (x, y) points in um, not {path!r}")
        check_count(owner, "number of segments", len(path) - 1, 2, SEGMENTS_MAX)
        points = []
        for number, point in enumerate(path):
            if isinstance(point, (str, bytes)) or not isinstance(point, (tuple, list)) or len(point) != 2:
                raise DesignError(f"{owner}: path point {number} must be an (x, y) pair, not {point!r}")
            for axis, value in zip("xy", point):
                check_length(owner, f"{axis} of path point {number}", value, -COORDINATE_MAX, COORDINATE_MAX)
            points.append(tuple(point))

        directions = []
        for number, (a, b) in enumerate(zip(points, points[1:])):
            dx, dy = nm(b[0]) - nm(a[0]), nm(b[1]) - nm(a[1])
            if dx and dy:
                raise DesignError(f"{owner}: segment {number} from {a} to {b} runs along neither x nor y")
            if not dx and not dy:
                raise DesignError(f"{owner}: segment {number} at {a} has no length")
            directions.append((_sign(dx), _sign(dy)))
        for number, (u, v) in enumerate(zip(directions, directions[1:]), start=1):
            if u[0] * v[0] + u[1] * v[1]:
                turn = "turns back" if u != v else "goes straight on"
                raise DesignError(f"{owner}: the path {turn} at point {number} {points[number]}; "
                                  f"every inner point must be a right-angle bend")
        return tuple(points)

    def _check_segments(self, owner):
        least = self.segment_min()
        for number, (start, _, _, length) in enumerate(self.segments()):
            if length < least:
                raise DesignError(f"{owner}: segment {number} is {length / 1000:g} um long, below the least "
                                  f"{least / 1000:g} um (the corridor's width and two cut pitches)")
            if length > nm(SEGMENT_MAX):
                raise DesignError(f"{owner}: segment {number} is {length / 1000:g} um long, above the "
                                  f"library's greatest {SEGMENT_MAX:g} um")

        # Corridors of segments that do not meet must keep every layer's spacing apart.
        corridors = [self._corridor(k, self.half_width()) for k in range(len(self.segments()))]
        clearance = self.clearance()
        for i in range(len(corridors)):
            for j in range(i + 2, len(corridors)):
                gap = _gap(corridors[i], corridors[j])
                if gap < clearance:
                    raise DesignError(f"{owner}: segments {i} and {j} come {gap / 1000:g} um close, "
                                      f"less than the {clearance / 1000:g} um that their shields, "
                                      f"planes and cuts need")

    # rules that follow from the layers
    def cuts(self):
        """Cuts from the shields to the plane below, and to the plane above when there is one."""
        chosen = [CUTS[CUT_BELOW[self.layer]]]
        if self.plane_above:
            chosen.append(CUTS[CUT_ABOVE[self.layer]])
        return chosen

    def planes(self):
        """(layer, 'below' or 'above', cut) of each plane."""
        planes = [(BELOW[self.layer], "below", CUT_BELOW[self.layer])]
        if self.plane_above:
            planes.append((ABOVE[self.layer], "above", CUT_ABOVE[self.layer]))
        return planes

    def shield_width_min(self):
        """The layer's width rule, or more where a cut with its enclosure needs it."""
        least = METAL[self.layer][0]
        for cut in self.cuts():
            least = max(least, cut.size + 2 * cut.enclosure(self.layer))
        return round(math.ceil(round(least * 100, 6)) / 100, 2)

    def via_pitch_min(self):
        """Twice the largest cut's size and spacing, so that any stretch between two corners divides evenly."""
        return round(2 * max(cut.size + cut.space for cut in self.cuts()), 3)

    def half_width(self):
        """Centre line to the outer edge of a shield, in nm."""
        return nm(self.width) // 2 + nm(self.spacing) + nm(self.shield_width)

    def plane_margin(self):
        """How far each plane reaches beyond the shields' outer edges, in nm, for its enclosure of the cuts."""
        margin = 0
        for layer, _, cut_name in self.planes():
            cut = CUTS[cut_name]
            margin = max(margin, nm(cut.enclosure(layer)) - (nm(self.shield_width) - nm(cut.size)) // 2)
        return -(-margin // 5) * 5

    def end_inset(self):
        """Path end to the centre of the first cut, in nm."""
        inset = max(nm(cut.size) // 2 + max(nm(cut.lower_enclosure), nm(cut.upper_enclosure)) for cut in self.cuts())
        return -(-inset // 5) * 5

    def segment_min(self):
        pitch = max(nm(cut.size + cut.space) for cut in self.cuts())
        return 2 * self.half_width() + 2 * pitch

    def clearance(self):
        """Least gap between the corridors of two segments that do not meet, in nm."""
        margin = self.plane_margin()
        gaps = [nm(METAL[self.layer][2])]
        gaps += [nm(METAL[layer][2]) + 2 * margin for layer, _, _ in self.planes()]
        gaps += [nm(cut.space) for cut in self.cuts()]
        return max(gaps)

    # names and netlist
    @property
    def name(self):
        moves = []
        for _, _, direction, length in self.segments():
            moves.append(f"{MOVES[direction]}{size_text(length / 1000)}")
        nets = "" if (self.signal, self.shield) == ("SIG", "SHIELD") else f"_net_{self.signal}_{self.shield}".lower()
        above = "_pa" if self.plane_above else ""
        return (f"route_{self.layer}_w{size_text(self.width)}_s{size_text(self.spacing)}"
                f"_sh{size_text(self.shield_width)}_v{size_text(self.via_pitch)}{above}{nets}_{'_'.join(moves)}")

    @property
    def ports(self):
        return (self.signal, self.shield)

    def spice(self):
        lines = [f"* {self.name}: drawn by odegen, wires only",
                 f".subckt {self.name} {' '.join(self.ports)}",
                 f".ends {self.name}", ""]
        return "\n".join(lines)

    # geometry, in nm with the first point at the origin
    def segments(self):
        """(start, end, direction, length) of each segment."""
        x0, y0 = nm(self.path[0][0]), nm(self.path[0][1])
        points = [(nm(x) - x0, nm(y) - y0) for x, y in self.path]
        result = []
        for a, b in zip(points, points[1:]):
            dx, dy = b[0] - a[0], b[1] - a[1]
            result.append((a, b, (_sign(dx), _sign(dy)), abs(dx) + abs(dy)))
        return result

    def turns(self):
        """+1 for a left and -1 for a right turn at each bend, from the first bend on."""
        directions = [s[2] for s in self.segments()]
        return [u[0] * v[1] - u[1] * v[0] for u, v in zip(directions, directions[1:])]

    def _ends(self, k):
        """(bend at the start, bend at the end) of segment k: None at a path end, else the side of the turn."""
        turns = self.turns()
        return (turns[k - 1] if k > 0 else None, turns[k] if k < len(turns) else None)

    def _box(self, k, t0, t1, o0, o1):
        """A box in segment k's frame: t along it from its start, o to its left."""
        start, _, (ux, uy), _ = self.segments()[k]
        nx, ny = -uy, ux
        xa, ya = start[0] + t0 * ux + o0 * nx, start[1] + t0 * uy + o0 * ny
        xb, yb = start[0] + t1 * ux + o1 * nx, start[1] + t1 * uy + o1 * ny
        return (min(xa, xb), min(ya, yb), max(xa, xb), max(ya, yb))

    def _corridor(self, k, half):
        """Segment k's corridor of half-width half, reaching half beyond each bend and flush at the path ends."""
        length = self.segments()[k][3]
        before, after = self._ends(k)
        return self._box(k, -half if before else 0, length + half if after else length, -half, half)

    def _shield_span(self, k, side):
        """Along-range of the shield piece on side (+1 left, -1 right) of segment k."""
        length = self.segments()[k][3]
        before, after = self._ends(k)
        inner_edge = nm(self.width) // 2 + nm(self.spacing)
        half = self.half_width()
        # a left turn has its inner side on the left
        t0 = 0 if before is None else (inner_edge if before == side else -half)
        t1 = length if after is None else (length - inner_edge if after == side else length + half)
        return t0, t1

    def _cut_centres(self, k, side):
        """Centres of the cuts along one shield piece, as (t, o) in segment k's frame."""
        length = self.segments()[k][3]
        before, after = self._ends(k)
        offset = nm(self.width) // 2 + nm(self.spacing) + nm(self.shield_width) // 2
        inset = self.end_inset()
        first = inset if before is None else (offset if before == side else -offset)
        last = length - inset if after is None else (length - offset if after == side else length + offset)
        pitch = nm(self.via_pitch)
        span = last - first
        least = max(nm(cut.size + cut.space) for cut in self.cuts())
        if span < least:
            raise ValueError(f"{self.name}: segment {k} leaves {span} nm between its end cuts")
        count = -(-span // pitch)
        return [(first + step * span // count // 5 * 5 if step < count else last, side * offset)
                for step in range(count + 1)]

    def drawing(self):
        drawing = Drawing(self.name)
        segments = self.segments()
        last = len(segments) - 1
        w, s, ws = nm(self.width), nm(self.spacing), nm(self.shield_width)
        half = self.half_width()
        inner_edge = w // 2 + s

        for k, (_, _, _, length) in enumerate(segments):
            before, after = self._ends(k)
            pieces = [(self.signal, 0 if before is None else -w // 2, length if after is None else length + w // 2,
                       -w // 2, w // 2)]

            # shield pieces
            for side in (1, -1):
                t0, t1 = self._shield_span(k, side)
                o0, o1 = sorted((side * inner_edge, side * half))
                pieces.append((self.shield, t0, t1, o0, o1))

            # Pins take the first and last PIN nm of each wire; the rest is plain metal.
            for net, t0, t1, o0, o1 in pieces:
                if k == 0:
                    drawing.pin(net, self.layer, *self._box(k, 0, PIN, o0, o1))
                    t0 = PIN
                if k == last:
                    drawing.pin(net, self.layer, *self._box(k, length - PIN, length, o0, o1))
                    t1 = length - PIN
                drawing.rect(self.layer, *self._box(k, t0, t1, o0, o1))

            # planes
            for layer, _, _ in self.planes():
                drawing.rect(layer, *self._corridor(k, half + self.plane_margin()))

            # the route's area is closed on its layer, except the pins at the ends
            t0 = PIN if k == 0 else -half
            t1 = length - PIN if k == last else length + half
            drawing.obstruct(self.layer, *self._box(k, t0, t1, -half, half))
            for end, open_ in ((k == 0, (0, PIN)), (k == last, (length - PIN, length))):
                if end:
                    for o0, o1 in ((w // 2, inner_edge), (-inner_edge, -w // 2)):
                        drawing.obstruct(self.layer, *self._box(k, *open_, o0, o1))

        # cuts, one set of centres for both planes
        centres = set()
        for k in range(len(segments)):
            for side in (1, -1):
                for t, o in self._cut_centres(k, side):
                    centres.add(self._box(k, t, t, o, o)[:2])
        for cut in self.cuts():
            size = nm(cut.size)
            for x, y in sorted(centres):
                drawing.rect(cut.layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)
        return drawing

    def route_list(self):
        """Where the signal, each shield and each plane must be, as the shields check reads it (nm)."""
        segments = self.segments()
        w, s = nm(self.width), nm(self.spacing)
        half = self.half_width()
        inner_edge = w // 2 + s
        shields, corners = [], []
        for k, (_, _, _, length) in enumerate(segments):
            before, after = self._ends(k)
            for side, label in ((1, "left"), (-1, "right")):
                o0, o1 = sorted((side * inner_edge, side * half))
                t0 = 0 if before is None else (half if before == side else -inner_edge)
                t1 = length if after is None else (length - half if after == side else length + inner_edge)
                shields.append({"segment": k, "side": label, "box": list(self._box(k, t0, t1, o0, o1))})
                if before is not None:
                    t0, t1 = (inner_edge, half) if before == side else (-half, -inner_edge)
                    corners.append({"bend": k, "side": "inner" if before == side else "outer",
                                    "box": list(self._box(k, t0, t1, o0, o1))})
        planes = [{"layer": layer, "place": place, "cut": cut,
                   "boxes": [list(self._corridor(k, half)) for k in range(len(segments))]}
                  for layer, place, cut in self.planes()]
        return {
            "cell": self.name,
            "layer": self.layer,
            "path": [list(segments[0][0])] + [list(segment[1]) for segment in segments],
            "signal": {"net": self.signal, "width": w},
            "shield": {"net": self.shield, "width": nm(self.shield_width), "spacing": s},
            "via_pitch": nm(self.via_pitch),
            "shields": shields,
            "corners": corners,
            "planes": planes,
        }

    def emit(self, out="build"):
        """Write build/spice, build/gds and build/lef views of this object, and build/routes/NAME.json."""
        paths = emit_views(self, out, {self.shield: "GROUND"})
        path = Path(out) / "routes" / f"{self.name}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(self.route_list(), indent=1) + "\n")
        return paths + (path,)


def _sign(value):
    return (value > 0) - (value < 0)


def _gap(a, b):
    """Distance between two boxes along the axis that separates them most (0 where they overlap)."""
    return max(0, a[0] - b[2], b[0] - a[2], a[1] - b[3], b[1] - a[3])
