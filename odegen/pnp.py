"""The pnp_05v5 3x3 array: one centre unit and eight around it in one n-well base.

Each p+ emitter sits in its own cell of an n+ base tap grid, and a p+ ring in
the substrate collects. A met2 loop joins the eight outer emitters and leaves
left and right, while the centre emitter rises to met3 and leaves up and down,
so the drawing is mirror-symmetric about both axes. Coordinates are integer nm,
with the centre unit's centre at the origin.
"""

import numbers
from dataclasses import dataclass

from odegen import tech
from odegen.drawing import Drawing
from odegen.errors import DesignError
from odegen.fingers import LICON, LICON_PITCH, MCON, MCON_PITCH, RING, RING_GAP, VIA, VIA2, VIA2_SPACE, VIA_SPACE
from odegen.fingers import draw_ring, spread
from odegen.tech import nm
from odegen.views import check_kit, emit_views, size_text

SIDE = 3
CENTRE = (1, 1)

# The emitter stands RING_GAP from the base tap on every side, so that the grid
# is the tap ring of fingers.draw_ring repeated. That is well beyond difftap.3
# and keeps the emitter's psdm 0.15 um from the base's nsdm.
TAP = RING
EMITTER_GAP = RING_GAP
MARKER = EMITTER_GAP + TAP // 2 - 105              # unit markers stop 0.105 um short of a strip's middle
WIRE = 800                                        # met2 loop, met3 strip and pin width
PIN_GAP = 400                                     # collector ring to the met3 pins


