import json

import numpy as np
import pytest

from analysis import clocks, stress

DECK = """* four switches of a test network
.subckt row D G S B
X1 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends row
.subckt net A B GSS GSE GSI GSF VSS
Xss A GSS B VSS row
Xse A GSE B VSS row
Xsi A GSI VSS VSS row
Xsf B GSF VSS VSS row
.ends net
Xnet a b gss gse gsi gsf 0 net
.end
"""
GROUPS = {"top_plate": ["xnet.xss"], "p1": ["xnet.xss", "xnet.xse"], "p1d": ["xnet.xsi"], "p2": ["xnet.xsf"]}
STEP = 10e-12
END = 130e-9
EDGE = 0.1e-9
# gate, high at the start, mid-edge times of each period in ns (off, then on)
TIMES = {"gss": (19.6, 40.1), "gse": (19.65, 40.1), "gsi": (19.9, 40.15), "gsf": (20.4, 39.6)}


def gate(starts_high, times):
    """Edges of 0.1 ns between 0 V and 1.8 V, crossing 0.9 V at each of the times (s)."""
    t = np.arange(0, END + STEP / 2, STEP)
    level = np.full_like(t, 1.8 if starts_high else 0.0)
    for mid in sorted(times):
        rising = level[np.searchsorted(t, mid - EDGE)] < 0.9
        ramp = np.clip((t - (mid - EDGE / 2)) / EDGE, 0, 1)
        level = np.where(t >= mid - EDGE / 2, 1.8 * ramp if rising else 1.8 * (1 - ramp), level)
    return level


def periods(off, on, shifts=None):
    """Mid-edge times in s over the periods, with an extra shift of each period's edges in ns."""
    shifts = shifts or {}
    times = []
    for k in range(4):
        shift = shifts.get(k, 0.0)
        times += [(off + shift + 40 * k) * 1e-9, (on + shift + 40 * k) * 1e-9]
    return [t for t in times if t < END]


def waves(**changes):
    """Gates of the four switches; a change is (off, on, {period: shift}) in ns."""
    t = np.arange(0, END + STEP / 2, STEP)
    found = {"time": t, "a": np.zeros_like(t), "b": np.zeros_like(t)}
    for name, (off, on) in TIMES.items():
        off, on, shifts = changes.get(name, (off, on, None))
        found[name] = gate(name != "gsf", periods(off, on, shifts))
    for device in ("xss", "xse", "xsi", "xsf"):
        found[f"@m.xnet.{device}.x1.msky130_fd_pr__nfet_01v8[vth]"] = np.full_like(t, 0.9)
    return found


def write_raw(path, found, cut=0):
    names = list(found)
    columns = np.column_stack([found[name] for name in names]).astype("<f8")
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {len(columns)}", "Variables:"]
    for index, name in enumerate(names):
        label = name if name == "time" or name.startswith("@") else f"v({name})"
        lines.append(f"\t{index}\t{label}\t{'time' if name == 'time' else 'voltage'}")
    body = columns.tobytes()
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + body[:len(body) - cut])


def measure(tmp_path, found):
    (tmp_path / "run.sp").write_text(DECK)
    devices = stress.devices(stress.read_netlist(tmp_path / "run.sp"))
    return clocks.measure(GROUPS, devices, found, "test")


def test_known_edges_give_their_gaps(tmp_path):
    least = measure(tmp_path, waves())
    assert least["p1_p2"].value == pytest.approx(0.75, abs=1e-6)
    assert least["p1d_p2"].value == pytest.approx(0.5, abs=1e-6)
    assert least["p2_p1"].value == pytest.approx(0.5, abs=1e-6)
    assert least["p2_p1d"].value == pytest.approx(0.55, abs=1e-6)
    assert least["p1d_delay"].value == pytest.approx(0.3, abs=1e-6)
    assert least["ss_open"].value == pytest.approx(19.6, abs=1e-6)
    assert least["p1_p2"].off == "xnet.xse.x1"
    assert least["p1_p2"].on == "xnet.xsf.x1"


@pytest.mark.parametrize("gap,met", [(0.2001, True), (0.1999, False)])
def test_a_nonoverlap_just_past_the_limit_lands_on_its_side(tmp_path, gap, met):
    lines = clocks.report(measure(tmp_path, waves(gsf=(19.9 + gap, 39.6, None))))
    value = float(lines[0].split("=")[1])
    assert lines[0].startswith("nonoverlap_ns")
    assert value == pytest.approx(gap, abs=1e-4)
    assert (value >= clocks.NONOVERLAP_LIMIT) == met


@pytest.mark.parametrize("delay,met", [(0.1001, True), (0.0999, False)])
def test_a_p1d_delay_just_past_the_limit_lands_on_its_side(tmp_path, delay, met):
    least = measure(tmp_path, waves(gsi=(19.6 + delay, 40.15, None)))
    assert least["p1d_delay"].value == pytest.approx(delay, abs=1e-6)
    assert (least["p1d_delay"].value >= clocks.P1D_LIMIT) == met


@pytest.mark.parametrize("first,second", [(0.0, -0.1), (-0.1, 0.0)])
def test_the_least_of_two_periods_is_kept_in_either_order(tmp_path, first, second):
    # the edges of p2 in the two periods of the window move, so p2 to p1 moves against them
    least = measure(tmp_path, waves(gsf=(20.4, 39.6, {1: -first, 2: -second})))
    assert least["p2_p1"].value == pytest.approx(0.5 + min(first, second), abs=1e-6)


