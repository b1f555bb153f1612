"""Switches of the sampling network: the bootstrapped switches, the boost, Ss, the exchange switches and the shorts.

Every switch that carries a signal near VCMI or the output is an nfet_01v8
whose gate is lifted by a capacitor charged to VDD in the off phase. The
capacitor's bottom plate is tied to the signal (a bootstrap) or to a fixed
reference (the boost), so the gate sits about a capacitor voltage above it and
no gate oxide sees much more than VDD while the device conducts. Each block
lists primitives only; the network places every block's devices flat, so the
nets a bench probes are named at its top level.
"""

from dataclasses import dataclass

from odegen.blocks.block import Block, Instance, check_fingers, place, threshold_saves
from odegen.errors import DesignError
from odegen.mim import MimArray
from odegen.mosfet import Mosfet
from odegen.views import size_text

L = 0.15


def nmos(w, fingers, l=L):
    return Mosfet("nfet_01v8", w, l, fingers)


def pmos(w, fingers, l=L):
    return Mosfet("pfet_01v8", w, l, fingers)


def capacitor(side):
    """One MIM unit of side x side um, with no dummies, as a bootstrap capacitor."""
    return MimArray(side, side, 1, 1, (("C", 1),), dummies=0)


def inline(prefix, block, **nets):
    """The instances of block with its ports on the given nets and its own nets renamed prefix_NET."""
    missing = [port for port in block.ports if port not in nets]
    extra = [port for port in nets if port not in block.ports]
    if missing or extra:
        raise DesignError(f"{type(block).__name__}: placed with ports {sorted(nets)}, "
                          f"but its ports are {list(block.ports)}")
    own = {net: f"{prefix}_{net}" for net in block.nets()}
    mapped = {**own, **nets}
    instances, _ = block.netlist()
    return [Instance(f"{prefix}_{i.name}", i.cell, tuple((port, mapped[net]) for port, net in i.nets))
            for i in instances]


def inlined_nets(prefix, block):
    return [f"{prefix}_{net}" for net in block.nets()]


