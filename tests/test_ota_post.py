import json
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import ota_post  # noqa: E402
from ota_post import PostError, bench_ports, headroom, read_raw, stress  # noqa: E402


def write_raw(path, vectors, plot="Transient Analysis"):
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: test", f"Plotname: {plot}", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {points}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    lines.append("Values:")
    for i in range(points):
        for k, name in enumerate(names):
            lines.append(f" {i}\t{vectors[name][i]:.9e}" if k == 0 else f"\t{vectors[name][i]:.9e}")
    path.write_text("\n".join(lines) + "\n")
    return path


def device(name, saturated=True, d="out", g="in", s="VSS", b="VSS"):
    return {"name": name, "path": f"m.xdut.x{name}.x2.msky130_fd_pr__nfet_01v8", "saturated": saturated,
            "d": d, "g": g, "s": s, "b": b}


def op_with(margins):
    vectors = {"v(out)": [0.9]}
    for name, (vds, vdsat) in margins.items():
        vectors[f"@m.xdut.x{name}.x2.msky130_fd_pr__nfet_01v8[vds]"] = [vds]
        vectors[f"@m.xdut.x{name}.x2.msky130_fd_pr__nfet_01v8[vdsat]"] = [vdsat]
    return vectors


def test_read_raw_reads_names_and_points(tmp_path):
    raw = read_raw(write_raw(tmp_path / "a.raw", {"time": [0, 1e-9], "v(xdut.o1p)": [1.0, 1.2]}))
    assert raw["xdut.o1p"] == [1.0, 1.2]
    assert raw["time"] == [0, 1e-9]


@pytest.mark.parametrize("damage", ["missing", "no header", "short", "word", "nan"])
def test_a_damaged_raw_file_fails(tmp_path, damage):
    path = write_raw(tmp_path / "a.raw", {"time": [0, 1e-9], "v(a)": [1.0, 1.2]})
    text = path.read_text()
    if damage == "missing":
        path.unlink()
    elif damage == "no header":
        path.write_text(text.replace("Variables:\n", ""))
    elif damage == "short":
        path.write_text(text.rsplit("\n", 2)[0] + "\n")
    elif damage == "word":
        path.write_text(text.replace("1.200000000e+00", "one"))
    elif damage == "nan":
        path.write_text(text.replace("1.200000000e+00", "nan"))
    with pytest.raises(PostError):
        read_raw(path)


def test_headroom_takes_the_least_in_either_order():
    devices = [device("a"), device("b")]
    op = op_with({"a": (0.30, 0.20), "b": (0.25, 0.20)})
    assert headroom(devices, op, None)[1] == "b"
    assert headroom(devices[::-1], op, None)[1] == "b"
    assert headroom(devices, op, None)[0] == pytest.approx(0.05)


def test_headroom_reads_pmos_magnitudes_and_skips_unsaturated_devices():
    devices = [device("a"), device("b", saturated=False)]
    op = op_with({"a": (-0.26, -0.20), "b": (0.01, 0.2)})
    margin, name, _ = headroom(devices, op, None)
    assert (round(margin, 6), name) == (0.06, "a")


def test_headroom_just_below_fifty_millivolts_reads_below():
    margin, _, _ = headroom([device("a")], op_with({"a": (0.2499, 0.2)}), None)
    assert margin < 0.05


def test_headroom_fails_on_a_missing_vdsat_or_no_saturated_device():
    op = op_with({"a": (0.3, 0.2)})
    del op["@m.xdut.xa.x2.msky130_fd_pr__nfet_01v8[vdsat]"]
    with pytest.raises(PostError):
        headroom([device("a")], op, None)
    with pytest.raises(PostError):
        headroom([device("a", saturated=False)], op_with({"a": (0.3, 0.2)}), None)


def test_headroom_reads_the_hold_ends_of_the_transient():
    op = op_with({"a": (0.3, 0.2)})
    tran = op_with({"a": (0.3, 0.2)})
    tran["time"] = [0.0]
    with pytest.raises(PostError):
        headroom([device("a")], op, tran)
    times = [0.0, 99.4e-9, 139.4e-9, 150e-9]
    tran = {"time": times, "@m.xdut.xa.x2.msky130_fd_pr__nfet_01v8[vds]": [0.3, 0.3, 0.21, 0.1],
            "@m.xdut.xa.x2.msky130_fd_pr__nfet_01v8[vdsat]": [0.2] * 4}
    margin, _, where = headroom([device("a")], op, tran)
    assert (round(margin, 6), where) == (0.01, "hold end")