@pytest.mark.parametrize("p1d_gap,p1_gap", [(0.35, 0.45), (0.45, 0.35)])
def test_the_least_pair_is_kept_in_either_order(tmp_path, p1d_gap, p1_gap):
    found = waves(gsf=(19.9 + p1d_gap, 40.1 - p1_gap, None))
    lines = clocks.report(measure(tmp_path, found))
    assert float(lines[0].split("=")[1]) == pytest.approx(min(p1d_gap, p1_gap), abs=1e-4)
    named = "p1d to p2" if p1d_gap < p1_gap else "p2 to p1"
    assert any(line.startswith(f"* least {named}: {min(p1d_gap, p1_gap):.4f}") for line in lines)


def test_the_first_input_switch_to_open_sets_the_p1d_delay(tmp_path):
    least = measure(tmp_path, waves(gse=(20.0, 40.1, None)))
    # Se is no top-plate switch, so it does not move the delay
    assert least["p1d_delay"].value == pytest.approx(0.3, abs=1e-6)


def test_an_overlap_is_a_negative_gap(tmp_path):
    least = measure(tmp_path, waves(gsf=(19.8, 39.6, None)))
    assert least["p1d_p2"].value == pytest.approx(-0.1, abs=1e-6)


def test_a_missing_edge_fails(tmp_path):
    found = waves()
    t = found["time"]
    found["gsf"] = np.where((t > 55e-9) & (t < 85e-9), 0.0, found["gsf"])
    with pytest.raises(clocks.ClockError, match="p2 turns on 1 times in 2 periods"):
        measure(tmp_path, found)


def test_a_second_turn_on_in_a_period_fails(tmp_path):
    found = waves()
    t = found["time"]
    found["gsf"] = np.where((t > 70e-9) & (t < 70.5e-9), 0.0, found["gsf"])
    with pytest.raises(clocks.ClockError, match="p2 turns on 3 times"):
        measure(tmp_path, found)


def test_a_window_that_does_not_start_inside_p1_fails(tmp_path):
    found = waves(gss=(9.0, 40.1, None), gse=(9.0, 40.1, None))
    with pytest.raises(clocks.ClockError, match="start of the window"):
        measure(tmp_path, {**found, "time": found["time"] + 0.0})
    found = waves()
    t = found["time"]
    found["gsf"] = np.where((t > 49e-9) & (t < 51e-9), 1.8, found["gsf"])
    with pytest.raises(clocks.ClockError, match="p2 is on at the start"):
        measure(tmp_path, found)


def test_a_run_shorter_than_a_period_fails(tmp_path):
    found = {name: values[:8000] for name, values in waves().items()}
    with pytest.raises(clocks.ClockError, match="less than a period"):
        measure(tmp_path, found)


def test_a_threshold_that_was_not_saved_fails(tmp_path):
    found = waves()
    del found["@m.xnet.xsf.x1.msky130_fd_pr__nfet_01v8[vth]"]
    with pytest.raises(clocks.ClockError, match="threshold of xnet.xsf.x1"):
        measure(tmp_path, found)


def test_a_switch_list_naming_no_device_fails(tmp_path):
    (tmp_path / "run.sp").write_text(DECK)
    devices = stress.devices(stress.read_netlist(tmp_path / "run.sp"))
    with pytest.raises(clocks.ClockError, match="no transistor under xnet.xsx"):
        clocks.measure({**GROUPS, "p2": ["xnet.xsx"]}, devices, waves(), "test")


@pytest.mark.parametrize("text", ["", "{}", "[1]", json.dumps({**GROUPS, "p2": []}),
                                  json.dumps({**GROUPS, "p3": ["xnet.xsf"]}), "{\"p1\": "])
def test_a_garbled_switch_list_fails(tmp_path, text):
    (tmp_path / "switches.json").write_text(text)
    with pytest.raises(clocks.ClockError):
        clocks.read_groups(tmp_path / "switches.json")


def run_main(tmp_path, monkeypatch, found, cut=0):
    (tmp_path / "run.sp").write_text(DECK)
    (tmp_path / "switches.json").write_text(json.dumps(GROUPS))
    write_raw(tmp_path / "a.raw", found, cut)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return clocks.main(["clocks", str(tmp_path / "switches.json"), "a.raw"])


def test_main_prints_the_figures_and_removes_the_raw_file(tmp_path, monkeypatch, capsys):
    assert run_main(tmp_path, monkeypatch, waves()) == 0
    out = capsys.readouterr().out
    assert "nonoverlap_ns = 0.5000" in out and "p1d_delay_ns = 0.3000" in out and "ss_open_ns = 19.6000" in out
    assert not (tmp_path / "a.raw").exists()


def test_a_truncated_raw_file_fails(tmp_path, monkeypatch, capsys):
    assert run_main(tmp_path, monkeypatch, waves(), cut=8) == 1
    assert "nonoverlap_ns" not in capsys.readouterr().out


def test_a_waveform_that_is_not_a_number_fails(tmp_path, monkeypatch):
    found = waves()
    found["gsi"][9000] = np.nan
    assert run_main(tmp_path, monkeypatch, found) == 1


def test_main_without_a_raw_file_fails(tmp_path, monkeypatch):
    (tmp_path / "run.sp").write_text(DECK)
    (tmp_path / "switches.json").write_text(json.dumps(GROUPS))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert clocks.main(["clocks", str(tmp_path / "switches.json"), "a.raw"]) == 1
    assert clocks.main(["clocks"]) == 2
