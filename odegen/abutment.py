"""Cells of ours placed outline to outline, so that sign-off's DRC judges the edges they share.

Each cell is drawn with the lower left corner of its outline on the previous
cell's lower right corner (along x) or upper left corner (along y), and the
drawings are flattened into one. Nets that the placement joins on silicon are
one port: every tap in the substrate, and the bodies of two cells whose
n-wells reach their shared edge.
"""

from dataclasses import dataclass

from odegen.drawing import Drawing
from odegen.errors import DesignError
from odegen.guard import GuardRing, body_pin, body_well
from odegen.mim import MimArray
from odegen.mirror import CascodeMirror
from odegen.mosfet import DiffPair, Mosfet
from odegen.pnp import PnpArray
from odegen.resistor import XhighPoString
from odegen.route import ShieldedRoute
from odegen.views import check_kit, emit_views

KINDS = (Mosfet, DiffPair, CascodeMirror, XhighPoString, MimArray, PnpArray, GuardRing, ShieldedRoute)
MAX_CELLS = 4
SUBSTRATE = "VSUB"


def substrate_ports(cell):
    """Ports of cell that are taps in the substrate."""
    if isinstance(cell, GuardRing):
        return ("VSUB",)
    if isinstance(cell, PnpArray):
        return ("C",)
    if isinstance(cell, (Mosfet, DiffPair, CascodeMirror, XhighPoString)) and body_well(cell) == "p":
        return (body_pin(cell),)
    return ()


def edge_well_port(cell):
    """The port on an n-well that reaches the cell's outline, or None."""
    if isinstance(cell, (Mosfet, DiffPair, CascodeMirror)) and body_well(cell) == "n":
        return body_pin(cell)
    return None


@dataclass(frozen=True)
class Abutment:
    """cells placed side by side along x, or stacked along y, outline to outline."""

    cells: tuple
    along: str = "x"
    kit: str = "sky130A"

    def __post_init__(self):
        owner = type(self).__name__
        check_kit(owner, self.kit)
        if self.along not in ("x", "y"):
            raise DesignError(f"{owner}: along must be 'x' or 'y', not {self.along!r}")
        if isinstance(self.cells, (str, bytes)) or not isinstance(self.cells, (tuple, list)):
            raise DesignError(f"{owner}: cells must be a sequence of cells, not {self.cells!r}")
        if not 2 <= len(self.cells) <= MAX_CELLS:
            raise DesignError(f"{owner}: {len(self.cells)} cells, but an abutment takes 2 to {MAX_CELLS}")
        for cell in self.cells:
            if not isinstance(cell, KINDS):
                raise DesignError(f"{owner}: {cell!r} is not a cell of ours "
                                  f"({', '.join(kind.__name__ for kind in KINDS)})")
            if cell.kit != self.kit:
                raise DesignError(f"{owner}: {cell.name} is of kit {cell.kit!r}, not {self.kit!r}")
        object.__setattr__(self, "cells", tuple(self.cells))

    @property
    def name(self):
        return f"abut_{self.along}_" + "_".join(cell.name for cell in self.cells)

    def nets(self):
        """For each cell, a map from its ports to the nets of the abutment."""
        maps = []
        for k, cell in enumerate(self.cells, start=1):
            maps.append({port: SUBSTRATE if port in substrate_ports(cell) else f"{port}_{k}"
                         for port in cell.ports})

        # n-wells that meet at a shared edge are one body
        for k in range(1, len(self.cells)):
            before, after = edge_well_port(self.cells[k - 1]), edge_well_port(self.cells[k])
            if before and after:
                old, new = maps[k][after], maps[k - 1][before]
                for mapping in maps:
                    for port, net in mapping.items():
                        if net == old:
                            mapping[port] = new
        return maps

    @property
    def ports(self):
        seen = []
        for mapping in self.nets():
            for net in mapping.values():
                if net not in seen:
                    seen.append(net)
        return tuple(seen)

    def spice(self):
        definitions, written = [], set()
        for cell in self.cells:
            for block in _subckts(cell.spice()):
                name = block.split(".subckt ", 1)[1].split()[0]
                if name not in written:
                    written.add(name)
                    definitions.append(block)
        lines = [f"* {self.name}: drawn by odegen", f".subckt {self.name} {' '.join(self.ports)}"]
        for k, (cell, mapping) in enumerate(zip(self.cells, self.nets()), start=1):
            lines.append(f"X{k} {' '.join(mapping[port] for port in cell.ports)} {cell.name}")
        lines += [f".ends {self.name}", ""]
        return "\n".join(definitions + lines)

    def offsets(self):
        """(dx, dy) of each cell's drawing, in nm."""
        offsets, at = [], 0
        for cell in self.cells:
            x0, y0, x1, y1 = cell.drawing().boundary()
            if self.along == "x":
                offsets.append((at - x0, -y0))
                at += x1 - x0
            else:
                offsets.append((-x0, at - y0))
                at += y1 - y0
        return offsets

    def drawing(self):
        drawing = Drawing(self.name)
        for cell, mapping, (dx, dy) in zip(self.cells, self.nets(), self.offsets()):
            inner = cell.drawing()
            drawing.rects += [(layer, x0 + dx, y0 + dy, x1 + dx, y1 + dy) for layer, x0, y0, x1, y1 in inner.rects]
            drawing.pins += [(mapping[net], layer, x0 + dx, y0 + dy, x1 + dx, y1 + dy)
                             for net, layer, x0, y0, x1, y1 in inner.pins]
            drawing.blocks += [(x0 + dx, y0 + dy, x1 + dx, y1 + dy) for x0, y0, x1, y1 in inner.blocks]
            drawing.obstructions += [(layer, x0 + dx, y0 + dy, x1 + dx, y1 + dy)
                                     for layer, x0, y0, x1, y1 in inner.obstructions]
            x0, y0, x1, y1 = inner.boundary()
            drawing.outlines.append((x0 + dx, y0 + dy, x1 + dx, y1 + dy))
        return drawing

    def emit(self, out="build"):
        """Write build/spice, build/gds and build/lef views of this object."""
        # A short cell beside a tall one leaves part of the bounding outline
        # empty, so the outline rule holds for each cell's own outline only.
        return emit_views(self, out, {SUBSTRATE: "GROUND"}, outline=False)


def _subckts(text):
    """The .subckt blocks of a SPICE text, each with its comment line."""
    blocks, current = [], []
    for line in text.splitlines():
        if line.startswith("*") and not current:
            current = [line]
        elif line.startswith(".subckt"):
            current.append(line)
        elif current:
            current.append(line)
            if line.startswith(".ends"):
                blocks.append("\n".join(current) + "\n")
                current = []
    return blocks
