import math
import re
from pathlib import Path

import klayout.db as db
import pytest

from analysis.ngspice import SimulationError, run_deck
from odegen import DesignError, tech
from odegen.pnp import PnpArray
from odegen.sweep import CELLS
from views import assert_same_ports, covered, lef_shapes, overlap

ROOT = Path(__file__).resolve().parents[1]
ARRAYS = [cell for cell in CELLS if isinstance(cell, PnpArray)]

# each value lies just past a kit size, or is no size at all
BAD = [
    ("w", 0.675),
    ("w", 0.685),
    ("w", 3.395),
    ("w", 3.405),
    ("w", 1.0),
    ("w", 0.0),
    ("w", -0.68),
    ("w", "0.68"),
    ("w", True),
    ("w", None),
    ("w", [0.68]),
    ("w", math.nan),
    ("w", math.inf),
    ("kit", "nokit"),
    ("kit", None),
]


@pytest.mark.parametrize("key,value", BAD)
def test_rejects_value_past_limit(tmp_path, key, value):
    with pytest.raises(DesignError):
        PnpArray(**{"w": 3.4, key: value}).emit(tmp_path)
    assert not any(tmp_path.iterdir())


def test_both_kit_sizes_are_swept_and_frozen():
    assert [array.size for array in ARRAYS] == sorted(tech.PNP)
    assert PnpArray(3.4) == PnpArray(3.40) and PnpArray(3.4).name == "pnp_05v5_w3p4_l3p4_3x3"
    with pytest.raises(AttributeError):
        ARRAYS[0].w = 3.4


@pytest.mark.parametrize("array", ARRAYS, ids=lambda a: a.name)
def test_views_name_the_same_ports(tmp_path, array):
    assert_same_ports(array, tmp_path)


@pytest.mark.parametrize("array", ARRAYS, ids=lambda a: a.name)
def test_spice_has_nine_kit_devices_with_the_centre_on_e1(array):
    lines = [line.split() for line in array.spice().splitlines() if line.startswith("X")]
    assert len(lines) == 9
    assert all(line[1:3] == ["C", "B"] and line[4:] == [tech.PNP[array.size]["model"]] for line in lines)
    assert [line[3] for line in lines] == ["E2"] * 4 + ["E1"] + ["E2"] * 4
    assert "m=" not in array.spice()


@pytest.mark.parametrize("array", ARRAYS, ids=lambda a: a.name)
def test_each_unit_is_one_marked_device_of_the_kit_size(array):
    drawing = array.drawing()
    emitters = drawing.region("diff").each()
    low, high = tech.PNP[array.size]["area"]
    areas = [polygon.area() / 1e6 for polygon in emitters]
    assert len(areas) == 9 and all(low < area < high for area in areas)

    # Magic takes each piece of marked well as one device, so no two markers may touch.
    markers = [db.Region(db.Box(*r[1:])) for r in drawing.rects if r[0] == "pnp"]
    assert len(markers) == 9
    assert drawing.region("pnp").count() == 9
    for marker in markers:
        assert drawing.region("diff").interacting(marker).count() == 1
        assert (marker - drawing.region("nwell")).is_empty()


@pytest.mark.parametrize("array", ARRAYS, ids=lambda a: a.name)
def test_drawing_is_mirror_symmetric_about_both_axes(array):
    drawing = array.drawing()
    for layer in {r[0] for r in drawing.rects}:
        shapes = drawing.region(layer)
        for mirror in (db.Trans(db.Trans.M0), db.Trans(db.Trans.M90)):
            assert (shapes.transformed(mirror) ^ shapes).is_empty(), (layer, mirror)


