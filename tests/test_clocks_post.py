import json
import re

import numpy as np
import pytest

from analysis import clocks, stress

DECK = """* five switches of a test network
.subckt row D G S B
X1 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends row
.subckt net A B GSS GSE GSI GSJ GSF VSS
Xss A GSS B VSS row
Xse A GSE B VSS row
Xsi A GSI VSS VSS row
Xsj A GSJ VSS VSS row
Xsf B GSF VSS VSS row
.ends net
Xnet a b gss gse gsi gsj gsf 0 net
.end
"""
GROUPS = {"top_plate": ["xnet.xss"], "p1": ["xnet.xss", "xnet.xse"], "p1d": ["xnet.xsi"], "p2": ["xnet.xsf"]}
STEP = 10e-12
END = 130e-9
EDGE = 0.1e-9
# gate, high at the start, mid-edge times of each period in ns (off, then on)
TIMES = {"gss": (19.6, 40.1), "gse": (19.65, 40.1), "gsi": (19.9, 40.15), "gsj": (19.9, 40.15),
         "gsf": (20.4, 39.6)}


def gate(starts_high, times, edge=EDGE):
    """Edges of 0.1 ns (or edge) between 0 V and 1.8 V, crossing 0.9 V at each of the times (s)."""
    t = np.arange(0, END + STEP / 2, STEP)
    level = np.full_like(t, 1.8 if starts_high else 0.0)
    for mid in sorted(times):
        rising = level[np.searchsorted(t, mid - edge)] < 0.9
        ramp = np.clip((t - (mid - edge / 2)) / edge, 0, 1)
        level = np.where(t >= mid - edge / 2, 1.8 * ramp if rising else 1.8 * (1 - ramp), level)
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
    """Gates of the five switches; a change is (off, on, {period: shift}) in ns."""
    t = np.arange(0, END + STEP / 2, STEP)
    found = {"time": t, "a": np.zeros_like(t), "b": np.zeros_like(t)}
    for name, (off, on) in TIMES.items():
        off, on, shifts = changes.get(name, (off, on, None))
        found[name] = gate(name != "gsf", periods(off, on, shifts))
    for device in ("xss", "xse", "xsi", "xsj", "xsf"):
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


def measure(tmp_path, found, groups=GROUPS, source="test"):
    (tmp_path / "run.sp").write_text(DECK)
    devices = stress.devices(stress.read_netlist(tmp_path / "run.sp"))
    return clocks.measure(groups, devices, found, source)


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


def test_a_switch_list_that_is_not_text_fails_in_its_own_words(tmp_path):
    (tmp_path / "switches.json").write_bytes(b'{"p1": ["\xff"]}')
    with pytest.raises(clocks.ClockError):
        clocks.read_groups(tmp_path / "switches.json")


def run_main(tmp_path, monkeypatch, found, cut=0, runs=None):
    """Main on one raw file of found, or on one raw file of each of runs {name: waves}, in their order."""
    runs = runs or {"a.raw": found}
    (tmp_path / "run.sp").write_text(DECK)
    (tmp_path / "switches.json").write_text(json.dumps(GROUPS))
    for name, waves_of_run in runs.items():
        write_raw(tmp_path / name, waves_of_run, cut)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return clocks.main(["clocks", str(tmp_path / "switches.json"), *runs])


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


