import pytest

from odegen import DesignError, Mosfet
from odegen.blocks.block import Block, place
from odegen.blocks.clocks import NETWORK_SWITCHES, ClockGenerator, ClockLoad, bench_saves, switch_groups
from odegen.blocks.logic import Inverter, LoadedInverter, Nand2
from odegen.sweep import CLOCKS, NETWORK, OTA, OTA_CLOCK_LOAD

PHASES = ("P1", "P1B", "P1D", "P1DB", "P2", "P2B")


def devices(block):
    return {i.name: (i.cell, dict(i.nets)) for i in block.instances()}


def test_the_inverter_is_an_nfet_and_a_pfet_on_one_output():
    found = devices(Inverter(1.0, 2.0, fingers_n=2))
    assert found["n"][1] == dict(D="Y", G="A", S="VSS", B="VSS")
    assert found["p"][1] == dict(D="Y", G="A", S="VDD", B="VDD")
    assert found["n"][0] == Mosfet("nfet_01v8", 1.0, 0.15, 2)
    assert Inverter(1.0, 2.0, fingers_n=2).width_n == 2.0


def test_the_nand_has_its_nfets_in_series_and_its_pfets_in_parallel():
    found = {name: nets for name, (_, nets) in devices(Nand2()).items()}
    assert found["na"] == dict(D="Y", G="A", S="mid", B="VSS")
    assert found["nb"] == dict(D="mid", G="B", S="VSS", B="VSS")
    assert found["pa"] == dict(D="Y", G="A", S="VDD", B="VDD")
    assert found["pb"] == dict(D="Y", G="B", S="VDD", B="VDD")
    text = Nand2().spice()
    assert ".subckt nand2_n0p42x1_p0p84x1_l0p15 A B Y VDD VSS" in text


def test_the_loaded_inverter_hangs_both_gates_on_its_output():
    found = devices(LoadedInverter(load_w=3.0, load_l=1.0))
    assert found["cn"][1] == dict(D="VSS", G="Y", S="VSS", B="VSS")
    assert found["cp"][1] == dict(D="VDD", G="Y", S="VDD", B="VDD")
    assert found["cn"][0] == Mosfet("nfet_01v8", 3.0, 1.0, 1)
    assert LoadedInverter(load_w=3.0).name != LoadedInverter(load_w=2.0).name


@pytest.mark.parametrize("kind,arguments", [
    (Inverter, dict(wn=0.3)), (Inverter, dict(wp=0.84, l=0.1)), (Inverter, dict(fingers_n=0)),
    (Inverter, dict(fingers_p=1.5)), (Inverter, dict(fingers_n=True)), (Nand2, dict(wp=25.0)),
    (Nand2, dict(fingers_p=-1)), (LoadedInverter, dict(load_w=0.2)), (LoadedInverter, dict(load_l=30.0)),
    (ClockGenerator, dict(p1d_stages=3)), (ClockGenerator, dict(overlap_stages=0)),
    (ClockGenerator, dict(p1d_stages=18)), (ClockGenerator, dict(overlap_stages=2.0)),
    (ClockGenerator, dict(p1d_stages=True)), (ClockGenerator, dict(nand_p1=Inverter())),
    (ClockGenerator, dict(driver_p1=Nand2())), (ClockGenerator, dict(delay=Inverter())),
    (ClockGenerator, dict(driver_p2=LoadedInverter())), (ClockGenerator, dict(delay_out=None)),
])
def test_bad_sizes_and_gates_are_design_errors(kind, arguments):
    with pytest.raises(DesignError):
        kind(**arguments)


# The generator at gate level, one unit of delay for every gate.
def settle(generator, state, clock, steps=100):
    """Every net after each step, until nothing changes, with CLK held at clock."""
    gates = generator.gates()
    history = []
    for _ in range(steps):
        state = {**state, "CLK": clock}
        new = dict(state)
        for _, gate, nets in gates:
            a = state.get(nets["A"], 0)
            new[nets["Y"]] = int(not (a and state.get(nets["B"], 0))) if isinstance(gate, Nand2) else int(not a)
        history.append(new)
        if new == state:
            return new, history
        state = new
    raise AssertionError("the gates never settle")


def changes(history, net):
    values = [step[net] for step in history]
    return [k for k in range(1, len(values)) if values[k] != values[k - 1]]


def test_the_phases_settle_to_their_levels_for_each_level_of_clk():
    high, _ = settle(CLOCKS, {}, 1)
    assert [high[p] for p in PHASES] == [1, 0, 1, 0, 0, 1]
    low, _ = settle(CLOCKS, high, 0)
    assert [low[p] for p in PHASES] == [0, 1, 0, 1, 1, 0]