@dataclass(frozen=True)
class Bootstrap(Block):
    """A capacitor charged to VDD while CK is low, then put between IN and the gate net while CK is high.

    IN is the terminal the gate follows. With enable, EN low keeps the gate
    low whatever CK does, and with it z high; the core is then the same as
    the boost's.
    """

    cap: float = 14.0          # side of the MIM unit, um
    w_charge: float = 0.84     # pfet that charges the top plate from VDD
    f_charge: int = 1
    w_pass: float = 6.0        # pfet that puts the top plate on the gate
    f_pass: int = 1
    w_bottom: float = 4.0      # nfet that puts the bottom plate on IN
    f_bottom: int = 1
    w_reset: float = 2.0       # nfet that empties the bottom plate
    f_reset: int = 1
    w_off: float = 2.0         # pulldown of the gate under its cascode
    f_off: int = 1
    w_cascode: float = 2.0     # cascode, wider than the pulldown so that it keeps the pulldown's drain up
    f_cascode: int = 4
    w_lift: float = 2.0        # nfet that lifts the gate to VDD less a threshold first, two fingers
    w_z: float = 1.0           # devices that pull the pass device's gate down
    w_z_off: float = 2.0       # pfet that holds it at VDD while the gate is low
    w_z_up: float = 1.0        # nfet that lifts it as soon as CK falls
    w_track: float = 0.42      # nfet that keeps it on the bottom plate
    enable: bool = False

    def __post_init__(self):
        owner = type(self).__name__
        for name in ("f_charge", "f_pass", "f_bottom", "f_reset", "f_off", "f_cascode"):
            check_fingers(owner, name, getattr(self, name))
        if not isinstance(self.enable, bool):
            raise DesignError(f"{owner}: enable must be True or False, not {self.enable!r}")
        self.core()

    @property
    def ports(self):
        extra = ("EN", "ENB") if self.enable else ()
        return ("IN", "GATE", "CK", "CKB", *extra, "VDD", "VSS")

    def nets(self):
        own = ["top", "bottom", "z", "mid"]
        return own + (["zen", "lifted"] if self.enable else [])

    def core(self):
        z_pulldown = ("zen", "EN") if self.enable else None
        instances = [
            # capacitor and its charge
            place("cb", capacitor(self.cap), C_TOP="top", C_BOT="bottom"),
            place("charge", pmos(self.w_charge, self.f_charge), D="top", G="GATE", S="VDD", B="top"),
            place("reset", nmos(self.w_reset, self.f_reset), D="bottom", G="CKB", S="VSS", B="VSS"),
            # on: top plate to the gate, bottom plate to IN
            place("pass", pmos(self.w_pass, self.f_pass), D="GATE", G="z", S="top", B="top"),
            place("bottom", nmos(self.w_bottom, self.f_bottom), D="bottom", G="GATE", S="IN", B="VSS"),
            # The gate takes its first charge from VDD through the cascode, so the bottom plate
            # does not float down with the top plate and pull z below VSS.
            place("lift", nmos(self.w_lift, 2), D="VDD", G="CK", S="lifted" if self.enable else "mid", B="VSS"),
            place("ztrack", nmos(self.w_track, 1), D="z", G="GATE", S="bottom", B="VSS"),
            # z is held at VDD by a pfet on the gate net rather than on CK, so the charge that this pfet
            # releases as it turns off reaches a z that zon is already pulling down, and z never passes
            # VDD. zup lifts z when CK falls, and the falling edge of its gate cancels what zon's gate
            # couples into z on the rising edge.
            place("zoff", pmos(self.w_z_off, 1), D="z", G="GATE", S="VDD", B="VDD"),
            place("zup", nmos(self.w_z_up, 1), D="VDD", G="CKB", S="z", B="VSS"),
            # off: gate to VSS through a cascode, because the gate starts a capacitor voltage above IN
            place("cascode", nmos(self.w_cascode, self.f_cascode), D="GATE", G="VDD", S="mid", B="VSS"),
            place("off", nmos(self.w_off, self.f_off), D="mid", G="CKB", S="VSS", B="VSS"),
        ]
        if z_pulldown:
            instances += [
                place("zon", nmos(self.w_z, 1), D="z", G="CK", S="zen", B="VSS"),
                place("zen", nmos(self.w_z, 1), D="zen", G="EN", S="bottom", B="VSS"),
                place("hold", nmos(self.w_off, self.f_off), D="mid", G="ENB", S="VSS", B="VSS"),
                # EN low: the bottom plate stays on VSS all period, so `reset` turning off
                # does not leave it floating below VSS
                place("park", nmos(self.w_reset, self.f_reset), D="bottom", G="ENB", S="VSS", B="VSS"),
                place("liften", nmos(self.w_lift, 2), D="lifted", G="EN", S="mid", B="VSS"),
            ]
        else:
            instances.append(place("zon", nmos(self.w_z, 1), D="z", G="CK", S="bottom", B="VSS"))
        return instances

    def instances(self):
        return self.core()

    @property
    def name(self):
        tag = "_en" if self.enable else ""
        return f"bootstrap_c{size_text(self.cap)}_p{size_text(self.w_pass * self.f_pass)}{tag}"


@dataclass(frozen=True)
class BootstrappedSwitch(Block):
    """An nfet_01v8 switch between IN and OUT whose gate follows IN by about VDD while CK is high.

    The switch sits in a p-well on VPW rather than on VSS, so that its gate
    stays well under 1.98 V above its body until a channel forms, even at the
    top of the signal range.
    """

    w: float = 5.0
    fingers: int = 4
    core: Bootstrap = Bootstrap()

    def __post_init__(self):
        owner = type(self).__name__
        check_fingers(owner, "fingers", self.fingers)
        if not isinstance(self.core, Bootstrap) or self.core.enable:
            raise DesignError(f"{owner}: core must be a Bootstrap without enable, not {self.core!r}")
        nmos(self.w, self.fingers)

    ports = ("IN", "OUT", "CK", "CKB", "VPW", "VDD", "VSS")

    def nets(self):
        return ["gate"] + inlined_nets("boot", self.core)

    def instances(self):
        return ([place("switch", nmos(self.w, self.fingers), D="OUT", G="gate", S="IN", B="VPW")]
                + inline("boot", self.core, IN="IN", GATE="gate", CK="CK", CKB="CKB", VDD="VDD", VSS="VSS"))

    @property
    def name(self):
        return f"{self.prefix}_w{size_text(self.w * self.fingers)}_{self.core.name}"


