"""Transfer of the charge-exchanging compensation (CEC) sampling network.

lcapy solves the single-side network of the sampling phase. The charges on Cs and Ce give the
compensated sampled voltage Vs = (Qs + Qe)/Cs, which is compared with the sample-and-hold paper,
section 3, equations (1) to (3). The check runs the same network on ideal elements in ngspice
(analysis/cec_ac.sp) and compares its AC sweep and pole-zero listing with the exact transfer.
"""

import argparse
import cmath
import itertools
import math
import re
import sys
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np
import sympy as sp
from scipy.optimize import brentq

from analysis.ngspice import SimulationError, run_deck

DECK = Path(__file__).with_name("cec_ac.sp")
BUILD_ROOT = Path("build/cec")
DOC_DIR = Path("doc/cec")

RI, RS, CS, CE = sp.symbols("Ri Rs Cs Ce", positive=True)
K, RHO = sp.symbols("k rho", positive=True)
S = sp.Symbol("s")
VI = sp.Symbol("Vi")

NETLIST = """
Vi in 0 s Vi
Ri in x Ri
Cs x a Cs
Rs a 0 Rs
Ce a 0 Ce
"""

# sweep of analysis/cec_ac.sp
F_START = 1e6
F_STOP = 1e10
POINTS_PER_DECADE = 20

LIMIT = 0.01
CHECK_K = (0.0, 0.5, 0.75, 1.0, 1.25)
FLATTENING_K = (0.5, 0.75, 1.0)

# -3 dB bandwidths (Hz) of the exact transfer at the nominal network, written out so that
# a change of Ce or Qe made alike in the deck and in the derivation can't move them
BANDWIDTH = {0.5: 233.30e6, 0.75: 2355.5e6, 1.0: 3099.5e6}
BANDWIDTH_LIMIT = 0.02

# equation (3) is an approximation for Rs >> Ri, so it is held to ngspice at Rs/Ri = 100
APPROXIMATION_RATIO = 100
APPROXIMATION_K = (0.5, 1.0)
NO_PEAKING_K = (0.0, 0.5, 0.75, 1.0)
PEAKING_K = (1.25,)
TABLE_K = (0.0, 0.25, 0.5, 0.75, 1.0, 1.25)
TABLE_RATIOS = (1, 2, 5, 10, 20, 100)
TABLE_RATIO_K = (0.5, 1.0)

# The sweep file carries nine digits, so 1e-6 over unity is far above its rounding and far
# below any peaking the exact transfer shows at k = 1.25.
PEAK_FLOOR = 1e-6

NGSPICE_TIMEOUT = 120


class CheckError(Exception):
    """An input of the check is missing, garbled or out of range."""


@dataclass(frozen=True)
class Network:
    ri: float = 50.0
    rs: float = 500.0
    cs: float = 2e-12

    def values(self, k):
        return {RI: self.ri, RS: self.rs, CS: self.cs, CE: k * self.cs}


NOMINAL = Network()


@dataclass
class Item:
    name: str
    case: str
    worst: str
    limit: str
    passed: bool


# symbolic derivation

@lru_cache(maxsize=None)
def derive():
    """Qs/Vi, Qe/Vi and Vs/Vi of the sampling network, solved by lcapy."""
    from lcapy import Circuit

    network = Circuit(NETLIST)
    names = {symbol.name: symbol for symbol in (RI, RS, CS, CE, S, VI)}

    def node(name):
        expr = network[name].V.s.sympy
        return expr.xreplace({x: names[x.name] for x in expr.free_symbols})

    vx, va = node("x"), node("a")
    qs = sp.factor(sp.cancel(CS * (vx - va) / VI))
    qe = sp.factor(sp.cancel(CE * va / VI))
    vs = sp.factor(sp.cancel((qs + qe) / CS))
    return {"qs": qs, "qe": qe, "vs": vs}


def paper_charges():
    """Qs/Vi and Qe/Vi as equation (1) writes them."""
    zs = RS / (1 + S * RS * CE)
    common = 1 + S * (RI + zs) * CS
    return {"qs": CS / common, "qe": (S * RS * CS / (1 + S * RS * CE)) / common * CE}