@pytest.mark.parametrize("si,sj", [(19.9, 19.75), (19.75, 19.9)])
def test_the_first_of_several_p1d_switches_to_open_sets_the_p1d_delay(tmp_path, si, sj):
    # Ss opens at 19.6 ns, and the first of Si and Sj 0.15 ns later, at 19.75 ns. The phase p1d
    # stays on until the last of them opens at 19.9 ns, so p1d to p2 is 20.4 - 19.9 = 0.5 ns.
    groups = {**GROUPS, "p1d": ["xnet.xsi", "xnet.xsj"]}
    least = measure(tmp_path, waves(gsi=(si, 40.15, None), gsj=(sj, 40.15, None)), groups)
    assert least["p1d_delay"].value == pytest.approx(0.15, abs=1e-6)
    assert least["p1d_delay"].on == ("xnet.xsi.x1" if si < sj else "xnet.xsj.x1")
    assert least["p1d_delay"].off == "xnet.xss.x1"
    assert least["p1d_p2"].value == pytest.approx(0.5, abs=1e-6)
    assert least["p1d_p2"].off == ("xnet.xsi.x1" if si > sj else "xnet.xsj.x1")


@pytest.mark.parametrize("early", [1, 2])
def test_the_earliest_top_plate_opening_is_kept_in_either_order(tmp_path, early):
    # Ss opens 19.6 ns into each period but 0.1 ns earlier in one of the two periods of the window
    # (period 1 runs from 40 ns, period 2 from 80 ns), so the earliest opening is 19.5 ns.
    least = measure(tmp_path, waves(gss=(19.6, 40.1, {early: -0.1})))
    assert least["ss_open"].value == pytest.approx(19.5, abs=1e-6)
    assert least["ss_open"].time == pytest.approx((40 * early + 19.5) * 1e-9, abs=1e-15)
    assert least["ss_open"].off == "xnet.xss.x1"


# p2's fall (ns into the period) and rise in three runs: p1d to p2 is rise - 19.9, p2 to p1 is 40.1 - fall
RUNS = {"a": (20.45, 39.7), "b": (20.35, 39.6), "c": (20.4, 39.55)}


@pytest.mark.parametrize("order", ["abc", "acb", "bac", "bca", "cab", "cba"])
def test_combine_keeps_the_least_of_each_figure_over_three_runs_in_any_order(tmp_path, order):
    # p1d to p2: 0.55, 0.45, 0.5 ns, least in b; p2 to p1: 0.4, 0.5, 0.55 ns, least in a
    results = [measure(tmp_path, waves(gsf=(RUNS[run][0], RUNS[run][1], None)), source=run) for run in order]
    merged = clocks.combine(results)
    assert (merged["p1d_p2"].value, merged["p1d_p2"].source) == (pytest.approx(0.45, abs=1e-6), "b")
    assert (merged["p2_p1"].value, merged["p2_p1"].source) == (pytest.approx(0.4, abs=1e-6), "a")


@pytest.mark.parametrize("order", ["abc", "cba"])
def test_main_reports_the_least_over_three_raw_files(tmp_path, monkeypatch, capsys, order):
    runs = {f"{run}.raw": waves(gsf=(RUNS[run][0], RUNS[run][1], None)) for run in order}
    assert run_main(tmp_path, monkeypatch, None, runs=runs) == 0
    out = capsys.readouterr().out
    assert "nonoverlap_ns = 0.4000" in out
    assert "nonoverlap_p1d_p2_ns = 0.4500" in out
    # Both periods of run a give 0.4 ns and Ss and Se close together, so either instant and either switch may be named.
    assert re.search(r"^\* least p2 to p1: 0\.4000 ns, xnet\.xsf\.x1 off, then xnet\.xs[se]\.x1 at (80|120)\.100 ns "
                     r"\(a\.raw\)$", out, re.MULTILINE)


@pytest.mark.parametrize("ss,se", [(19.7, 19.65), (19.6, 19.65)])
def test_the_last_p1_switch_to_open_is_named_for_p1_to_p2(tmp_path, ss, se):
    # p2 turns on at 20.4 ns, 0.7 or 0.75 ns after the later of Ss and Se opens
    least = measure(tmp_path, waves(gss=(ss, 40.1, None), gse=(se, 40.1, None)))
    assert least["p1_p2"].value == pytest.approx(20.4 - max(ss, se), abs=1e-6)
    assert least["p1_p2"].off == ("xnet.xss.x1" if ss > se else "xnet.xse.x1")
    assert least["p1_p2"].on == "xnet.xsf.x1"


