"""Guard rings around any cell of ours, with or without deep n-well.

With deep n-well the inner cell sits in an isolated p-well tied by a p+ ring
(VPW), inside an n-well ring with its n+ tap over the edge of the deep n-well
(VNW), and a p+ ring in the substrate (VSUB) closes the cell. Without it a p+
ring in the substrate (VSUB) surrounds the cell, with an n+ ring (VNW) in the
cell's own n-well first where the cell has one. The inner cell's body is tied
by metal to the ring that holds it, and every ring is recorded in a ring list
beside the views, for the rings check.
"""

import json
from dataclasses import dataclass
from pathlib import Path

from odegen import tech
from odegen.drawing import Drawing
from odegen.errors import DesignError
from odegen.fingers import LICON, LICON_PITCH, MCON, MCON_PITCH, VIA, VIA_SPACE, cut_pair, ring_implant, spread
from odegen.mim import MimArray
from odegen.mirror import CascodeMirror
from odegen.mosfet import DiffPair, Mosfet
from odegen.resistor import XhighPoString
from odegen.tech import nm
from odegen.views import check_kit, check_length, emit_views, size_text

# cells that a guard ring may hold
INNER_KINDS = (Mosfet, DiffPair, CascodeMirror, MimArray, XhighPoString)

RING_LAYERS = ("tap", "li", "met1")
WIDTH_MIN = tech.licon_1 + 2 * tech.licon_7        # 0.41 um, one contact row with its tap enclosure
WIDTH_MAX = 2.0                                     # the library's own
TIE = 600                                           # met2 tie strap width


