"""Finger rows: one diffusion strip with vertical poly fingers, and the body ring.

A row is drawn from a list of source/drain strip nets and a list of gates
between them. Each strip carries a contact column up to met1, and its met1
strap runs up or down to a met2 bus of its net; each gate reaches a poly bar
on its side. Dummy fingers share their strips with the row's edge net and
their gates go to the body ring. The met3 pins stand beside the rows, off
every gate, and rows are stacked with a contacted tap strip between them so
that no diffusion is far from a tap. Coordinates are integer nm.
"""

from dataclasses import dataclass, field

from odegen import tech
from odegen.tech import nm

# contact and strap sizes
LICON = nm(tech.licon_1)
LICON_PITCH = nm(tech.licon_1 + tech.licon_2)
MCON = nm(tech.ct_1)
MCON_PITCH = nm(tech.ct_1 + tech.ct_2)
VIA = nm(tech.via_1a)
VIA2 = nm(tech.via2_1a)

END_STRIP = nm(tech.licon_5c + tech.licon_1 + tech.licon_11)       # 285
INNER_STRIP = nm(2 * tech.licon_11 + tech.licon_1)                 # 280
VIA_SPACE = nm(tech.via_2)
VIA2_SPACE = nm(tech.via2_2)
STRAP = 260                                                        # met1 over a strip
BUS = 600                                                          # met2 bus height, room for two vias
BUS_SPACE = 200
CHANNEL_MARGIN = 400                                               # diffusion or bar to the first bus
BAR = nm(tech.licon_1 + 2 * tech.licon_8a)                         # 330, poly bar height
LI_BAR = nm(tech.licon_1 + 2 * tech.licon_5a)                      # 250
M1_BAR = nm(tech.ct_1 + 2 * tech.m1_5)                             # 290
DUMMY_GAP = 250                                                    # diffusion to the dummy bar
DUMMY_REACH = 500                                                  # dummy bar beyond the diffusion
RING = 410
RING_GAP = 400
PIN_WIDTH = 2 * VIA2 + VIA2_SPACE + 2 * nm(tech.m3_4)            # 730, two via2 side by side
PIN_SPACE = 300
CORE_MARGIN = 200                                                  # dummy bar end to the device area's edge
TAP_GAP = 400                                                      # row to the tap strip between rows
BUS_OVERHANG = 200                                                 # buses and bars beyond the diffusion or pins
PIN_OVERHANG = 100                                                 # met3 pins beyond the content


@dataclass
class Row:
    """One drawn row: strips[i] is the net of strip i, gates[j] sits between
    strips j and j+1 and is (net, side) with side 'top', 'bottom' or 'dummy'.
    lengths, where given, holds each gate's length; otherwise every gate is l
    long."""

    strips: list
    gates: list
    w: int
    l: int
    top_buses: list
    bottom_buses: list
    top_bar: str = None
    bottom_bar: str = None
    lengths: list = None
    # filled when drawn
    y0: int = 0
    bus_y: dict = field(default_factory=dict)
    dummy_li: list = field(default_factory=list)

    def gate_length(self, j):
        return self.lengths[j] if self.lengths else self.l
    bottom: int = 0
    top: int = 0


