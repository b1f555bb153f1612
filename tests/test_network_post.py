import cmath
import math
import os
import shutil
from pathlib import Path

import numpy as np
import pytest

from analysis import clocks, network
from analysis import sampling_study as study

CASES = Path(__file__).resolve().parent / "cases"
SWITCHES = CASES / "network_switches.json"
END = 92.0                     # ns, past one whole period after the clock window starts at 50 ns
HIGH, VTH = 1.8, 0.9
DEVICE = "sky130_fd_pr__nfet_01v8"

# Gate edges of the clock switches (ns), each the middle of a 0.2 ns ramp, where
# the gate passes the 0.9 V threshold. With CEC high:
#   p1 to p2 = 60.4 - 59.8 = 0.6, p1d to p2 = 60.4 - 60.0 = 0.4,
#   p2 to p1 = 80.3 - 79.9 = 0.4, p2 to p1d = 80.2 - 79.9 = 0.3 (the least),
#   p1d delay = 60.0 - 59.5 = 0.5, top plate opens 59.5 - 40 = 19.5 ns into the period.
# The other runs differ, so reading their timing shows: Ss opens 0.2 ns earlier
# without CEC (p1d delay 0.7), and p2 falls 0.1 ns later in the toggled run (least 0.2).
EDGES = {
    "cec_on.raw": {"ss": (59.5, 80.5), "s1": (59.8, 80.3), "si": (60.0, 80.2), "sf": (60.4, 79.9)},
    "cec_off.raw": {"ss": (59.3, 80.5), "s1": (59.8, 80.3), "si": (60.0, 80.2), "sf": (60.4, 79.9)},
    "toggle.raw": {"ss": (59.5, 80.5), "s1": (59.8, 80.3), "si": (60.0, 80.2), "sf": (60.4, 80.0)},
}
# Gate of the stressed device xst (source, drain and body grounded): 2.5 V at
# 39.4 ns with CEC high, 0.1 ns before the stress window opens at 39.5 ns;
# 1.9 V at 39.6 ns, 0.1 ns inside it, without CEC; 1.5 V at 70 ns when toggled.
STRESSED = {
    "cec_on.raw": [(0.0, 0.0), (39.3, 0.0), (39.4, 2.5), (39.45, 0.0), (END, 0.0)],
    "cec_off.raw": [(0.0, 0.0), (39.55, 0.0), (39.6, 1.9), (39.65, 0.0), (END, 0.0)],
    "toggle.raw": [(0.0, 0.0), (69.9, 0.0), (70.0, 1.5), (70.1, 0.0), (END, 0.0)],
}

# held records: gain error, phase error (deg), spurs as (harmonic order, dBc of the held tone)
ON = (0.001, -0.2, ((2, -80.0), (3, -85.0)))
OFF = (-0.005, -1.0, ((2, -70.0), (3, -62.0)))


def write_held(path, held):
    count = int(round(study.PERIOD * (study.SAMPLES + 1) / study.STEP)) + 1
    values = np.zeros(count)
    for n in range(1, study.SAMPLES + 1):
        values[int(round((n * study.PERIOD + study.HOLD_READ) / study.STEP))] = held[n - 1]
    path.write_text("".join(f"{i * study.STEP:.6e} {v:.9e}\n" for i, v in enumerate(values)))


def held(gain, phase_deg, spurs):
    """The test tone at each Ss edge with a gain and phase error, and harmonics at a level below the held tone."""
    x = 2 * math.pi * study.FIN * (np.arange(1, study.SAMPLES + 1) * study.PERIOD + study.EDGE)
    a = study.AMPLITUDE * (1 + gain)
    values = a * np.sin(x + math.radians(phase_deg))
    for order, dbc in spurs:
        values = values + a * 10 ** (dbc / 20) * np.sin(order * x + 0.4)
    return values