@dataclass(frozen=True)
class GuardRing:
    """inner wrapped in guard rings of tap width `width` um, in deep n-well or not."""

    inner: object
    deep_nwell: bool = True
    width: float = 0.5
    kit: str = "sky130A"

    def __post_init__(self):
        owner = type(self).__name__
        check_kit(owner, self.kit)
        if not isinstance(self.inner, INNER_KINDS):
            raise DesignError(f"{owner}: {self.inner!r} is not a cell of ours "
                              f"({', '.join(kind.__name__ for kind in INNER_KINDS)})")
        if not isinstance(self.deep_nwell, bool):
            raise DesignError(f"{owner}: deep_nwell must be True or False, not {self.deep_nwell!r}")
        check_length(owner, "width", self.width, WIDTH_MIN, WIDTH_MAX)
        well = body_well(self.inner)
        if well == "n" and body_pin(self.inner) not in self.inner.ports:
            raise DesignError(f"{owner}: {self.inner.name} has an n-well but no body pin, so the well can't be "
                              f"tied to {'the deep n-well' if self.deep_nwell else 'the n+ ring'}")

    @property
    def name(self):
        kind = "dnw" if self.deep_nwell else "sub"
        return f"guard_{kind}_w{size_text(self.width)}_{self.inner.name}"

    def rings(self):
        """Ring nets from the inside out."""
        well = body_well(self.inner)
        if self.deep_nwell:
            return ("VPW", "VNW", "VSUB")
        return ("VNW", "VSUB") if well == "n" else ("VSUB",)

    def tie(self):
        """The ring net that the inner cell's body joins, or None for a cell without a body."""
        well = body_well(self.inner)
        if well is None:
            return None
        if well == "n":
            return "VNW"
        return "VPW" if self.deep_nwell else "VSUB"

    @property
    def ports(self):
        body = body_pin(self.inner)
        inner = [port for port in self.inner.ports if port != body]
        return tuple(inner) + tuple(net for net in ("VNW", "VPW", "VSUB") if net in self.rings())

    def spice(self):
        body = body_pin(self.inner)
        tie = self.tie()
        nets = [tie if port == body else port for port in self.inner.ports]
        lines = [self.inner.spice().rstrip("\n"), "",
                 f"* {self.name}: drawn by odegen",
                 f".subckt {self.name} {' '.join(self.ports)}",
                 f"X1 {' '.join(nets)} {self.inner.name}",
                 f".ends {self.name}", ""]
        return "\n".join(lines)

    # drawing
    def drawing(self):
        return self._draw()[0]

    def _draw(self):
        """The drawing, the ring list and the deep n-well's box (None without one)."""
        drawing = Drawing(self.name)
        inner = self.inner.drawing()
        body, tie = body_pin(self.inner), self.tie()
        drawing.rects = list(inner.rects)
        drawing.pins = [(tie if net == body else net,) + tuple(rest) for net, *rest in inner.pins]
        drawing.blocks = list(inner.blocks)
        record = []
        dnwell = None

        width = nm(self.width)
        gap = nm(tech.guard_gap)
        box = inner.bbox()
        well = body_well(self.inner)
        held = {}

        if self.deep_nwell:
            vpw = _grow(box, gap + width)
            held["VPW"] = _ring(drawing, "VPW", vpw, width, "p", record)

            # n-well ring over the deep n-well's edge, its n+ tap in the middle
            inside, outside = nm(tech.nwell_6), nm(tech.nwell_5a)
            band = max(inside + outside, width + 2 * nm(tech.nwell_5))
            nwell_inner = _grow(vpw, gap)
            nwell_outer = _grow(nwell_inner, band)
            margin = (band - width) // 2 // 5 * 5
            vnw = _grow(nwell_inner, margin + width)
            held["VNW"] = _ring(drawing, "VNW", vnw, width, "n", record)
            _band(drawing, "nwell", nwell_outer, band)
            edge = _grow(nwell_inner, inside + (band - inside - outside) // 2 // 5 * 5)
            drawing.rect("dnwell", *edge)
            record.append({"net": "VNW", "layer": "nwell", "outer": list(nwell_outer),
                           "inner": list(_grow(nwell_outer, -band))})
            dnwell = edge
            vsub = _grow(nwell_outer, gap + width)
        else:
            outer = box
            if well == "n":
                vnw = _grow(box, gap + width)
                held["VNW"] = _ring(drawing, "VNW", vnw, width, "n", record)
                grow = nm(tech.nwell_5)
                well_box = _grow(vnw, grow)
                drawing.rect("nwell", *well_box)
                outer = well_box
            vsub = _grow(outer, gap + width)
        held["VSUB"] = _ring(drawing, "VSUB", vsub, width, "p", record)

        if tie is not None:
            self._tie(drawing, inner, held[tie], width)
        return drawing, record, dnwell

    def _tie(self, drawing, inner, ring, width):
        """met2 straps from the inner cell's body ring to the ring that holds it, one on each side."""
        body = body_pin(self.inner)
        sides = [box for net, layer, *box in inner.pins if net == body and layer == "met1"]
        if len(sides) != 4:
            raise DesignError(f"{self.name}: the body of {self.inner.name} is no ring of four sides")
        x0, y0, x1, y1 = (min(s[0] for s in sides), min(s[1] for s in sides),
                          max(s[2] for s in sides), max(s[3] for s in sides))
        inner_width = min(min(s[2] - s[0], s[3] - s[1]) for s in sides)
        cx, cy = (x0 + x1) // 2 // 5 * 5, (y0 + y1) // 2 // 5 * 5
        half = TIE // 2
        straps = [
            (cx - half, ring[1], cx + half, y0 + inner_width, (cx, ring[1] + width // 2), (cx, y0 + inner_width // 2)),
            (cx - half, y1 - inner_width, cx + half, ring[3], (cx, ring[3] - width // 2), (cx, y1 - inner_width // 2)),
            (ring[0], cy - half, x0 + inner_width, cy + half, (ring[0] + width // 2, cy), (x0 + inner_width // 2, cy)),
            (x1 - inner_width, cy - half, ring[2], cy + half, (ring[2] - width // 2, cy), (x1 - inner_width // 2, cy)),
        ]
        for a, b, c, d, outer_end, inner_end in straps:
            drawing.rect("met2", a, b, c, d)
            for px, py in (outer_end, inner_end):
                # two cuts along the ring's side
                cut_pair(drawing, "via", VIA, VIA_SPACE, px, py, vertical=not (b == ring[1] or d == ring[3]))

    def ring_list(self):
        """The rings as the rings check reads them: net, layer, and the outer and inner edge of each band, in nm."""
        _, record, dnwell = self._draw()
        return {"cell": self.name, "rings": record, "dnwell": list(dnwell) if dnwell else None}

    def emit(self, out="build"):
        """Write build/spice, build/gds and build/lef views of this object, and build/rings/NAME.json."""
        uses = {net: ("POWER" if net == "VNW" else "GROUND") for net in self.rings()}
        paths = emit_views(self, out, uses)
        path = Path(out) / "rings" / f"{self.name}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(self.ring_list(), indent=1) + "\n")
        return paths + (path,)


def body_well(cell):
    """'p' for a body in the substrate or p-well, 'n' for a body in the cell's own n-well, None for none."""
    if isinstance(cell, MimArray):
        return None
    if isinstance(cell, XhighPoString):
        return "p"
    return "p" if tech.DEVICES[cell.device]["type"] == "n" else "n"


def body_pin(cell):
    return None if body_well(cell) is None else "B"


def _grow(box, amount):
    return (box[0] - amount, box[1] - amount, box[2] + amount, box[3] + amount)


def _band(drawing, layer, outer, width):
    """A closed band of one layer, four sides overlapping at the corners."""
    x0, y0, x1, y1 = outer
    for side in ((x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
                 (x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1)):
        drawing.rect(layer, *side)


def _ring(drawing, net, outer, width, tap_type, record):
    """A contacted tap ring: four sides of tap, li, met1 (the pin) and implant, overlapping at the corners."""
    x0, y0, x1, y1 = outer
    sides = [
        ((x0, y0, x1, y0 + width), "x"),
        ((x0, y1 - width, x1, y1), "x"),
        ((x0, y0, x0 + width, y1), "y"),
        ((x1 - width, y0, x1, y1), "y"),
    ]
    for box, along in sides:
        _side(drawing, net, box, width, tap_type, along)
    ring_implant(drawing, outer, width, tap_type)

    inner = _grow(outer, -width)
    for layer in RING_LAYERS:
        record.append({"net": net, "layer": layer, "outer": list(outer), "inner": list(inner)})
    return outer


def _side(drawing, net, box, width, tap_type, along):
    """One side of a ring with its contacts; a side along y leaves the corners to the sides along x."""
    a, b, c, d = box
    drawing.rect("tap", a, b, c, d)
    drawing.rect("li", a, b, c, d)
    drawing.pin(net, "met1", a, b, c, d)

    for layer, size, pitch, margin in (("licon", LICON, LICON_PITCH, nm(tech.licon_7)),
                                       ("mcon", MCON, MCON_PITCH, nm(tech.m1_5))):
        rows = spread(nm(tech.licon_7), width - nm(tech.licon_7), size, pitch)
        if along == "x":
            for row in rows:
                for x in spread(a + margin, c - margin, size, pitch):
                    drawing.rect(layer, x, b + row, x + size, b + row + size)
        else:
            for row in rows:
                for y in spread(b + width + size, d - width - size, size, pitch):
                    drawing.rect(layer, a + row, y, a + row + size, y + size)