@dataclass(frozen=True)
class InputSwitch(BootstrappedSwitch):
    """Si: from the input to the bottom plate of Cs, closed in p1d."""

    prefix = "input_switch"


@dataclass(frozen=True)
class FeedbackSwitch(BootstrappedSwitch):
    """Sf: from the OTA output (IN, which the gate follows) to the bottom plate of Cs, closed in p2."""

    prefix = "feedback_switch"


@dataclass(frozen=True)
class BoostCircuit(Block):
    """A gate level of about REF + VDD Cb/(Cb + Cload) while CK is high, for switches near REF."""

    core: Bootstrap = Bootstrap(enable=True)

    def __post_init__(self):
        if not isinstance(self.core, Bootstrap) or not self.core.enable:
            raise DesignError(f"{type(self).__name__}: core must be a Bootstrap with enable, not {self.core!r}")

    ports = ("REF", "GATE", "CK", "CKB", "EN", "ENB", "VDD", "VSS")

    def nets(self):
        return inlined_nets("boot", self.core)

    def instances(self):
        return inline("boot", self.core, IN="REF", GATE="GATE", CK="CK", CKB="CKB", EN="EN", ENB="ENB",
                      VDD="VDD", VSS="VSS")

    @property
    def name(self):
        return f"boost_{self.core.name}"


@dataclass(frozen=True)
class SamplingSwitch(Block):
    """Ss between the top plates A and B, its pMOS on the opposite edge, and the CM switches to VCMI.

    GATE is the boosted p1 level. The pMOS is driven by P1B, so its gate rises
    as the gate of Ss falls and its feedthrough partly cancels that of Ss. The
    nfets sit in a p-well on VPW.
    """

    w: float = 3.0
    fingers: int = 1
    w_p: float = 0.84
    fingers_p: int = 1
    w_cm: float = 1.0
    fingers_cm: int = 1

    def __post_init__(self):
        owner = type(self).__name__
        for name in ("fingers", "fingers_p", "fingers_cm"):
            check_fingers(owner, name, getattr(self, name))
        nmos(self.w, self.fingers), pmos(self.w_p, self.fingers_p), nmos(self.w_cm, self.fingers_cm)

    ports = ("A", "B", "VCMI", "VPW", "GATE", "P1B", "VDD")

    def nets(self):
        return []

    def instances(self):
        return [
            place("ss", nmos(self.w, self.fingers), D="B", G="GATE", S="A", B="VPW"),
            place("sp", pmos(self.w_p, self.fingers_p), D="B", G="P1B", S="A", B="VDD"),
            place("cma", nmos(self.w_cm, self.fingers_cm), D="A", G="GATE", S="VCMI", B="VPW"),
            place("cmb", nmos(self.w_cm, self.fingers_cm), D="B", G="GATE", S="VCMI", B="VPW"),
        ]

    @property
    def name(self):
        return f"sampling_switch_w{size_text(self.w * self.fingers)}_cm{size_text(self.w_cm * self.fingers_cm)}"


@dataclass(frozen=True)
class ExchangeSwitches(Block):
    """Se1 to Se4 between A, B and the switched plates CEP and CEN of the error capacitors.

    G1 is the boosted p1 level (Se1 and Se3, each Ce on its own side) and G2
    the boosted p2 level (Se2 and Se4, each Ce on the opposite side). While
    CEC_EN is low the two boosts keep G1 and G2 low, and the pMOS ties hold
    CEP and CEN at VCMI, so enabling the exchange again finds them at the
    level of A and B. The four nfets sit in a p-well on VPW.
    """

    w: float = 5.0
    fingers: int = 1
    w_tie: float = 0.42
    fingers_tie: int = 1

    def __post_init__(self):
        owner = type(self).__name__
        for name in ("fingers", "fingers_tie"):
            check_fingers(owner, name, getattr(self, name))
        nmos(self.w, self.fingers), pmos(self.w_tie, self.fingers_tie)

    ports = ("A", "B", "CEP", "CEN", "VCMI", "VPW", "G1", "G2", "CEC_EN", "VDD")

    def nets(self):
        return []

    def instances(self):
        switch = nmos(self.w, self.fingers)
        tie = pmos(self.w_tie, self.fingers_tie)
        return [
            place("se1", switch, D="CEP", G="G1", S="A", B="VPW"),
            place("se3", switch, D="CEN", G="G1", S="B", B="VPW"),
            place("se2", switch, D="CEP", G="G2", S="B", B="VPW"),
            place("se4", switch, D="CEN", G="G2", S="A", B="VPW"),
            place("tiep", tie, D="CEP", G="CEC_EN", S="VCMI", B="VDD"),
            place("tien", tie, D="CEN", G="CEC_EN", S="VCMI", B="VDD"),
        ]

    @property
    def name(self):
        return f"exchange_switches_w{size_text(self.w * self.fingers)}"