def rms_error_mv(gain, phase_deg, spurs):
    # The harmonics fold to bins 2 and 13 and the tone sits in bin 15, so over the
    # 32 coherent samples the error is three orthogonal sines, each of mean square
    # half its amplitude squared. The tone's error has the amplitude |a e^(j phi) - A|.
    a = study.AMPLITUDE * (1 + gain)
    amplitudes = [abs(a * cmath.exp(1j * math.radians(phase_deg)) - study.AMPLITUDE)]
    amplitudes += [a * 10 ** (dbc / 20) for _, dbc in spurs]
    return 1e3 * math.sqrt(sum(v * v for v in amplitudes) / 2)


def pwl(level, *changes):
    """Corner points (ns, V) of a net that starts at level and ramps to each new level over 0.2 ns."""
    points = [(0.0, level)]
    for middle, new in changes:
        points += [(middle - 0.1, level), (middle + 0.1, new)]
        level = new
    return points + [(END, level)]


def write_raw(path, nets):
    """An ngspice binary raw file of a transient sampled at every corner point of its nets."""
    time = np.array(sorted({t for points in nets.values() for t, _ in points}))
    columns = [time * 1e-9] + [np.interp(time, *zip(*points)) for points in nets.values()]
    names = ["time"] + [name if name.startswith("@") else f"v({name})" for name in nets]
    header = ["Title: network", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(time)}", "Variables:"]
    header += [f"\t{i}\t{name}\t{'time' if i == 0 else 'voltage'}" for i, name in enumerate(names)]
    body = np.array(columns).T.astype("<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body)


def run_nets(run, saved=("ss", "s1", "si", "sf")):
    edges = EDGES[run]
    nets = {
        "gss": pwl(HIGH, (edges["ss"][0], 0.0), (edges["ss"][1], HIGH)),
        "gs1": pwl(HIGH, (edges["s1"][0], 0.0), (edges["s1"][1], HIGH)),
        "gsi": pwl(HIGH, (edges["si"][0], 0.0), (edges["si"][1], HIGH)),
        "gsf": pwl(0.0, (edges["sf"][0], HIGH), (edges["sf"][1], 0.0)),
        "gst": STRESSED[run],
    }
    for switch in saved:
        nets[f"@m.x{switch}.x1.m{DEVICE}[vth]"] = pwl(VTH)
    return nets


def write_bench(folder, saved=("ss", "s1", "si", "sf")):
    shutil.copy(CASES / "network_run.sp", folder / "run.sp")
    for run in network.RUNS:
        write_raw(folder / run, run_nets(run, saved))
    write_held(folder / "held_on.txt", held(*ON))
    write_held(folder / "held_off.txt", held(*OFF))

    # the transients take 10 s, 25 - 11 = 14 s and 46 - 26 = 20 s
    start = 1.7e9
    for name, seconds in (("run.sp", 0), ("cec_on.raw", 10), ("held_on.txt", 11), ("cec_off.raw", 25),
                          ("held_off.txt", 26), ("toggle.raw", 46)):
        os.utime(folder / name, (start + seconds, start + seconds))


def numbers(lines):
    pairs = (line.split(" = ") for line in lines if not line.startswith("*"))
    return {name: float(value) for name, value in pairs}


@pytest.fixture
def bench(tmp_path):
    write_bench(tmp_path)
    lines = network.figures(tmp_path, SWITCHES)
    return lines, numbers(lines)


def test_sfdr_with_cec_reads_the_cec_run_and_without_it_the_plain_one(bench):
    # with CEC the bin-2 spur at -80 dBc is the largest, without it HD3 at -62 dBc
    _, figures = bench
    assert figures["sfdr_db"] == pytest.approx(80.0, abs=1e-4)
    assert figures["sfdr_db_off"] == pytest.approx(62.0, abs=1e-4)


def test_cec_gain_is_the_sfdr_with_cec_less_the_one_without(bench):
    _, figures = bench
    assert figures["cec_gain_db"] == pytest.approx(80.0 - 62.0, abs=1e-4)


@pytest.mark.parametrize("suffix,record", [("", ON), ("_off", OFF)], ids=["cec", "off"])
def test_each_figure_reads_its_own_run(bench, suffix, record):
    gain, phase, spurs = record
    _, figures = bench
    assert figures["hd3_db" + suffix] == pytest.approx(spurs[1][1], abs=1e-4)
    assert figures["gain_error_pct" + suffix] == pytest.approx(100 * gain, rel=1e-4)
    assert figures["phase_error_deg" + suffix] == pytest.approx(phase, rel=1e-4)
    assert figures["error_rms_mv" + suffix] == pytest.approx(rms_error_mv(*record), rel=1e-5)


def test_the_rms_errors_of_the_hand_records():
    # on: |1.001 e^(-j 0.2 deg) - 1| = 3.633e-3, with spurs 3.634e-3, times 0.6 / sqrt(2)
    # off: |0.995 e^(-j 1 deg) - 1| = 10.868e-3, with spurs 10.880e-3, times 0.6 / sqrt(2)
    assert rms_error_mv(*ON) == pytest.approx(1.542, abs=1e-3)
    assert rms_error_mv(*OFF) == pytest.approx(7.693, abs=1e-3)


def test_stress_leaves_out_the_instants_before_the_window_start(bench):
    # 2.5 V at 39.4 ns is left out, 1.9 V at 39.6 ns is the largest; the clock gates reach 1.8 V
    lines, figures = bench
    assert figures["stress_vgs"] == pytest.approx(1.9, abs=1e-6)
    assert "* largest vgs: 1.9000 V on xst at 39.600 ns (cec_off.raw)" in lines
    assert "* vgs: 0 of 5 devices over 1.98 V" in lines


def test_the_timing_comes_from_the_run_with_cec_high(bench):
    lines, figures = bench
    assert figures["nonoverlap_ns"] == pytest.approx(0.3, abs=1e-4)
    assert figures["nonoverlap_p1_p2_ns"] == pytest.approx(0.6, abs=1e-4)
    assert figures["p1d_delay_ns"] == pytest.approx(0.5, abs=1e-4)
    assert figures["ss_open_ns"] == pytest.approx(19.5, abs=1e-4)
    assert "* least p2 to p1d: 0.3000 ns, xsf.x1 off, then xsi.x1 at 80.200 ns (cec_on.raw)" in lines


def test_each_transient_is_timed_between_its_own_files(bench):
    _, figures = bench
    assert (figures["tran_on_s"], figures["tran_off_s"], figures["tran_toggle_s"]) == (10, 14, 20)


def test_an_unsaved_threshold_of_a_clock_switch_fails(tmp_path):
    write_bench(tmp_path, saved=("ss", "s1", "si"))
    with pytest.raises(clocks.ClockError, match="threshold of xsf.x1"):
        network.figures(tmp_path, SWITCHES)


def test_a_folder_without_the_runs_fails(tmp_path):
    assert network.main(["network", str(tmp_path)]) == 1


def test_a_missing_raw_file_fails_after_the_held_samples_read(tmp_path, capsys):
    for name in ("run.sp", "cec_on.raw", "cec_off.raw", "toggle.raw"):
        (tmp_path / name).write_text("")
    write_held(tmp_path / "held_on.txt", study.ideal_samples())
    write_held(tmp_path / "held_off.txt", study.ideal_samples())
    (tmp_path / "toggle.raw").unlink()
    assert network.main(["network", str(tmp_path)]) == 1
    assert "stress_vgs" not in capsys.readouterr().out


def test_a_garbled_held_file_fails(tmp_path):
    for name in network.RUNS + ("run.sp",):
        (tmp_path / name).write_text("")
    write_held(tmp_path / "held_on.txt", study.ideal_samples())
    (tmp_path / "held_off.txt").write_text("0 1\n1e-10 x\n")
    assert network.main(["network", str(tmp_path)]) == 1


@pytest.mark.parametrize("name", ["run.sp", "held_off.txt"])
def test_a_file_that_is_not_text_fails_with_the_scripts_own_message(tmp_path, capsys, name):
    write_bench(tmp_path)
    (tmp_path / name).write_bytes(b"\xff\xfe\x00garbled\n")
    assert network.main(["network", str(tmp_path)]) == 1
    assert capsys.readouterr().err.startswith("network: ")
    assert not any((tmp_path / run).exists() for run in network.RUNS)