def paper_transfer():
    """Vs/Vi of equation (2)."""
    return (1 + 2 * S * RS * CE) / (S**2 * RI * RS * CS * CE + S * (RS * CS + RS * CE + RI * CS) + 1)


def exact_poles_zero():
    """Exact p1, p2 and z (positive, in rad/s) of the derived transfer; the roots are s = -p."""
    numerator, denominator = sp.fraction(sp.cancel(derive()["vs"]))
    a, b, c = sp.Poly(denominator, S).all_coeffs()
    root = sp.sqrt(b**2 - 4 * a * c)
    (zero,) = sp.solve(numerator, S)
    return {
        "p1": sp.simplify((b - root) / (2 * a)),
        "p2": sp.simplify((b + root) / (2 * a)),
        "z": sp.simplify(-zero),
    }


def paper_poles_zero():
    """p1, p2 and z of equation (3), valid for Rs >> Ri."""
    return {
        "p1": 1 / (RS * (CS + CE)),
        "p2": (CS + CE) / (RI * CS * CE),
        "z": 1 / (2 * RS * CE),
    }


def peaking_margin():
    """Coefficient of w**2 in |D|**2 - |N|**2 over (Rs Cs)**2, with Ce = k Cs and rho = Ri/Rs.

    |Vs/Vi| rises above 1 at some frequency exactly when this is negative, because the w**4
    coefficient is (Ri Rs Cs Ce)**2 and never negative.
    """
    numerator, denominator = sp.fraction(sp.cancel(derive()["vs"]))
    w = sp.Symbol("w", positive=True)

    def abs2(polynomial):
        value = sp.expand(polynomial.subs(S, sp.I * w))
        return sp.expand(sp.re(value) ** 2 + sp.im(value) ** 2)

    scale = denominator.subs(S, 0)
    difference = sp.expand(abs2(denominator / scale) - abs2(numerator / scale))
    coefficient = sp.Poly(difference, w).coeff_monomial(w**2)
    return sp.expand(sp.simplify(coefficient.subs({CE: K * CS, RI: RHO * RS}) / (RS * CS) ** 2))


def peaking_threshold(network=NOMINAL):
    """The least k at which the exact transfer peaks above 0 dB."""
    margin = peaking_margin().subs(RHO, sp.Rational(network.ri) / sp.Rational(network.rs))
    roots = [r for r in sp.solve(margin, K) if r.is_positive]
    return float(min(roots))


def derivation_report():
    """Lines that show the derivation, and whether every identity holds."""
    result = derive()
    paper = paper_charges()
    exact = exact_poles_zero()
    numerator, denominator = sp.fraction(sp.cancel(result["vs"]))
    identities = {
        "Qs/Vi - equation (1)": sp.simplify(result["qs"] - paper["qs"]),
        "Qe/Vi - equation (1)": sp.simplify(result["qe"] - paper["qe"]),
        "Vs/Vi - equation (2)": sp.simplify(result["vs"] - paper_transfer()),
        "D(-p1)": sp.simplify(denominator.subs(S, -exact["p1"])),
        "D(-p2)": sp.simplify(denominator.subs(S, -exact["p2"])),
        "N(-z)": sp.simplify(numerator.subs(S, -exact["z"])),
    }
    lines = [
        f"Qs/Vi = {result['qs']}",
        f"Qe/Vi = {result['qe']}",
        f"Vs/Vi = {result['vs']}",
        "",
    ]
    lines += [f"{name} simplifies to {value}" for name, value in identities.items()]
    lines += [
        "",
        f"p1 = {exact['p1']}",
        f"p2 = {exact['p2']}",
        f"z = {exact['z']}",
        "",
        f"peaking margin (k, rho = Ri/Rs) = {sp.factor(peaking_margin())}",
        f"peaking threshold at the nominal values: k > {peaking_threshold():.4f}",
    ]
    return lines, all(value == 0 for value in identities.values())


# numeric transfer

@lru_cache(maxsize=None)
def _coefficient_functions():
    numerator, denominator = sp.fraction(sp.cancel(derive()["vs"]))
    symbols = (RI, RS, CS, CE)
    return tuple(
        sp.lambdify(symbols, sp.Poly(polynomial, S).all_coeffs(), "math")
        for polynomial in (numerator, denominator)
    )