@dataclass(frozen=True)
class Shorts(Block):
    """Transmission gates that short the OTA outputs and the first-stage outputs while P1 is high."""

    w_n: float = 5.0
    fingers_n: int = 2
    w_p: float = 10.0
    fingers_p: int = 2

    def __post_init__(self):
        owner = type(self).__name__
        for name in ("fingers_n", "fingers_p"):
            check_fingers(owner, name, getattr(self, name))
        nmos(self.w_n, self.fingers_n), pmos(self.w_p, self.fingers_p)

    ports = ("OUTP", "OUTN", "O1P", "O1N", "P1", "P1B", "VDD", "VSS")

    def nets(self):
        return []

    def instances(self):
        n, p = nmos(self.w_n, self.fingers_n), pmos(self.w_p, self.fingers_p)
        return [
            place("outn", n, D="OUTN", G="P1", S="OUTP", B="VSS"),
            place("outp", p, D="OUTN", G="P1B", S="OUTP", B="VDD"),
            place("firstn", n, D="O1N", G="P1", S="O1P", B="VSS"),
            place("firstp", p, D="O1N", G="P1B", S="O1P", B="VDD"),
        ]

    @property
    def name(self):
        return f"shorts_n{size_text(self.w_n * self.fingers_n)}_p{size_text(self.w_p * self.fingers_p)}"