@pytest.mark.parametrize("array", ARRAYS, ids=lambda a: a.name)
def test_emitter_wiring_reaches_the_pins(array):
    drawing = array.drawing()
    met2 = drawing.region("met2")
    assert met2.count() == 2
    centres = {net: [] for net in ("E1", "E2")}
    for net, x0, y0, x1, y1 in array.units():
        centres[net].append(db.Region(db.Box((x0 + x1) // 2 - 1, (y0 + y1) // 2 - 1, (x0 + x1) // 2 + 1, (y0 + y1) // 2 + 1)))
    pins = {net: db.Region() for net in ("E1", "E2")}
    for net, layer, *box in drawing.pins:
        if net in pins:
            pins[net].insert(db.Box(*box))
    via2 = drawing.region("via2")

    # E2: one met2 piece over the eight outer emitters, under the E2 pins' via2
    loop = [piece for piece in met2.each() if not db.Region(piece).interacting(centres["E1"][0]).count()]
    loop = db.Region(loop[0])
    assert all(loop.interacting(centre).count() for centre in centres["E2"])
    for pin in pins["E2"].each():
        assert via2.interacting(loop).interacting(db.Region(pin)).count() == 4

    # E1: the centre's met2 pad rises through via2 to the met3 strip and its pins
    pad = met2.interacting(centres["E1"][0])
    assert not pad.interacting(loop).count()
    strip = drawing.region("met3").interacting(via2.interacting(pad))
    assert strip.interacting(pins["E1"]).count() == 1
    assert not strip.interacting(pins["E2"]).count()


@pytest.mark.parametrize("array", ARRAYS, ids=lambda a: a.name)
def test_lef_closes_the_array_and_leaves_the_pins_open(tmp_path, array):
    _, _, lef = array.emit(tmp_path)
    pins, obs = lef_shapes(lef)
    units = array.units()
    emitters = (min(u[1] for u in units), min(u[2] for u in units), max(u[3] for u in units), max(u[4] for u in units))
    for layer in tech.LEF_LAYERS.values():
        assert covered(emitters, [box for name, box in obs if name == layer]), layer
    assert {net for net, _, _ in pins} == set(array.ports)
    for net, layer, box in pins:
        assert not any(name == layer and overlap(box, other) for name, other in obs), (net, layer, box)


# bench
BENCH = (ROOT / "benches/pnp.sp").read_text()


def stand_in(name, centre, outer, nf):
    """An array of nine ideal pnp with E1 on `centre` units and E2 on `outer` units."""
    lines = [f".subckt {name} E1 E2 B C"]
    lines += [f"Q{k} C B E1 qideal" for k in range(centre)]
    lines += [f"Q{centre + k} C B E2 qideal" for k in range(outer)]
    lines += [".ends", f".model qideal pnp is=1e-16 nf={nf} bf=100"]
    return "\n".join(lines)


def run_bench(folder, temp, nf, centre=1, outer=8, arrays=None):
    arrays = ARRAYS if arrays is None else arrays
    title, rest = BENCH.split("\n", 1)
    cells = "\n".join(stand_in(array.name, centre, outer, nf) for array in arrays)
    log = run_deck(folder, "pnp.sp", f"{title}\n.temp {temp}\n{cells}\n{rest}", [])
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", log, re.M)}


def test_bench_names_the_swept_arrays():
    assert all(array.name in BENCH for array in ARRAYS)


@pytest.mark.parametrize("temp,nf", [(27, 1.0), (125, 1.0), (-40, 1.0), (27, 1.05)])
def test_bench_figures_on_ideal_devices(tmp_path, temp, nf):
    figures = run_bench(tmp_path, temp, nf)
    ideal = 1000 * 1.380649e-23 / 1.602176634e-19 * (temp + 273.15) * math.log(8)
    assert figures["dvbe_ideal_mv"] == pytest.approx(ideal, rel=1e-6)
    assert figures["dvbe_mv"] == pytest.approx(nf * ideal, abs=0.01)
    assert figures["dvbe_w0p68_mv"] == pytest.approx(nf * ideal, abs=0.01)
    assert figures["dvbe_excess_pct"] == pytest.approx(100 * (nf - 1), abs=0.02)
    assert figures["dvbe_excess_w0p68_pct"] == pytest.approx(100 * (nf - 1), abs=0.02)
    assert figures["vbe_centre_mv"] - figures["vbe_outer_mv"] == pytest.approx(figures["dvbe_mv"], abs=1e-3)
    assert 200 < figures["vbe_outer_mv"] < figures["vbe_centre_mv"] < 1000


def test_bench_sees_the_ratio_the_wrong_way_round(tmp_path):
    figures = run_bench(tmp_path, 27, 1.0, centre=8, outer=1)
    assert figures["dvbe_mv"] == pytest.approx(-figures["dvbe_ideal_mv"], abs=0.01)
    assert figures["dvbe_excess_pct"] == pytest.approx(-200, abs=0.02)


def test_bench_fails_without_its_cells(tmp_path):
    with pytest.raises(SimulationError):
        run_bench(tmp_path, 27, 1.0, arrays=ARRAYS[:1])
