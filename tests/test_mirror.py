import pytest

from odegen import DesignError
from odegen.mirror import CascodeMirror, centred_sequence
from views import assert_same_ports

GOOD = dict(device="nfet_01v8", w=2.0, l=1.0, l_cascode=0.5, fingers=8, ratio=1, dummies=1)

# each value lies just past one limit
BAD = [
    ("w", 0.415),
    ("w", 10.005),
    ("w", 2.0025),
    ("l", 0.145),
    ("l", 10.005),
    ("l_cascode", 0.145),
    ("l_cascode", 10.005),
    ("l_cascode", "0.5"),
    ("fingers", 0),
    ("fingers", 6),                # no multiple of 4
    ("fingers", 36),               # 18 units at 1:1 are past 32
    ("fingers", 8.0),
    ("ratio", 0),
    ("ratio", 5),
    ("ratio", True),
    ("dummies", 0),
    ("dummies", 5),
    ("device", "nfet_01v9"),
    ("kit", "nokit"),
]


@pytest.mark.parametrize("key,value", BAD)
def test_rejects_value_past_limit(tmp_path, key, value):
    with pytest.raises(DesignError):
        CascodeMirror(**{**GOOD, key: value}).emit(tmp_path)
    assert not any(tmp_path.iterdir())


def test_unit_count_limit_with_ratio():
    CascodeMirror(**{**GOOD, "fingers": 12, "ratio": 4})
    with pytest.raises(DesignError):
        CascodeMirror(**{**GOOD, "fingers": 16, "ratio": 4})


def test_values_at_limits_are_accepted():
    CascodeMirror("pfet_01v8", 10.0, 10.0, 10.0, 4, dummies=4)
    CascodeMirror("nfet_01v8", 0.42, 0.15, 0.15, 32)


@pytest.mark.parametrize("reference,output", [(2, 2), (2, 4), (2, 6), (4, 8), (2, 8), (6, 6), (4, 12)])
def test_sequence_is_centred(reference, output):
    sequence = centred_sequence(reference, output)
    assert sequence == sequence[::-1]
    assert sequence.count("A") == reference and sequence.count("B") == output


def test_units_follow_the_ratio():
    mirror = CascodeMirror(**{**GOOD, "ratio": 3})
    row = mirror.rows_drawn()[0]
    inner = []
    for j, (net, _) in enumerate(row.gates):
        if net == "IN":
            inner += [strip for strip in row.strips[j:j + 2] if strip != "S"]
    assert inner.count("N2") == 3 * inner.count("N1") == 3 * mirror.fingers


def test_spice_stacks_mirror_under_cascode():
    lines = [line.split() for line in CascodeMirror(**GOOD).spice().splitlines() if line.startswith("X")]
    for name, drain, gate, source, body, model, w, l in lines:
        if gate == "IN":
            assert source == "S" and drain in ("N1", "N2") and l == "l=1"
        elif gate == "VB":
            assert (drain, source) in (("IN", "N1"), ("OUT", "N2")) and l == "l=0.5"
        else:
            assert gate == "B" and drain == source == "S"


def test_views_name_the_same_ports(tmp_path):
    mirror = CascodeMirror("pfet_01v8", 1.0, 0.5, 0.5, 4, ratio=2)
    assert_same_ports(mirror, tmp_path)
