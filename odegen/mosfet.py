"""The transistor row and the common-centroid differential pair."""

from dataclasses import dataclass

from odegen import tech
from odegen.drawing import Drawing
from odegen.errors import DesignError
from odegen.fingers import Row, draw_cell
from odegen.tech import nm
from odegen.views import body_use, check_count, check_transistor, emit_views, size_text

MAX_FINGERS = 64
MAX_DUMMIES = 4
MAX_ROWS = 4


def subckt(name, ports, rows, rank, model, w):
    """One X line per drawn finger; the strip of higher rank is the drain."""
    lines = [f"* {name}: drawn by odegen", f".subckt {name} {' '.join(ports)}"]
    count = 0
    for row in rows:
        for j, (gate, _side) in enumerate(row.gates):
            left, right = row.strips[j], row.strips[j + 1]
            drain, source = (right, left) if rank.get(right, 0) > rank.get(left, 0) else (left, right)
            length = row.gate_length(j) / 1000
            count += 1
            lines.append(f"X{count} {drain} {gate} {source} B {model} w={w:g} l={length:g}")
    lines += [f".ends {name}", ""]
    return "\n".join(lines)


class FingerCell:
    """Views of a primitive drawn as finger rows: rows_drawn(), ports, the pin columns and rank come from the class."""

    @property
    def model(self):
        return tech.DEVICES[self.device]["model"]

    def spice(self):
        return subckt(self.name, self.ports, self.rows_drawn(), self.rank, self.model, self.w)

    def drawing(self):
        drawing = Drawing(self.name)
        limits = tech.DEVICES[self.device]
        draw_cell(drawing, self.rows_drawn(), self.left_pins, self.right_pins, limits["type"], limits["lvt"])
        return drawing

    def emit(self, out="build"):
        """Write build/spice, build/gds and build/lef views of this object."""
        return emit_views(self, out, body_use(self.device))


@dataclass(frozen=True)
class _Device(FingerCell):
    device: str
    w: float
    l: float
    fingers: int
    dummies: int = 1
    rows: int = 1
    kit: str = "sky130A"

    prefix = ""
    most_rows = MAX_ROWS

    def __post_init__(self):
        owner = type(self).__name__
        check_transistor(owner, self.kit, self.device, self.w, self.l, tech.w_max, tech.l_max)
        check_count(owner, "rows", self.rows, 1, self.most_rows)
        check_count(owner, "dummies", self.dummies, 1, MAX_DUMMIES)
        self._check_fingers(owner)

    @property
    def name(self):
        return (f"{self.prefix}_{self.device}_w{size_text(self.w)}_l{size_text(self.l)}"
                f"_f{self.fingers}_d{self.dummies}_r{self.rows}")

    def _dressed(self, strips, gates):
        """Dummies at both ends; their strips take the edge net and their gates the body."""
        d = self.dummies
        return [strips[0]] * d + strips + [strips[-1]] * d, [("B", "dummy")] * d + gates + [("B", "dummy")] * d


@dataclass(frozen=True)
class Mosfet(_Device):
    """A row of fingers with dummies at both ends and its own body ring.

    fingers counts every active finger over all rows; each row holds
    fingers / rows of them. Source and drain strips alternate from a source
    at the left end, so a row with an even count ends on a source and one
    with an odd count ends on a drain. The dummies at that end then share
    the drain strip and add their gate overlap and junction to D, so an
    even count per row is the better choice where D is a sensitive node.
    """

    prefix = "mos"
    ports = ("D", "G", "S", "B")
    left_pins = ("D", "G")
    right_pins = ("S",)
    rank = {"S": 0, "D": 1}

    def _check_fingers(self, owner):
        check_count(owner, "fingers", self.fingers, 1, MAX_FINGERS)
        if self.fingers % self.rows:
            raise DesignError(f"{owner}: {self.fingers} fingers do not split evenly over {self.rows} rows")

    def rows_drawn(self):
        rows = []
        per_row = self.fingers // self.rows
        for _ in range(self.rows):
            strips = ["S" if k % 2 == 0 else "D" for k in range(per_row + 1)]
            strips, gates = self._dressed(strips, [("G", "top")] * per_row)
            rows.append(Row(strips, gates, nm(self.w), nm(self.l), ["D"], ["S"], top_bar="G"))
        return rows


@dataclass(frozen=True)
class DiffPair(_Device):
    """Two matched devices A and B in common centroid, sharing the source S.

    Each unit is two fingers of one device around its drain. One row reads
    ABBA, repeated; a second row reads BAAB. fingers counts each device's
    fingers, so it is a multiple of 4 x rows. The row is mirror-symmetric in
    its wiring: A's drain bus and gate bar lie above the diffusion, B's below,
    and the source has a bus on each side between the drain bus and the gate bar.
    """

    prefix = "pair"
    ports = ("DA", "GA", "S", "GB", "DB", "B")
    left_pins = ("DA", "GA", "S")
    right_pins = ("S", "GB", "DB")
    rank = {"S": 0, "DA": 1, "DB": 1}
    most_rows = 2

    def _check_fingers(self, owner):
        check_count(owner, "fingers", self.fingers, 4 * self.rows, MAX_FINGERS)
        if self.fingers % (4 * self.rows):
            raise DesignError(f"{owner}: {self.fingers} fingers per device are no multiple of 4 x {self.rows} rows")

    def rows_drawn(self):
        rows = []
        repeats = self.fingers // (4 * self.rows)
        for k in range(self.rows):
            pattern = "ABBA" if k % 2 == 0 else "BAAB"
            strips, gates = ["S"], []
            for unit in pattern * repeats:
                gate = ("GA", "top") if unit == "A" else ("GB", "bottom")
                strips += ["D" + unit, "S"]
                gates += [gate, gate]
            strips, gates = self._dressed(strips, gates)
            rows.append(Row(strips, gates, nm(self.w), nm(self.l), ["DA", "S"], ["DB", "S"], top_bar="GA", bottom_bar="GB"))
        return rows
