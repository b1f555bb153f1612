"""The res_xhigh_po string: equal segments in series, dummies at both ends, and the body ring.

Each segment is a vertical poly stripe with a contact head at each end, and
metal links join neighbouring heads at alternate ends, so the string runs up
one segment and down the next from P to N. Dummy stripes close the row with
both heads tied to the p+ tap ring, the body B. Coordinates are integer nm.
"""

import numbers
from dataclasses import dataclass

from odegen import tech
from odegen.drawing import Drawing
from odegen.errors import DesignError
from odegen.fingers import RING, draw_ring, spread
from odegen.tech import nm
from odegen.views import check_count, check_kit, check_length, emit_views, size_text

MAX_SEGMENTS = 32
MAX_DUMMIES = 2

# The marker ends on the inner edge of the contact cut, as Magic writes the device.
CUT_WIDTH = nm(tech.licon_1b)                                    # 190
CUT_LENGTH = nm(tech.licon_1c)                                   # 2000
HEAD = nm(tech.licon_1c + tech.licon_8a)                         # 2080, poly beyond the marker
LI_REACH = nm(tech.li_5)                                         # head li over the body
GAP = nm(tech.poly_2)                                            # poly between stripes

# Space the cuts of a wide head 0.52 um apart, as the kit's Magic generator
# does, rather than at licon.2b, so a head has the kit cells' count of contacts.
CUT_PITCH = CUT_WIDTH + 520

MCON = nm(tech.ct_1)
MCON_PITCH = nm(tech.ct_1 + tech.ct_2)
VIA = nm(tech.via_1a)
VIA_PITCH = nm(tech.via_1a + tech.via_2)


def _width(owner, value):
    widths = tech.XHIGH_PO["widths"]
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise DesignError(f"{owner}: width must be a number in um, not {value!r}")
    if not any(abs(value - w) < 1e-9 for w in widths):
        raise DesignError(f"{owner}: width {value} um is none of the kit's widths "
                          f"({', '.join(f'{w:g}' for w in widths)} um)")