def _emitter_side(owner, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise DesignError(f"{owner}: w must be a number in um, not {value!r}")
    sizes = tech.PNP
    if not any(abs(value - size) < 1e-9 for size in sizes):
        raise DesignError(f"{owner}: w = {value} um is none of the kit's pnp_05v5 emitters "
                          f"({', '.join(f'{size:.2f}' for size in sizes)} um)")


def _cuts(drawing, layer, x0, y0, x1, y1, size, pitch):
    """As many cuts as fit in the box, on both axes."""
    for x in spread(x0, x1, size, pitch):
        for y in spread(y0, y1, size, pitch):
            drawing.rect(layer, x, y, x + size, y + size)


def _cut_square(drawing, layer, size, space, cx, cy):
    """Two by two cuts centred on (cx, cy)."""
    span = 2 * size + space
    _cuts(drawing, layer, cx - span // 2, cy - span // 2, cx + span // 2, cy + span // 2, size, size + space)


@dataclass(frozen=True)
class PnpArray:
    """Nine pnp_05v5 units with square emitters of w um (0.68 or 3.40) in 3 x 3.

    The centre unit is one device with emitter E1, and the eight around it are
    the other, with their emitters joined as E2. All nine share the base B and
    the collector C.
    """

    w: float
    kit: str = "sky130A"

    ports = ("E1", "E2", "B", "C")

    def __post_init__(self):
        owner = type(self).__name__
        check_kit(owner, self.kit)
        _emitter_side(owner, self.w)

    @property
    def size(self):
        return min(tech.PNP, key=lambda side: abs(side - self.w))

    @property
    def model(self):
        return tech.PNP[self.size]["model"]

    @property
    def name(self):
        side = size_text(self.size)
        return f"pnp_05v5_w{side}_l{side}_{SIDE}x{SIDE}"

    def pitch(self):
        return nm(self.size) + 2 * EMITTER_GAP + TAP

    def units(self):
        """(emitter net, x0, y0, x1, y1) of every emitter, bottom row first."""
        pitch, half = self.pitch(), nm(self.size) // 2
        units = []
        for i in range(SIDE):
            for j in range(SIDE):
                cx, cy = (j - CENTRE[1]) * pitch, (i - CENTRE[0]) * pitch
                net = "E1" if (i, j) == CENTRE else "E2"
                units.append((net, cx - half, cy - half, cx + half, cy + half))
        return units

    def spice(self):
        lines = [f"* {self.name}: drawn by odegen", f".subckt {self.name} {' '.join(self.ports)}"]
        for k, (net, *_box) in enumerate(self.units(), start=1):
            lines.append(f"X{k} C B {net} {self.model}")
        lines += [f".ends {self.name}", ""]
        return "\n".join(lines)

    def drawing(self):
        drawing = Drawing(self.name)
        pitch = self.pitch()
        units = self.units()

        # emitters
        for net, x0, y0, x1, y1 in units:
            _emitter(drawing, x0, y0, x1, y1)
            cx, cy = (x0 + x1) // 2, (y0 + y1) // 2
            _cut_square(drawing, "via", VIA, VIA_SPACE, cx, cy)

        # base tap grid, its outer ring the pin B
        array = (units[0][1], units[0][2], units[-1][3], units[-1][4])
        ring = draw_ring(drawing, array, "n", "B")
        inner = (ring[0] + TAP, ring[1] + TAP, ring[2] - TAP, ring[3] - TAP)
        middles = [(k - CENTRE[1]) * pitch + pitch // 2 for k in range(SIDE - 1)]
        crossings = [(m - TAP // 2, m + TAP // 2) for m in middles]
        for middle in middles:
            _tap_strip(drawing, inner[0], middle - TAP // 2, inner[2], middle + TAP // 2, horizontal=True)
            _tap_strip(drawing, middle - TAP // 2, inner[1], middle + TAP // 2, inner[3], horizontal=False,
                       breaks=crossings)
        enclosure = nm(tech.nsdm_enc)
        for middle in middles:
            drawing.rect("nsdm", inner[0], middle - TAP // 2 - enclosure, inner[2], middle + TAP // 2 + enclosure)
            drawing.rect("nsdm", middle - TAP // 2 - enclosure, inner[1], middle + TAP // 2 + enclosure, inner[3])
        drawing.block(*inner)

        # One n-well holds all bases. Each unit has a marker of its own: Magic
        # takes a connected piece of marked well as one device, whatever it holds.
        grow = nm(tech.nwell_5)
        well = (ring[0] - grow, ring[1] - grow, ring[2] + grow, ring[3] + grow)
        drawing.rect("nwell", *well)
        for _net, x0, y0, x1, y1 in units:
            drawing.rect("pnp", x0 - MARKER, y0 - MARKER, x1 + MARKER, y1 + MARKER)

        # collector ring in the substrate
        collector = draw_ring(drawing, well, "p", "C")

        # E2: a met2 loop through the outer emitters, out to the left and right pins
        reach = pitch + WIRE // 2
        drawing.rect("met2", -reach, -reach, reach, -reach + WIRE)
        drawing.rect("met2", -reach, reach - WIRE, reach, reach)
        drawing.rect("met2", -reach, -reach, -reach + WIRE, reach)
        drawing.rect("met2", reach - WIRE, -reach, reach, reach)
        left = collector[0] - PIN_GAP - WIRE
        right = collector[2] + PIN_GAP + WIRE
        drawing.rect("met2", left, -WIRE // 2, -pitch, WIRE // 2)
        drawing.rect("met2", pitch, -WIRE // 2, right, WIRE // 2)
        for x0 in (left, right - WIRE):
            drawing.pin("E2", "met3", x0, collector[1], x0 + WIRE, collector[3])
            _cut_square(drawing, "via2", VIA2, VIA2_SPACE, x0 + WIRE // 2, 0)

        # E1: via2 at the centre, a met3 strip up and down to the pins
        drawing.rect("met2", -WIRE // 2, -WIRE // 2, WIRE // 2, WIRE // 2)
        _cut_square(drawing, "via2", VIA2, VIA2_SPACE, 0, 0)
        bottom = collector[1] - PIN_GAP
        top = collector[3] + PIN_GAP
        drawing.rect("met3", -WIRE // 2, bottom, WIRE // 2, top)
        drawing.pin("E1", "met3", collector[0], bottom - WIRE, collector[2], bottom)
        drawing.pin("E1", "met3", collector[0], top, collector[2], top + WIRE)
        return drawing

    def emit(self, out="build"):
        """Write build/spice, build/gds and build/lef views of this object."""
        return emit_views(self, out, {"C": "GROUND"})


def _emitter(drawing, x0, y0, x1, y1):
    """p+ diffusion with its implant, contacts, li and a met1 pad over the whole emitter."""
    drawing.rect("diff", x0, y0, x1, y1)
    grow = nm(tech.nsdm_enc)
    drawing.rect("psdm", x0 - grow, y0 - grow, x1 + grow, y1 + grow)
    margin = nm(tech.licon_5c)
    licons = spread(x0 + margin, x1 - margin, LICON, LICON_PITCH)
    rows = spread(y0 + margin, y1 - margin, LICON, LICON_PITCH)
    for x in licons:
        for y in rows:
            drawing.rect("licon", x, y, x + LICON, y + LICON)
    margin = nm(tech.m1_5)
    mcons = spread(x0 + margin, x1 - margin, MCON, MCON_PITCH)
    mrows = spread(y0 + margin, y1 - margin, MCON, MCON_PITCH)
    for x in mcons:
        for y in mrows:
            drawing.rect("mcon", x, y, x + MCON, y + MCON)
    li = nm(tech.li_5)
    drawing.rect("li", min(licons[0] - li, mcons[0]), min(rows[0] - li, mrows[0]),
                 max(licons[-1] + LICON + li, mcons[-1] + MCON), max(rows[-1] + LICON + li, mrows[-1] + MCON))
    drawing.rect("met1", x0, y0, x1, y1)


def _tap_strip(drawing, x0, y0, x1, y1, horizontal, breaks=()):
    """An n+ tap strip of the grid with tap, li and met1, and one row of contacts
    along it; breaks are the spans of crossing strips, where a vertical strip
    leaves the contacts to the horizontal one."""
    drawing.rect("tap", x0, y0, x1, y1)
    drawing.rect("li", x0, y0, x1, y1)
    drawing.rect("met1", x0, y0, x1, y1)
    start, stop = (x0, x1) if horizontal else (y0, y1)
    edges = [start] + [edge for span in sorted(breaks) for edge in span] + [stop]
    across = (y0 if horizontal else x0) + (TAP - LICON) // 2 // 5 * 5
    for a, b in zip(edges[::2], edges[1::2]):
        for size, pitch, layer in ((LICON, LICON_PITCH, "licon"), (MCON, MCON_PITCH, "mcon")):
            for along in spread(a + size, b - size, size, pitch):
                if horizontal:
                    drawing.rect(layer, along, across, along + size, across + size)
                else:
                    drawing.rect(layer, across, along, across + size, along + size)
