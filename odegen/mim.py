"""MIM capacitor arrays: equal cap_mim_m3_1 units in common centroid, in a ring of dummies.

Every column of units carries a vertical met4 strip for each group's top plate,
with a DUM strip between any two of them, and a met2 strip under each group's
met4 strip for its bottom plate. A unit has via3 only under its own group's
met4 strip and via2 only under its own met2 strip, so no wire crosses another
on its layer. The strips end on met3 pin buses above and below the array, laid
out so that a 180 degree turn about the centre takes every group's wiring onto
its partner's.
"""

import re
from dataclasses import dataclass

from odegen import tech
from odegen.drawing import Drawing
from odegen.errors import DesignError
from odegen.fingers import spread
from odegen.tech import nm
from odegen.views import check_count, check_kit, check_length, emit_views, size_text

MAX_SIDE = 8
MAX_GROUPS = 4
DUMMY = "DUM"
GROUP_NAME = re.compile(r"[A-Z][A-Z0-9]{0,7}")

# cuts
VIA2 = nm(tech.via2_1a)
VIA2_SPACE = nm(tech.via2_2)
VIA3 = nm(tech.via3_1)
VIA3_PITCH = nm(tech.via3_1 + tech.via3_2)
CAPM_VIA3 = nm(tech.capm_4)

# unit and its plate
PLATE = nm(tech.capm_3)                                            # met3 beyond the capm
TAB = max(nm(tech.capm_5 + tech.via3_1 + tech.via3_5),
          nm(tech.capm_8 + tech.via2_1a + tech.m3_4))              # 430, plate below the capm for its cuts
FOREIGN = nm(tech.capm_11)                                         # capm to met3 of any other plate
GAP_X = nm(2 * tech.capm_3 + tech.capm_2b)                         # 1480, capm to capm
GAP_Y = TAB + FOREIGN                                              # 1770