def test_stress_takes_the_largest_pair_in_either_order():
    ports = {"IN": "inp", "OUT": "outp", "VSS": "0", "VDD": "vdd"}
    run = {"inp": [0.0, 1.0], "outp": [0.0, 1.99], "vdd": [1.8, 1.8], "xdut.mid": [0.5, 0.5]}
    devices = [device("a", d="OUT", g="IN"), device("b", d="mid", g="IN", s="VSS")]
    for order in (devices, devices[::-1]):
        value, name, pair = stress(order, ports, [run])
        assert (round(value, 6), name, pair) == (1.99, "a", "vds")


def test_stress_fails_on_a_net_that_was_not_saved():
    with pytest.raises(PostError):
        stress([device("a", d="nowhere")], {"VSS": "0"}, [{"xdut.in": [0.0]}])


def test_bench_ports_come_from_the_xdut_line(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("* t\nXdut a b 0 ota\n")
    assert bench_ports(deck, "ota") == ["a", "b", "0"]
    deck.write_text("* t\nXdut a b 0 other\n")
    with pytest.raises(PostError):
        bench_ports(deck, "ota")
    deck.write_text("* t\nR1 a b 1\n")
    with pytest.raises(PostError):
        bench_ports(deck, "ota")


def test_main_prints_both_figures(tmp_path, capsys):
    (tmp_path / "run.sp").write_text("* t\nXdut inp outp 0 ota\n")
    listing = tmp_path / "devices.json"
    listing.write_text(json.dumps({"cell": "ota", "ports": ["IN", "OUT", "VSS"],
                                   "devices": [device("a", d="OUT", g="IN")]}))
    names = {"v(inp)": [0.9], "v(outp)": [1.0],
             "@m.xdut.xa.x2.msky130_fd_pr__nfet_01v8[vds]": [1.0],
             "@m.xdut.xa.x2.msky130_fd_pr__nfet_01v8[vdsat]": [0.1]}
    write_raw(tmp_path / "op.raw", names, "Operating Point")
    tran = {"time": [0.0, 99.4e-9, 139.4e-9]}
    tran.update({k: v * 3 for k, v in names.items()})
    write_raw(tmp_path / "tran.raw", tran)
    ota_post.main(tmp_path, listing)
    out = capsys.readouterr().out
    assert "headroom_mv = 900.000" in out
    assert "stress_v = 1.0000" in out


# main on the committed bench case

CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "ota_post.py"


def bench_case(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text((CASES / "ota_post_run.sp").read_text())
    (folder / "op.raw").write_text((CASES / "ota_post_op.raw").read_text())
    (folder / "tran.raw").write_text((CASES / "ota_post_tran.raw").read_text())
    listing = tmp_path / "devices.json"
    listing.write_text((CASES / "ota_post_devices.json").read_text())
    return folder, listing


def test_main_reads_headroom_at_the_nearest_point_to_each_hold_end_and_stress_over_the_whole_transient(
        tmp_path, capsys):
    # Headroom, |vds| - |vdsat| in mV, pair (vdsat 0.20 V) and load (|vdsat| 0.25 V):
    #   op                       pair 100  load 150
    #   99.38 ns  before 99.4    pair  30  load  40
    #   99.41 ns  nearest 99.4   pair  80  load  70
    #   139.39 ns nearest 139.4  pair  90  load  60   <- least at a hold end
    #   139.43 ns after 139.4    pair  40  load  50
    #   150 ns    after the holds pair   5  load  10
    # so 60 mV at the load. Stress: sw has its gate on ctl and its body on ground, and
    # ctl overshoots to 1.95 V at 120 ns only (1.80 V at the operating point), while
    # its vgs and vgd stay at 1.95 - 0.9 = 1.05 V; every other pair is 0.9 V or less.
    folder, listing = bench_case(tmp_path)
    ota_post.main(folder, listing)
    out = capsys.readouterr().out.splitlines()
    assert out == ["headroom_mv = 60.000", "headroom_device: load (hold end)",
                   "stress_v = 1.9500", "stress_device: sw (vgb)"]


@pytest.mark.parametrize("extra", ["port", "net"])
def test_a_port_list_and_xdut_nets_of_unequal_length_fail_instead_of_pairing_the_first_ones(tmp_path, extra):
    # The case has four ports and four nets. A fifth that no device uses would be cut
    # off by zip without a trace, and the figures would be printed as if all were well.
    folder, listing = bench_case(tmp_path)
    if extra == "port":
        data = json.loads(listing.read_text())
        data["ports"].append("IBIAS")
        listing.write_text(json.dumps(data))
        message = "4 nets for 5 ports"
    else:
        deck = folder / "run.sp"
        deck.write_text(deck.read_text().replace("Xdut inp outp vdd 0 ota", "Xdut inp outp vdd 0 ibias ota"))
        message = "5 nets for 4 ports"
    with pytest.raises(PostError, match=message):
        ota_post.main(folder, listing)


def test_the_script_reports_unequal_ports_and_nets_in_its_own_words_without_third_party_packages(tmp_path):
    # -S leaves site-packages out, as the system python3 that runs it in signoff has no numpy
    folder, listing = bench_case(tmp_path)
    deck = folder / "run.sp"
    deck.write_text(deck.read_text().replace("Xdut inp outp vdd 0 ota", "Xdut inp outp vdd 0 ibias ota"))
    result = subprocess.run([sys.executable, "-S", str(SCRIPT), str(listing)], capture_output=True, text=True,
                            env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"}, timeout=60)
    assert result.returncode == 1
    assert result.stderr == "ota_post: xdut has 5 nets for 4 ports\n"
    folder, listing = bench_case(tmp_path / "good")
    result = subprocess.run([sys.executable, "-S", str(SCRIPT), str(listing)], capture_output=True, text=True,
                            env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"}, timeout=60)
    assert (result.returncode, result.stderr) == (0, "")
    assert "stress_v = 1.9500" in result.stdout


# stress pairs

@pytest.mark.parametrize("pair, voltages", [
    ("vgs", {"g": 1.9, "s": 0.0, "d": 1.0, "b": 1.0}),
    ("vgd", {"g": 1.9, "d": 0.0, "s": 1.0, "b": 1.0}),
    ("vds", {"d": 1.9, "s": 0.0, "g": 1.0, "b": 1.0}),
    ("vgb", {"g": 1.9, "b": 0.0, "d": 1.0, "s": 1.0}),
    ("vgb", {"g": 0.0, "b": 1.8, "d": 1.0, "s": 1.0}),
], ids=["gs", "gd", "ds", "gb_nfet", "gb_pfet"])
def test_stress_names_each_terminal_pair_when_it_alone_is_the_largest(pair, voltages):
    # one pair at 1.9 V (1.8 V for the pfet's gate under its body), every other at 1.0 V or less
    run = {f"xdut.{key}": [value] for key, value in voltages.items()}
    value, _, found = stress([device("a", d="d", g="g", s="s", b="b")], {}, [run])
    assert (found, round(value, 6)) == (pair, 1.8 if voltages["b"] == 1.8 else 1.9)


def test_stress_reads_gate_to_body_against_a_body_on_ground():
    # body on the bench's ground (no vector), gate at 1.85 V against source and drain at 1.0 V
    run = {"xdut.g": [1.85], "xdut.d": [1.0], "xdut.s": [1.0]}
    value, _, pair = stress([device("a", d="d", g="g", s="s", b="VSS")], {"VSS": "0"}, [run])
    assert (round(value, 6), pair) == (1.85, "vgb")


def test_stress_takes_a_peak_in_the_middle_of_the_transient_and_in_a_later_run():
    # 1.7 V at the operating point; the transient peaks at 1.95 V on its second of three points
    op = {"xdut.g": [1.7], "xdut.d": [0.0]}
    tran = {"time": [0.0, 1e-9, 2e-9], "xdut.g": [1.7, 1.95, 1.7], "xdut.d": [0.0, 0.0, 0.0]}
    assert round(stress([device("a", d="d", g="g", s="d", b="d")], {}, [op, tran])[0], 6) == 1.95


# raw files

@pytest.mark.parametrize("header, good", [(2, False), (3, True), (4, False)])
def test_a_raw_file_with_more_or_fewer_points_than_its_header_says_fails(tmp_path, header, good):
    # the case holds three whole points of two vectors and says two in its header
    path = tmp_path / "a.raw"
    path.write_text((CASES / "ota_post_extra_point.raw").read_text().replace("No. Points: 2", f"No. Points: {header}"))
    if good:
        assert read_raw(path)["outp"] == [0.9, 1.0, 1.1]
    else:
        with pytest.raises(PostError, match="6 values for 2 vectors"):
            read_raw(path)


def test_a_raw_file_of_no_vectors_fails_in_its_own_words(tmp_path):
    path = tmp_path / "a.raw"
    text = (CASES / "ota_post_extra_point.raw").read_text()
    path.write_text(text.replace("No. Variables: 2", "No. Variables: 0"))
    with pytest.raises(PostError):
        read_raw(path)


@pytest.mark.parametrize("damage", ["list", "no_devices", "ports_text", "device_text", "device_keys"])
def test_a_garbled_device_listing_fails_in_its_own_words(tmp_path, damage):
    folder, path = bench_case(tmp_path)
    listing = json.loads(path.read_text())
    if damage == "list":
        listing = [listing]
    elif damage == "no_devices":
        del listing["devices"]
    elif damage == "ports_text":
        listing["ports"] = "INP OUTP VDD VSS"
    elif damage == "device_text":
        listing["devices"][1] = "load"
    else:
        del listing["devices"][1]["saturated"]
    path.write_text(json.dumps(listing))
    with pytest.raises(PostError):
        ota_post.main(folder, path)
