import klayout.db as db
import pytest

from odegen import tech
from odegen.abutment import Abutment
from odegen.drawing import Drawing
from odegen.errors import DesignError
from odegen.guard import GuardRing
from odegen.mosfet import DiffPair, Mosfet
from odegen.sweep import CELLS
from odegen.tech import nm

PRIMITIVES = [cell for cell in CELLS if not isinstance(cell, Abutment)]
ABUTMENTS = [cell for cell in CELLS if isinstance(cell, Abutment)]


def margins(drawing):
    """Least distance of each layer's shapes from the outline, in nm."""
    x0, y0, x1, y1 = drawing.boundary()
    least = {}
    for layer, a, b, c, d in drawing.rects:
        least[layer] = min(least.get(layer, 10 ** 9), a - x0, b - y0, x1 - c, y1 - d)
    return least


# margins
@pytest.mark.parametrize("cell", PRIMITIVES, ids=lambda cell: cell.name)
def test_every_layer_keeps_its_margin_inside_the_outline(cell):
    drawing = cell.drawing()
    for layer, least in margins(drawing).items():
        if layer in tech.OUTLINE_MARGIN:
            assert least >= nm(tech.OUTLINE_MARGIN[layer]), layer
    assert not drawing.outline_problems()


@pytest.mark.parametrize("cell", PRIMITIVES, ids=lambda cell: cell.name)
def test_taps_stay_half_their_spacing_inside(cell):
    least = margins(cell.drawing())
    if "tap" in least:
        assert least["tap"] >= 135


@pytest.mark.parametrize("cell", [cell for cell in PRIMITIVES if isinstance(cell, GuardRing) and cell.deep_nwell],
                         ids=lambda cell: cell.name)
def test_a_deep_nwell_cell_has_its_halo(cell):
    drawing = cell.drawing()
    dnwell = drawing.bbox(["dnwell"])
    outline = drawing.boundary()
    assert [dnwell[0] - outline[0], dnwell[1] - outline[1], outline[2] - dnwell[2], outline[3] - dnwell[3]] == [4500] * 4


def test_the_outline_grows_by_each_layer_margin():
    drawing = Drawing("probe")
    drawing.rect("met1", 1000, 1000, 2000, 2000)
    assert drawing.boundary() == (860, 860, 2140, 2140)
    drawing.rect("dnwell", 0, 0, 3000, 3000)
    assert drawing.boundary() == (-4500, -4500, 7500, 7500)


def test_a_layer_without_a_margin_is_refused():
    drawing = Drawing("probe")
    drawing.rects.append(("met9", 0, 0, 100, 100))
    with pytest.raises(KeyError):
        drawing.boundary()


def test_the_gds_holds_the_outline_as_pr_boundary(tmp_path):
    drawing = Drawing("probe")
    drawing.rect("dnwell", 0, 0, 3000, 3000)
    drawing.write_gds(tmp_path / "probe.gds")
    layout = db.Layout()
    layout.read(str(tmp_path / "probe.gds"))
    index = layout.find_layer(*tech.LAYERS["prbndry"])
    boxes = [shape.box for shape in layout.top_cell().shapes(index).each()]
    assert boxes == [db.Box(-4500, -4500, 7500, 7500)]


# wells and implants on the outline or a whole spacing inside it
def probe(layer, inset):
    """A tap whose outline the met1 sets, and a shape of layer ending inset nm inside the outline on the right."""
    drawing = Drawing("probe")
    drawing.rect("met1", 0, 0, 10000, 10000)
    drawing.rect(layer, 2000, 2000, 10140 - inset, 8000)
    return drawing


@pytest.mark.parametrize("layer", list(tech.EDGE_LAYERS))
def test_a_well_or_implant_on_the_outline_passes(layer):
    assert probe(layer, 0).outline_problems() == []


@pytest.mark.parametrize("layer", list(tech.EDGE_LAYERS))
def test_a_well_or_implant_a_whole_spacing_in_passes(layer):
    assert probe(layer, nm(tech.EDGE_LAYERS[layer])).outline_problems() == []


@pytest.mark.parametrize("layer", list(tech.EDGE_LAYERS))
def test_a_well_or_implant_just_short_of_the_outline_fails(layer):
    problems = probe(layer, 5).outline_problems()
    assert len(problems) == 1 and f"{layer} ends 0.005 um inside the right" in problems[0]


@pytest.mark.parametrize("layer", list(tech.EDGE_LAYERS))
def test_a_well_or_implant_just_short_of_a_whole_spacing_fails(layer):
    problems = probe(layer, nm(tech.EDGE_LAYERS[layer]) - 5).outline_problems()
    assert len(problems) == 1


@pytest.mark.parametrize("side", range(4))
def test_every_side_of_the_outline_is_judged(side):
    drawing = Drawing("probe")
    drawing.rect("met1", 0, 0, 10000, 10000)
    box = [2000, 2000, 8000, 8000]
    box[side] = (-140 + 200) if side < 2 else (10140 - 200)
    drawing.rect("nwell", *box)
    problems = drawing.outline_problems()
    assert len(problems) == 1
    assert ("left", "bottom", "right", "top")[side] in problems[0]


def test_an_inner_edge_near_the_outline_is_no_problem():
    # a band of implant on the outline, its inner edge 0.2 um in
    drawing = Drawing("probe")
    drawing.rect("met1", 0, 0, 10000, 10000)
    drawing.rect("psdm", -140, -140, 60, 10140)
    assert drawing.outline_problems() == []