# strips and buses
STRIP = 350
STRIP_SPACE = nm(tech.m4_2)
STRIP_PITCH = STRIP + STRIP_SPACE
STRIP_MARGIN = 2 * (CAPM_VIA3 - (STRIP - VIA3) // 2)               # capm width beyond the strips
BUS = 800
BUS_SPACE = nm(tech.m3_2)
BUS_CUTS = 2

# met2 pad under a group's strip in each unit's tab, for two via2 side by side
PAD_X = nm(tech.via2_4)
PAD_Y = nm(tech.via2_5)
PAD_CUTS = 2


def top_pin(group):
    return f"{group}_TOP"


def bottom_pin(group):
    return f"{group}_BOT"


def _crowding(grid, group, cell):
    """How crowded cell is with group: 2 for each unit beside it, 1 for each in its row or column."""
    i, j = cell
    score = 0
    for r, line in enumerate(grid):
        for c, name in enumerate(line):
            if name != group or (r, c) == cell:
                continue
            if abs(r - i) <= 1 and abs(c - j) <= 1:
                score += 2
            if r == i or c == j:
                score += 1
    return score


def strip_span(count):
    return count * STRIP + (count - 1) * STRIP_SPACE


@dataclass(frozen=True)
class MimArray:
    """rows x columns active units of w x l um, shared among groups of (name, units).

    Each group's units sit in pairs that are point-symmetric about the array
    centre, so every group's centroid is exactly the centre; when rows x
    columns is odd, the one group with an odd count also takes the middle unit.
    dummies is the width of the dummy ring in units (0 or 1); an array of more
    than one group needs the ring, because its DUM net shields the groups'
    strips from each other.

    Group i's partner is group n-1-i in the order of groups (CSP with CSN and
    CEP with CEN in CSP, CEP, CEN, CSN); the middle group of an odd count has
    none. A 180 degree turn about the centre takes the strips and buses of
    each group onto those of its partner.
    """

    w: float
    l: float
    rows: int
    columns: int
    groups: tuple
    dummies: int = 1
    kit: str = "sky130A"

    model = tech.MIM["model"]

    def __post_init__(self):
        owner = type(self).__name__
        check_kit(owner, self.kit)
        check_length(owner, "w", self.w, tech.MIM["w_min"], tech.mim_max)
        check_length(owner, "l", self.l, tech.MIM["l_min"], tech.mim_max)
        check_count(owner, "rows", self.rows, 1, MAX_SIDE)
        check_count(owner, "columns", self.columns, 1, MAX_SIDE)
        check_count(owner, "dummies", self.dummies, 0, 1)
        object.__setattr__(self, "groups", self._checked_groups(owner))
        if len(self.groups) > 1 and not self.dummies:
            raise DesignError(f"{owner}: {len(self.groups)} groups need dummies=1, because the DUM strips "
                              f"shield the groups' top-plate strips from each other")

        strips = len(self.column_nets(False))
        least = (strip_span(strips) + STRIP_MARGIN) / 1000
        if nm(self.w) < strip_span(strips) + STRIP_MARGIN:
            raise DesignError(f"{owner}: w = {self.w} um leaves no room for {strips} strips "
                              f"over a unit; the least w for them is {least:g} um")

    def _checked_groups(self, owner):
        groups = self.groups
        if isinstance(groups, (str, bytes)) or not isinstance(groups, (tuple, list)):
            raise DesignError(f"{owner}: groups must be a tuple of (name, units) pairs, not {groups!r}")
        if not 1 <= len(groups) <= MAX_GROUPS:
            raise DesignError(f"{owner}: {len(groups)} groups, but 1 to {MAX_GROUPS} are allowed")
        units = self.rows * self.columns
        checked, odd = [], []
        for pair in groups:
            if isinstance(pair, (str, bytes)) or not isinstance(pair, (tuple, list)) or len(pair) != 2:
                raise DesignError(f"{owner}: each group must be a (name, units) pair, not {pair!r}")
            name, count = pair
            if not isinstance(name, str) or not GROUP_NAME.fullmatch(name) or name == DUMMY:
                raise DesignError(f"{owner}: group name {name!r} must be 1 to 8 capitals and digits, "
                                  f"starting with a capital, and not {DUMMY}")
            if name in (n for n, _ in checked):
                raise DesignError(f"{owner}: group {name} is named twice")
            check_count(owner, f"units of {name}", count, 1, units)
            checked.append((name, count))
            if count % 2:
                odd.append(name)
        total = sum(count for _, count in checked)
        if total != units:
            raise DesignError(f"{owner}: the groups hold {total} units, but {self.rows} x {self.columns} = {units}")
        allowed = units % 2
        if len(odd) > allowed:
            raise DesignError(f"{owner}: {', '.join(odd)} {'has' if len(odd) == 1 else 'have'} an odd count of units, "
                              f"but units are placed in pairs about the centre and only an array with an odd "
                              f"number of units has one left over")
        return tuple(checked)

    @property
    def name(self):
        parts = "_".join(f"{name.lower()}x{count}" for name, count in self.groups)
        return (f"mim_w{size_text(self.w)}_l{size_text(self.l)}_r{self.rows}_c{self.columns}"
                f"_{parts}_d{self.dummies}")

    @property
    def ports(self):
        ports = []
        for name, _ in self.groups:
            ports += [top_pin(name), bottom_pin(name)]
        if self.dummies:
            ports.append(DUMMY)
        return tuple(ports)

    def partner(self, group):
        """The group that a 180 degree turn maps group onto, or None for the middle one of an odd count."""
        names = [name for name, _ in self.groups]
        other = names[len(names) - 1 - names.index(group)]
        return None if other == group else other

    def column_nets(self, dummy_column):
        """Nets whose strips run up a column, from left to right in a column that is not reversed."""
        if dummy_column:
            return [DUMMY]
        names = [name for name, _ in self.groups]
        if not self.dummies:
            return names
        if len(names) == 1:
            return names + [DUMMY]
        nets = names[:1]
        for name in names[1:]:
            nets += [DUMMY, name]
        return nets

    def drawn_columns(self):
        return self.columns + 2 * self.dummies

    def reversed_column(self, column):
        """Whether a column takes its strips right to left: the same for columns j and C-1-j, alternating otherwise."""
        return min(column, self.drawn_columns() - 1 - column) % 2 == 1

    def buses(self):
        """Nets of the pin buses above and below the array, each from the array outward.

        The top plates of the first half of the groups and the bottom plates of
        the second half lie above, and the rest below, so that each group's
        buses mirror its partner's. A DUM bus follows every top-plate bus above
        and the bus at the same place below, unless it is the outermost.
        """
        names = [name for name, _ in self.groups]
        half = len(names) // 2
        first = names[:half]
        second = names[len(names) - half:][::-1]
        middle = names[half:len(names) - half]
        above = [top_pin(g) for g in first + middle] + [bottom_pin(g) for g in second]
        below = [top_pin(g) for g in second] + [bottom_pin(g) for g in middle + first]
        if not self.dummies:
            return above, below

        shielded = len(first + middle)
        sides = []
        for side in (above, below):
            buses = [DUMMY]
            for k, net in enumerate(side):
                buses.append(net)
                if k < shielded and k < len(side) - 1:
                    buses.append(DUMMY)
            sides.append(buses)
        return tuple(sides)

    # placement
    def placement(self):
        """Group of every active unit, bottom row first."""
        rows, columns = self.rows, self.columns
        units = rows * columns
        half = units // 2
        grid = [[None] * columns for _ in range(rows)]

        # the lower half, in a serpentine
        cells = []
        for i in range(rows):
            line = [(i, j) for j in range(columns) if i * columns + j < half]
            cells += line if i % 2 == 0 else line[::-1]

        # Give each cell the group that is due along the serpentine and that has the
        # fewest units beside it or in its row and column, to spread every group.
        pairs = {name: count // 2 for name, count in self.groups}
        taken = dict.fromkeys(pairs, 0)
        for slot, (i, j) in enumerate(cells):
            due = [g for g in pairs if pairs[g] * (slot + 1) > taken[g] * half]
            mirror = (rows - 1 - i, columns - 1 - j)
            name = min(due, key=lambda g: (_crowding(grid, g, (i, j)) + _crowding(grid, g, mirror),
                                           taken[g] * half - pairs[g] * (slot + 1)))
            taken[name] += 1
            grid[i][j] = name
            grid[mirror[0]][mirror[1]] = name
        if units % 2:
            grid[rows // 2][columns // 2] = next(name for name, count in self.groups if count % 2)
        return tuple(tuple(row) for row in grid)

    def pitch(self):
        return nm(self.w) + GAP_X, nm(self.l) + GAP_Y

    def units(self):
        """(net, x0, y0, x1, y1) of every unit's capm in nm, dummies included, bottom row first."""
        px, py = self.pitch()
        d = self.dummies
        grid = self.placement()
        units = []
        for i in range(self.rows + 2 * d):
            for j in range(self.columns + 2 * d):
                inside = d <= i < self.rows + d and d <= j < self.columns + d
                net = grid[i - d][j - d] if inside else DUMMY
                x0, y0 = j * px, i * py
                units.append((net, x0, y0, x0 + nm(self.w), y0 + nm(self.l)))
        return units

    def centre(self):
        """Centre of the active units, in um."""
        active = [u for u in self.units() if u[0] != DUMMY]
        x0 = min(u[1] for u in active)
        y0 = min(u[2] for u in active)
        x1 = max(u[3] for u in active)
        y1 = max(u[4] for u in active)
        return ((x0 + x1) / 2000, (y0 + y1) / 2000)

    def centroids(self):
        """Centroid of each group's capm area, in um."""
        sums = {}
        for net, x0, y0, x1, y1 in self.units():
            if net == DUMMY:
                continue
            sx, sy, n = sums.get(net, (0, 0, 0))
            sums[net] = (sx + (x0 + x1) / 2, sy + (y0 + y1) / 2, n + 1)
        return {net: (sx / n / 1000, sy / n / 1000) for net, (sx, sy, n) in sums.items()}

    # views
    def spice(self):
        lines = [f"* {self.name}: drawn by odegen", f".subckt {self.name} {' '.join(self.ports)}"]
        for k, (net, *_box) in enumerate(self.units(), start=1):
            top, bottom = (DUMMY, DUMMY) if net == DUMMY else (top_pin(net), bottom_pin(net))
            lines.append(f"X{k} {top} {bottom} {self.model} w={self.w:g} l={self.l:g}")
        lines += [f".ends {self.name}", ""]
        return "\n".join(lines)

    def strips(self, column):
        """(net, x0, x1) of each strip over a column of units, left to right, spread evenly over the capm.

        The strips of a pair of partners lie at mirrored places in the column,
        so that a column and its counterpart on the other side of the centre
        hold each other's strips turned by 180 degrees. When the room left over
        is odd on the 5 nm grid, the gap or gaps in the middle of the column
        take the extra 5 nm.
        """
        px, _ = self.pitch()
        dummy_column = self.dummies and column in (0, self.columns + 1)
        nets = self.column_nets(dummy_column)
        if self.reversed_column(column):
            nets.reverse()
        count = len(nets)
        far = nm(self.w) - STRIP
        room = far - STRIP_MARGIN
        step = room // max(count - 1, 1) // 5 * 5
        lead = (room - step * (count - 1)) // 2 // 5 * 5
        offsets = [STRIP_MARGIN // 2 + lead + k * step for k in range((count + 1) // 2)]
        offsets += [far - offset for offset in reversed(offsets[:count // 2])]
        x0 = column * px
        return [(net, x0 + offset, x0 + offset + STRIP) for net, offset in zip(nets, offsets)]

    def drawing(self):
        drawing = Drawing(self.name)
        units = self.units()
        left = min(u[1] for u in units) - PLATE
        right = max(u[3] for u in units) + PLATE
        capm_bottom = min(u[2] for u in units)
        capm_top = max(u[4] for u in units)
        px, _ = self.pitch()
        via3_in = (STRIP - VIA3) // 2

        # units: capm, plate, top-plate cuts, and the bottom-plate cuts in the tab
        for net, x0, y0, x1, y1 in units:
            strips = [(a, b) for name, a, b in self.strips(x0 // px) if name == net]
            drawing.rect("capm", x0, y0, x1, y1)
            drawing.rect("met3", x0 - PLATE, y0 - TAB, x1 + PLATE, y1 + PLATE)
            for a, _ in strips:
                for y in spread(y0 + CAPM_VIA3, y1 - CAPM_VIA3, VIA3, VIA3_PITCH):
                    drawing.rect("via3", a + via3_in, y, a + via3_in + VIA3, y + VIA3)
            if net == DUMMY:
                cut_y = y0 - nm(tech.capm_5) - VIA3
                for a, _ in strips:
                    drawing.rect("via3", a + via3_in, cut_y, a + via3_in + VIA3, cut_y + VIA3)
                continue
            (a, b), = strips
            cut_y = y0 - nm(tech.capm_8) - VIA2
            span = PAD_CUTS * VIA2 + (PAD_CUTS - 1) * VIA2_SPACE
            cut_x = (a + b - span) // 2
            drawing.rect("met2", cut_x - PAD_X, cut_y - PAD_Y, cut_x + span + PAD_X, cut_y + VIA2 + PAD_Y)
            for k in range(PAD_CUTS):
                x = cut_x + k * (VIA2 + VIA2_SPACE)
                drawing.rect("via2", x, cut_y, x + VIA2, cut_y + VIA2)

        # pin buses, mirrored about the array
        above, below = self.buses()
        buses = {}
        for k, net in enumerate(above):
            y = capm_top + FOREIGN + k * (BUS + BUS_SPACE)
            buses.setdefault(net, []).append((y, y + BUS))
        for k, net in enumerate(below):
            y = capm_bottom - FOREIGN - k * (BUS + BUS_SPACE)
            buses.setdefault(net, []).append((y - BUS, y))
        for net, spans in buses.items():
            for b0, b1 in spans:
                drawing.pin(net, "met3", left, b0, right, b1)

        # Strips run from the far side of the array to their bus, and DUM strips from bus to bus.
        for column in range(self.drawn_columns()):
            for name, a, b in self.strips(column):
                wires = [("met4", "via3", VIA3, DUMMY if name == DUMMY else top_pin(name))]
                if name != DUMMY:
                    wires.append(("met2", "via2", VIA2, bottom_pin(name)))
                for layer, cut, size, net in wires:
                    spans = buses[net]
                    y0 = min(b0 for b0, _ in spans)
                    y1 = max(b1 for _, b1 in spans)
                    if y0 > capm_top:
                        y0 = capm_bottom - TAB
                    if y1 < capm_bottom:
                        y1 = capm_top + TAB
                    drawing.rect(layer, a, y0, b, y1)
                    for b0, b1 in spans:
                        self._bus_cuts(drawing, cut, size, a, b, b0, b1)

        # the array closed to routing on every layer
        drawing.block(left, capm_bottom - TAB, right, capm_top + PLATE)
        return drawing

    @staticmethod
    def _bus_cuts(drawing, layer, size, a, b, b0, b1):
        x = (a + b - size) // 2
        for y in spread(b0, b1, size, size + size)[:BUS_CUTS]:
            drawing.rect(layer, x, y, x + size, y + size)

    def emit(self, out="build"):
        """Write build/spice, build/gds and build/lef views of this object."""
        return emit_views(self, out, None)
