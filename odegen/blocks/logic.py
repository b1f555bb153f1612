"""Static CMOS gates as blocks of Mosfet rows: the inverter and the two-input NAND."""

from dataclasses import dataclass

from odegen.blocks.block import Block, check_fingers, place
from odegen.errors import DesignError
from odegen.mosfet import Mosfet
from odegen.views import size_text


@dataclass(frozen=True)
class Gate(Block):
    """Sizes in um: wn and wp are one finger's width, fingers count the active fingers of each device."""

    wn: float = 0.42
    wp: float = 0.84
    l: float = 0.15
    fingers_n: int = 1
    fingers_p: int = 1

    def __post_init__(self):
        owner = type(self).__name__
        check_fingers(owner, "fingers_n", self.fingers_n)
        check_fingers(owner, "fingers_p", self.fingers_p)
        self.nmos(), self.pmos()

    def nmos(self):
        return Mosfet("nfet_01v8", self.wn, self.l, self.fingers_n)

    def pmos(self):
        return Mosfet("pfet_01v8", self.wp, self.l, self.fingers_p)

    @property
    def name(self):
        return (f"{self.prefix}_n{size_text(self.wn)}x{self.fingers_n}_p{size_text(self.wp)}x{self.fingers_p}"
                f"_l{size_text(self.l)}")

    @property
    def width_n(self):
        return self.wn * self.fingers_n

    @property
    def width_p(self):
        return self.wp * self.fingers_p


@dataclass(frozen=True)
class Inverter(Gate):
    prefix = "inv"
    ports = ("A", "Y", "VDD", "VSS")

    def nets(self):
        return []

    def instances(self):
        return [place("n", self.nmos(), D="Y", G="A", S="VSS", B="VSS"),
                place("p", self.pmos(), D="Y", G="A", S="VDD", B="VDD")]


@dataclass(frozen=True)
class Nand2(Gate):
    """Y = not (A and B). A drives the nfet next to the output, B the one on VSS."""

    prefix = "nand2"
    ports = ("A", "B", "Y", "VDD", "VSS")

    def nets(self):
        return ["mid"]

    def instances(self):
        n, p = self.nmos(), self.pmos()
        return [place("na", n, D="Y", G="A", S="mid", B="VSS"),
                place("nb", n, D="mid", G="B", S="VSS", B="VSS"),
                place("pa", p, D="Y", G="A", S="VDD", B="VDD"),
                place("pb", p, D="Y", G="B", S="VDD", B="VDD")]


@dataclass(frozen=True)
class LoadedInverter(Inverter):
    """An inverter whose output carries the gate of an nfet to VSS and of a pfet to VDD, as a delay stage.

    The two gates make the load nearly the same over the whole swing, and a
    load much larger than the inverter's own drain keeps the input edge's
    coupling small at the output.
    """

    load_w: float = 1.0
    load_l: float = 1.0

    prefix = "dly"

    def __post_init__(self):
        super().__post_init__()
        self.loads()

    def loads(self):
        return Mosfet("nfet_01v8", self.load_w, self.load_l, 1), Mosfet("pfet_01v8", self.load_w, self.load_l, 1)

    @property
    def name(self):
        return f"{super().name}_c{size_text(self.load_w)}x{size_text(self.load_l)}"

    def instances(self):
        n, p = self.loads()
        return super().instances() + [place("cn", n, D="VSS", G="Y", S="VSS", B="VSS"),
                                      place("cp", p, D="VDD", G="Y", S="VDD", B="VDD")]