def polynomials(k, network=NOMINAL):
    """Numerator and denominator coefficients in s, highest power first."""
    if not k >= 0:
        raise CheckError(f"k = {k} is not a capacitor ratio")
    args = (network.ri, network.rs, network.cs, k * network.cs)
    return tuple(np.trim_zeros(np.array(f(*args), dtype=float), "f") for f in _coefficient_functions())


def response(freqs, k, network=NOMINAL):
    """Exact Vs/Vi at the given frequencies (Hz)."""
    numerator, denominator = polynomials(k, network)
    s = 2j * np.pi * np.asarray(freqs, dtype=float)
    return np.polyval(numerator, s) / np.polyval(denominator, s)


def exact_roots(k, network=NOMINAL):
    """Exact poles and zeros of Vs/Vi, in rad/s."""
    numerator, denominator = polynomials(k, network)
    return np.roots(denominator), np.roots(numerator)


def _abs2_in_u(coefficients, w0):
    # |P(j u w0)|**2 as a polynomial in u, highest power first
    degree = len(coefficients) - 1
    scaled = np.array([c * (1j * w0) ** (degree - i) for i, c in enumerate(coefficients)])
    return np.polymul(scaled, np.conj(scaled)).real


def _real_positive_roots(coefficients):
    coefficients = np.trim_zeros(coefficients, "f")
    if len(coefficients) < 2:
        return []
    return sorted(r.real for r in np.roots(coefficients) if r.real > 0 and abs(r.imag) <= 1e-9 * abs(r))


def exact_bandwidth(k, network=NOMINAL):
    """-3 dB bandwidth (Hz) of the exact transfer, the lowest frequency where |Vs/Vi| falls to 1/sqrt(2)."""
    numerator, denominator = polynomials(k, network)
    w0 = 1 / ((network.ri + network.rs) * network.cs)
    excess_polynomial = np.polysub(_abs2_in_u(denominator, w0), 2 * _abs2_in_u(numerator, w0))

    def excess(u):
        return 0.5 - abs(response([u * w0 / (2 * np.pi)], k, network)[0]) ** 2

    for u in _real_positive_roots(excess_polynomial):
        low, high = u * (1 - 1e-4), u * (1 + 1e-4)
        if excess(low) < 0 < excess(high):
            return brentq(excess, low, high, xtol=1e-12 * u) * w0 / (2 * np.pi)
    raise CheckError(f"k = {k}: the exact transfer never falls to -3 dB")


def exact_peak(k, network=NOMINAL):
    """Greatest |Vs/Vi| of the exact transfer over every frequency, with its frequency (Hz)."""
    numerator, denominator = polynomials(k, network)
    w0 = 1 / ((network.ri + network.rs) * network.cs)
    n2, d2 = _abs2_in_u(numerator, w0), _abs2_in_u(denominator, w0)
    stationary = np.polysub(np.polymul(np.polyder(n2), d2), np.polymul(n2, np.polyder(d2)))
    best = (1.0, 0.0)
    for u in _real_positive_roots(stationary):
        value = math.sqrt(np.polyval(n2, u) / np.polyval(d2, u))
        if value > best[0]:
            best = (value, u * w0 / (2 * np.pi))
    return best


def pole_zero_table(ratios=TABLE_RATIOS, ks=TABLE_RATIO_K, ri=NOMINAL.ri, cs=NOMINAL.cs):
    """Exact against equation (3) for each Rs/Ri and k; errors are approximation/exact - 1."""
    exact_expr, paper_expr = exact_poles_zero(), paper_poles_zero()
    rows = []
    for ratio in ratios:
        for k in ks:
            values = Network(ri, ratio * ri, cs).values(k)
            row = {"ratio": ratio, "k": k}
            for name in ("p1", "p2", "z"):
                exact = float(exact_expr[name].subs(values))
                approx = float(paper_expr[name].subs(values))
                row[name] = (exact, approx, approx / exact - 1)
            rows.append(row)
    return rows


# ngspice run

def expected_freqs():
    decades = round(math.log10(F_STOP / F_START))
    return F_START * 10 ** (np.arange(decades * POINTS_PER_DECADE + 1) / POINTS_PER_DECADE)


