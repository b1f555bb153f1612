import numpy as np
import pytest

from analysis import stress

DECK = """* two devices under a block
.subckt pair D G S B
X1 S B S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends pair
.subckt block A Y VDD VSS
Xn y1 A VSS VSS pair
Xp Y y1 VDD VDD sky130_fd_pr__pfet_01v8 w=2
+ l=0.15
.ends block
Xdut in out vdd 0 block
Vdd vdd 0 1.8
.control
tran 1n 10n
.endc
.end
"""


def write_raw(path, waves, points=None, cut=0, extra=b""):
    names = list(waves)
    columns = np.column_stack([waves[name] for name in names]).astype("<f8")
    points = len(columns) if points is None else points
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {points}", "Variables:"]
    for index, name in enumerate(names):
        label = name if name == "time" else f"v({name})"
        lines.append(f"\t{index}\t{label}\t{'time' if name == 'time' else 'voltage'}")
    body = columns.tobytes()
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + body[:len(body) - cut] + extra)


def waves(**overrides):
    time = np.linspace(0, 10e-9, 11)
    base = {"time": time, "in": np.zeros(11), "out": np.zeros(11), "vdd": np.full(11, 1.8),
            "xdut.y1": np.zeros(11)}
    base.update({name: np.asarray(value, dtype=float) for name, value in overrides.items()})
    return base


def found(tmp_path):
    (tmp_path / "deck.sp").write_text(DECK)
    return stress.devices(stress.read_netlist(tmp_path / "deck.sp"))


def test_devices_are_flattened_with_their_nets(tmp_path):
    devices = found(tmp_path)
    assert [d.path for d in devices] == ["xdut.xn.x1", "xdut.xn.x2", "xdut.xp"]
    assert devices[1] == stress.Device("xdut.xn.x2", "n", "xdut.y1", "in", "0", "0", "sky130_fd_pr__nfet_01v8")
    assert devices[2] == stress.Device("xdut.xp", "p", "out", "xdut.y1", "vdd", "vdd", "sky130_fd_pr__pfet_01v8")


def test_includes_are_read_and_kit_files_left_out(tmp_path):
    (tmp_path / "cells.spice").write_text(DECK.split("Xdut")[0])
    (tmp_path / "run.sp").write_text(".include /pdk/libs.tech/models.spice\n.include cells.spice\n"
                                     "Xdut in out vdd 0 block\n.end\n")
    assert len(stress.devices(stress.read_netlist(tmp_path / "run.sp"))) == 3


def test_vgs_just_past_the_limit_is_picked(tmp_path):
    w = waves(**{"in": [0, 0, 0, 1.9801, 0, 0, 0, 0, 0, 0, 0]})
    worst = stress.stress(found(tmp_path), w, "a")
    assert worst["vgs"].value == pytest.approx(1.9801)
    assert worst["vgs"].value > stress.LIMIT
    assert worst["vgs"].device == "xdut.xn.x2"
    assert worst["vgs"].time == pytest.approx(3e-9)


@pytest.mark.parametrize("first,second", [(1.5, 1.99), (1.99, 1.5)])
def test_the_larger_of_unequal_values_is_kept_in_either_order(tmp_path, first, second):
    # Vds of the nfet from out... y1 against 0, and of the pfet from out against vdd
    y1 = [0] * 11
    y1[2] = first
    out = [1.8] * 11
    out[6] = 1.8 - second
    worst = stress.stress(found(tmp_path), waves(**{"xdut.y1": y1, "out": out}), "a")
    assert worst["vds"].value == pytest.approx(max(first, second))
    assert worst["vds"].device == ("xdut.xn.x2" if first > second else "xdut.xp")


def test_results_of_several_runs_combine_to_the_largest(tmp_path):
    low = stress.stress(found(tmp_path), waves(**{"in": [1.0] * 11}), "low")
    high = stress.stress(found(tmp_path), waves(**{"in": [1.99] * 11}), "high")
    for order in ((low, high), (high, low)):
        assert stress.combine(order)["vgs"].source == "high"


