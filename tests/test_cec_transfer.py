import math
import stat
from pathlib import Path

import numpy as np
import pytest
import sympy as sp

from analysis import cec_transfer as cec
from analysis.cec_transfer import CheckError

CASES = Path(__file__).resolve().parent / "cases"


def write_sweep(path, freqs, values):
    rows = [" frequency       v(vs)           v(vs)          "]
    rows += [f" {f:.8e} {v.real: .8e} {v.imag: .8e} " for f, v in zip(freqs, values)]
    path.write_text("\n".join(rows) + "\n")
    return path


def pz_log(poles, zeros):
    lines = ["No. of Data Rows : 1", "cec_pz_begin"]
    lines += [f"pole({i}) = {p.real:.5e},{p.imag:.6e}" for i, p in enumerate(poles, start=1)]
    lines.append("pzmark = 0.000000e+00")
    lines += [f"zero({i}) = {z.real:.5e},{z.imag:.6e}" for i, z in enumerate(zeros, start=1)]
    lines += ["cec_pz_end", "Note: Simulation executed from .control section"]
    return "\n".join(lines) + "\n"


def exact_sweep(k):
    freqs = cec.expected_freqs()
    return freqs, cec.response(freqs, k)


def exact_log(k):
    poles, zeros = cec.exact_roots(k)
    return pz_log(poles, zeros)


def results(items):
    return {item.name: item.passed for item in items}


# derivation

def test_lcapy_result_equals_equations_1_and_2():
    derived, charges = cec.derive(), cec.paper_charges()
    assert sp.simplify(derived["vs"] - cec.paper_transfer()) == 0
    assert sp.simplify(derived["qs"] - charges["qs"]) == 0
    assert sp.simplify(derived["qe"] - charges["qe"]) == 0
    lines, passed = cec.derivation_report()
    assert passed


def test_derivation_differs_from_a_wrong_equation():
    wrong = cec.paper_transfer().subs(2 * cec.S * cec.RS * cec.CE, cec.S * cec.RS * cec.CE)
    assert sp.simplify(cec.derive()["vs"] - wrong) != 0


def test_numeric_roots_follow_the_symbolic_ones():
    values = cec.NOMINAL.values(1.0)
    exact = {name: float(expr.subs(values)) for name, expr in cec.exact_poles_zero().items()}
    poles, zeros = cec.exact_roots(1.0)
    assert sorted(-poles.real) == pytest.approx([exact["p1"], exact["p2"]], rel=1e-9)
    assert -zeros.real == pytest.approx([exact["z"]], rel=1e-9)
    poles, zeros = cec.exact_roots(0.0)
    assert -poles.real == pytest.approx([1 / (550 * 2e-12)], rel=1e-9)
    assert zeros.size == 0


def test_equation_3_approaches_the_exact_roots_with_rs_over_ri():
    rows = cec.pole_zero_table(ratios=(10, 100), ks=(1.0,))
    assert abs(rows[1]["p1"][2]) < abs(rows[0]["p1"][2])
    assert abs(rows[1]["p2"][2]) < abs(rows[0]["p2"][2])
    assert rows[0]["z"][2] == 0


def test_exact_transfer_peaks_only_past_the_threshold():
    # at k = 1 the margin is rho (2 + rho) > 0, so there is no peaking for any Ri > 0
    margin = cec.peaking_margin()
    assert sp.simplify(margin.subs(cec.K, 1) - cec.RHO * (2 + cec.RHO)) == 0
    threshold = cec.peaking_threshold()
    assert 1.0 < threshold < 1.25
    assert cec.exact_peak(1.0)[0] == 1.0
    assert cec.exact_peak(threshold * 0.999)[0] == 1.0
    assert cec.exact_peak(threshold * 1.001)[0] > 1.0
    assert cec.exact_peak(1.25)[0] > 1.0


def test_exact_bandwidth_of_the_single_pole():
    assert cec.exact_bandwidth(0.0) == pytest.approx(1 / (2 * math.pi * 550 * 2e-12), rel=1e-9)


# magnitude and phase