def fill_deck(text, k, network=NOMINAL):
    """The deck with this k and network on its .param line, and without Ce at k = 0."""
    if not (math.isfinite(k) and k >= 0):
        raise CheckError(f"k = {k} is not a capacitor ratio")
    lines = text.splitlines()
    params = [i for i, line in enumerate(lines) if line.startswith(".param ")]
    ce = [i for i, line in enumerate(lines) if line.startswith("Ce ")]
    if len(params) != 1 or len(ce) != 1:
        raise CheckError("the deck needs exactly one .param line and one Ce line")
    lines[params[0]] = f".param k={k:.12g} ri={network.ri:.12g} rs={network.rs:.12g} cs={network.cs:.12g}"
    if k == 0:
        del lines[ce[0]]
    return "\n".join(lines) + "\n"


def run_folder(k, root=BUILD_ROOT, network=NOMINAL):
    name = f"k{k:.2f}".replace(".", "p")
    if network != NOMINAL:
        name = f"ratio{network.rs / network.ri:g}_{name}"
    return Path(root) / name


def run_ngspice(k, network=NOMINAL, root=BUILD_ROOT, ngspice="ngspice", timeout=NGSPICE_TIMEOUT):
    """Run the deck for one k in its own folder; returns the sweep file and the log text."""
    folder = run_folder(k, root, network)
    try:
        log = run_deck(folder, "cec_ac.sp", fill_deck(DECK.read_text(), k, network), ["cec_ac.dat"], ngspice, timeout)
    except SimulationError as error:
        raise CheckError(str(error)) from None
    return folder / "cec_ac.dat", log


# parsing

