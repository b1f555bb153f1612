import math
import os
from pathlib import Path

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


# The committed case stands in for one corner's run. Its fake ngspice copies the
# hand-made summaries into the run folder. Powers in uV^2 of each generator:
#
#   generator        10 Hz  1 kHz  100 kHz  10 MHz  whole
#   pair flicker       9      4      2        1      16
#   pair channel       0      2      4        3       9
#   load flicker       1      0      0        0       1
#   load channel       0      1      2        1       4
#   rzn thermal        0      0      0.5      0.5     1
#   rb thermal         0      1      4        4       9
#   band               10     8      12.5     9.5    40
#
# At 1 kHz the densities are 2e-8 (channel) and 6e-8 V/rtHz (flicker) for the pair
# and 2e-8 and 4e-8 for the load, so the flicker ratios are 9 and 4; the output
# density 1e-7 over the input density 2.5e-8 is a noise gain of 4.

CASES = Path(__file__).resolve().parent / "cases"
SUMMARIES = ("total.txt", "band1.txt", "band2.txt", "band3.txt", "band4.txt", "spot.txt", "op.txt")


def noise_case(tmp_path, log=None, change=None, deck=None):
    """(run folder, fake ngspice) of the committed case; change maps a summary to its new text."""
    folder = tmp_path / "tt"
    folder.mkdir()
    (folder / "run.sp").write_text(deck or (CASES / "ota_noise_run.sp").read_text())
    (folder / "cells.spice").write_text((CASES / "ota_noise_cells.spice").read_text())
    if log is not None:
        (folder / "run.log").write_text(log)
    sim = tmp_path / "sim"
    sim.mkdir()
    for name in SUMMARIES:
        text = (CASES / f"ota_noise_{name}").read_text()
        (sim / name).write_text((change or {}).get(name, text))
    binary = tmp_path / "bin"
    binary.mkdir()
    script = binary / "ngspice"
    script.write_text(f"#!/bin/sh\ncp {sim}/*.txt .\n")
    script.chmod(0o755)
    return folder, str(script)


def sections(text):
    """Lines of the report split at its blank lines."""
    return [part.splitlines() for part in text.split("\n\n")]


def table(lines):
    return {line[:34].strip(): [float(word) for word in line[34:].split()] for line in lines}


def scaled(name, factor):
    """The committed summary with every value times factor, so that it still adds up to its own total."""
    lines = []
    for line in (CASES / f"ota_noise_{name}").read_text().splitlines():
        key, value = line.split("=")
        lines.append(f"{key}= {float(value) * factor:.9e}")
    return "\n".join(lines) + "\n"


def test_case_reports_the_hand_breakdown_by_group_and_band(tmp_path):
    folder, ngspice = noise_case(tmp_path)
    parts = sections(ota_noise.run(folder, tmp_path / "out", ngspice))
    assert parts[0] == ["ota hold-phase noise at tt: 6.32 uVrms"]
    groups = table(parts[1][1:])
    assert groups["input pair"] == pytest.approx([9.0, 16.0, 25.0, 62.5])
    assert groups["pMOS loads"] == pytest.approx([4.0, 1.0, 5.0, 12.5])
    assert groups["nulling resistors"] == pytest.approx([1.0, 0.0, 1.0, 2.5])
    assert groups["bench"] == pytest.approx([9.0, 0.0, 9.0, 22.5])
    assert groups["tail"] == pytest.approx([0.0, 0.0, 0.0, 0.0])
    assert groups["all"] == pytest.approx([23.0, 17.0, 40.0, 100.0])
    bands = table(parts[2][1:])
    assert bands == {"10 Hz to 1 kHz": pytest.approx([0.0, 10.0, 10.0, 25.0]),
                     "1 kHz to 100 kHz": pytest.approx([4.0, 4.0, 8.0, 20.0]),
                     "100 kHz to 10 MHz": pytest.approx([10.5, 2.0, 12.5, 31.25]),
                     "10 MHz to 10 GHz": pytest.approx([8.5, 1.0, 9.5, 23.75])}


def test_flicker_ratio_is_flicker_power_over_channel_thermal_power(tmp_path):
    folder, ngspice = noise_case(tmp_path)
    parts = sections(ota_noise.run(folder, tmp_path / "out", ngspice))
    assert parts[4][0] == "flicker over channel thermal noise at 1 kHz"
    assert table(parts[4][1:]) == {"input pair": [9.0], "pMOS loads": [4.0]}
    assert ota_noise.flicker_ratios(read_summary(CASES / "ota_noise_spot.txt")) == pytest.approx(
        {"input pair": 9.0, "pMOS loads": 4.0})


def test_noise_gain_is_output_over_input_density_not_its_inverse(tmp_path):
    folder, ngspice = noise_case(tmp_path)
    parts = sections(ota_noise.run(folder, tmp_path / "out", ngspice))
    assert parts[3] == ["noise gain at 1 kHz (output over the vtp input): 4.0000"]
    assert ota_noise.noise_gain(read_summary(CASES / "ota_noise_spot.txt")) == pytest.approx(4.0)