@pytest.mark.parametrize("factor, passed", [(1.011, False), (0.989, False), (1.009, True), (0.991, True)])
def test_magnitude_limit(tmp_path, factor, passed):
    freqs, values = exact_sweep(0.5)
    expected = values.copy()
    values[40] *= factor
    assert cec.compare_magnitude(values, expected)[1] is passed

    path = write_sweep(tmp_path / "cec_ac.dat", freqs, values)
    items, _ = cec.assess(0.5, path, exact_log(0.5))
    assert results(items) == {"magnitude": passed, "phase": True, "poles and zeros": True}


@pytest.mark.parametrize("order", [(10, 60), (60, 10)])
def test_magnitude_reports_the_worst_point(order):
    _, expected = exact_sweep(1.0)
    values = expected.copy()
    values[order[0]] *= 1.005
    values[order[1]] *= 1.011
    worst, passed = cec.compare_magnitude(values, expected)
    assert worst == pytest.approx(0.011, rel=1e-6)
    assert not passed


@pytest.mark.parametrize("factor, passed", [(1.011, False), (0.989, False), (1.009, True), (0.991, True)])
def test_phase_limit_past_one_radian(factor, passed):
    _, expected = exact_sweep(0.0)
    phase = np.angle(expected[-1])
    assert abs(phase) > 1
    values = expected.copy()
    values[-1] *= np.exp(1j * phase * (factor - 1))
    assert cec.compare_magnitude(values, expected)[1]
    assert cec.compare_phase(values, expected)[1] is passed


@pytest.mark.parametrize("shift, passed", [(0.011, False), (-0.011, False), (0.009, True), (-0.009, True)])
def test_phase_limit_below_one_radian(shift, passed):
    _, expected = exact_sweep(0.0)
    assert abs(np.angle(expected[0])) < 0.01
    values = expected.copy()
    values[0] *= np.exp(1j * shift)
    assert cec.compare_phase(values, expected)[1] is passed


# poles and zeros

@pytest.mark.parametrize("factor, passed", [(1.011, False), (0.989, False), (1.009, True), (0.991, True)])
@pytest.mark.parametrize("which", [0, 1])
def test_pole_limit(factor, passed, which):
    poles, zeros = cec.exact_roots(1.0)
    moved = poles.copy()
    moved[which] *= factor
    for listing in (moved, moved[::-1]):
        found = cec.parse_pz(pz_log(listing, zeros))
        assert cec.match_roots(found[0], poles)[1] is passed
        items, _ = cec.assess(1.0, Path("missing"), pz_log(listing, zeros))
        assert results(items)["poles and zeros"] is passed


@pytest.mark.parametrize("factor, passed", [(1.011, False), (0.989, False), (1.009, True)])
def test_zero_limit(factor, passed):
    poles, zeros = cec.exact_roots(0.5)
    items, _ = cec.assess(0.5, Path("missing"), pz_log(poles, zeros * factor))
    assert results(items)["poles and zeros"] is passed


def test_root_counts_must_agree():
    poles, zeros = cec.exact_roots(1.0)
    assert not cec.match_roots(poles[:1], poles)[1]
    assert not cec.match_roots(np.append(poles, -1e12), poles)[1]
    assert not cec.match_roots([], zeros)[1]
    assert cec.match_roots([], [])[1]


@pytest.mark.parametrize("position", [0, 1])
def test_a_root_that_is_no_number_fails_in_either_place(position):
    poles, _ = cec.exact_roots(1.0)
    for bad in (complex(math.nan, 0), complex(math.inf, 0), complex(0, math.nan)):
        found = list(poles)
        found[position] = bad
        worst, passed = cec.match_roots(found, poles)
        assert not passed and math.isnan(worst)
        worst, passed = cec.match_roots(poles, found)
        assert not passed


def test_a_root_with_the_wrong_sign_fails():
    poles, zeros = cec.exact_roots(1.0)
    assert not cec.match_roots([-poles[0], poles[1]], poles)[1]
    assert not cec.match_roots(-zeros, zeros)[1]
    assert not cec.match_roots(poles + 0.02j * abs(poles), poles)[1]