@pytest.mark.parametrize("ss,se", [(40.05, 40.1), (40.1, 40.05)])
def test_the_first_p1_switch_to_close_is_named_for_p2_to_p1(tmp_path, ss, se):
    # p2 turns off at 39.6 ns and the first of Ss and Se closes at 40.05 ns: 0.45 ns, the least pair
    least = measure(tmp_path, waves(gss=(19.6, ss, None), gse=(19.65, se, None)))
    first = "xnet.xss.x1" if ss < se else "xnet.xse.x1"
    assert least["p2_p1"].value == pytest.approx(0.45, abs=1e-6)
    assert (least["p2_p1"].off, least["p2_p1"].on) == ("xnet.xsf.x1", first)
    lines = clocks.report(least)
    assert lines[0] == "nonoverlap_ns = 0.4500"
    assert any(re.fullmatch(rf"\* least p2 to p1: 0\.4500 ns, xnet\.xsf\.x1 off, then {first} at (80|120)\.050 ns "
                            r"\(test\)", line) for line in lines)


def test_the_switch_that_crosses_first_is_named_not_the_one_nearest_its_threshold(tmp_path):
    # Ss has 1 ns edges crossing 0.9 V at 19.6 and 40.1 ns, Se 0.1 ns edges at 19.65 and 40.05 ns.
    # At 40.04 ns Ss is 1.8 x 0.44 = 0.792 V, 0.108 V short of its threshold, and Se 1.8 x 0.4 = 0.72 V,
    # 0.18 V short, yet Se turns on first. At 19.66 ns, after p1 turns off, Ss is again 0.108 V and
    # Se 0.18 V below it, yet Se turned off last.
    found = waves(gse=(19.65, 40.05, None))
    found["gss"] = gate(True, periods(19.6, 40.1), edge=1e-9)
    least = measure(tmp_path, found)
    assert least["p1_p2"].value == pytest.approx(20.4 - 19.65, abs=1e-6)
    assert least["p1_p2"].off == "xnet.xse.x1"
    assert least["p2_p1"].value == pytest.approx(40.05 - 39.6, abs=1e-6)
    assert least["p2_p1"].on == "xnet.xse.x1"


def test_a_phase_that_switches_twice_in_one_period_and_not_in_the_next_fails(tmp_path):
    # p2 turns on at 60.4 and 70 ns and off at 65 and 79.6 ns, all in the first period of the window
    # (50 to 90 ns), and never in the second. Two rises and two falls in two periods, each fall after
    # its rise: read pairwise, p1d to p2 would be 70 - 99.9 = -29.9 ns.
    found = waves()
    found["gsf"] = gate(False, [t * 1e-9 for t in (20.4, 39.6, 60.4, 65.0, 70.0, 79.6)])
    with pytest.raises(clocks.ClockError, match="p2 turns on 2 times in period 1 of 2"):
        measure(tmp_path, found)


@pytest.mark.parametrize("net", ["a", "b"])
def test_a_switch_conducts_while_its_gate_is_past_its_threshold_from_either_channel_end(tmp_path, net):
    # One net at 1.2 V puts one end of Ss and Se (and of Si or Sf) there while the other end stays at 0 V.
    # A gate at 1.8 V is then 0.9 V past the 0.9 V threshold from the 0 V end only, so every switch turns
    # on and off where its gate crosses 0.9 V, as with both ends at 0 V, and the gaps stay as they were.
    found = waves()
    found[net] = np.full_like(found["time"], 1.2)
    least = measure(tmp_path, found)
    assert least["p1_p2"].value == pytest.approx(0.75, abs=1e-6)
    assert least["p2_p1"].value == pytest.approx(0.5, abs=1e-6)
    assert least["p1d_delay"].value == pytest.approx(0.3, abs=1e-6)
