import math

import pytest

from analysis import ota_noise
from analysis.ota_noise import NoiseError, breakdown, circuit, operating_devices, read_summary

KT = 1.380649e-23 * 300.15

# a DUT resistor across 1 pF on outp and a bench resistor across 2 pF on outn, both with a 79.6 MHz corner
CELLS = """\
.subckt res2k a
R1 a 0 2k
.ends
.subckt ota p
Xrzn p res2k
C1 p 0 1p
.ends
"""
RUN = """\
* run at tt, 1.8 V, 27 C
.temp 27
.include cells.spice
Xdut outp ota
Rb outn m 1k
Vtp m 0 dc 0 ac 0
Cb outn 0 2p
.save v(outp)
+ v(outn)
.control
op
noise v(outp, outn) vtp dec 20 10 10g
print onoise_total
.endc
.end
"""


def run_folder(tmp_path, run=RUN, cells=CELLS):
    folder = tmp_path / "tt"
    folder.mkdir()
    (folder / "run.sp").write_text(run)
    (folder / "cells.spice").write_text(cells)
    return folder


def summary(tmp_path, lines):
    path = tmp_path / "total.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_rc_case_reads_back_kt_over_c(tmp_path):
    text = ota_noise.run(run_folder(tmp_path), tmp_path / "out")
    # 4kTR through R and C integrated from 10 Hz to 10 GHz is kT/C times (2/pi) atan(10 GHz / 79.6 MHz)
    band = 2 / math.pi * math.atan(10e9 * 2 * math.pi * 2e3 * 1e-12)
    rows = {line[:34].strip(): line[34:].split() for line in text.splitlines() if len(line) > 34}
    assert float(rows["nulling resistors"][2]) == pytest.approx(1e12 * KT / 1e-12 * band, rel=0.005)
    assert float(rows["bench"][2]) == pytest.approx(1e12 * KT / 2e-12 * band, rel=0.005)
    assert float(rows["nulling resistors"][1]) == 0
    assert f"{1e6 * math.sqrt(1.5 * KT / 1e-12 * band):.1f}" in text.splitlines()[0]
    assert "noise gain at 1 kHz (output over the vtp input): 1.0000" in text


def test_generators_are_squared_grouped_and_split(tmp_path):
    pair = "onoise_total.m.xdut.xpair.x2.msky130_fd_pr__nfet_01v8"
    lines = [f"{pair} = 5e-6", f"{pair}.id = 3e-6", f"{pair}.1overf = 4e-6", f"{pair}.rs = 0",
             "onoise_total_r.xdut.xrzn.x2.x0.rend1 = 2e-6", "onoise_total_r.xdut.xrzn.x2.x0.rend1_thermal = 2e-6",
             "onoise_total_r.xdut.xrzn.x2.x0.rend1_1overf = 0", "onoise_total_rb_thermal = 1e-6", "onoise_total_rb = 1e-6",
             "inoise_total.m.xdut.xpair.x2.msky130_fd_pr__nfet_01v8.id = 7e-3", f"onoise_total = {math.sqrt(30e-12)}"]
    groups, total = breakdown(read_summary(summary(tmp_path, lines)))
    assert groups["input pair"] == pytest.approx([9e-12, 16e-12])
    assert groups["nulling resistors"] == pytest.approx([4e-12, 0])
    assert groups["bench"] == pytest.approx([1e-12, 0])
    assert total == pytest.approx(30e-12)


def test_generators_that_miss_the_total_fail(tmp_path):
    lines = ["onoise_total.m.xdut.xpair.x2.msky130_fd_pr__nfet_01v8.id = 3e-6", "onoise_total = 6e-6"]
    with pytest.raises(NoiseError, match="add up"):
        breakdown(read_summary(summary(tmp_path, lines)))


def test_unknown_instance_fails(tmp_path):
    lines = ["onoise_total.m.xdut.xnew.x2.msky130_fd_pr__nfet_01v8.id = 3e-6", "onoise_total = 3e-6"]
    with pytest.raises(NoiseError, match="no device group"):
        breakdown(read_summary(summary(tmp_path, lines)))