def test_gate_to_body_counts_only_without_a_channel(tmp_path):
    # gate 2.5 V over its source on ground: a channel while the threshold is 0.8 V, none at 2.6 V
    w = waves(**{"in": [2.5] * 11, "xdut.y1": [1.2] * 11})
    devices = [d for d in found(tmp_path) if d.path == "xdut.xn.x2"]
    assert stress.stress(devices, {**w, stress.threshold_name(devices[0]): np.full(11, 0.8)})["vgb_off"].value == -np.inf
    assert stress.stress(devices, {**w, stress.threshold_name(devices[0]): np.full(11, 2.6)})["vgb_off"].value == pytest.approx(2.5)
    # no threshold saved: no channel at any instant
    assert stress.stress(devices, w)["vgb_off"].value == pytest.approx(2.5)


def test_a_pfet_channel_is_below_its_source(tmp_path):
    devices = [d for d in found(tmp_path) if d.path == "xdut.xp"]
    w = waves(**{"xdut.y1": [0.0] * 11, "out": [1.8] * 11})
    name = stress.threshold_name(devices[0])
    assert stress.stress(devices, {**w, name: np.full(11, -0.5)})["vgb_off"].value == -np.inf
    assert stress.stress(devices, {**w, name: np.full(11, -1.9)})["vgb_off"].value == pytest.approx(1.8)


def test_instants_before_the_start_are_left_out(tmp_path):
    w = waves(**{"in": [2.5, 2.5, 0, 0, 0, 0, 0, 0, 0, 0, 0]})
    assert stress.stress(found(tmp_path), w, "a", start=2e-9)["vgs"].value == pytest.approx(1.8)
    assert stress.stress(found(tmp_path), w, "a")["vgs"].value == pytest.approx(2.5)


def test_junctions(tmp_path):
    w = waves(**{"xdut.y1": [3.0] * 11})
    worst = stress.stress(found(tmp_path), w, "a")
    assert worst["junction"].value == pytest.approx(3.0)


def test_raw_file_reads_back(tmp_path):
    write_raw(tmp_path / "r.raw", waves(**{"in": np.arange(11) / 10}))
    back = stress.read_raw(tmp_path / "r.raw")
    assert set(back) == {"time", "in", "out", "vdd", "xdut.y1"}
    assert back["in"][5] == pytest.approx(0.5)


@pytest.mark.parametrize("damage", ["truncated", "nan", "header", "points", "time", "missing"])
def test_a_garbled_raw_file_fails(tmp_path, damage):
    w = waves()
    if damage == "truncated":
        write_raw(tmp_path / "r.raw", w, cut=8)
    elif damage == "nan":
        w["in"][4] = np.nan
        write_raw(tmp_path / "r.raw", w)
    elif damage == "header":
        (tmp_path / "r.raw").write_bytes(b"Title: x\nNo. Variables: two\nBinary:\n" + bytes(16))
    elif damage == "points":
        write_raw(tmp_path / "r.raw", w, points=12)
    elif damage == "time":
        w["time"] = w["time"][::-1].copy()
        write_raw(tmp_path / "r.raw", w)
    if damage == "missing":
        with pytest.raises(stress.StressError):
            stress.read_raw(tmp_path / "none.raw")
        return
    with pytest.raises(stress.StressError):
        stress.read_raw(tmp_path / "r.raw")


def test_a_net_without_a_waveform_fails(tmp_path):
    w = waves()
    del w["xdut.y1"]
    with pytest.raises(stress.StressError):
        stress.stress(found(tmp_path), w, "a")


def test_a_netlist_without_transistors_fails(tmp_path):
    (tmp_path / "deck.sp").write_text("* empty\nR1 a 0 1k\n.end\n")
    with pytest.raises(stress.StressError):
        stress.stress(stress.devices(stress.read_netlist(tmp_path / "deck.sp")), waves(), "a")


