"""The cascoded current mirror."""

from dataclasses import dataclass

from odegen.errors import DesignError
from odegen.fingers import Row
from odegen.mosfet import MAX_DUMMIES, FingerCell
from odegen.tech import nm
from odegen.views import check_count, check_length, check_transistor, size_text

MAX_RATIO = 4
MAX_UNITS = 32
MAX_W = 10.0
MAX_L = 10.0


def centred_sequence(reference, output):
    """A palindrome of 'A' (reference) and 'B' (output) units, each kind spread evenly."""
    half = []
    a, b = reference // 2, output // 2
    for i in range(a + b):
        # place an A where A is furthest behind its share
        if a and (len([u for u in half if u == "A"]) + 0.5) / a <= (len([u for u in half if u == "B"]) + 0.5) / b:
            half.append("A")
        else:
            half.append("B")
    return half[::-1] + half


@dataclass(frozen=True)
class CascodeMirror(FingerCell):
    """A low-voltage cascoded mirror in one row, reference A and output B.

    Each unit is a stack of four fingers around its drain (S, mirror, cascode
    drain, cascode, mirror, S), so neighbouring units share their sources and
    the mirror and cascode of one side share an inner strip. The mirror gates
    meet the IN bar above the row and the cascode gates the VB bar below it.
    fingers counts the reference mirror's fingers, and the output has ratio
    times as many.
    """

    device: str
    w: float
    l: float
    l_cascode: float
    fingers: int
    ratio: int = 1
    dummies: int = 1
    kit: str = "sky130A"

    ports = ("IN", "OUT", "VB", "S", "B")
    left_pins = ("IN", "VB", "S")
    right_pins = ("S", "VB", "OUT")
    rank = {"S": 0, "N1": 1, "N2": 1, "IN": 2, "OUT": 2}

    def __post_init__(self):
        owner = type(self).__name__
        limits = check_transistor(owner, self.kit, self.device, self.w, self.l, MAX_W, MAX_L)
        check_length(owner, "l_cascode", self.l_cascode, limits["l_min"], MAX_L)
        check_count(owner, "ratio", self.ratio, 1, MAX_RATIO)
        check_count(owner, "dummies", self.dummies, 1, MAX_DUMMIES)
        check_count(owner, "fingers", self.fingers, 4, 2 * MAX_UNITS)
        if self.fingers % 4:
            raise DesignError(f"{owner}: {self.fingers} reference fingers are no multiple of 4")
        if self.fingers // 2 * (1 + self.ratio) > MAX_UNITS:
            raise DesignError(f"{owner}: {self.fingers} fingers at 1:{self.ratio} need more than {MAX_UNITS} units")

    @property
    def name(self):
        return (f"mirror_{self.device}_w{size_text(self.w)}_l{size_text(self.l)}_lc{size_text(self.l_cascode)}"
                f"_f{self.fingers}_x{self.ratio}_d{self.dummies}")

    def rows_drawn(self):
        units = self.fingers // 2
        mirror, cascode = nm(self.l), nm(self.l_cascode)
        strips, gates, lengths = ["S"], [], []
        for unit in centred_sequence(units, units * self.ratio):
            inner, drain = ("N1", "IN") if unit == "A" else ("N2", "OUT")
            strips += [inner, drain, inner, "S"]
            gates += [("IN", "top"), ("VB", "bottom"), ("VB", "bottom"), ("IN", "top")]
            lengths += [mirror, cascode, cascode, mirror]
        d = self.dummies
        strips = ["S"] * d + strips + ["S"] * d
        gates = [("B", "dummy")] * d + gates + [("B", "dummy")] * d
        lengths = [mirror] * d + lengths + [mirror] * d
        return [Row(strips, gates, nm(self.w), mirror, ["IN", "OUT"], ["N1", "N2", "S"],
                    top_bar="IN", bottom_bar="VB", lengths=lengths)]
