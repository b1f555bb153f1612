import pytest

from odegen import DesignError, Mosfet
from odegen.blocks.block import Block, check_netlist, device_groups, kit_devices, place
from odegen.blocks.ota import Ota

N = Mosfet("nfet_01v8", 1.0, 0.15, 2)
P = Mosfet("pfet_01v8", 2.0, 0.15, 2)


class Inverter(Block):
    name = "inv"
    ports = ("A", "Y", "VDD", "VSS")
    saturated = ()

    def __init__(self, instances, nets=()):
        self._instances = instances
        self._nets = nets

    def nets(self):
        return self._nets

    def instances(self):
        return self._instances


GOOD = [place("mn", N, D="Y", G="A", S="VSS", B="VSS"), place("mp", P, D="Y", G="A", S="VDD", B="VDD")]


def test_a_good_netlist_emits_each_primitive_once():
    text = Inverter(GOOD + [place("mn2", N, D="Y", G="A", S="VSS", B="VSS")]).spice()
    assert text.count(f".subckt {N.name} ") == 1
    assert text.count(f".subckt {P.name} ") == 1
    assert f"Xmn2 Y A VSS VSS {N.name}" in text
    assert text.rstrip().endswith(".ends inv")


@pytest.mark.parametrize("instances,nets", [
    ([place("mn", N, D="Y", G="A", S="VSS")], ()),                                 # B open
    ([place("mn", N, D="Y", G="A", S="VSS", B="VSS", X="A")], ()),                 # no such port
    ([place("mn", N, D="Y", G="A", S="VSS", B="VSS"),
      place("mn", P, D="Y", G="A", S="VDD", B="VDD")], ()),                       # placed twice
    ([place("mn", N, D="Y", G="A", S="mid", B="VSS")], ()),                        # unknown net
    ([place("mn", N, D="Y", G="A", S="mid", B="VSS")] + GOOD[1:], ("mid",)),     # a net of one pin
    ([place("mn", N, D="Y", G="A", S="VSS", B="VSS")], ()),                        # VDD reaches no pin
    (GOOD + [place("mx", Mosfet("nfet_01v8", 1.0, 0.15, 4), D="Y", G="A", S="VSS", B="VSS")], ("y",)),
])
def test_a_bad_netlist_is_refused(instances, nets):
    with pytest.raises(DesignError):
        Inverter(instances, nets).netlist()


def test_two_cells_of_one_name_that_differ_are_refused():
    class Fake:
        name = N.name
        ports = N.ports

        def spice(self):
            return "something else"

    with pytest.raises(DesignError):
        check_netlist("test", ("A", "Y", "VDD", "VSS"), (), GOOD + [place("mx", Fake(), D="Y", G="A", S="VSS", B="VSS")])


def test_devices_name_their_nets_and_paths():
    devices = kit_devices(Inverter(GOOD))
    active = [d for d in devices if not d.dummy]
    assert {(d.instance, d.d, d.g, d.s, d.b) for d in active} == {("mn", "Y", "A", "VSS", "VSS"),
                                                                  ("mp", "Y", "A", "VDD", "VDD")}
    assert active[0].path() == "m.xdut.xmn.x2.msky130_fd_pr__nfet_01v8"


def test_the_ota_netlist_holds_no_ideal_element_and_no_m():
    text = Ota().spice()
    body = text[text.index(".subckt ota "):]
    for line in text.splitlines():
        if line.startswith(("X", "x")):
            assert " m=" not in line
        assert not line[:1].upper() in ("R", "C", "L", "E", "G", "V", "I", "B"), line
    # every instance of the block is a primitive of ours
    assert all(line.split()[-1].startswith(("mos_", "pair_", "mim_", "res_")) for line in body.splitlines()
               if line.startswith("X"))


def test_the_ota_groups_every_saturated_device():
    groups = device_groups(Ota())
    names = {g["name"] for g in groups if g["saturated"]}
    for name in ("pair.dn", "pair.dp", "tail.tailm", "tailc.tail", "load.ln", "pout.outp", "nout.outn", "ncm.outp"):
        assert name in names
    # no switch and no dummy must be saturated
    assert not any(g["saturated"] for g in groups if g["name"].startswith(("s1", "lpt", "r1p", "r2n")))
    assert not any(g["saturated"] for g in groups if ".dummy." in g["name"])


def test_the_probes_save_every_saturated_device(tmp_path):
    Ota().emit(tmp_path)
    probes = (tmp_path / "spice" / "ota_probes.spice").read_text()
    for group in device_groups(Ota()):
        assert (f"@{group['path']}[vdsat]" in probes) == group["saturated"]
    for net in ("cmfb1", "cmfb2", "lsp", "lsn", "o1p", "o1n"):
        assert f"v(xdut.{net})" in probes