def read_sweep(path):
    """Frequencies and complex V(vs) from a wrdata file, strictly."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"missing output file {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise CheckError(f"empty output file {path}")
    if lines[0].split() != ["frequency", "v(vs)", "v(vs)"]:
        raise CheckError(f"{path}:1: unexpected header {lines[0].strip()!r}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != 3:
            raise CheckError(f"{path}:{number}: expected 3 columns, found {len(fields)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise CheckError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise CheckError(f"{path}:{number}: not finite in {line.strip()!r}")
        rows.append(values)
    if not rows:
        raise CheckError(f"no data rows in {path}")

    data = np.array(rows)
    freqs = expected_freqs()
    if len(data) != len(freqs) or np.max(np.abs(data[:, 0] / freqs - 1)) > 1e-6:
        raise CheckError(f"{path}: the frequencies are not the sweep of {len(freqs)} points")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


PZ_LINE = re.compile(r"(pole|zero)\((\d+)\) = ([-+]?\d+\.\d+e[-+]\d+),([-+]?\d+\.\d+e[-+]\d+)")
PZ_MARKER = re.compile(r"pzmark = 0\.0+e\+00")


def parse_pz(log):
    """Poles and zeros (rad/s) from the block between cec_pz_begin and cec_pz_end, strictly."""
    lines = [line.strip() for line in log.splitlines()]
    if lines.count("cec_pz_begin") != 1 or lines.count("cec_pz_end") != 1:
        raise CheckError("the pole-zero block is missing or repeated")
    begin, end = lines.index("cec_pz_begin"), lines.index("cec_pz_end")
    if end < begin:
        raise CheckError("the pole-zero block ends before it begins")

    found = {"pole": {}, "zero": {}}
    markers = 0
    for line in lines[begin + 1:end]:
        if PZ_MARKER.fullmatch(line):
            markers += 1
            continue
        match = PZ_LINE.fullmatch(line)
        if match is None:
            raise CheckError(f"unparsed pole-zero line {line!r}")
        kind, index = match[1], int(match[2])
        value = complex(float(match[3]), float(match[4]))
        if index in found[kind] or not (math.isfinite(value.real) and math.isfinite(value.imag)):
            raise CheckError(f"bad pole-zero line {line!r}")
        found[kind][index] = value

    if markers != 1:
        raise CheckError("the pole-zero block lacks its marker line")
    if not found["pole"]:
        raise CheckError("no pole listing")
    for kind, listing in found.items():
        if sorted(listing) != list(range(1, len(listing) + 1)):
            raise CheckError(f"the {kind} numbers are not 1 to {len(listing)}")
    return tuple(
        np.array([found[kind][i] for i in sorted(found[kind])], dtype=complex) for kind in ("pole", "zero")
    )


# comparisons

def compare_magnitude(measured, expected, limit=LIMIT):
    """Worst relative magnitude error and whether it is within the limit."""
    measured, expected = np.asarray(measured), np.asarray(expected)
    if measured.shape != expected.shape or measured.size == 0:
        raise CheckError("the measured and expected sweeps differ in length")
    error = np.abs(np.abs(measured) - np.abs(expected)) / np.abs(expected)
    if not np.all(np.isfinite(error)):
        return math.nan, False
    worst = float(np.max(error))
    return worst, bool(worst <= limit)


def compare_phase(measured, expected, limit=LIMIT):
    """Worst phase error as a fraction of max(|phase|, 1 rad), and whether it is within the limit.

    A point passes when |delta phase| <= limit * max(|expected phase|, 1 rad), so the limit is
    relative for phases beyond 1 rad and 0.01 rad absolute below that. The difference is taken as
    the angle of measured/expected, which can't wrap.
    """
    measured, expected = np.asarray(measured), np.asarray(expected)
    if measured.shape != expected.shape or measured.size == 0:
        raise CheckError("the measured and expected sweeps differ in length")
    delta = np.abs(np.angle(measured / expected))
    error = delta / np.maximum(np.abs(np.angle(expected)), 1.0)
    if not np.all(np.isfinite(error)):
        return math.nan, False
    worst = float(np.max(error))
    return worst, bool(worst <= limit)


def match_roots(found, expected, limit=LIMIT):
    """Worst relative distance over the best one-to-one pairing, and whether it is within the limit.

    The counts must agree and every root must be finite. The pairing tried is every permutation,
    so the order of either list doesn't matter. The distance is complex, so a root of the right
    magnitude and the wrong sign fails.
    """
    found, expected = list(found), list(expected)
    if not all(cmath.isfinite(root) for root in found + expected):
        return math.nan, False
    if len(found) != len(expected):
        return math.inf, False
    if not expected:
        return 0.0, True
    worst = float(min(
        max(abs(f - e) / abs(e) for f, e in zip(order, expected))
        for order in itertools.permutations(found)
    ))
    return worst, bool(worst <= limit)


def sweep_bandwidth(freqs, values):
    """-3 dB bandwidth (Hz) of a sweep: the first fall below 1/sqrt(2), interpolated in dB over log f."""
    freqs, magnitude = np.asarray(freqs, dtype=float), np.abs(np.asarray(values))
    below = np.nonzero(magnitude < 1 / math.sqrt(2))[0]
    if below.size == 0:
        raise CheckError("the sweep never falls to -3 dB")
    i = below[0]
    if i == 0:
        raise CheckError("the sweep starts below -3 dB")
    db = 20 * np.log10(magnitude[i - 1:i + 1])
    logf = np.log10(freqs[i - 1:i + 1])
    target = -10 * math.log10(2)
    return float(10 ** (logf[0] + (target - db[0]) * (logf[1] - logf[0]) / (db[1] - db[0])))


def check_flattening(bandwidths, ks=FLATTENING_K):
    """The -3 dB bandwidth must rise strictly at each step of k; returns (passed, summary)."""
    missing = [k for k in ks if bandwidths.get(k) is None or not math.isfinite(bandwidths[k])]
    if missing:
        return False, "no bandwidth at k = " + ", ".join(f"{k:g}" for k in missing)
    ordered = [bandwidths[k] for k in sorted(ks)]
    passed = all(low < high for low, high in zip(ordered, ordered[1:]))
    return passed, " < ".join(f"{value / 1e6:.4g}" for value in ordered) + " MHz"


def check_bandwidth(k, measured, expected=BANDWIDTH, limit=BANDWIDTH_LIMIT):
    """One sweep's -3 dB bandwidth against the written exact value; returns (passed, summary)."""
    if measured is None or not math.isfinite(measured):
        return False, "no bandwidth"
    error = measured / expected[k] - 1
    return abs(error) <= limit, f"{measured / 1e6:.4g} MHz against {expected[k] / 1e6:.5g} MHz ({100 * error:+.2f} %)"


