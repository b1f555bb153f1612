"""The primitive cells that `make` builds and signoff/primitives.toml judges."""

from odegen.abutment import Abutment
from odegen.blocks.clocks import ClockGenerator, ClockLoad
from odegen.blocks.ota import Ota
from odegen.blocks.switches import Network
from odegen.guard import GuardRing
from odegen.mim import MimArray
from odegen.mirror import CascodeMirror
from odegen.mosfet import DiffPair, Mosfet
from odegen.pnp import PnpArray
from odegen.resistor import XhighPoString
from odegen.route import ShieldedRoute

# the reference cells of the pair and mirror benches
REFERENCE_PAIR = DiffPair("nfet_01v8", 4.0, 1.0, 8, rows=2)
REFERENCE_MIRROR = CascodeMirror("nfet_01v8", 10.0, 10.0, 1.0, 8)
MIRROR_BIAS = Mosfet("nfet_01v8", 2.8, 1.0, 1)



def abutments(first, second):
    """first and second side by side and stacked, in both orders."""
    return [Abutment(cells, along) for along in ("x", "y") for cells in ((first, second), (second, first))]


# Cs and Ce of both sides of the sampler, 2.0 pF each at k = 1
SAMPLER_CAPACITORS = MimArray(7.75, 7.75, 8, 8, (("CSP", 16), ("CEP", 16), ("CEN", 16), ("CSN", 16)))

CELLS = [
    # rows
    Mosfet("nfet_01v8", 0.42, 0.15, 2),
    Mosfet("nfet_01v8", 2.0, 0.5, 8, dummies=2, rows=2),
    Mosfet("nfet_01v8", 20.0, 20.0, 1),
    Mosfet("nfet_01v8", 0.42, 0.15, 64, dummies=4, rows=4),
    Mosfet("pfet_01v8", 1.0, 0.15, 4),
    Mosfet("pfet_01v8", 4.0, 1.0, 16, dummies=2, rows=2),
    Mosfet("nfet_01v8_lvt", 1.0, 0.15, 3),
    Mosfet("pfet_01v8_lvt", 1.0, 0.35, 4, rows=2),
    Mosfet("nfet_01v8_lvt", 17.73, 13.72, 22, dummies=3, rows=2),
    Mosfet("pfet_01v8_lvt", 19.53, 2.76, 21, dummies=4, rows=3),
    Mosfet("nfet_01v8", 20.0, 2.0, 64, rows=4),
    MIRROR_BIAS,
    # pairs
    DiffPair("nfet_01v8", 1.0, 0.15, 4),
    REFERENCE_PAIR,
    DiffPair("pfet_01v8", 1.0, 0.5, 8),
    DiffPair("pfet_01v8", 2.0, 0.15, 16, dummies=2, rows=2),
    DiffPair("nfet_01v8_lvt", 4.0, 0.5, 8, rows=2),
    DiffPair("pfet_01v8_lvt", 0.42, 0.35, 4),
    DiffPair("nfet_01v8", 13.0, 1.0, 32, rows=2),
    DiffPair("pfet_01v8", 20.0, 1.0, 32, rows=2),
    DiffPair("nfet_01v8_lvt", 20.0, 1.0, 16),
    DiffPair("pfet_01v8", 8.645, 14.475, 24, rows=2),
    # cascoded mirrors
    CascodeMirror("nfet_01v8", 0.42, 0.15, 0.15, 4),
    REFERENCE_MIRROR,
    CascodeMirror("pfet_01v8", 2.0, 1.0, 0.5, 8, ratio=2, dummies=2),
    CascodeMirror("nfet_01v8_lvt", 1.0, 0.5, 0.5, 8, ratio=3),
    CascodeMirror("nfet_01v8", 0.42, 0.15, 0.15, 12, ratio=4, dummies=4),
    CascodeMirror("nfet_01v8", 0.42, 0.15, 0.15, 32),
    CascodeMirror("pfet_01v8", 10.0, 4.0, 4.0, 4),
    # res_xhigh_po strings
    XhighPoString(0.35, 0.51, 1, 1),
    XhighPoString(0.69, 10.0, 4, 1),
    XhighPoString(1.41, 5.0, 3, 2),
    XhighPoString(2.85, 2.0, 2, 1),
    XhighPoString(5.73, 0.51, 1, 1),
    XhighPoString(0.35, 50.0, 32, 2),
    XhighPoString(5.73, 50.0, 32, 2),
    # MIM arrays
    MimArray(2.0, 2.0, 1, 1, (("C", 1),), dummies=0),
    MimArray(2.0, 2.0, 1, 1, (("C", 1),)),
    MimArray(2.0, 2.0, 2, 2, (("CP", 2), ("CN", 2))),
    MimArray(4.38, 2.0, 4, 4, (("CSP", 4), ("CEP", 4), ("CEN", 4), ("CSN", 4))),
    MimArray(8.5, 7.0, 3, 5, (("CS", 9), ("CE", 6))),
    MimArray(8.0, 8.0, 4, 4, (("CP", 8), ("CN", 8))),
    MimArray(8.0, 8.0, 6, 8, (("CSP", 14), ("CEP", 10), ("CEN", 10), ("CSN", 14))),
    MimArray(20.0, 20.0, 8, 8, (("CSP", 16), ("CEP", 16), ("CEN", 16), ("CSN", 16))),
    SAMPLER_CAPACITORS,
    # guard rings
    GuardRing(REFERENCE_PAIR, width=0.41),
    GuardRing(MimArray(8.0, 8.0, 4, 4, (("CP", 8), ("CN", 8)))),
    GuardRing(CascodeMirror("pfet_01v8", 2.0, 1.0, 0.5, 8, ratio=2, dummies=2)),
    GuardRing(DiffPair("pfet_01v8", 2.0, 0.15, 16, dummies=2, rows=2), deep_nwell=False),
    GuardRing(XhighPoString(0.69, 10.0, 4, 1), deep_nwell=False, width=2.0),
    GuardRing(Mosfet("nfet_01v8", 2.0, 0.5, 8, dummies=2, rows=2), deep_nwell=False),
    # pnp arrays
    PnpArray(0.68),
    PnpArray(3.40),
    # shielded routes
    ShieldedRoute("met1", ((0, 0), (12.0, 0), (12.0, -8.0)), 0.14, 0.3, 0.14, 1.0),
    ShieldedRoute("met3", ((0, 0), (30.0, 0), (30.0, 20.0), (60.0, 20.0)), 0.3, 0.4, 0.3, 2.0),
    ShieldedRoute("met4", ((0, 0), (0, 40.0), (25.0, 40.0)), 0.4, 1.2, 0.4, 4.0, plane_above=True),
    ShieldedRoute("met2", ((0, 0), (0, 15.0), (-20.0, 15.0), (-20.0, 5.0)), 0.2, 0.4, 0.2, 1.5, plane_above=True),
    ShieldedRoute("met2", ((0, 0), (20.0, 0), (20.0, 20.0)), 2.0, 2.0, 2.0, 5.0),
]