@dataclass(frozen=True)
class Network(Block):
    """Both sides of the sampling network: Si, Cs and Ce, Ss with its boost, the exchange switches, Sf and the shorts.

    The OTA is left out: its inputs are A and B (AP, AN) and its outputs
    OUTP and OUTN, and the first-stage outputs O1P and O1N reach only the
    first-stage short. The clocks are ports, and so is VPW, the bias of the
    p-well that holds Si, Sf, Ss, the CM switches and Se1 to Se4.
    """

    capacitors: MimArray = MimArray(7.75, 7.75, 8, 8, (("CSP", 16), ("CEP", 16), ("CEN", 16), ("CSN", 16)))
    input_switch: InputSwitch = InputSwitch()
    feedback_switch: FeedbackSwitch = FeedbackSwitch()
    sampling_switch: SamplingSwitch = SamplingSwitch()
    sampling_boost: BoostCircuit = BoostCircuit(Bootstrap(cap=6.5, enable=True))
    exchange_switches: ExchangeSwitches = ExchangeSwitches()
    exchange_boost: BoostCircuit = BoostCircuit(Bootstrap(cap=8.5, enable=True))
    shorts: Shorts = Shorts()

    def __post_init__(self):
        owner = type(self).__name__
        kinds = {"capacitors": MimArray, "input_switch": InputSwitch, "feedback_switch": FeedbackSwitch,
                 "sampling_switch": SamplingSwitch, "sampling_boost": BoostCircuit,
                 "exchange_switches": ExchangeSwitches, "exchange_boost": BoostCircuit, "shorts": Shorts}
        for name, kind in kinds.items():
            if not isinstance(getattr(self, name), kind):
                raise DesignError(f"{owner}: {name} must be a {kind.__name__}, not {getattr(self, name)!r}")
        groups = [group for group, _ in self.capacitors.groups]
        if groups != ["CSP", "CEP", "CEN", "CSN"]:
            raise DesignError(f"{owner}: the capacitor array must hold CSP, CEP, CEN and CSN, not {groups}")

    name = "sampling_network"
    ports = ("VINP", "VINN", "AP", "AN", "OUTP", "OUTN", "O1P", "O1N", "VCMI", "VPW", "P1", "P1B", "P1D", "P1DB",
             "P2", "P2B", "CEC_EN", "VDD", "VSS")

    def parts(self):
        """(prefix, block, nets) of every block placed."""
        clocks = dict(VDD="VDD", VSS="VSS")
        return [
            ("sip", self.input_switch, dict(IN="VINP", OUT="xp", CK="P1D", CKB="P1DB", VPW="VPW", **clocks)),
            ("sin", self.input_switch, dict(IN="VINN", OUT="xn", CK="P1D", CKB="P1DB", VPW="VPW", **clocks)),
            ("ss", self.sampling_switch, dict(A="AP", B="AN", VCMI="VCMI", VPW="VPW", GATE="gss", P1B="P1B",
                                              VDD="VDD")),
            ("bss", self.sampling_boost, dict(REF="VCMI", GATE="gss", CK="P1", CKB="P1B", EN="VDD", ENB="VSS",
                                              **clocks)),
            ("se", self.exchange_switches, dict(A="AP", B="AN", CEP="cep", CEN="cen", VCMI="VCMI", VPW="VPW",
                                                G1="gse1", G2="gse2", CEC_EN="CEC_EN", VDD="VDD")),
            ("bse1", self.exchange_boost, dict(REF="VCMI", GATE="gse1", CK="P1", CKB="P1B", EN="CEC_EN",
                                               ENB="cec_enb", **clocks)),
            ("bse2", self.exchange_boost, dict(REF="VCMI", GATE="gse2", CK="P2", CKB="P2B", EN="CEC_EN",
                                               ENB="cec_enb", **clocks)),
            ("sfp", self.feedback_switch, dict(IN="OUTP", OUT="xp", CK="P2", CKB="P2B", VPW="VPW", **clocks)),
            ("sfn", self.feedback_switch, dict(IN="OUTN", OUT="xn", CK="P2", CKB="P2B", VPW="VPW", **clocks)),
            ("sh", self.shorts, dict(OUTP="OUTP", OUTN="OUTN", O1P="O1P", O1N="O1N", P1="P1", P1B="P1B", **clocks)),
        ]

    def nets(self):
        own = ["xp", "xn", "cep", "cen", "gss", "gse1", "gse2", "cec_enb"]
        for prefix, block, _ in self.parts():
            own += inlined_nets(prefix, block)
        return own

    def instances(self):
        instances = [
            place("cap", self.capacitors, CSP_TOP="AP", CSP_BOT="xp", CEP_TOP="cep", CEP_BOT="VCMI",
                  CEN_TOP="cen", CEN_BOT="VCMI", CSN_TOP="AN", CSN_BOT="xn", DUM="VSS"),
            # CEC_EN inverted for the two exchange boosts. The inverter's high level is VCMI, which turns
            # `hold` on well, so the edge that CEC_EN couples into its output leaves it far below VDD.
            place("invn", nmos(1.0, 1), D="cec_enb", G="CEC_EN", S="VSS", B="VSS"),
            place("invp", pmos(0.84, 1), D="cec_enb", G="CEC_EN", S="VCMI", B="VDD"),
        ]
        for prefix, block, nets in self.parts():
            instances += inline(prefix, block, **nets)
        return instances


def boosted_nets(network):
    """Nets of the network that a bootstrap or boost lifts above VDD."""
    return {"gss", "gse1", "gse2"} | {net for net in network.nets() if net.endswith("gate")}


def probes(network, instance="xdut"):
    """.save lines for a bench: every net of the network, and the threshold of every finger whose gate is lifted.

    The bench names its nets after the network's ports, in lower case, with
    VSS on ground.
    """
    lines = [f".save v({port.lower()})" for port in network.ports if port != "VSS"]
    lines += [f".save v({instance}.{net.lower()})" for net in network.nets()]
    lifted = boosted_nets(network)
    lines += threshold_saves(network, instance, lambda device: device.g in lifted)
    return lines