@dataclass(frozen=True)
class XhighPoString:
    """segments res_xhigh_po segments of width x length um in series, and
    dummies dummy segments of the same size at each end of the row."""

    width: float
    length: float
    segments: int = 1
    dummies: int = 1
    kit: str = "sky130A"

    ports = ("P", "N", "B")

    def __post_init__(self):
        owner = type(self).__name__
        check_kit(owner, self.kit)
        _width(owner, self.width)
        check_length(owner, "length", self.length, tech.XHIGH_PO["l_min"], tech.XHIGH_PO["l_max"])
        check_count(owner, "segments", self.segments, 1, MAX_SEGMENTS)
        check_count(owner, "dummies", self.dummies, 1, MAX_DUMMIES)

    @property
    def name(self):
        return (f"res_xhigh_po_w{size_text(self.width)}_l{size_text(self.length)}"
                f"_s{self.segments}_d{self.dummies}")

    @property
    def model(self):
        return f"{tech.XHIGH_PO['model']}_{size_text(self.width)}"

    def stripes(self):
        """(bottom net, top net, r0 net, r1 net) of every stripe, left to right.

        r0 is the end nearer P; a dummy has B everywhere.
        """
        nodes = ["P"] + [f"n{k}" for k in range(1, self.segments)] + ["N"]
        dummy = ("B", "B", "B", "B")
        active = []
        for k in range(self.segments):
            entry, exit_ = nodes[k], nodes[k + 1]
            bottom, top = (entry, exit_) if k % 2 == 0 else (exit_, entry)
            active.append((bottom, top, entry, exit_))
        return [dummy] * self.dummies + active + [dummy] * self.dummies

    def spice(self):
        lines = [f"* {self.name}: drawn by odegen", f".subckt {self.name} {' '.join(self.ports)}"]
        for count, (_bottom, _top, r0, r1) in enumerate(self.stripes(), start=1):
            lines.append(f"X{count} {r0} {r1} B {self.model} l={self.length:g}")
        lines += [f".ends {self.name}", ""]
        return "\n".join(lines)

    def drawing(self):
        drawing = Drawing(self.name)
        w, length = nm(self.width), nm(self.length)
        stripes = self.stripes()
        xs = [(j * (w + GAP), j * (w + GAP) + w) for j in range(len(stripes))]
        heads = {
            "bottom": (-HEAD, LI_REACH),
            "top": (length - LI_REACH, length + HEAD),
        }

        # stripes and their heads
        for x0, x1 in xs:
            drawing.rect("poly", x0, -HEAD, x1, length + HEAD)
            drawing.rect("poly_res", x0, 0, x1, length)
            cuts = spread(x0 + nm(tech.licon_8a), x1 - nm(tech.licon_8a), CUT_WIDTH, CUT_PITCH)
            for cut_bottom in (-CUT_LENGTH, length):
                for cx in cuts:
                    drawing.rect("licon", cx, cut_bottom, cx + CUT_WIDTH, cut_bottom + CUT_LENGTH)
            for h0, h1 in heads.values():
                _strap(drawing, x0, h0, x1, h1)

        # links between neighbouring heads of one net
        for end, (h0, h1) in heads.items():
            side = 0 if end == "bottom" else 1
            for j in range(len(stripes) - 1):
                if stripes[j][side] == stripes[j + 1][side]:
                    drawing.rect("li", xs[j][0], h0, xs[j + 1][1], h1)
                    drawing.rect("met1", xs[j][0], h0, xs[j + 1][1], h1)

        # end pins
        for j, stripe in enumerate(stripes):
            for end, (h0, h1) in heads.items():
                net = stripe[0 if end == "bottom" else 1]
                if net in ("P", "N"):
                    x0, x1 = xs[j]
                    for vx in spread(x0 + nm(tech.via_5a), x1 - nm(tech.via_5a), VIA, VIA_PITCH):
                        for vy in spread(h0 + nm(tech.via_5a), h1 - nm(tech.via_5a), VIA, VIA_PITCH):
                            drawing.rect("via", vx, vy, vx + VIA, vy + VIA)
                    drawing.pin(net, "met2", x0, h0, x1, h1)

        # bodies closed to routing, heads open
        drawing.block(xs[0][0], LI_REACH, xs[-1][1], length - LI_REACH)

        # Implants over the row. The urpm is always wider than urpm.1a, since
        # the row has at least three stripes.
        poly = drawing.bbox(["poly"])
        npc = nm(tech.rpm_5)
        drawing.rect("npc", poly[0] - npc, poly[1] - npc, poly[2] + npc, poly[3] + npc)
        urpm = nm(tech.rpm_3)
        drawing.rect("urpm", poly[0] - urpm, poly[1] - urpm, poly[2] + urpm, poly[3] + urpm)

        # Body ring. Its gap from the urpm keeps the tap 0.6 um from the poly
        # (poly.9), and one psdm over the whole cell covers resistor and tap.
        ring = draw_ring(drawing, drawing.bbox(["poly", "li", "met1", "met2", "npc", "urpm"]), "p", "B")
        grow = nm(tech.ring_implant["p"])
        drawing.rect("psdm", ring[0] - grow, ring[1] - grow, ring[2] + grow, ring[3] + grow)

        # dummy heads to the ring's li
        for h0, h1 in heads.values():
            drawing.rect("li", ring[0] + RING // 2, h0, xs[0][1], h1)
            drawing.rect("li", xs[-1][0], h0, ring[2] - RING // 2, h1)
        return drawing

    def emit(self, out="build"):
        """Write build/spice, build/gds and build/lef views of this object."""
        return emit_views(self, out, {"B": "GROUND"})


def _strap(drawing, x0, y0, x1, y1):
    """li over a head, and mcons up to met1 over the same footprint."""
    drawing.rect("li", x0, y0, x1, y1)
    margin = nm(tech.m1_5)
    for mx in spread(x0 + margin, x1 - margin, MCON, MCON_PITCH):
        for my in spread(y0 + margin, y1 - margin, MCON, MCON_PITCH):
            drawing.rect("mcon", mx, my, mx + MCON, my + MCON)
    drawing.rect("met1", x0, y0, x1, y1)