@pytest.mark.parametrize("data, says", [(b".include\n.end\n", "without a file"),
                                         (b"* deck\nR1 a 0 1k \xff\n.end\n", "not text")])
def test_a_netlist_with_an_empty_include_or_a_byte_that_is_not_text_fails_in_its_own_words(tmp_path, data, says):
    (tmp_path / "deck.sp").write_bytes(data)
    with pytest.raises(stress.StressError, match=says):
        stress.read_netlist(tmp_path / "deck.sp")


def test_report_prints_every_kind_and_refuses_a_missing_one(tmp_path):
    worst = stress.stress(found(tmp_path), waves(), "a")
    lines = stress.report(worst)
    assert [line.split(" = ")[0] for line in lines if " = " in line] == [f"stress_{k}" for k in stress.KINDS]
    with pytest.raises(stress.StressError):
        stress.report({k: v for k, v in worst.items() if k != "vgd"})


@pytest.mark.parametrize("drain,source", [(-0.3, 0.5), (0.5, -0.3)])
def test_a_pfet_junction_takes_the_lower_of_its_source_and_drain(drain, source):
    # n-well on vdd: the terminal farther below it sets the reverse bias, past the n-well's own 1.8 V
    devices = [stress.Device("xdut.xp", "p", "out", "xdut.y1", "in", "vdd", "sky130_fd_pr__pfet_01v8")]
    w = waves(**{"out": [drain] * 11, "in": [source] * 11})
    assert stress.stress(devices, w)["junction"].value == pytest.approx(1.8 - min(drain, source))


@pytest.mark.parametrize("first,second", [(0.25, 0.31), (0.31, 0.25)])
def test_forward_bias_keeps_the_larger_in_either_order(tmp_path, first, second):
    # the nfet x2's drain y1 under its body (0) at one instant, the pfet's drain over its n-well at another
    y1 = [0.0] * 11
    y1[3] = -first
    out = [1.8] * 11
    out[7] = 1.8 + second
    worst = stress.stress(found(tmp_path), waves(**{"xdut.y1": y1, "out": out}), "a")
    assert worst["forward"].value == pytest.approx(max(first, second))
    assert worst["forward"].device == ("xdut.xn.x2" if first > second else "xdut.xp")


def test_ranking_lists_every_device_largest_first(tmp_path):
    w = waves(**{"in": [1.5] * 11})
    ranked = stress.ranking(found(tmp_path), w, "a")
    assert [e.device for e in ranked["vgs"]] == ["xdut.xp", "xdut.xn.x2", "xdut.xn.x1"]
    assert [e.value for e in ranked["vgs"]] == pytest.approx([1.8, 1.5, 0.0])
    assert stress.top(ranked)["vgs"] == stress.stress(found(tmp_path), w, "a")["vgs"]


@pytest.mark.parametrize("order", [0, 1])
def test_rankings_of_several_runs_keep_each_device_at_its_largest(tmp_path, order):
    low = stress.ranking(found(tmp_path), waves(**{"in": [1.0] * 11}), "low")
    high = stress.ranking(found(tmp_path), waves(**{"in": [1.985] * 11}), "high")
    merged = stress.combine_rankings([low, high] if order == 0 else [high, low])
    first = merged["vgs"][0]
    assert (first.device, first.source) == ("xdut.xn.x2", "high")
    assert len(merged["vgs"]) == 3


def test_listing_counts_a_device_just_past_the_limit(tmp_path):
    period = 4e-9
    gate = [0.0] * 11
    gate[6] = 1.9801
    ranked = stress.ranking(found(tmp_path), waves(**{"in": gate}), "a")
    lines = stress.listing(ranked, 1, period)
    assert "* vgs: 1 of 3 devices over 1.98 V" in lines
    assert "*   1.9801 V on xdut.xn.x2 at 6.000 ns, 2.000 ns into the period (a)" in lines
    # a rounding error on the supply is not a miss, as the printed figure shows
    gate[6] = 1.98 + 1e-12
    lines = stress.listing(stress.ranking(found(tmp_path), waves(**{"in": gate}), "a"), 1)
    assert "* vgs: 0 of 3 devices over 1.98 V" in lines