def test_the_phases_change_once_and_in_order_on_both_edges():
    high, _ = settle(CLOCKS, {}, 1)
    low, falling = settle(CLOCKS, high, 0)
    for phase in PHASES:
        assert len(changes(falling, phase)) == 1, phase
    p1, p1d, p2 = (changes(falling, p)[0] for p in ("P1", "P1D", "P2"))
    assert p1 < p1d < p2

    _, rising = settle(CLOCKS, low, 1)
    for phase in PHASES:
        assert len(changes(rising, phase)) == 1, phase
    p2, p1, p1d = (changes(rising, p)[0] for p in ("P2", "P1", "P1D"))
    assert p2 < p1 and p2 < p1d
    # p1d rises with p1, within a gate
    assert abs(p1d - p1) <= 1


def test_every_port_of_the_generator_is_driven_or_read():
    instances, _ = CLOCKS.netlist()
    for port in PHASES:
        assert any(i.net("D") == port for i in instances if i.cell.ports == ("D", "G", "S", "B")), port


def gate_area(block):
    areas = {}
    for instance in block.netlist()[0]:
        cell = instance.cell
        if isinstance(cell, Mosfet) and instance.net("G") in PHASES:
            key = (cell.device, instance.net("G"))
            areas[key] = areas.get(key, 0) + cell.w * cell.l * cell.fingers
    return areas


def test_the_clock_load_puts_the_otas_gate_area_on_each_clock():
    assert gate_area(OTA_CLOCK_LOAD) == pytest.approx(gate_area(OTA))
    assert set(gate_area(OTA_CLOCK_LOAD)) == {("nfet_01v8", "P1"), ("pfet_01v8", "P1B"), ("nfet_01v8", "P2"),
                                              ("pfet_01v8", "P2B")}
    for instance in OTA_CLOCK_LOAD.instances():
        assert instance.net("D") == instance.net("S") == "LEVEL"


class Clocked(Block):
    name = "clocked"
    ports = ("P1", "P1B", "X", "VDD", "VSS")

    def __init__(self, fingers):
        self.fingers = fingers

    def nets(self):
        return []

    def instances(self):
        return [place(f"m{k}", Mosfet("nfet_01v8", 1.0, 0.15, count), D="X", G="P1", S="VSS", B="VSS")
                for k, count in enumerate(self.fingers)] + [
            place("p", Mosfet("pfet_01v8", 1.0, 0.15, 1), D="X", G="P1B", S="VDD", B="VDD")]


def test_a_load_past_the_greatest_row_is_split_into_rows():
    load = ClockLoad(Clocked([40, 40]))
    assert sorted(i.cell.fingers for i in load.instances() if i.net("G") == "P1") == [16, 64]
    assert load.ports == ("P1", "P1B", "LEVEL", "VDD", "VSS")


@pytest.mark.parametrize("block", [None, "ota", Inverter()])
def test_a_load_of_no_clocked_block_is_a_design_error(block):
    with pytest.raises(DesignError):
        ClockLoad(block)


def test_the_switch_groups_name_the_network_and_the_load():
    groups = switch_groups(NETWORK, OTA_CLOCK_LOAD, "xdut", "xota")
    assert groups["top_plate"] == ["xdut.xss_ss", "xdut.xss_sp", "xdut.xss_cma", "xdut.xss_cmb"]
    assert groups["p1d"] == ["xdut.xsip_switch", "xdut.xsin_switch"]
    assert "xota.xp2b_pfet_w2_l0p15_0" in groups["p2"]
    assert "xota.xp1_nfet_w4_l0p15_0" in groups["p1"]
    assert set(NETWORK_SWITCHES["top_plate"]) <= set(NETWORK_SWITCHES["p1"])


def test_the_switch_groups_refuse_a_network_without_its_switches():
    with pytest.raises(DesignError):
        switch_groups(Inverter(), OTA_CLOCK_LOAD, "xdut", "xota")


def test_the_saves_hold_the_generators_nets_and_the_switches_thresholds_only():
    lines = bench_saves(NETWORK, CLOCKS, OTA_CLOCK_LOAD, dict(network="xdut", generator="xclk", load="xota"))
    assert ".save v(xclk.n1)" in lines and ".save v(p1db)" in lines
    assert ".save @m.xdut.xsh_outn.x2.msky130_fd_pr__nfet_01v8[vth]" in lines
    assert ".save @m.xota.xp1b_pfet_w2_l0p15_0.x13.msky130_fd_pr__pfet_01v8[vth]" in lines
    assert not any(line.startswith(".save @m.xclk.") for line in lines)
    assert len(lines) == len(set(lines))