def test_real_ngspice_listings_parse():
    poles, zeros = cec.parse_pz((CASES / "cec_ngspice_k1.txt").read_text())
    assert list(poles) == [-2.05125e10, -4.87508e08]
    assert list(zeros) == [-5.0e08]
    poles, zeros = cec.parse_pz((CASES / "cec_ngspice_k0.txt").read_text())
    assert list(poles) == [-9.09091e08]
    assert zeros.size == 0


@pytest.mark.parametrize("log", [
    "",
    "cec_pz_begin\npzmark = 0.000000e+00\ncec_pz_end\n",
    "cec_pz_begin\npole(1) = -4.87508e+08,0.000000e+00\ncec_pz_end\n",
    "cec_pz_begin\npole(1) = -4.87508e+08,0.000000e+00\npzmark = 0.000000e+00\n",
    "cec_pz_begin\npole(1) = -4.8750x+08,0.000000e+00\npzmark = 0.000000e+00\ncec_pz_end\n",
    "cec_pz_begin\npole(1) = nan,0.000000e+00\npzmark = 0.000000e+00\ncec_pz_end\n",
    "cec_pz_begin\npole(2) = -4.87508e+08,0.000000e+00\npzmark = 0.000000e+00\ncec_pz_end\n",
    "cec_pz_begin\nall = -4.87508e+08,0.000000e+00\npzmark = 0.000000e+00\ncec_pz_end\n",
    "cec_pz_begin\npole(1) = -4.87508e+08,0.000000e+00\npzmark = 0.000000e+00\n"
    "PZ analysis failed\ncec_pz_end\n",
])
def test_garbled_pole_listing_fails(log):
    with pytest.raises(CheckError):
        cec.parse_pz(log)
    items, _ = cec.assess(0.0, Path("missing"), log)
    assert not results(items)["poles and zeros"]


# sweep file

def test_good_sweep_passes(tmp_path):
    freqs, values = exact_sweep(1.25)
    path = write_sweep(tmp_path / "cec_ac.dat", freqs, values)
    items, measured = cec.assess(1.25, path, exact_log(1.25))
    assert all(item.passed for item in items)
    assert measured["bandwidth"] == pytest.approx(cec.exact_bandwidth(1.25), rel=0.01)
    assert measured["peak"] > 1


def garble(lines):
    lines[5] = lines[5].replace("e-01", "e-0l", 1)
    return lines


def drop_column(lines):
    lines[5] = " ".join(lines[5].split()[:2])
    return lines


@pytest.mark.parametrize("damage", [
    lambda lines: [],
    garble,
    drop_column,
    lambda lines: lines[:5] + [" 1.77827941e+06  nan -1.0e-03"] + lines[6:],
    lambda lines: lines[:5] + [" 1.77827941e+06  9.99e-01 inf"] + lines[6:],
    lambda lines: lines[:-1],
    lambda lines: lines[:5] + [""] + lines[5:],
    lambda lines: lines[1:],
    lambda lines: ["frequency v(out) v(out)"] + lines[1:],
], ids=["empty", "text", "column", "nan", "inf", "short", "blank", "header", "vector"])
def test_damaged_sweep_fails(tmp_path, damage):
    freqs, values = exact_sweep(0.5)
    path = write_sweep(tmp_path / "cec_ac.dat", freqs, values)
    lines = damage(path.read_text().splitlines())
    path.write_text("\n".join(lines) + ("\n" if lines else ""))
    with pytest.raises(CheckError):
        cec.read_sweep(path)
    items, measured = cec.assess(0.5, path, exact_log(0.5))
    assert results(items) == {"magnitude": False, "phase": False, "poles and zeros": True}
    assert measured == {"bandwidth": None, "peak": None}


def test_missing_sweep_fails(tmp_path):
    items, _ = cec.assess(0.5, tmp_path / "cec_ac.dat", exact_log(0.5))
    assert not results(items)["magnitude"]
    assert not results(items)["phase"]


# bandwidth and peaking