def test_command_line_lists_and_fails_on_a_garbled_raw_file(tmp_path, capsys):
    (tmp_path / "deck.sp").write_text(DECK)
    write_raw(tmp_path / "r.raw", waves(**{"in": [1.99] * 11}))
    assert stress.main(["stress", "0", str(tmp_path / "deck.sp"), str(tmp_path / "r.raw"), "--list", "2"]) == 0
    out = capsys.readouterr().out
    assert "stress_vgs = 1.990000" in out
    assert "* vgs: 1 of 3 devices over 1.98 V" in out
    write_raw(tmp_path / "r.raw", waves(), cut=8)
    assert stress.main(["stress", "0", str(tmp_path / "deck.sp"), str(tmp_path / "r.raw")]) == 1


def test_the_threshold_name_carries_the_devices_own_model(tmp_path):
    (tmp_path / "deck.sp").write_text("Xq d g 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15\n.end\n")
    (device,) = stress.devices(stress.read_netlist(tmp_path / "deck.sp"))
    assert stress.threshold_name(device) == "@m.xq.msky130_fd_pr__nfet_01v8_lvt[vth]"


def test_the_thresholds_that_the_network_saves_are_the_ones_read(tmp_path):
    from odegen.blocks.switches import Network, probes

    network = Network()
    (tmp_path / "deck.sp").write_text(network.spice() + f"Xdut {' '.join(network.ports)} {network.name}\n.end\n")
    read = {stress.threshold_name(d) for d in stress.devices(stress.read_netlist(tmp_path / "deck.sp"))}
    saved = {line.split()[1] for line in probes(network) if line.endswith("[vth]")}
    assert saved and saved <= read


# one device on its own nets, each net held at one level over 1 ns steps
STEPS = np.arange(11) * 1e-9


def held(**levels):
    return {"time": STEPS, **{net: np.full(11, float(level)) for net, level in levels.items()}}


NFET = stress.Device("xm", "n", "d", "g", "s", "b", "sky130_fd_pr__nfet_01v8")
PFET = stress.Device("xm", "p", "d", "g", "s", "b", "sky130_fd_pr__pfet_01v8")


@pytest.mark.parametrize("d,g,s,vgd", [
    (0.3, 2.3, 0.0, 2.0),      # gate over both ends: Vgs 2.3, Vgd 2.3 - 0.3
    (2.0, 0.0, 0.1, 2.0),      # drain over the gate: Vgd is 2.0 in size, Vgs only 0.1
])
def test_vgd_is_read_against_the_drain_not_the_source(d, g, s, vgd):
    worst = stress.stress([NFET], held(d=d, g=g, s=s, b=0))
    assert worst["vgd"].value == pytest.approx(vgd)
    assert worst["vgs"].value == pytest.approx(abs(g - s))


@pytest.mark.parametrize("device,g,b,vth", [(NFET, 1.8, 0.0, 0.5), (PFET, 0.0, 1.8, -0.5)])
@pytest.mark.parametrize("low,high", [(0.0, 1.8), (1.8, 0.0)])
def test_a_channel_forms_from_either_channel_end(device, g, b, vth, low, high):
    # The nfet's gate is 1.8 V above its low end and the pfet's 1.8 V below its high end, so the
    # overdrive is 1.8 - 0.5 = 1.3 V from that end in both orders of source and drain, while the
    # other end is level with the gate. The channel hides the gate-to-body voltage.
    w = held(d=low, g=g, s=high, b=b)
    w[stress.threshold_name(device)] = np.full(11, vth)
    assert stress.overdrive(device, w["d"], w["g"], w["s"], w[stress.threshold_name(device)]) == pytest.approx(
        np.full(11, 1.3))
    assert stress.stress([device], w)["vgb_off"].value == -np.inf


