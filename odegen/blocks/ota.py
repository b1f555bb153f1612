"""The sampler's two-stage OTA, as instances of our primitives.

A telescopic first stage (nfet_01v8 input pair, nMOS and pMOS cascodes, pMOS
loads and a cascoded tail) drives a class-AB second stage. The pMOS output
devices take the first stage's outputs directly and the nMOS output devices
take them through a switched-capacitor level shifter. Miller capacitors with
res_xhigh_po nulling resistors compensate the loop. One SC-CMFB loop holds
each stage's output common mode, and the bias comes from IBIAS through mirrors
of the block's own.
"""

import math
import numbers
from dataclasses import dataclass, fields

from odegen.blocks.block import Block, place
from odegen.errors import DesignError
from odegen.mim import MimArray
from odegen.mosfet import DiffPair, Mosfet
from odegen.resistor import XhighPoString

PORTS = ("INP", "INN", "OUTP", "OUTN", "VCMO", "IBIAS", "P1", "P1B", "P2", "P2B", "VDD", "VSS")

# Devices that must be saturated at the operating point, for the headroom
# figure. The switches, the dummies and the bias diodes' partners are not.
SATURATED = ("pair", "ncasn", "ncasp", "pcasn", "pcasp", "load", "tail", "tailc",
             "pout", "nout", "ncm", "pref", "pnref", "pnbc", "pnc", "o1cp", "nref", "nrefc",
             "nbcd", "nc1", "nc2", "bn2d", "npb", "npbc", "rep", "repc", "npbcs",
             "pbcd", "no1", "no1c", "o1rep")


