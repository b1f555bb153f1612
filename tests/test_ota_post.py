import json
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