@pytest.mark.parametrize("device,g,vth", [(NFET, 0.49, 0.5), (PFET, 1.31, -0.5)])
def test_a_gate_just_short_of_its_threshold_from_both_ends_has_no_channel(device, g, vth):
    # ends at 0 and 1.8 V: the nfet's gate 0.01 V short of 0 + 0.5, the pfet's 0.01 V short of 1.8 - 0.5;
    # the body sits at the source, 0 V for the nfet and 1.8 V for the pfet
    body = 0.0 if device.kind == "n" else 1.8
    w = held(d=1.8 - body, g=g, s=body, b=body)
    w[stress.threshold_name(device)] = np.full(11, vth)
    assert stress.overdrive(device, w["d"], w["g"], w["s"], w[stress.threshold_name(device)]) == pytest.approx(
        np.full(11, -0.01))
    assert stress.stress([device], w)["vgb_off"].value == pytest.approx(abs(g - body))


def test_the_nwell_to_substrate_junction_counts_for_a_pfet():
    # n-well at 3.0 V with source and drain 0.1 V under it: the well to the substrate (0 V) is reversed by 3.0 V
    worst = stress.stress([PFET], held(d=2.9, g=2.9, s=2.9, b=3.0))
    assert worst["junction"].value == pytest.approx(3.0)


def test_an_nwell_just_past_the_junction_limit_is_counted():
    # 5.5001 V of n-well over the substrate, its own source and drain at the well
    level = stress.JUNCTION_LIMIT + 1e-4
    ranked = stress.ranking([PFET], held(d=level, g=level, s=level, b=level))
    assert ranked["junction"][0].value == pytest.approx(5.5001)
    assert "* junction: 1 of 1 devices over 5.5 V" in stress.listing(ranked, 1)


@pytest.mark.parametrize("device,body,forward", [(NFET, 0.0, -0.3), (PFET, 1.8, 0.25)])
@pytest.mark.parametrize("terminal", ["s", "d"])
def test_a_forward_biased_source_or_drain_junction_is_found(device, body, forward, terminal):
    # the nfet's terminal 0.3 V under its p-well, the pfet's 0.25 V over its n-well, the other end at the body
    levels = {"d": body, "g": body, "s": body, "b": body}
    levels[terminal] = body + forward
    worst = stress.stress([device], held(**levels))
    assert worst["forward"].value == pytest.approx(abs(forward))


def test_an_nwell_pulled_below_the_substrate_is_forward_bias():
    # the n-well and every terminal at -0.2 V: the substrate (0 V) is 0.2 V over the n-well
    worst = stress.stress([PFET], held(d=-0.2, g=-0.2, s=-0.2, b=-0.2))
    assert worst["forward"].value == pytest.approx(0.2)


def test_a_raw_file_with_a_repeated_time_point_fails(tmp_path):
    w = waves()
    w["time"] = STEPS.copy()
    w["time"][5] = w["time"][4]
    write_raw(tmp_path / "r.raw", w)
    with pytest.raises(stress.StressError, match="time does not rise"):
        stress.read_raw(tmp_path / "r.raw")


@pytest.mark.parametrize("extra", [bytes(8), bytes(3)])
def test_a_raw_file_with_trailing_bytes_fails(tmp_path, extra):
    write_raw(tmp_path / "r.raw", waves(), extra=extra)
    with pytest.raises(stress.StressError, match="bytes of data"):
        stress.read_raw(tmp_path / "r.raw")


def test_the_sample_at_the_window_start_counts(tmp_path):
    # Vgs of x2 is 2.1 V at 2 ns only, and the pfet's 1.8 V holds throughout
    w = waves(**{"in": [2.5, 2.5, 2.1, 0, 0, 0, 0, 0, 0, 0, 0]})
    w["time"] = STEPS
    assert w["time"][2] == 2e-9
    worst = stress.stress(found(tmp_path), w, "a", start=2e-9)
    assert worst["vgs"].value == pytest.approx(2.1)
    assert worst["vgs"].time == 2e-9