def approximate_roots(k, network):
    """Poles and zero of equation (3) as roots in rad/s (negative real)."""
    values = network.values(k)
    paper = {name: float(expr.subs(values)) for name, expr in paper_poles_zero().items()}
    return np.array([-paper["p1"], -paper["p2"]], dtype=complex), np.array([-paper["z"]], dtype=complex)


def approximation_network(network=NOMINAL, ratio=APPROXIMATION_RATIO):
    return Network(network.ri, ratio * network.ri, network.cs)


def check_approximation(k, log, network, limit=LIMIT):
    """Equation (3) against ngspice's pole-zero listing for one k; returns (passed, summary)."""
    try:
        poles, zeros = parse_pz(log)
    except CheckError as error:
        return False, str(error)
    paper_poles, paper_zeros = approximate_roots(k, network)
    worst_pole, poles_ok = match_roots(poles, paper_poles, limit)
    worst_zero, zeros_ok = match_roots(zeros, paper_zeros, limit)
    return poles_ok and zeros_ok, f"poles {_percent(worst_pole)}, zero {_percent(worst_zero)}"


def approximation_errors(k, log, network):
    """Relative error of each equation (3) root against ngspice, for the note at the nominal ratio."""
    poles, zeros = parse_pz(log)
    paper_poles, paper_zeros = approximate_roots(k, network)
    errors = {}
    for name, found, paper in (("p1", max(poles, key=lambda r: r.real), paper_poles[0]),
                               ("p2", min(poles, key=lambda r: r.real), paper_poles[1]),
                               ("z", zeros[0] if zeros.size else math.nan, paper_zeros[0])):
        errors[name] = abs(paper) / abs(found) - 1
    return errors


def check_peaking(peaks, unpeaked=NO_PEAKING_K, peaking=PEAKING_K, floor=PEAK_FLOOR):
    """The greatest |Vs/Vi| must exceed 1 + floor for every k in peaking and for none in unpeaked."""
    missing = [k for k in (*unpeaked, *peaking) if peaks.get(k) is None or not math.isfinite(peaks[k])]
    if missing:
        return False, "no peak at k = " + ", ".join(f"{k:g}" for k in missing)
    passed = all(peaks[k] <= 1 + floor for k in unpeaked) and all(peaks[k] > 1 + floor for k in peaking)
    summary = ", ".join(f"k={k:g}: {20 * math.log10(peaks[k]):+.2e} dB" for k in (*unpeaked, *peaking))
    return passed, summary


def _percent(value):
    return f"{100 * value:.3g} %" if math.isfinite(value) else str(value)


def assess(k, data_path, log, network=NOMINAL):
    """Items for one run, and its measured bandwidth and peak (None where they can't be measured)."""
    case = f"k={k:g}"
    items = []
    measured = {"bandwidth": None, "peak": None}

    try:
        freqs, values = read_sweep(data_path)
    except CheckError as error:
        for name in ("magnitude", "phase"):
            items.append(Item(name, case, str(error), _percent(LIMIT), False))
    else:
        expected = response(freqs, k, network)
        worst, passed = compare_magnitude(values, expected)
        items.append(Item("magnitude", case, _percent(worst), _percent(LIMIT), passed))
        worst, passed = compare_phase(values, expected)
        limit = _percent(LIMIT) + " of max(abs(phase), 1 rad)"
        items.append(Item("phase", case, _percent(worst), limit, passed))
        measured["peak"] = float(np.max(np.abs(values)))
        try:
            measured["bandwidth"] = sweep_bandwidth(freqs, values)
        except CheckError:
            pass

    try:
        poles, zeros = parse_pz(log)
    except CheckError as error:
        items.append(Item("poles and zeros", case, str(error), _percent(LIMIT), False))
    else:
        exact_poles, exact_zeros = exact_roots(k, network)
        worst_pole, poles_ok = match_roots(poles, exact_poles)
        worst_zero, zeros_ok = match_roots(zeros, exact_zeros)
        worst = max(worst_pole, worst_zero)
        counts = f"{len(poles)}/{len(exact_poles)} poles, {len(zeros)}/{len(exact_zeros)} zeros"
        items.append(Item("poles and zeros", case, f"{_percent(worst)} ({counts})", _percent(LIMIT),
                          poles_ok and zeros_ok))
    return items, measured