def spread(start, stop, size, pitch):
    """Lower edges of as many cuts of `size` at `pitch` as fit in [start, stop], centred on the 5 nm grid."""
    count = (stop - start - size) // pitch + 1
    if count < 1:
        raise ValueError(f"no room for a {size} nm cut in {stop - start} nm")
    span = (count - 1) * pitch + size
    first = start + ((stop - start - span) // 2) // 5 * 5
    return [first + i * pitch for i in range(count)]


def cut_pair(drawing, layer, size, space, cx, cy, vertical):
    """Two cuts centred on (cx, cy), one above the other or side by side."""
    span = (2 * size + space) // 2
    for k in range(2):
        step = k * (size + space)
        x, y = (cx - size // 2, cy - span + step) if vertical else (cx - span + step, cy - size // 2)
        drawing.rect(layer, x, y, x + size, y + size)


def strip_x(row):
    """x edges of every strip and every gate, starting at 0."""
    strips, gates = [], []
    x = 0
    last = len(row.strips) - 1
    for i in range(len(row.strips)):
        width = END_STRIP if i in (0, last) else INNER_STRIP
        strips.append((x, x + width))
        x += width
        if i < last:
            length = row.gate_length(i)
            gates.append((x, x + length))
            x += length
    return strips, gates


def channel_height(buses):
    if not buses:
        return CHANNEL_MARGIN
    return 2 * CHANNEL_MARGIN + len(buses) * BUS + (len(buses) - 1) * BUS_SPACE


def row_extent(row):
    """Height below the diffusion and above it, bars included."""
    below = channel_height(row.bottom_buses) + (BAR if row.bottom_bar else 0)
    above = max(channel_height(row.top_buses), DUMMY_GAP + BAR + CHANNEL_MARGIN) + (BAR if row.top_bar else 0)
    return below, above


def draw_row(drawing, row, y0, inner, outer, pins):
    """Draw `row` with its diffusion's lower edge at y0.

    Buses and the metal of the gate bars cover the x range outer, which
    reaches the pins; the poly and li of the bars cover inner, which is the
    diffusion and a little more. pins maps each net to the x ranges of its
    met3 pin strips, where the bars get their vias.
    """
    w = row.w
    row.y0 = y0
    strips, gates = strip_x(row)
    left, right = strips[0][0], strips[-1][1]
    drawing.rect("diff", left, y0, right, y0 + w)
    below, above = row_extent(row)
    row.bottom, row.top = y0 - below, y0 + w + above

    # buses
    for side, buses in (("top", row.top_buses), ("bottom", row.bottom_buses)):
        for k, net in enumerate(buses):
            if side == "top":
                bottom = y0 + w + CHANNEL_MARGIN + k * (BUS + BUS_SPACE)
            else:
                bottom = y0 - CHANNEL_MARGIN - BUS - k * (BUS + BUS_SPACE)
            row.bus_y.setdefault(net, []).append((bottom, bottom + BUS))
            drawing.rect("met2", outer[0], bottom, outer[1], bottom + BUS)

    # strip contacts, and straps with two vias onto each bus of their net
    licons = spread(y0 + nm(tech.licon_5c), y0 + w - nm(tech.licon_5c), LICON, LICON_PITCH)
    li_bottom = min(y0, licons[0] - nm(tech.li_5))
    li_top = max(y0 + w, licons[-1] + LICON + nm(tech.li_5))
    mcons = spread(li_bottom, li_top, MCON, MCON_PITCH)
    for (x0, x1), net in zip(strips, row.strips):
        if x1 - x0 == END_STRIP:
            cx = x0 + nm(tech.licon_5c) if x0 == left else x1 - nm(tech.licon_5c) - LICON
        else:
            cx = x0 + nm(tech.licon_11)
        for y in licons:
            drawing.rect("licon", cx, y, cx + LICON, y + LICON)
        drawing.rect("li", cx, li_bottom, cx + LICON, li_top)
        for y in mcons:
            drawing.rect("mcon", cx, y, cx + MCON, y + MCON)
        middle = cx + LICON // 2
        s0, s1 = middle - STRAP // 2, middle + STRAP // 2
        m1_bottom = mcons[0] - nm(tech.m1_5)
        m1_top = mcons[-1] + MCON + nm(tech.m1_5)
        reach = VIA + VIA_SPACE // 2 + nm(tech.via_5a)
        for b0, b1 in row.bus_y[net]:
            centre = (b0 + b1) // 2
            m1_top = max(m1_top, centre + reach)
            m1_bottom = min(m1_bottom, centre - reach)
            cut_pair(drawing, "via", VIA, VIA_SPACE, middle, centre, vertical=True)
        drawing.rect("met1", s0, m1_bottom, s1, m1_top)

    # gates
    endcap = nm(tech.poly_8)
    top_bar = (row.top, row.top - BAR) if row.top_bar else None
    bottom_bar = (row.bottom, row.bottom + BAR) if row.bottom_bar else None
    dummy_bar = (y0 + w + DUMMY_GAP, y0 + w + DUMMY_GAP + BAR)
    for (x0, x1), (net, side) in zip(gates, row.gates):
        low, high = y0 - endcap, y0 + w + endcap
        if side == "top":
            high = top_bar[0]
        elif side == "bottom":
            low = bottom_bar[0]
        elif side == "dummy":
            high = dummy_bar[1]
        drawing.rect("poly", x0, low, x1, high)

    # gate bars, with two vias to met2 under each pin of their net
    for bar, net in ((top_bar, row.top_bar), (bottom_bar, row.bottom_bar)):
        if bar is None:
            continue
        b0, b1 = sorted(bar)
        drawing.rect("poly", inner[0], b0, inner[1], b1)
        ly = b0 + nm(tech.licon_8a)
        cuts = spread(inner[0] + nm(tech.li_5), inner[1] - nm(tech.li_5), LICON, LICON_PITCH)
        for x in cuts:
            drawing.rect("licon", x, ly, x + LICON, ly + LICON)
        drawing.rect("npc", inner[0] - 100, ly - nm(tech.npc_4), inner[1] + 100, ly + LICON + nm(tech.npc_4))
        middle = (b0 + b1) // 2
        drawing.rect("li", inner[0], middle - LI_BAR // 2, inner[1], middle + LI_BAR // 2)
        my = middle - MCON // 2
        for x in spread(inner[0] + nm(tech.m1_5), inner[1] - nm(tech.m1_5), MCON, MCON_PITCH):
            drawing.rect("mcon", x, my, x + MCON, my + MCON)
        drawing.rect("met1", outer[0], middle - M1_BAR // 2, outer[1], middle + M1_BAR // 2)
        drawing.rect("met2", outer[0], middle - BUS // 4, outer[1], middle + BUS // 4)
        row.bus_y.setdefault(net, []).append((middle - BUS // 4, middle + BUS // 4))
        for px0, px1 in pins[net]:
            cut_pair(drawing, "via", VIA, VIA_SPACE, (px0 + px1) // 2, middle, vertical=False)

    # dummy gates to the body ring
    dummies = [g for g, (net, side) in zip(gates, row.gates) if side == "dummy"]
    for group in (
        [g for g in dummies if g[0] < (left + right) // 2],
        [g for g in dummies if g[0] >= (left + right) // 2],
    ):
        if not group:
            continue
        outward = -1 if group[0][0] < (left + right) // 2 else 1
        if outward < 0:
            b0, b1 = left - DUMMY_REACH, group[-1][1]
            lx = left - DUMMY_REACH + nm(tech.licon_8)
        else:
            b0, b1 = group[0][0], right + DUMMY_REACH
            lx = right + DUMMY_REACH - nm(tech.licon_8) - LICON
        drawing.rect("poly", b0, dummy_bar[0], b1, dummy_bar[1])
        ly = dummy_bar[0] + nm(tech.licon_8a)
        drawing.rect("licon", lx, ly, lx + LICON, ly + LICON)
        drawing.rect("npc", lx - nm(tech.npc_4), ly - nm(tech.npc_4), lx + LICON + nm(tech.npc_4), ly + LICON + nm(tech.npc_4))
        row.dummy_li.append((outward, lx, ly))


def draw_ring(drawing, box, tap_type, body_net):
    """A tap ring with li and met1 around `box`, and the body's implant; returns its outer box."""
    x0, y0, x1, y1 = box[0] - RING_GAP - RING, box[1] - RING_GAP - RING, box[2] + RING_GAP + RING, box[3] + RING_GAP + RING
    sides = [
        (x0, y0, x1, y0 + RING),
        (x0, y1 - RING, x1, y1),
        (x0, y0, x0 + RING, y1),
        (x1 - RING, y0, x1, y1),
    ]
    for a, b, c, d in sides:
        drawing.rect("tap", a, b, c, d)
        drawing.rect("li", a, b, c, d)
        drawing.pin(body_net, "met1", a, b, c, d)
    ring_implant(drawing, (x0, y0, x1, y1), RING, tap_type)

    # contacts, horizontal sides over the full length, vertical ones between
    edge = (RING - LICON) // 2 // 5 * 5
    for b in (y0, y1 - RING):
        for x in spread(x0 + nm(tech.licon_7), x1 - nm(tech.licon_7), LICON, LICON_PITCH):
            drawing.rect("licon", x, b + edge, x + LICON, b + edge + LICON)
        for x in spread(x0 + nm(tech.m1_5), x1 - nm(tech.m1_5), MCON, MCON_PITCH):
            drawing.rect("mcon", x, b + edge, x + MCON, b + edge + MCON)
    for a in (x0, x1 - RING):
        for y in spread(y0 + RING + LICON, y1 - RING - LICON, LICON, LICON_PITCH):
            drawing.rect("licon", a + edge, y, a + edge + LICON, y + LICON)
        for y in spread(y0 + RING + MCON, y1 - RING - MCON, MCON, MCON_PITCH):
            drawing.rect("mcon", a + edge, y, a + edge + MCON, y + MCON)
    return (x0, y0, x1, y1)


def ring_implant(drawing, outer, width, tap_type):
    """The implant of a tap ring: out to the cell's outline on the outer side, nsd.8 on the inner one."""
    x0, y0, x1, y1 = outer
    out, inside = nm(tech.ring_implant[tap_type]), nm(tech.nsdm_enc)
    implant = "nsdm" if tap_type == "n" else "psdm"
    a0, b0, a1, b1 = x0 - out, y0 - out, x1 + out, y1 + out
    c0, d0, c1, d1 = x0 + width + inside, y0 + width + inside, x1 - width - inside, y1 - width - inside
    for box in ((a0, b0, a1, d0), (a0, d1, a1, b1), (a0, b0, c0, b1), (c1, b0, a1, b1)):
        drawing.rect(implant, *box)


def tap_strip(drawing, x0, y0, x1, tap_type):
    """A contacted tap strip of the ring's height from x0 to x1, for between rows."""
    y1 = y0 + RING
    drawing.rect("tap", x0, y0, x1, y1)
    drawing.rect("li", x0, y0, x1, y1)
    drawing.rect("met1", x0, y0, x1, y1)
    enclosure = nm(tech.nsdm_enc)
    drawing.rect("nsdm" if tap_type == "n" else "psdm", x0 - enclosure, y0 - enclosure, x1 + enclosure, y1 + enclosure)
    edge = (RING - LICON) // 2 // 5 * 5
    for x in spread(x0 + nm(tech.licon_7), x1 - nm(tech.licon_7), LICON, LICON_PITCH):
        drawing.rect("licon", x, y0 + edge, x + LICON, y0 + edge + LICON)

    # Keep the end cuts ct.2 from the mcon of the ring's sides, which stand RING - edge - MCON
    # (120 nm) beyond the strip's ends. The m1_5 margin alone left 180 nm at some lengths.
    margin = max(nm(tech.m1_5), nm(tech.ct_2) - (RING - edge - MCON))
    for x in spread(x0 + margin, x1 - margin, MCON, MCON_PITCH):
        drawing.rect("mcon", x, y0 + edge, x + MCON, y0 + edge + MCON)


def pin_columns(left_nets, right_nets, core):
    """x ranges of the met3 pins beside the device area core: left_nets from the outside in, right_nets from the inside out."""
    pitch = PIN_WIDTH + PIN_SPACE
    pins = {}
    for k, net in enumerate(reversed(left_nets)):
        x1 = core[0] - PIN_SPACE - k * pitch
        pins.setdefault(net, []).append((x1 - PIN_WIDTH, x1))
    for k, net in enumerate(right_nets):
        x0 = core[1] + PIN_SPACE + k * pitch
        pins.setdefault(net, []).append((x0, x0 + PIN_WIDTH))
    return pins


def draw_cell(drawing, rows, left_nets, right_nets, polarity, lvt):
    """Stack rows with tap strips between them, draw the pins beside them, the body ring, implants and wells."""
    strips, _ = strip_x(rows[0])
    left, right = strips[0][0], strips[-1][1]
    core = (left - DUMMY_REACH - CORE_MARGIN, right + DUMMY_REACH + CORE_MARGIN)
    pins = pin_columns(left_nets, right_nets, core)
    edges = [x for ranges in pins.values() for pair in ranges for x in pair]
    outer = (min(edges) - BUS_OVERHANG, max(edges) + BUS_OVERHANG)
    inner = (left - BUS_OVERHANG, right + BUS_OVERHANG)

    # rows, bottom up, with room for a tap strip between two rows
    y = 0
    taps = []
    for k, row in enumerate(rows):
        below, above = row_extent(row)
        y += below
        draw_row(drawing, row, y, inner, outer, pins)
        y += row.w + above
        if k < len(rows) - 1:
            taps.append(y + TAP_GAP)
            y += 2 * TAP_GAP + RING
    bottom, top = rows[0].bottom, rows[-1].top
    drawing.block(core[0], bottom, core[1], top)

    # pins, with two via2 onto each bus or bar of their net
    for net, ranges in pins.items():
        for px0, px1 in ranges:
            drawing.pin(net, "met3", px0, bottom - PIN_OVERHANG, px1, top + PIN_OVERHANG)
            for row in rows:
                for b0, b1 in row.bus_y.get(net, []):
                    cut_pair(drawing, "via2", VIA2, VIA2_SPACE, (px0 + px1) // 2, (b0 + b1) // 2, vertical=False)

    tap_type = "p" if polarity == "n" else "n"
    ring = draw_ring(drawing, drawing.bbox(["diff", "poly", "li", "met1", "met2", "met3", "npc"]), tap_type, "B")
    for tap_y in taps:
        tap_strip(drawing, ring[0] + RING, tap_y, ring[2] - RING, tap_type)

    # dummy gates reach the ring's li
    for row in rows:
        for outward, lx, ly in row.dummy_li:
            if outward < 0:
                drawing.rect("li", ring[0] + RING // 2, ly, lx + LICON + nm(tech.li_5), ly + LICON)
            else:
                drawing.rect("li", lx - nm(tech.li_5), ly, ring[2] - RING // 2, ly + LICON)

    # implants over each row's diffusion, and the well
    enclosure = nm(tech.nsdm_enc)
    grow = nm(tech.lvtn_4b)
    for row in rows:
        strips, _ = strip_x(row)
        x0, x1, y0, y1 = strips[0][0], strips[-1][1], row.y0, row.y0 + row.w
        drawing.rect("nsdm" if polarity == "n" else "psdm", x0 - enclosure, y0 - enclosure, x1 + enclosure, y1 + enclosure)
        if lvt:
            drawing.rect("lvtn", x0 - grow, y0 - grow, x1 + grow, y1 + grow)
    if polarity == "p":
        grow = nm(tech.nwell_5)
        drawing.rect("nwell", ring[0] - grow, ring[1] - grow, ring[2] + grow, ring[3] + grow)
    return ring