def test_emit_refuses_an_implant_short_of_the_outline(tmp_path, monkeypatch):
    cell = Mosfet("nfet_01v8", 1.0, 0.15, 2)
    monkeypatch.setitem(tech.ring_implant, "p", 0.125)
    with pytest.raises(DesignError, match="psdm ends 0.015 um inside"):
        cell.emit(tmp_path)


# abutments
PAIR = GuardRing(DiffPair("nfet_01v8", 4.0, 1.0, 8, rows=2), width=0.41)
NFET = Mosfet("nfet_01v8", 1.0, 0.15, 2)
PFET = Mosfet("pfet_01v8", 1.0, 0.15, 2)


@pytest.mark.parametrize("cells, along", [((NFET, PFET), "x"), ((PFET, NFET), "x"), ((NFET, PAIR), "y"),
                                          ((PAIR, PFET, NFET), "y")])
def test_cells_meet_outline_to_outline(cells, along):
    cell = Abutment(cells, along)
    outlines = cell.drawing().outlines
    axis = 0 if along == "x" else 1
    for before, after in zip(outlines, outlines[1:]):
        assert before[axis + 2] == after[axis]
        assert before[1 - axis] == after[1 - axis] == outlines[0][1 - axis]
    assert cell.drawing().boundary()[axis + 2] - cell.drawing().boundary()[axis] == sum(
        part.drawing().boundary()[axis + 2] - part.drawing().boundary()[axis] for part in cells)


def test_substrate_taps_are_one_port():
    cell = Abutment((PAIR, NFET, PFET))
    assert cell.ports.count("VSUB") == 1
    assert [mapping.get("VSUB", mapping.get("B")) for mapping in cell.nets()] == ["VSUB", "VSUB", "B_3"]


def test_wells_that_meet_are_one_body_and_others_are_not():
    assert Abutment((PFET, PFET)).nets()[1]["B"] == "B_1"
    assert Abutment((PFET, NFET, PFET)).nets()[2]["B"] == "B_3"
    assert Abutment((PFET, PFET, PFET), "y").ports == ("D_1", "G_1", "S_1", "B_1", "D_2", "G_2", "S_2", "D_3",
                                                       "G_3", "S_3")


def test_the_netlist_names_each_subcircuit_once():
    text = Abutment((PAIR, PAIR, PFET)).spice()
    assert text.count(".subckt guard_dnw_w0p41_pair_nfet_01v8_w4_l1_f8_d1_r2 ") == 1
    assert text.count(".subckt pair_nfet_01v8_w4_l1_f8_d1_r2 ") == 1
    top = text.split(".subckt abut_x_")[1]
    assert "X1 DA_1 GA_1 S_1 GB_1 DB_1 VNW_1 VPW_1 VSUB guard_dnw" in top
    assert "X3 D_3 G_3 S_3 B_3 mos_pfet" in top


def test_pins_take_the_abutment_nets():
    nets = {net for net, *_ in Abutment((NFET, PFET)).drawing().pins}
    assert nets == {"D_1", "G_1", "S_1", "VSUB", "D_2", "G_2", "S_2", "B_2"}


@pytest.mark.parametrize("cell", ABUTMENTS, ids=lambda cell: cell.name)
def test_no_conductor_of_one_cell_touches_another_cells(cell):
    # The cells' own nets stay apart: their only joins are the substrate and wells, which the netlist names.
    layers = [layer for layer in tech.OUTLINE_MARGIN if layer not in ("dnwell", "pnp", "urpm", "npc", "poly_res")]
    regions = []
    for part, (dx, dy) in zip(cell.cells, cell.offsets()):
        drawing = part.drawing()
        regions.append({layer: drawing.region(layer).moved(dx, dy) for layer in layers})
    for i in range(len(regions)):
        for j in range(i + 1, len(regions)):
            for layer in layers:
                assert regions[i][layer].interacting(regions[j][layer]).is_empty(), (i, j, layer)


def test_the_case_of_the_review_keeps_its_spacings():
    # two deep n-well pairs and a pfet row, which failed dnwell.3, nwell.7, nwell.2a and difftap.3 when abutted
    cell = Abutment((PAIR, PAIR, Mosfet("pfet_01v8", 4.0, 1.0, 16, dummies=2, rows=2)))
    drawing = cell.drawing()
    dnwell, nwell, tap = (drawing.region(layer) for layer in ("dnwell", "nwell", "tap"))
    assert dnwell.count() == 2
    assert dnwell.space_check(nm(tech.dnwell_3)).is_empty()
    assert nwell.space_check(nm(tech.nwell_2a)).is_empty()
    assert tap.space_check(nm(tech.difftap_3)).is_empty()
    wells = list(nwell.each())
    own = [w for w in wells if not dnwell.interacting(db.Region(w)).is_empty()]
    others = db.Region()
    for well in wells:
        if well not in own:
            others.insert(well)
    assert dnwell.separation_check(others, nm(tech.nwell_7)).is_empty()


@pytest.mark.parametrize("bad, says", [
    (dict(cells=(NFET,)), "1 cells"),
    (dict(cells=(NFET,) * 5), "5 cells"),
    (dict(cells="mos"), "sequence"),
    (dict(cells=(NFET, "mos")), "not a cell of ours"),
    (dict(cells=(NFET, PFET), along="z"), "along"),
    (dict(cells=(NFET, PFET), kit="nokit"), "nokit"),
])
def test_bad_abutments_are_refused(bad, says):
    with pytest.raises(DesignError, match=says):
        Abutment(**bad)