def test_element_of_the_ota_outside_an_instance_fails(tmp_path):
    lines = ["onoise_total_r.xdut.r5_thermal = 3e-6", "onoise_total = 3e-6"]
    with pytest.raises(NoiseError, match="no instance"):
        breakdown(read_summary(summary(tmp_path, lines)))


@pytest.mark.parametrize("lines", [["onoise_total = 1e-6", "onoise_total.m.xdut.xpair.x2.m.id 3e-6"],
                                   ["onoise_total = 1e-6", "onoise_total.m.xdut.xpair.x2.m.id = three"],
                                   ["onoise_total = nan"], []], ids=["no_equals", "word", "nan", "empty"])
def test_garbled_summary_fails(tmp_path, lines):
    with pytest.raises(NoiseError):
        read_summary(summary(tmp_path, lines))


def test_summary_without_total_fails(tmp_path):
    with pytest.raises(NoiseError, match="onoise_total"):
        breakdown(read_summary(summary(tmp_path, ["inoise_total = 1e-3"])))


def test_missing_summary_fails(tmp_path):
    with pytest.raises(NoiseError, match="missing"):
        read_summary(tmp_path / "total.txt")


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(NoiseError, match="missing"):
        ota_noise.run(tmp_path / "tt", tmp_path / "out")


def test_circuit_drops_saves_and_resolves_its_includes(tmp_path):
    folder = run_folder(tmp_path)
    text = circuit(folder / "run.sp")
    assert ".save" not in text and "v(outn)" not in text and ".control" not in text
    assert f".include {folder.resolve() / 'cells.spice'}" in text


def test_deck_without_control_fails(tmp_path):
    folder = run_folder(tmp_path, RUN.replace(".control", "* no control"))
    with pytest.raises(NoiseError, match="control"):
        circuit(folder / "run.sp")


def test_changed_bench_noise_line_fails(tmp_path):
    folder = run_folder(tmp_path, RUN.replace("dec 20 10 10g", "dec 10 100 1g"))
    with pytest.raises(NoiseError, match="no longer"):
        circuit(folder / "run.sp")


def test_bench_log_that_disagrees_fails(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "run.log").write_text("hold_noise_uv = 1.5e+02\n")
    with pytest.raises(NoiseError, match="bench's log"):
        ota_noise.run(folder, tmp_path / "out")


def test_operating_devices_count_the_active_fingers_per_side():
    cells = """\
.subckt pair_x DA GA S GB DB B
X1 S B S B sky130_fd_pr__nfet_01v8 w=5 l=0.3
X2 DA GA S B sky130_fd_pr__nfet_01v8 w=5 l=0.3
X3 DB GB S B sky130_fd_pr__nfet_01v8 w=5 l=0.3
X4 DA GA S B sky130_fd_pr__nfet_01v8 w=5 l=0.3
X5 S B S B sky130_fd_pr__nfet_01v8 w=5 l=0.3
.ends pair_x
.subckt mos_y D G S B
X1 S B S B sky130_fd_pr__pfet_01v8 w=5 l=0.5
X2 D G S B sky130_fd_pr__pfet_01v8 w=5 l=0.5
.ends mos_y
.subckt ota INP INN
Xpair dn INP tail INN dp VSS pair_x
Xpcasn o1n pbc ln VDD mos_y
.ends ota
"""
    devices = operating_devices([cells, "Xdut inp inn ota\n"])
    assert devices == [("pair", "m.xdut.xpair.x2.msky130_fd_pr__nfet_01v8", 2),
                       ("pcasn", "m.xdut.xpcasn.x2.msky130_fd_pr__pfet_01v8", 1)]


def test_bench_without_dut_fails():
    with pytest.raises(NoiseError, match="Xdut"):
        operating_devices([CELLS, "* no dut\n"])
