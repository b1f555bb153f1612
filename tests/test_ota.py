import math
from dataclasses import fields

import pytest

from odegen import DesignError
from odegen.blocks.ota import PORTS, Ota

BAD = [
    ("pair_w", 0.415),
    ("pair_l", 0.145),
    ("pair_fingers", 6),            # no multiple of 4 for the pair
    ("pout_l", 0.345),              # below pfet_01v8_lvt's least length
    ("cc_units", 13),               # odd MIM count
    ("cc_units", 40),               # no array of at most 8 x 8
    ("rz_width", 1.0),              # none of the kit's widths
    ("rz_length", 0.5),
    ("ls_units", 3),
    ("switch_l", 0.1),
    ("tail_w", 7.505),              # half a finger falls off the grid
    ("pair_fingers", 16.0),
    ("cc_unit", "9.5"),
    ("ref_fingers", True),
]


@pytest.mark.parametrize("key,value", BAD)
def test_rejects_value_past_limit(key, value):
    with pytest.raises(DesignError):
        Ota(**{key: value})


def test_the_ota_has_its_ports_and_named_nets():
    ota = Ota()
    assert ota.ports == PORTS
    text = ota.spice()
    assert f".subckt ota {' '.join(PORTS)}" in text
    for net in ("cmfb1", "cmfb2", "lsp", "lsn", "o1p", "o1n", "tail"):
        assert net in ota.nets()


@pytest.mark.parametrize("field", [f.name for f in fields(Ota)])
@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf, [1], None, 1 + 0j])
def test_a_value_that_is_no_number_is_a_design_error(field, value):
    with pytest.raises(DesignError):
        Ota(**{field: value})


def test_the_build_writes_the_ota(tmp_path):
    from odegen.build import BLOCKS

    assert any(isinstance(block, Ota) for block in BLOCKS)
    path = Ota().emit(tmp_path)
    assert path.read_text().count(".subckt ota ") == 1
