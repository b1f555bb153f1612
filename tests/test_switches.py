import pytest

from odegen import DesignError
from odegen.blocks.switches import (BoostCircuit, Bootstrap, ExchangeSwitches, FeedbackSwitch, InputSwitch, Network,
                                    SamplingSwitch, Shorts, boosted_nets, probes)
from odegen.sweep import BLOCKS, NETWORK

BLOCK_KINDS = [InputSwitch, FeedbackSwitch, SamplingSwitch, BoostCircuit, ExchangeSwitches, Shorts, Network]


@pytest.mark.parametrize("block", BLOCKS, ids=lambda b: b.name)
def test_every_block_is_instances_of_our_primitives_only(block):
    text = block.spice()
    body = text.split(f".subckt {block.name} ")[1].split(".ends")[0]
    for line in body.splitlines()[1:]:
        assert line.startswith("X"), line
    assert " m=" not in text.lower()
    for line in text.splitlines():
        # the kit's devices, and no ideal element anywhere
        assert not line[:1].upper() in "RCLVIEGFHB" or line.startswith("*") or not line.strip(), line


def test_the_blocks_emit_their_spice(tmp_path):
    for block in BLOCKS:
        path = block.emit(tmp_path)
        assert path.read_text().startswith("* ")


def test_network_ports_and_probed_nets():
    assert NETWORK.ports[:4] == ("VINP", "VINN", "AP", "AN")
    nets = NETWORK.nets()
    for net in ("xp", "xn", "gss", "gse1", "gse2", "sip_gate", "sfn_gate", "bss_boot_top", "cep", "cen"):
        assert net in nets
    assert {"gss", "gse1", "gse2", "sip_gate", "sin_gate", "sfp_gate", "sfn_gate"} <= boosted_nets(NETWORK)


def test_probes_save_every_net_and_the_lifted_fingers():
    lines = probes(NETWORK)
    assert ".save v(xdut.sip_gate)" in lines
    assert ".save v(ap)" in lines
    assert not any("v(vss)" in line for line in lines)
    # Si's four active fingers, not its two dummies
    si = [line for line in lines if "xsip_switch." in line]
    assert si == [f".save @m.xdut.xsip_switch.x{k}.msky130_fd_pr__nfet_01v8[vth]" for k in (2, 3, 4, 5)]


def test_the_enable_adds_its_devices():
    plain = {i.name for i in Bootstrap().instances()}
    enabled = {i.name for i in Bootstrap(enable=True).instances()}
    assert enabled - plain == {"zen", "hold", "park", "liften"}
    assert Bootstrap(enable=True).ports == ("IN", "GATE", "CK", "CKB", "EN", "ENB", "VDD", "VSS")


def test_the_exchange_puts_each_ce_on_the_opposite_side_in_p2():
    nets = {i.name: dict(i.nets) for i in ExchangeSwitches().instances()}
    assert (nets["se1"]["S"], nets["se1"]["D"], nets["se1"]["G"]) == ("A", "CEP", "G1")
    assert (nets["se3"]["S"], nets["se3"]["D"], nets["se3"]["G"]) == ("B", "CEN", "G1")
    assert (nets["se2"]["S"], nets["se2"]["D"], nets["se2"]["G"]) == ("B", "CEP", "G2")
    assert (nets["se4"]["S"], nets["se4"]["D"], nets["se4"]["G"]) == ("A", "CEN", "G2")


@pytest.mark.parametrize("kind,arguments", [
    (Bootstrap, dict(f_pass=0)), (Bootstrap, dict(enable=1)), (Bootstrap, dict(cap=1.0)),
    (Bootstrap, dict(w_pass=0.3)), (InputSwitch, dict(fingers=0)), (InputSwitch, dict(w=0.1)),
    (InputSwitch, dict(core=Bootstrap(enable=True))), (FeedbackSwitch, dict(core="core")),
    (BoostCircuit, dict(core=Bootstrap())), (SamplingSwitch, dict(fingers_cm=-1)), (SamplingSwitch, dict(w_p=0.2)),
    (ExchangeSwitches, dict(fingers=2.5)), (Shorts, dict(w_n=0.001)),
    (Network, dict(shorts=Bootstrap())), (Network, dict(input_switch=FeedbackSwitch())),
])
def test_bad_sizes_are_design_errors(kind, arguments):
    with pytest.raises(DesignError):
        kind(**arguments)


def test_the_network_refuses_an_array_without_its_four_groups():
    from odegen import MimArray

    with pytest.raises(DesignError):
        Network(capacitors=MimArray(8.0, 8.0, 4, 4, (("CP", 8), ("CN", 8))))


def test_the_switches_near_vcmi_and_si_and_sf_sit_on_the_pwell_bias():
    instances, _ = NETWORK.netlist()
    bodies = {i.name: i.net("B") for i in instances if i.cell.ports == ("D", "G", "S", "B")}
    on_pwell = {name for name, body in bodies.items() if body == "VPW"}
    assert on_pwell == {"sip_switch", "sin_switch", "sfp_switch", "sfn_switch", "ss_ss", "ss_cma", "ss_cmb",
                        "se_se1", "se_se2", "se_se3", "se_se4"}
    # the bootstrap's own nfets reach the bottom plate, which is reset to VSS, so they stay on VSS
    assert bodies["sip_boot_bottom"] == bodies["sip_boot_ztrack"] == "VSS"
    assert "VPW" in NETWORK.ports


@pytest.mark.parametrize("enable", [False, True])
def test_z_is_held_high_by_the_gate_net_and_lifted_by_ckb(enable):
    nets = {i.name: dict(i.nets) for i in Bootstrap(enable=enable).instances()}
    assert (nets["zoff"]["G"], nets["zoff"]["D"], nets["zoff"]["S"]) == ("GATE", "z", "VDD")
    assert (nets["zup"]["G"], nets["zup"]["D"], nets["zup"]["S"]) == ("CKB", "VDD", "z")
    if enable:
        assert (nets["park"]["G"], nets["park"]["D"], nets["park"]["S"]) == ("ENB", "bottom", "VSS")


def test_the_cec_en_inverter_swings_to_vcmi():
    instances, _ = NETWORK.netlist()
    invp = next(i for i in instances if i.name == "invp")
    assert (invp.net("S"), invp.net("B")) == ("VCMI", "VDD")