def _square(units):
    """rows x columns of an active MIM array of units, the squarest with both at most 8."""
    best = None
    for rows in range(1, 9):
        if units % rows == 0 and rows <= units // rows <= 8:
            best = (rows, units // rows)
    if best is None:
        raise DesignError(f"Ota: {units} MIM units fit no array of at most 8 x 8 with rows <= columns")
    return best


@dataclass(frozen=True)
class Ota(Block):
    """Sizes in um; fingers count each matched device's active fingers, units count MIM units per side."""

    # input pair and first-stage cascodes
    pair_w: float = 5.0
    pair_l: float = 0.3
    pair_fingers: int = 16
    ncas_w: float = 5.0
    ncas_l: float = 0.3
    ncas_fingers: int = 16
    pcas_w: float = 5.0
    pcas_l: float = 0.3
    pcas_fingers: int = 32
    load_w: float = 5.0
    load_l: float = 0.5
    load_fingers: int = 32

    # tail and its reference, one finger of each per bias current
    tail_w: float = 7.5
    tail_l: float = 0.5
    tailc_l: float = 0.3
    tail_fingers: int = 32

    # class-AB output devices
    nout_w: float = 4.5
    nout_l: float = 0.3
    nout_fingers: int = 12
    ncm_fingers: int = 4
    pout_w: float = 5.0
    pout_l: float = 0.35
    pout_fingers: int = 12

    # Miller capacitors and nulling resistors
    cc_unit: float = 9.5
    cc_units: int = 14
    rz_width: float = 5.73
    rz_length: float = 0.8
    rz_segments: int = 1

    # switched-capacitor level shifter and CMFB loops
    sc_unit: float = 4.4
    ls_units: int = 12
    ls_refresh_units: int = 4
    cm1_sense_units: int = 4
    cm1_refresh_units: int = 2
    cm2_sense_units: int = 4
    cm2_refresh_units: int = 2
    switch_wn: float = 1.0
    switch_wp: float = 2.0
    switch_l: float = 0.15
    short_wn: float = 4.0
    short_wp: float = 8.0

    # bias
    ref_w: float = 4.0
    ref_l: float = 0.5
    ref_fingers: int = 4
    nbc_w: float = 1.0
    nbc_l: float = 1.5
    nc_w: float = 3.0
    nc_l: float = 0.5
    bn2_w: float = 2.05
    pbc_w: float = 1.8
    pbc_l: float = 1.0
    rep_w: float = 5.335
    rep_fingers: int = 1
    o1rep_w: float = 1.7

    name = "ota"
    ports = PORTS
    saturated = SATURATED

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
                raise DesignError(f"Ota: {field.name} must be a finite number, not {value!r}")
            if field.type is int and not isinstance(value, numbers.Integral):
                raise DesignError(f"Ota: {field.name} must be a whole number, not {value!r}")
        # every primitive checks its own sizes, so building the netlist checks them all
        self.netlist()

    def nets(self):
        return ("tail", "tailm", "dn", "dp", "o1n", "o1p", "ln", "lp", "zn", "zp", "lsn", "lsp",
                "cmfb1", "cmfb2", "nb", "nbc", "nref1", "nc", "ncm", "pbc", "pb", "prep", "npb",
                "bn2", "o1ref", "no1", "lpa", "lpb", "lna", "lnb", "r1pa", "r1pb", "r1na", "r1nb",
                "r2pa", "r2pb", "r2na", "r2nb")

    # cells
    def _mos(self, device, w, l, fingers, rows=1):
        return Mosfet(device, w, l, fingers, rows=rows)

    def _array(self, unit, groups):
        rows, columns = _square(sum(count for _, count in groups))
        return MimArray(unit, unit, rows, columns, groups)

    def instances(self):
        n, p, plvt, nlvt = "nfet_01v8", "pfet_01v8", "pfet_01v8_lvt", "nfet_01v8_lvt"
        rows = 2 if self.pair_fingers % 8 == 0 else 1
        load_rows = 2 if self.load_fingers % 8 == 0 else 1
        out = []

        # first stage
        out.append(place("pair", DiffPair(n, self.pair_w, self.pair_l, self.pair_fingers, rows=rows),
                         DA="dn", GA="INP", S="tail", GB="INN", DB="dp", B="VSS"))
        # nfet_01v8_lvt cascodes keep nc low enough for the pMOS source that feeds it at ss_hot
        ncas = self._mos(nlvt, self.ncas_w, self.ncas_l, self.ncas_fingers)
        out.append(place("ncasn", ncas, D="o1n", G="nc", S="dn", B="VSS"))
        out.append(place("ncasp", ncas, D="o1p", G="nc", S="dp", B="VSS"))
        pcas = self._mos(p, self.pcas_w, self.pcas_l, self.pcas_fingers, rows=2)
        out.append(place("pcasn", pcas, D="o1n", G="pbc", S="ln", B="VDD"))
        out.append(place("pcasp", pcas, D="o1p", G="pbc", S="lp", B="VDD"))
        out.append(place("load", DiffPair(p, self.load_w, self.load_l, self.load_fingers, rows=load_rows),
                         DA="ln", GA="cmfb1", S="VDD", GB="cmfb1", DB="lp", B="VDD"))
        out.append(place("tail", self._mos(n, self.tail_w, self.tail_l, self.tail_fingers, rows=2),
                         D="tailm", G="nb", S="VSS", B="VSS"))
        out.append(place("tailc", self._mos(n, self.tail_w, self.tailc_l, self.tail_fingers, rows=2),
                         D="tail", G="nbc", S="tailm", B="VSS"))

        # class-AB second stage
        out.append(place("pout", DiffPair(plvt, self.pout_w, self.pout_l, self.pout_fingers),
                         DA="OUTP", GA="o1n", S="VDD", GB="o1p", DB="OUTN", B="VDD"))
        out.append(place("nout", DiffPair(n, self.nout_w, self.nout_l, self.nout_fingers),
                         DA="OUTP", GA="lsn", S="VSS", GB="lsp", DB="OUTN", B="VSS"))
        out.append(place("ncm", DiffPair(n, self.nout_w, self.nout_l, self.ncm_fingers),
                         DA="OUTP", GA="cmfb2", S="VSS", GB="cmfb2", DB="OUTN", B="VSS"))

        # Miller compensation
        rz = XhighPoString(self.rz_width, self.rz_length, self.rz_segments)
        out.append(place("rzn", rz, P="o1n", N="zn", B="VSS"))
        out.append(place("rzp", rz, P="o1p", N="zp", B="VSS"))
        units = self.cc_units
        out.append(place("cc", self._array(self.cc_unit, (("CCP", units), ("CCN", units))),
                         CCP_TOP="zn", CCP_BOT="OUTP", CCN_TOP="zp", CCN_BOT="OUTN", DUM="VSS"))

        # level shifter: each refresh capacitor lies across its shift capacitor in p1
        # and takes o1ref - cmfb2 in p2, so lsx = o1x - o1ref + cmfb2
        out.append(place("lscap", self._array(self.sc_unit, (("LP", self.ls_units), ("RP", self.ls_refresh_units),
                                                             ("RN", self.ls_refresh_units), ("LN", self.ls_units))),
                         LP_TOP="lsp", LP_BOT="o1p", RP_TOP="lpa", RP_BOT="lpb",
                         RN_TOP="lna", RN_BOT="lnb", LN_TOP="lsn", LN_BOT="o1n", DUM="VSS"))
        out += self._refresh("lp", "lpa", "lsp", "cmfb2", "lpb", "o1p", "o1ref")
        out += self._refresh("ln", "lna", "lsn", "cmfb2", "lnb", "o1n", "o1ref")

        # first-stage CMFB: cmfb1 = pb + (o1 common mode - o1ref)
        out.append(place("cm1cap", self._array(self.sc_unit, (("SP", self.cm1_sense_units),
                                                             ("RP", self.cm1_refresh_units),
                                                             ("RN", self.cm1_refresh_units),
                                                             ("SN", self.cm1_sense_units))),
                         SP_TOP="cmfb1", SP_BOT="o1p", RP_TOP="r1pa", RP_BOT="r1pb",
                         RN_TOP="r1na", RN_BOT="r1nb", SN_TOP="cmfb1", SN_BOT="o1n", DUM="VSS"))
        out += self._refresh("r1p", "r1pa", "cmfb1", "pb", "r1pb", "o1p", "o1ref")
        out += self._refresh("r1n", "r1na", "cmfb1", "pb", "r1nb", "o1n", "o1ref")

        # second-stage CMFB: cmfb2 = bn2 + (output common mode - VCMO). It sets the DC of
        # every nMOS output gate through the level shifter, and drives the common-mode
        # devices directly, so that it acts through the hold as well.
        out.append(place("cm2cap", self._array(self.sc_unit, (("SP", self.cm2_sense_units),
                                                             ("RP", self.cm2_refresh_units),
                                                             ("RN", self.cm2_refresh_units),
                                                             ("SN", self.cm2_sense_units))),
                         SP_TOP="cmfb2", SP_BOT="OUTP", RP_TOP="r2pa", RP_BOT="r2pb",
                         RN_TOP="r2na", RN_BOT="r2nb", SN_TOP="cmfb2", SN_BOT="OUTN", DUM="VSS"))
        out += self._refresh("r2p", "r2pa", "cmfb2", "bn2", "r2pb", "OUTP", "VCMO")
        out += self._refresh("r2n", "r2na", "cmfb2", "bn2", "r2nb", "OUTN", "VCMO")

        # first-stage outputs shorted in p1
        out += self._gate("s1", "o1p", "o1n", "P1", "P1B", self.short_wn, self.short_wp)

        out += self._bias()
        return out

    def _gate(self, name, a, b, clock, clock_bar, wn=None, wp=None):
        """A transmission gate from a to b, closed while clock is high."""
        nsw = Mosfet("nfet_01v8", wn or self.switch_wn, self.switch_l, 1)
        psw = Mosfet("pfet_01v8", wp or self.switch_wp, self.switch_l, 1)
        return [place(f"{name}n", nsw, D=a, G=clock, S=b, B="VSS"),
                place(f"{name}p", psw, D=a, G=clock_bar, S=b, B="VDD")]

    def _refresh(self, name, top, top_p1, top_p2, bottom, bottom_p1, bottom_p2):
        """Four gates of one refresh capacitor: its plates on the p1 nets in p1 and the p2 nets in p2."""
        return (self._gate(f"{name}t1", top, top_p1, "P1", "P1B")
                + self._gate(f"{name}t2", top, top_p2, "P2", "P2B")
                + self._gate(f"{name}b1", bottom, bottom_p1, "P1", "P1B")
                + self._gate(f"{name}b2", bottom, bottom_p2, "P2", "P2B"))

    def _bias(self):
        n, p, plvt = "nfet_01v8", "pfet_01v8", "pfet_01v8_lvt"
        out = []

        # pMOS mirror from IBIAS, 10 uA per ref_fingers
        pfinger = ref = self.ref_fingers
        out.append(place("pref", self._mos(p, self.ref_w, self.ref_l, ref), D="IBIAS", G="IBIAS", S="VDD", B="VDD"))
        out.append(place("pnref", self._mos(p, self.ref_w, self.ref_l, 2 * pfinger),
                         D="nb", G="IBIAS", S="VDD", B="VDD"))
        for name, net in (("pnbc", "nbc"), ("pnc", "nc")):
            out.append(place(name, self._mos(p, self.ref_w, self.ref_l, pfinger), D=net, G="IBIAS", S="VDD", B="VDD"))

        # nMOS reference of the tail, a low-voltage cascode like the tail itself
        out.append(place("nref", self._mos(n, self.tail_w, self.tail_l, 1), D="nref1", G="nb", S="VSS", B="VSS"))
        out.append(place("nrefc", self._mos(n, self.tail_w, self.tailc_l, 1), D="nb", G="nbc", S="nref1", B="VSS"))

        # sinks of half a tail finger's current for the pMOS bias
        nfinger = self._mos(n, self.tail_w / 2, self.tail_l, 1)
        ncasc = self._mos(n, self.tail_w / 2, self.tailc_l, 1)
        out.append(place("nbcd", self._mos(n, self.nbc_w, self.nbc_l, 1), D="nbc", G="nbc", S="VSS", B="VSS"))

        # nMOS cascode gate: an nfet_01v8_lvt diode like the cascodes over an nfet_01v8 diode
        out.append(place("nc1", self._mos("nfet_01v8_lvt", self.nc_w, self.nc_l, 1), D="nc", G="nc", S="ncm", B="VSS"))
        out.append(place("nc2", self._mos(n, self.nc_w, self.nc_l, 1), D="ncm", G="ncm", S="VSS", B="VSS"))

        # replica of the pMOS load and its cascode, the reference of the first-stage CMFB
        out.append(place("npb", nfinger, D="npb", G="nb", S="VSS", B="VSS"))
        out.append(place("npbc", ncasc, D="pb", G="nbc", S="npb", B="VSS"))
        replica = self._mos(p, self.rep_w, self.load_l, self.rep_fingers)
        out.append(place("rep", replica, D="prep", G="pb", S="VDD", B="VDD"))
        out.append(place("repc", self._mos(p, self.rep_w, self.pcas_l, self.rep_fingers),
                         D="pb", G="pbc", S="prep", B="VDD"))

        # pMOS cascode gate, from a sink without a cascode, which pbc leaves no room for at ss_hot
        out.append(place("npbcs", nfinger, D="pbc", G="nb", S="VSS", B="VSS"))
        out.append(place("pbcd", self._mos(p, self.pbc_w, self.pbc_l, 1), D="pbc", G="pbc", S="VDD", B="VDD"))

        # replica of the pMOS output device: the first stage's output common mode
        out.append(place("no1", nfinger, D="no1", G="nb", S="VSS", B="VSS"))
        out.append(place("no1c", ncasc, D="o1ref", G="nbc", S="no1", B="VSS"))
        out.append(place("o1rep", self._mos(plvt, self.o1rep_w, self.pout_l, 1),
                         D="o1ref", G="o1ref", S="VDD", B="VDD"))

        # A copy of that replica into a replica of the nMOS output devices, scaled as
        # the output stage, gives the nMOS gate voltage that sinks exactly the pMOS
        # current: the reference of the level shifter and of the second-stage CMFB.
        out.append(place("o1cp", self._mos(plvt, self.o1rep_w, self.pout_l, 1),
                         D="bn2", G="o1ref", S="VDD", B="VDD"))
        out.append(place("bn2d", self._mos(n, self.bn2_w, self.nout_l, 1), D="bn2", G="bn2", S="VSS", B="VSS"))
        return out
