import math

import pytest

from odegen import CascodeMirror, DesignError, DiffPair, GuardRing, MimArray, Mosfet, PnpArray, ShieldedRoute, XhighPoString

GOOD = [
    (Mosfet, dict(device="nfet_01v8", w=1.0, l=0.15, fingers=4)),
    (DiffPair, dict(device="nfet_01v8", w=1.0, l=0.15, fingers=8, rows=2)),
    (CascodeMirror, dict(device="nfet_01v8", w=2.0, l=1.0, l_cascode=0.5, fingers=8)),
    (XhighPoString, dict(width=0.69, length=10.0, segments=4)),
    (MimArray, dict(w=8.0, l=8.0, rows=2, columns=2, groups=(("CP", 2), ("CN", 2)))),
    (GuardRing, dict(inner=Mosfet("nfet_01v8", 1.0, 0.15, 4), width=0.5)),
    (PnpArray, dict(w=3.4)),
    (ShieldedRoute, dict(layer="met3", path=((0, 0), (10.0, 0), (10.0, 10.0)), width=0.3, shield_width=0.4,
                         spacing=0.3, via_pitch=2.0)),
]

NOT_NUMBERS = [math.nan, math.inf, -math.inf, [1.0], (1.0,), {"w": 1.0}, None, 1 + 0j]
CASES = [(kind, arguments, key, value)
         for kind, arguments in GOOD
         for key in arguments if key not in ("device", "groups", "inner")
         for value in NOT_NUMBERS]


@pytest.mark.parametrize("kind,arguments,key,value", CASES)
def test_a_value_that_is_no_number_is_a_design_error(tmp_path, kind, arguments, key, value):
    with pytest.raises(DesignError):
        kind(**{**arguments, key: value}).emit(tmp_path)
    assert not any(tmp_path.iterdir())


@pytest.mark.parametrize("kind,arguments", [g for g in GOOD if "device" in g[1]])
@pytest.mark.parametrize("device", [["nfet_01v8"], ("nfet_01v8",), {"nfet_01v8": 1}, None, 3])
def test_a_device_that_is_no_name_is_a_design_error(kind, arguments, device):
    with pytest.raises(DesignError):
        kind(**{**arguments, "device": device})


@pytest.mark.parametrize("kind,arguments", GOOD)
@pytest.mark.parametrize("kit", [["sky130A"], None, 130, "nokit"])
def test_a_kit_that_is_no_name_is_a_design_error(kind, arguments, kit):
    with pytest.raises(DesignError):
        kind(**{**arguments, "kit": kit})


def test_group_counts_that_are_no_numbers_are_design_errors():
    for count in (math.nan, math.inf, [2]):
        with pytest.raises(DesignError):
            MimArray(8.0, 8.0, 2, 2, (("CP", count), ("CN", 2)))


def test_path_coordinates_that_are_no_numbers_are_design_errors(tmp_path):
    for value in NOT_NUMBERS + [True, "10"]:
        with pytest.raises(DesignError):
            ShieldedRoute("met3", ((0, 0), (10.0, 0), (10.0, value)), 0.3, 0.4, 0.3, 2.0).emit(tmp_path)


@pytest.mark.parametrize("key", ["pair_w", "pair_fingers", "cc_unit", "cc_units", "rz_length", "switch_wn"])
@pytest.mark.parametrize("value", NOT_NUMBERS)
def test_a_value_of_the_ota_that_is_no_number_is_a_design_error(tmp_path, key, value):
    from odegen.blocks.ota import Ota

    with pytest.raises(DesignError):
        Ota(**{key: value}).emit(tmp_path)
    assert not any(tmp_path.iterdir())


GATES = [
    ("Inverter", ("wn", "wp", "l", "fingers_n", "fingers_p")),
    ("Nand2", ("wn", "wp", "l", "fingers_n", "fingers_p")),
    ("LoadedInverter", ("wn", "wp", "l", "fingers_n", "fingers_p", "load_w", "load_l")),
]


@pytest.mark.parametrize("kind,key", [(kind, key) for kind, keys in GATES for key in keys])
@pytest.mark.parametrize("value", NOT_NUMBERS)
def test_a_size_of_a_gate_that_is_no_number_is_a_design_error(tmp_path, kind, key, value):
    from odegen.blocks import logic

    with pytest.raises(DesignError):
        getattr(logic, kind)(**{key: value}).emit(tmp_path)
    assert not any(tmp_path.iterdir())


@pytest.mark.parametrize("key", ["p1d_stages", "overlap_stages"])
@pytest.mark.parametrize("value", NOT_NUMBERS + ["2"])
def test_a_stage_count_of_the_clock_generator_that_is_no_number_is_a_design_error(tmp_path, key, value):
    from odegen.blocks.clocks import ClockGenerator

    with pytest.raises(DesignError):
        ClockGenerator(**{key: value}).emit(tmp_path)
    assert not any(tmp_path.iterdir())
