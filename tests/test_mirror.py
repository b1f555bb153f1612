import re
import subprocess
from pathlib import Path

import pytest

from odegen import DesignError
from odegen.mirror import CascodeMirror, centred_sequence
from odegen.sweep import CELLS, MIRROR_BIAS, REFERENCE_MIRROR
from views import assert_same_ports

ROOT = Path(__file__).resolve().parents[1]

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


def test_bench_uses_the_reference_cells():
    assert REFERENCE_MIRROR in CELLS and MIRROR_BIAS in CELLS
    for deck in ("benches/mirror.sp", "analysis/mirror_rout.sp"):
        text = (ROOT / deck).read_text()
        assert REFERENCE_MIRROR.name in text and MIRROR_BIAS.name in text


def ideal_bench(vdd, vx):
    """The mirror bench around an exact 1:1 mirror with 5 MOhm from OUT to vx, 200 mV on N1 and N2."""
    title, rest = (ROOT / "benches/mirror.sp").read_text().split("\n", 1)
    cells = f"""
.param vdd={vdd}
.subckt {REFERENCE_MIRROR.name} IN OUT VB S B
Vsense IN N1 0
R1 N1 S 10k
Fout OUT N2 Vsense 1
R2 N2 S 10k
Rx OUT X 5Meg
Vx X S {vx}
.ends
.subckt {MIRROR_BIAS.name} D G S B
R1 D S 40k
.ends
"""
    return title + "\n" + cells + rest


@pytest.mark.parametrize("vdd,vx,worst_v", [(1.8, 0.7, 1.4), (1.8, 1.2, 0.5), (1.62, 0.7, 1.22)])
def test_bench_figures_on_an_ideal_mirror(tmp_path, vdd, vx, worst_v):
    deck = tmp_path / "mirror.sp"
    deck.write_text(ideal_bench(vdd, vx))
    log = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=60,
                         cwd=tmp_path).stdout
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", log, re.M)}

    # 1% of 20 uA is 200 nA, 1 V across 5 MOhm
    offset = 100 * (vdd / 2 - vx) / 100
    assert figures["ratio_offset_pct"] == pytest.approx(offset, abs=1e-6)
    assert figures["ratio_error_pct"] == pytest.approx(abs(offset), abs=1e-6)
    assert figures["vds_mirror_in_mv"] == pytest.approx(200, abs=1e-3)
    assert figures["vds_mirror_out_mv"] == pytest.approx(200, abs=1e-3)
    assert figures["range_error_pct"] == pytest.approx(abs(worst_v - vx), abs=1e-4)
    assert figures["range_worst_v"] == pytest.approx(worst_v, abs=1e-6)