def test_sweep_bandwidth():
    freqs, values = exact_sweep(0.0)
    assert cec.sweep_bandwidth(freqs, values) == pytest.approx(cec.exact_bandwidth(0.0), rel=0.005)
    with pytest.raises(CheckError):
        cec.sweep_bandwidth(freqs, np.ones_like(values))
    with pytest.raises(CheckError):
        cec.sweep_bandwidth(freqs, 0.5 * values)


@pytest.mark.parametrize("reverse", [False, True])
def test_flattening_needs_a_strict_rise(reverse):
    def judged(values):
        pairs = list(zip(cec.FLATTENING_K, values))
        return cec.check_flattening(dict(pairs[::-1] if reverse else pairs))[0]

    assert judged([2e8, 2e9, 3e9])
    assert not judged([2e9, 2e8, 3e9])
    assert not judged([2e8, 3e9, 2e9])
    assert not judged([3e9, 2e9, 2e8])
    assert not judged([2e8, 2e9, 2e9])


def test_flattening_without_a_bandwidth_fails():
    assert not cec.check_flattening({0.5: 2e8, 1.0: 3e9})[0]
    assert not cec.check_flattening({0.5: 2e8, 0.75: None, 1.0: 3e9})[0]
    assert not cec.check_flattening({0.5: 2e8, 0.75: math.nan, 1.0: 3e9})[0]


@pytest.mark.parametrize("k", cec.FLATTENING_K)
def test_written_bandwidths_are_the_exact_ones(k):
    assert cec.BANDWIDTH[k] == pytest.approx(cec.exact_bandwidth(k), rel=1e-4)


@pytest.mark.parametrize("k", cec.FLATTENING_K)
def test_bandwidth_item_holds_the_written_value(k):
    expected = cec.BANDWIDTH[k]
    assert cec.check_bandwidth(k, expected)[0]
    assert cec.check_bandwidth(k, 1.019 * expected)[0]
    assert cec.check_bandwidth(k, 0.981 * expected)[0]
    assert not cec.check_bandwidth(k, 1.021 * expected)[0]
    assert not cec.check_bandwidth(k, 0.979 * expected)[0]
    assert not cec.check_bandwidth(k, None)[0]
    assert not cec.check_bandwidth(k, math.nan)[0]


def scaled_network(ce_scale, qe_scale):
    """The exact -3 dB bandwidths of a network whose Ce and returned Qe are both scaled."""
    result = cec.derive()
    vs = sp.cancel((result["qs"] + qe_scale * result["qe"]) / cec.CS)
    values = {}
    for k in cec.FLATTENING_K:
        network = cec.NOMINAL
        subs = {cec.RI: network.ri, cec.RS: network.rs, cec.CS: network.cs, cec.CE: ce_scale * k * network.cs}
        numerator, denominator = (sp.Poly(part.subs(subs), cec.S).all_coeffs() for part in sp.fraction(vs))
        freqs = cec.expected_freqs()
        s = 2j * np.pi * freqs
        response = np.polyval(np.array(numerator, dtype=float), s) / np.polyval(np.array(denominator, dtype=float), s)
        values[k] = cec.sweep_bandwidth(freqs, response)
    return values


@pytest.mark.parametrize("ce_scale,qe_scale", [(2, 1), (1, 0.5), (1, -1)], ids=["ce_doubled", "qe_halved", "qe_sign"])
def test_a_network_changed_alike_on_both_sides_fails_the_bandwidth_items(ce_scale, qe_scale):
    bandwidths = scaled_network(ce_scale, qe_scale)
    assert not all(cec.check_bandwidth(k, bandwidths[k])[0] for k in cec.FLATTENING_K)
    assert all(cec.check_bandwidth(k, value)[0] for k, value in scaled_network(1, 1).items())