# Two cells of each kind outline to outline, so that sign-off's DRC judges the
# edges that cells share in a block, and deep n-well cells beside n-well cells.
DEEP_PAIR = GuardRing(REFERENCE_PAIR, width=0.41)
CELLS += [
    *abutments(Mosfet("nfet_01v8", 2.0, 0.5, 8, dummies=2, rows=2), Mosfet("pfet_01v8", 1.0, 0.15, 4)),
    *abutments(DiffPair("nfet_01v8", 1.0, 0.15, 4), DiffPair("nfet_01v8_lvt", 4.0, 0.5, 8, rows=2)),
    *abutments(CascodeMirror("pfet_01v8", 2.0, 1.0, 0.5, 8, ratio=2, dummies=2),
               CascodeMirror("pfet_01v8", 10.0, 4.0, 4.0, 4)),
    *abutments(XhighPoString(0.35, 0.51, 1, 1), XhighPoString(2.85, 2.0, 2, 1)),
    *abutments(MimArray(2.0, 2.0, 1, 1, (("C", 1),), dummies=0), MimArray(2.0, 2.0, 2, 2, (("CP", 2), ("CN", 2)))),
    *abutments(PnpArray(0.68), PnpArray(3.40)),
    *abutments(DEEP_PAIR, GuardRing(Mosfet("nfet_01v8", 2.0, 0.5, 8, dummies=2, rows=2), deep_nwell=False)),
    *abutments(ShieldedRoute("met1", ((0, 0), (12.0, 0), (12.0, -8.0)), 0.14, 0.3, 0.14, 1.0),
               ShieldedRoute("met2", ((0, 0), (20.0, 0), (20.0, 20.0)), 2.0, 2.0, 2.0, 5.0)),
    Abutment((DEEP_PAIR, DEEP_PAIR, Mosfet("pfet_01v8", 4.0, 1.0, 16, dummies=2, rows=2))),
    Abutment((Mosfet("pfet_01v8", 4.0, 1.0, 16, dummies=2, rows=2),
              GuardRing(CascodeMirror("pfet_01v8", 2.0, 1.0, 0.5, 8, ratio=2, dummies=2))), "y"),
]

# the sampler's blocks, emitted as SPICE by odegen.build and judged by signoff/sampler.toml
NETWORK = Network()
OTA = Ota()
CLOCKS = ClockGenerator()
# the OTA's clock switches, which the clock benches hang on the generator beside the network
OTA_CLOCK_LOAD = ClockLoad(OTA)
BLOCKS = [
    OTA,
    NETWORK.input_switch,
    NETWORK.feedback_switch,
    NETWORK.sampling_switch,
    NETWORK.sampling_boost,
    NETWORK.exchange_switches,
    NETWORK.exchange_boost,
    NETWORK.shorts,
    NETWORK,
    CLOCKS,
    OTA_CLOCK_LOAD,
]
