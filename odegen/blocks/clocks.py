"""The sampler's non-overlapping clock generator, and the clock load of a block's switches.

CLK high is the sampling phase. Two NANDs gate the two phases, each NAND
waiting for the other phase's complement, taken at the loaded driver output
and delayed by an inverter chain, so a phase turns on only after the other
has turned off at its switch gates. p1d is p1 or p1 delayed, so it rises
with p1 and falls a chain delay after it.
"""

import numbers
from dataclasses import dataclass, fields

from odegen.blocks.block import Block, place, threshold_saves
from odegen.blocks.logic import Inverter, LoadedInverter, Nand2
from odegen.blocks.switches import inline, inlined_nets, probes
from odegen.errors import DesignError
from odegen.mosfet import MAX_FINGERS, Mosfet
from odegen.views import size_text

MOST_STAGES = 16


def _check_stages(owner, name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or not 2 <= value <= MOST_STAGES \
            or value % 2:
        raise DesignError(f"{owner}: {name} must be an even number of inverters from 2 to {MOST_STAGES}, "
                          f"not {value!r}")


@dataclass(frozen=True)
class ClockGenerator(Block):
    """p1, p1d and p2 with their complements from CLK, each phase from a NAND, a split and two drivers.

    Each field is a gate with its sizes. A delay chain is stages - 1 loaded
    inverters and delay_out, which drives the NAND: p1d_stages for p1d and
    overlap_stages in each feedback path.
    """

    clock_input: Inverter = Inverter(1.0, 2.0)
    nand_p1: Nand2 = Nand2(2.0, 2.0)
    pre_p1: Inverter = Inverter(1.0, 2.0, fingers_n=2, fingers_p=2)
    split_p1: Inverter = Inverter(1.5, 3.0)
    driver_p1: Inverter = Inverter(2.0, 4.0, fingers_n=2, fingers_p=2)
    driver_p1b: Inverter = Inverter(1.5, 3.0, fingers_n=4, fingers_p=4)
    nand_p1d: Nand2 = Nand2(1.0, 1.0)
    split_p1d: Inverter = Inverter(0.84, 1.68)
    driver_p1d: Inverter = Inverter(1.5, 3.0)
    driver_p1db: Inverter = Inverter(1.0, 2.0, fingers_n=2, fingers_p=2)
    nand_p2: Nand2 = Nand2(1.0, 1.0)
    pre_p2: Inverter = Inverter(1.5, 3.0)
    split_p2: Inverter = Inverter(1.0, 2.0)
    driver_p2: Inverter = Inverter(1.5, 3.0, fingers_n=2, fingers_p=2)
    driver_p2b: Inverter = Inverter(1.5, 3.0, fingers_n=2, fingers_p=2)
    delay: LoadedInverter = LoadedInverter(0.42, 0.84, load_w=3.0, load_l=1.0)
    overlap_delay: LoadedInverter = LoadedInverter(0.42, 0.84, load_w=3.6, load_l=1.0)
    delay_out: Inverter = Inverter(0.84, 1.68)
    p1d_stages: int = 2
    overlap_stages: int = 2

    name = "clock_generator"
    ports = ("CLK", "P1", "P1B", "P1D", "P1DB", "P2", "P2B", "VDD", "VSS")

    def __post_init__(self):
        owner = type(self).__name__
        for field in fields(self):
            value = getattr(self, field.name)
            if field.type in (Inverter, LoadedInverter, Nand2) and type(value) is not field.type:
                raise DesignError(f"{owner}: {field.name} must be an {field.type.__name__}, not {value!r}")
        _check_stages(owner, "p1d_stages", self.p1d_stages)
        _check_stages(owner, "overlap_stages", self.overlap_stages)
        self.netlist()

    def _chain(self, prefix, stages, start, end, gate):
        """stages - 1 loaded inverters and the output inverter from start to end, with nets prefix_1 and on."""
        nets = [start] + [f"{prefix}_{k}" for k in range(1, stages)] + [end]
        gates = [gate] * (stages - 1) + [self.delay_out]
        return [(f"{prefix}{k}", gates[k], dict(A=nets[k], Y=nets[k + 1])) for k in range(stages)]

    def gates(self):
        """(name, gate, nets) of every gate, without the supplies."""
        return [
            # p1: on while CLK is high and p2 is off at its drivers
            ("n1", self.nand_p1, dict(A="f2", B="CLK", Y="n1")),
            ("a1", self.pre_p1, dict(A="n1", Y="a1")),
            ("b1", self.split_p1, dict(A="a1", Y="b1")),
            ("dp1", self.driver_p1, dict(A="b1", Y="P1")),
            ("dp1b", self.driver_p1b, dict(A="a1", Y="P1B")),

            # p1d: rises with p1 and falls after the chain
            *self._chain("w", self.p1d_stages, "n1", "v1", self.delay),
            ("d1", self.nand_p1d, dict(A="v1", B="n1", Y="d1")),
            ("c1", self.split_p1d, dict(A="d1", Y="c1")),
            ("dp1d", self.driver_p1d, dict(A="c1", Y="P1D")),
            ("dp1db", self.driver_p1db, dict(A="d1", Y="P1DB")),

            # p2: on while CLK is low and p1d is off at its drivers
            ("ckn", self.clock_input, dict(A="CLK", Y="ckn")),
            *self._chain("g", self.overlap_stages, "P1DB", "f1", self.overlap_delay),
            ("n2", self.nand_p2, dict(A="f1", B="ckn", Y="n2")),
            ("a2", self.pre_p2, dict(A="n2", Y="a2")),
            ("b2", self.split_p2, dict(A="a2", Y="b2")),
            ("dp2", self.driver_p2, dict(A="b2", Y="P2")),
            ("dp2b", self.driver_p2b, dict(A="a2", Y="P2B")),
            *self._chain("h", self.overlap_stages, "P2B", "f2", self.overlap_delay),
        ]

    def nets(self):
        own = set()
        for prefix, gate, nets in self.gates():
            own |= {net for net in nets.values() if net not in self.ports}
            own |= set(inlined_nets(prefix, gate))
        return sorted(own)

    def instances(self):
        instances = []
        for prefix, gate, nets in self.gates():
            instances += inline(prefix, gate, VDD="VDD", VSS="VSS", **nets)
        return instances


CLOCK_PORTS = ("P1", "P1B", "P1D", "P1DB", "P2", "P2B")


@dataclass(frozen=True)
class ClockLoad(Block):
    """The gate load that block puts on each clock port, as rows of the block's own transistors.

    A bench hangs this on the clock generator in place of the block, which it
    can't place without the rest of the block around it. Every device of block
    whose gate is a clock port goes into one row with the others of its kind,
    width, length, gate and body, with as many fingers as they have together,
    and with its channel on LEVEL. The gate area on each clock port is the
    block's; the dummies' gates are on the body, as in the block.
    """

    block: Block = None

    def __post_init__(self):
        if not isinstance(self.block, Block):
            raise DesignError(f"ClockLoad: block must be a block, not {self.block!r}")
        if not self.rows():
            raise DesignError(f"ClockLoad: {self.block.name} has no transistor on a clock port")
        self.netlist()

    @property
    def name(self):
        return f"{self.block.name}_clock_load"

    @property
    def ports(self):
        gates = {gate for _, _, _, gate, _ in self.rows()}
        return tuple(port for port in CLOCK_PORTS if port in gates) + ("LEVEL", "VDD", "VSS")

    def rows(self):
        """{(device, w, l, gate, body): fingers} over the block's devices on clock ports."""
        rows = {}
        for instance in self.block.netlist()[0]:
            cell = instance.cell
            if not isinstance(cell, Mosfet) or instance.net("G") not in CLOCK_PORTS:
                continue
            key = (cell.device, cell.w, cell.l, instance.net("G"), instance.net("B"))
            rows[key] = rows.get(key, 0) + cell.fingers
        return rows

    def nets(self):
        return []

    def instances(self):
        placed = []
        for (device, w, l, gate, body), fingers in self.rows().items():
            # rows of at most MAX_FINGERS, repeated
            count = 0
            while fingers:
                take = min(fingers, MAX_FINGERS)
                name = f"{gate}_{device.split('_')[0]}_w{size_text(w)}_l{size_text(l)}_{count}".lower()
                placed.append(place(name, Mosfet(device, w, l, take), D="LEVEL", G=gate, S="LEVEL", B=body))
                fingers -= take
                count += 1
        return placed


# switches of the sampling network by the phase that closes them; the top-plate
# switches must open before the input switches
NETWORK_SWITCHES = {
    "top_plate": ("ss_ss", "ss_sp", "ss_cma", "ss_cmb"),
    "p1": ("ss_ss", "ss_sp", "ss_cma", "ss_cmb", "se_se1", "se_se3", "sh_outn", "sh_outp", "sh_firstn",
           "sh_firstp"),
    "p1d": ("sip_switch", "sin_switch"),
    "p2": ("sfp_switch", "sfn_switch", "se_se2", "se_se4"),
}
LOAD_PHASES = {"P1": "p1", "P1B": "p1", "P1D": "p1d", "P1DB": "p1d", "P2": "p2", "P2B": "p2"}


def switch_groups(network, load, network_path, load_path):
    """{group: [instance path]} of the network's switches and the clock load's devices, as a bench
    places the two under network_path and load_path."""
    names = {instance.name for instance in network.netlist()[0]}
    groups = {}
    for group, switches in NETWORK_SWITCHES.items():
        missing = [name for name in switches if name not in names]
        if missing:
            raise DesignError(f"switch_groups: the network has no {', '.join(missing)}")
        groups[group] = [f"{network_path}.x{name}".lower() for name in switches]
    for instance in load.instances():
        groups[LOAD_PHASES[instance.net("G")]].append(f"{load_path}.x{instance.name}".lower())
    return groups


def bench_saves(network, generator, load, paths):
    """.save lines of a bench that places the network, the generator and the clock load under
    paths["network"], paths["generator"] and paths["load"]: every net of the network (probes) and of the
    generator, and the threshold of every switch that analysis.clocks reads. The generator's own
    devices get no threshold, so the stress script reads them strictly, as it reads every device
    whose gate is not lifted."""
    switches = {name for names in NETWORK_SWITCHES.values() for name in names}
    lines = probes(network, paths["network"])
    lines += [f".save v({port.lower()})" for port in generator.ports if port not in ("VDD", "VSS")]
    lines += [f".save v({paths['generator']}.{net.lower()})" for net in generator.nets()]
    lines += threshold_saves(network, paths["network"], lambda device: device.instance in switches)
    lines += threshold_saves(load, paths["load"], lambda device: True)
    return list(dict.fromkeys(lines))