def test_equation_3_item_limits():
    network = cec.approximation_network()
    for k in cec.APPROXIMATION_K:
        poles, zeros = cec.approximate_roots(k, network)
        assert cec.check_approximation(k, pz_log(poles, zeros), network)[0]
        assert cec.check_approximation(k, pz_log(poles * 1.009, zeros), network)[0]
        assert not cec.check_approximation(k, pz_log(poles * 1.011, zeros), network)[0]
        assert not cec.check_approximation(k, pz_log(poles, zeros * 0.989), network)[0]
        assert not cec.check_approximation(k, pz_log(poles[:1], zeros), network)[0]
        assert not cec.check_approximation(k, "no listing", network)[0]
        exact_poles, exact_zeros = cec.exact_roots(k, network)
        assert cec.check_approximation(k, pz_log(exact_poles, exact_zeros), network)[0]
        nominal_poles, nominal_zeros = cec.exact_roots(k)
        assert not cec.check_approximation(k, pz_log(nominal_poles, nominal_zeros), cec.NOMINAL)[0]


def peaks(flat=1.0 - 1e-4, peaking=1.08):
    table = {k: flat for k in cec.NO_PEAKING_K}
    table[1.25] = peaking
    return table


def test_peaking_limits():
    floor = cec.PEAK_FLOOR
    assert cec.check_peaking(peaks())[0]
    assert cec.check_peaking(peaks(flat=1 + 0.9 * floor, peaking=1 + 1.1 * floor))[0]
    assert not cec.check_peaking(peaks(peaking=1.0))[0]
    assert not cec.check_peaking(peaks(peaking=1 - 1e-3))[0]
    assert not cec.check_peaking(peaks(peaking=1 + 0.9 * floor))[0]
    assert not cec.check_peaking(peaks(flat=1 + 1.1 * floor))[0]
    table = peaks()
    table[1.0] = 1.01
    assert not cec.check_peaking(table)[0]


def test_peaking_without_a_case_fails():
    table = peaks()
    del table[1.25]
    assert not cec.check_peaking(table)[0]
    table = peaks()
    table[0.75] = None
    assert not cec.check_peaking(table)[0]


# deck and runs

def test_deck_parameters():
    text = cec.DECK.read_text()
    deck = cec.fill_deck(text, 0.0)
    assert ".param k=0 ri=50 rs=500 cs=2e-12" in deck.splitlines()
    assert not any(line.startswith("Ce ") for line in deck.splitlines())
    assert any(line.startswith("Ce ") for line in cec.fill_deck(text, 0.5).splitlines())
    with pytest.raises(CheckError):
        cec.fill_deck(text, -0.5)
    with pytest.raises(CheckError):
        cec.fill_deck(text.replace(".param", "*.param"), 0.5)


def fake_ngspice(tmp_path, body):
    path = tmp_path / "fake_ngspice"
    path.write_text("#!/bin/sh\n" + body + "\n")
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return str(path)


@pytest.mark.parametrize("body", [
    "exit 0",
    "exit 1",
    "exec sleep 5",
    ": > cec_ac.dat; echo cec_pz_begin; echo cec_pz_end",
], ids=["silent", "status", "timeout", "empty"])
def test_check_fails_when_a_run_fails(tmp_path, body):
    items, _ = cec.check(tmp_path / "cec", ngspice=fake_ngspice(tmp_path, body), timeout=0.5)
    assert items
    assert not any(item.passed for item in items)


def test_check_fails_without_ngspice(tmp_path):
    items, _ = cec.check(tmp_path / "cec", ngspice="ngspice-not-installed")
    assert items and not any(item.passed for item in items)
    assert cec.main(["check", "--out", str(tmp_path / "cli"), "--ngspice", "ngspice-not-installed"]) != 0


def test_check_on_ngspice(tmp_path, capsys):
    assert cec.main(["check", "--out", str(tmp_path / "cli")]) == 0
    out = capsys.readouterr().out
    assert "22 of 22 items pass" in out
    assert "equation (3) at Rs/Ri = 10, k=1, against ngspice: p1 +2.56 %, p2 -2.50 %" in out
    items, notes = cec.check(tmp_path / "cec")
    assert len(items) == 3 * len(cec.CHECK_K) + len(cec.FLATTENING_K) + len(cec.APPROXIMATION_K) + 2
    assert len(notes) == len(cec.APPROXIMATION_K)
    assert all(item.passed for item in items), cec.item_table(items)
    for k in cec.CHECK_K:
        assert (cec.run_folder(k, tmp_path / "cec") / "cec_ac.dat").stat().st_size > 0