def check(root=BUILD_ROOT, network=NOMINAL, ngspice="ngspice", timeout=NGSPICE_TIMEOUT):
    """Run ngspice for every k of the check and compare it with the exact transfer."""
    items, notes = [], []
    bandwidths, peaks = {}, {}
    for k in CHECK_K:
        try:
            data_path, log = run_ngspice(k, network, root, ngspice, timeout)
            run_items, measured = assess(k, data_path, log, network)
        except CheckError as error:
            items.append(Item("ngspice run", f"k={k:g}", str(error), "", False))
            continue
        items += run_items
        bandwidths[k], peaks[k] = measured["bandwidth"], measured["peak"]
        if k in APPROXIMATION_K:
            try:
                errors = approximation_errors(k, log, network)
            except CheckError as error:
                notes.append(f"equation (3) at Rs/Ri = {network.rs / network.ri:g}, k={k:g}: {error}")
            else:
                notes.append(f"equation (3) at Rs/Ri = {network.rs / network.ri:g}, k={k:g}, against ngspice: "
                             + ", ".join(f"{name} {100 * error:+.2f} %" for name, error in errors.items()))

    for k in FLATTENING_K:
        passed, summary = check_bandwidth(k, bandwidths.get(k))
        items.append(Item("-3 dB bandwidth", f"k={k:g}", summary, _percent(BANDWIDTH_LIMIT), passed))
    passed, summary = check_flattening(bandwidths)
    case = ", ".join(f"k={k:g}" for k in FLATTENING_K)
    items.append(Item("-3 dB bandwidth rises", case, summary, "strictly", passed))

    wide = approximation_network(network)
    for k in APPROXIMATION_K:
        case = f"k={k:g}, Rs/Ri={wide.rs / wide.ri:g}"
        try:
            _, log = run_ngspice(k, wide, root, ngspice, timeout)
        except CheckError as error:
            items.append(Item("equation (3)", case, str(error), _percent(LIMIT), False))
            continue
        passed, summary = check_approximation(k, log, wide)
        items.append(Item("equation (3)", case, summary, _percent(LIMIT), passed))
    passed, summary = check_peaking(peaks)
    limit = f"peak > 1 + {PEAK_FLOOR:g} only at k={', '.join(f'{k:g}' for k in PEAKING_K)}"
    items.append(Item("peaking", "all k", summary, limit, passed))
    return items, notes


def item_table(items):
    lines = ["| Item | Case | Worst | Limit | Result |", "|---|---|---|---|---|"]
    for item in items:
        result = "pass" if item.passed else "FAIL"
        lines.append(f"| {item.name} | {item.case} | {item.worst} | {item.limit} | {result} |")
    return lines


# report

def bandwidth_rows(ks=TABLE_K, network=NOMINAL):
    base = exact_bandwidth(0.0, network)
    rows = []
    for k in ks:
        bandwidth = exact_bandwidth(k, network)
        peak, at = exact_peak(k, network)
        rows.append({"k": k, "bandwidth": bandwidth, "gain": bandwidth / base, "peak": peak, "at": at})
    return rows


def markdown_tables(network=NOMINAL):
    lines = ["| Rs/Ri | k | p1 exact (Grad/s) | p1 eq. (3) | error | p2 exact (Grad/s) | p2 eq. (3) | error |",
             "|---|---|---|---|---|---|---|---|"]
    rows = pole_zero_table(ri=network.ri, cs=network.cs)
    for row in rows:
        p1, p2 = row["p1"], row["p2"]
        lines.append(
            f"| {row['ratio']} | {row['k']:g} | {p1[0] / 1e9:.4g} | {p1[1] / 1e9:.4g} | {100 * p1[2]:+.3g} % "
            f"| {p2[0] / 1e9:.4g} | {p2[1] / 1e9:.4g} | {100 * p2[2]:+.3g} % |"
        )
    worst_z = max(abs(row["z"][2]) for row in rows)
    lines += ["", f"Greatest zero error over the table: {worst_z:.3g}", ""]

    lines += ["| k | Ce (pF) | -3 dB bandwidth (MHz) | over k = 0 | peak over 0 dB (dB) |",
              "|---|---|---|---|---|"]
    for row in bandwidth_rows(network=network):
        peak_db = 20 * math.log10(row["peak"])
        peak = f"{peak_db:.3f} at {row['at'] / 1e6:.4g} MHz" if row["peak"] > 1 else "none"
        lines.append(
            f"| {row['k']:g} | {row['k'] * network.cs * 1e12:.3g} | {row['bandwidth'] / 1e6:.4g} "
            f"| {row['gain']:.3g} | {peak} |"
        )
    claimed = 2 * (network.ri + network.rs) / network.ri
    lines += ["", f"Peaking threshold: k > {peaking_threshold(network):.4f}",
              f"Improvement at k = 1 from section 3, 2 (Ri + Rs)/Ri: {claimed:.3g}"]
    return lines