def test_vdseff_is_read_for_one_finger_while_currents_and_conductances_count_every_finger(tmp_path):
    # pair: 2 active fingers a side of 25 uA, 0.4 mS, 0.08 mS, 2 uS and 120 mV each;
    # load: 1 finger of -50 uA, 0.6 mS, 0.1 mS, 3 uS and -180 mV
    folder, ngspice = noise_case(tmp_path)
    parts = sections(ota_noise.run(folder, tmp_path / "out", ngspice))
    assert parts[5][0] == "operating point per side (fingers times one finger)"
    rows = {line.split()[0]: [float(word) for word in line.split()[1:]] for line in parts[5][2:]}
    assert rows == {"pair": pytest.approx([2, 50.0, 0.8, 0.16, 4.0, 120.0]),
                    "load": pytest.approx([1, 50.0, 0.6, 0.1, 3.0, 180.0])}


@pytest.mark.parametrize("error, fails", [(-2e-3, True), (2e-3, True), (-0.5e-3, False), (0.5e-3, False)])
def test_bands_that_do_not_add_up_to_the_whole_band_fail(tmp_path, error, fails):
    # The last band is scaled so that the four add up to 40 uV^2 times (1 + error):
    # 0.2 % misses the tolerance of 0.1 %, 0.05 % is within it.
    band4 = 40 * (1 + error) - 30.5
    folder, ngspice = noise_case(tmp_path, change={"band4.txt": scaled("band4.txt", math.sqrt(band4 / 9.5))})
    if fails:
        with pytest.raises(NoiseError, match="bands add up"):
            ota_noise.run(folder, tmp_path / "out", ngspice)
    else:
        ota_noise.run(folder, tmp_path / "out", ngspice)


@pytest.mark.parametrize("factor, fails", [(1.002, True), (0.998, True), (1.0002, False)])
def test_generators_just_past_the_tolerance_of_their_total_fail(tmp_path, factor, fails):
    # onoise_total times factor against generators that add up to 40 uV^2: a power
    # 0.4 % off fails, 0.04 % off passes.
    text = (CASES / "ota_noise_total.txt").read_text().replace(
        "onoise_total = 6.324555320e-06", f"onoise_total = {6.324555320e-06 * factor:.9e}")
    values = read_summary(summary(tmp_path, text.splitlines()))
    if fails:
        with pytest.raises(NoiseError, match="add up"):
            breakdown(values)
    else:
        assert breakdown(values)[1] == pytest.approx(40e-12 * factor ** 2)


@pytest.mark.parametrize("lines", [["onoise_total = 0"],
                                   ["onoise_total.m.xdut.xpair.x2.msky130_fd_pr__nfet_01v8 = 0",
                                    "onoise_total.m.xdut.xpair.x2.msky130_fd_pr__nfet_01v8.id = 0",
                                    "onoise_total = 0"]], ids=["no_generator", "all_zero"])
def test_an_empty_breakdown_fails(tmp_path, lines):
    with pytest.raises(NoiseError):
        breakdown(read_summary(summary(tmp_path, lines)))


def run_main(tmp_path, monkeypatch, capsys, **case):
    folder, ngspice = noise_case(tmp_path, **case)
    monkeypatch.setenv("PATH", f"{Path(ngspice).parent}:{os.environ['PATH']}")
    code = ota_noise.main([str(folder), "--out", str(tmp_path / "out")])
    return code, capsys.readouterr()


def test_main_reads_a_bench_log_that_agrees(tmp_path, monkeypatch, capsys):
    code, out = run_main(tmp_path, monkeypatch, capsys, log="hold_noise_uv = 6.324555e+00\n")
    assert code == 0
    assert out.out.startswith("ota hold-phase noise at tt: 6.32 uVrms (the bench's log: 6.32 uVrms)\n")
    assert (tmp_path / "out" / "tt" / "breakdown.txt").read_text() + "\n" == out.out


@pytest.mark.parametrize("log", ["hold_noise_uv = 1.2.3\n", "hold_noise_uv = nan\n", "other = 6.3\n"],
                         ids=["1.2.3", "nan", "no_figure"])
def test_a_bench_log_without_a_number_fails_in_the_scripts_own_words(tmp_path, monkeypatch, capsys, log):
    code, out = run_main(tmp_path, monkeypatch, capsys, log=log)
    assert code == 1
    assert out.err.startswith("ota_noise: ") and "hold_noise_uv" in out.err


def test_a_summary_value_that_is_no_number_fails_in_the_scripts_own_words(tmp_path, monkeypatch, capsys):
    band = (CASES / "ota_noise_band2.txt").read_text().replace("= 2.828427125e-06", "= 1.2.3")
    code, out = run_main(tmp_path, monkeypatch, capsys, change={"band2.txt": band})
    assert code == 1
    assert out.err.startswith("ota_noise: ") and "'1.2.3' is no number" in out.err


def test_a_run_of_no_noise_at_all_fails_in_the_scripts_own_words(tmp_path, monkeypatch, capsys):
    empty = "onoise_total = 0\n"
    change = {name: empty for name in SUMMARIES if name not in ("spot.txt", "op.txt")}
    code, out = run_main(tmp_path, monkeypatch, capsys, change=change)
    assert code == 1
    assert out.err.startswith("ota_noise: ")


@pytest.mark.parametrize("line", [".include", ".subckt"])
def test_a_deck_line_without_its_name_fails_in_the_scripts_own_words(tmp_path, monkeypatch, capsys, line):
    deck = (CASES / "ota_noise_run.sp").read_text().replace(".include cells.spice", line)
    code, out = run_main(tmp_path, monkeypatch, capsys, deck=deck)
    assert code == 1
    assert out.err.startswith("ota_noise: ")