def report(doc_dir=DOC_DIR, network=NOMINAL):
    """Write the two figures and return the markdown tables."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    doc_dir = Path(doc_dir)
    doc_dir.mkdir(parents=True, exist_ok=True)
    command = "python -m analysis.cec_transfer report"

    # magnitude against k
    freqs = np.logspace(math.log10(F_START), math.log10(F_STOP), 401)
    fig, ax = plt.subplots(figsize=(6.4, 4.0))
    for k in TABLE_K:
        ax.semilogx(freqs, 20 * np.log10(np.abs(response(freqs, k, network))), label=f"k = {k:g}")
    ax.axhline(-10 * math.log10(2), color="0.6", lw=0.8, ls="--")
    ax.set_ylim(-15, 3)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("|Vs/Vi| (dB)")
    ax.set_title(f"Exact CEC transfer, Ri = {network.ri:g} ohm, Rs = {network.rs:g} ohm, "
                 f"Cs = {network.cs * 1e12:g} pF", fontsize=9)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=8, loc="lower left")
    fig.text(0.99, 0.01, command, ha="right", va="bottom", fontsize=6, color="0.4")
    fig.tight_layout()
    fig.savefig(doc_dir / "magnitude.png", dpi=100)
    plt.close(fig)

    # equation (3) against the exact roots
    ratios = np.logspace(0, 2, 81)
    exact_expr, paper_expr = exact_poles_zero(), paper_poles_zero()
    fig, ax = plt.subplots(figsize=(6.4, 4.0))
    for k, style in zip(TABLE_RATIO_K, ("-", "--")):
        for name in ("p1", "p2"):
            errors = []
            for ratio in ratios:
                values = Network(network.ri, ratio * network.ri, network.cs).values(k)
                exact = float(exact_expr[name].subs(values))
                errors.append(abs(float(paper_expr[name].subs(values)) / exact - 1))
            ax.loglog(ratios, 100 * np.array(errors), style, label=f"{name}, k = {k:g}")
    ax.set_xlabel("Rs/Ri")
    ax.set_ylabel("|equation (3) / exact - 1| (%)")
    ax.set_title("Poles of equation (3) against the exact poles (the zero is exact)", fontsize=9)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=8)
    fig.text(0.99, 0.01, command, ha="right", va="bottom", fontsize=6, color="0.4")
    fig.tight_layout()
    fig.savefig(doc_dir / "pole_zero_error.png", dpi=100)
    plt.close(fig)

    return markdown_tables(network)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m analysis.cec_transfer",
                                     description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("derive", help="derive Vs/Vi with lcapy and compare it with equations (1) and (2)")
    run = commands.add_parser("check", help="compare ngspice AC and pole-zero results with the exact transfer")
    run.add_argument("--out", default=str(BUILD_ROOT), help="root of the run folders")
    run.add_argument("--ngspice", default="ngspice", help="ngspice program")
    commands.add_parser("report", help="write doc/cec/*.png and print the tables of the doc")
    args = parser.parse_args(argv)

    if args.command == "derive":
        lines, passed = derivation_report()
        print("\n".join(lines))
        return 0 if passed else 1

    if args.command == "check":
        try:
            items, notes = check(Path(args.out), ngspice=args.ngspice)
        except Exception as error:
            print(f"check crashed: {error!r}")
            return 2
        print("\n".join(item_table(items)))
        if notes:
            print("\nNot judged, the approximation's own error:")
            print("\n".join(notes))
        failed = sum(not item.passed for item in items)
        print(f"\n{len(items) - failed} of {len(items)} items pass")
        return 0 if items and failed == 0 else 1

    print("\n".join(report()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
