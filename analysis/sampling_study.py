"""Sampling-network study: kit switches around ideal capacitors and an ideal hold.

Each point of the study fills analysis/sampling.sp with one Ss width, Cs, k
and exchange mode, runs a 33-period transient at the near-Nyquist tone (bin 15
of 32 at 25 MS/s, 0.3 V peak on each side), and reads the held differential
output at the end of every hold phase. The 32 held samples give the sampled
error against the ideal held value and a coherent spectrum.
"""

import argparse
import itertools
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from analysis.ngspice import SimulationError, run_deck
from odegen import tech
from odegen.errors import DesignError

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = ROOT / "analysis" / "sampling.sp"

PERIOD = 40e-9
EDGE = 19.5e-9                 # Ss opens
HOLD_READ = 39.4e-9            # end of the hold phase
SAMPLES = 32
BIN = 15
FIN = BIN / SAMPLES / PERIOD
AMPLITUDE = 0.6                # differential peak, V
STEP = 100e-12                 # linearised time step of the deck
SFDR_LIMIT = 60.0              # dB, the specification's sfdr row
RUN_LIMIT = 600                # s; a run that takes longer fails

MODES = ("cec", "off", "kept")
# process: temperature and supply of the specification's corners
CORNERS = {"tt": (27, 1.8), "ss": (125, 1.62), "ff": (-40, 1.98)}


class StudyError(RuntimeError):
    pass


@dataclass(frozen=True)
class Point:
    wss: float                 # um
    cs: float                  # pF
    k: float
    mode: str
    wsi: float = 20.0          # um
    wse: float = None          # um; default 2.5 um per pF of Ce
    corner: str = "tt"

    def __post_init__(self):
        if self.wse is None:
            object.__setattr__(self, "wse", max(0.42, round(2.5 * self.k * self.cs, 2)))

    @property
    def name(self):
        return f"{self.corner}_wss{self.wss:g}_cs{self.cs:g}_k{self.k:g}_{self.mode}_wsi{self.wsi:g}_wse{self.wse:g}"


def kit_library():
    try:
        return tech.kit_root("sky130A") / "libs.tech" / "combined" / "sky130.lib.spice"
    except DesignError as error:
        raise StudyError(str(error)) from None


def deck(point, output):
    if point.mode not in MODES:
        raise StudyError(f"unknown exchange mode {point.mode!r}")
    if point.corner not in CORNERS:
        raise StudyError(f"unknown corner {point.corner!r}")
    exchange = {
        "cec": dict(se1="p1", se2="an", se4="ap", se2_control="p2"),
        "kept": dict(se1="p1", se2="ap", se4="an", se2_control="p2"),
        "off": dict(se1="off", se2="an", se4="ap", se2_control="off"),
    }[point.mode]
    return TEMPLATE.read_text().format(
        lib=kit_library(), corner=point.corner, temp=CORNERS[point.corner][0], vdd=CORNERS[point.corner][1],
        cs=f"{point.cs}p", k=point.k, wss=point.wss, wsi=point.wsi, wse=point.wse, output=output, **exchange)


def run(point, root):
    """Simulate one point in its own folder and return its 32 held samples."""
    folder = Path(root) / point.name
    try:
        run_deck(folder, "deck.sp", deck(point, "held.txt"), ["held.txt"], timeout=RUN_LIMIT)
    except SimulationError as error:
        raise StudyError(f"{point.name}: {error}") from None
    return held_samples(folder / "held.txt")


def held_samples(path):
    """The held differential output at the end of hold phases 1 to 32."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"no waveform file {path}")
    times, values = [], []
    # a byte that is not text reads as U+FFFD, so its line fails as unreadable
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        fields = line.split()
        if len(fields) != 2:
            raise StudyError(f"{path}:{number}: expected time and value, got {line!r}")
        try:
            time, value = float(fields[0]), float(fields[1])
        except ValueError as error:
            raise StudyError(f"{path}:{number}: unreadable number in {line!r}") from error
        if not (math.isfinite(time) and math.isfinite(value)):
            raise StudyError(f"{path}:{number}: not a finite number in {line!r}")
        times.append(time)
        values.append(value)
    if not times:
        raise StudyError(f"{path} holds no samples")
    times, values = np.array(times), np.array(values)
    samples = []
    for n in range(1, SAMPLES + 1):
        wanted = n * PERIOD + HOLD_READ
        index = int(round(wanted / STEP))
        if index >= len(times) or abs(times[index] - wanted) > STEP / 100:
            raise StudyError(f"{path}: no point at {wanted * 1e9:.1f} ns")
        samples.append(values[index])
    return np.array(samples)


def ideal_samples():
    """The differential input at each Ss edge, which an ideal sampler holds."""
    times = np.arange(1, SAMPLES + 1) * PERIOD + EDGE
    return AMPLITUDE * np.sin(2 * math.pi * FIN * times)


def amplitudes(samples):
    """Single-sided amplitude of every bin of a coherent record, DC to Nyquist.

    Bins 1 to N/2 - 1 take twice |X|/N, because each stands for a positive and a
    negative frequency. DC and the Nyquist bin stand alone and take |X|/N.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) != SAMPLES:
        raise StudyError(f"expected {SAMPLES} samples, got {samples.shape}")
    if not np.all(np.isfinite(samples)):
        raise StudyError("a sample is not a finite number")
    amplitude = 2 * np.abs(np.fft.rfft(samples)) / len(samples)
    amplitude[0] /= 2
    if len(samples) % 2 == 0:
        amplitude[-1] /= 2
    return amplitude


def spectrum(samples, signal_bin=BIN):
    """SFDR and the largest spur of a coherent record, in dB."""
    amplitude = amplitudes(samples)
    if amplitude[signal_bin] <= 0:
        raise StudyError("no signal in the signal bin")
    spurs = [b for b in range(1, len(amplitude)) if b != signal_bin]
    worst = max(spurs, key=lambda b: amplitude[b])
    if amplitude[worst] <= 0:
        return {"sfdr_db": math.inf, "spur_bin": worst}
    return {"sfdr_db": 20 * math.log10(amplitude[signal_bin] / amplitude[worst]), "spur_bin": worst}


def harmonic_bin(order, signal_bin=BIN, samples=SAMPLES):
    folded = (order * signal_bin) % samples
    return min(folded, samples - folded)


def measure(held, ideal=None):
    ideal = ideal_samples() if ideal is None else ideal
    figures = spectrum(held)
    amplitude = amplitudes(held)
    third = amplitude[harmonic_bin(3)]
    figures["hd3_db"] = 20 * math.log10(third / amplitude[BIN]) if third > 0 else -math.inf
    error = held - ideal
    figures["error_rms_mv"] = 1e3 * math.sqrt(float(np.mean(error ** 2)))
    ratio = np.fft.rfft(held)[BIN] / np.fft.rfft(ideal)[BIN]
    figures["gain_error_pct"] = 100 * (abs(ratio) - 1)
    figures["phase_error_deg"] = math.degrees(np.angle(ratio))
    return figures


# the sizes the study chose
CHOSEN = Point(wss=2, cs=2, k=1, mode="cec")


def study_points():
    points = []
    for wss, cs in itertools.product((1, 2, 5, 10), (1, 1.5, 2)):
        points.append(Point(wss, cs, 0, "off"))
        for k in (0.5, 0.75, 1, 1.25):
            for mode in ("cec", "kept"):
                points.append(Point(wss, cs, k, mode))
    return points


def chosen_points():
    """The chosen sizes with other exchange-switch widths, and at the extreme corners."""
    points = [Point(CHOSEN.wss, CHOSEN.cs, CHOSEN.k, "cec", wse=wse) for wse in (2.5, 10)]
    for corner in ("ss", "ff"):
        points.append(Point(CHOSEN.wss, CHOSEN.cs, 0, "off", corner=corner))
        for mode in ("cec", "kept"):
            points.append(Point(CHOSEN.wss, CHOSEN.cs, CHOSEN.k, mode, corner=corner))
    return points


def run_all(points, root, jobs):
    """Every point's figures, in the order of points, with a line printed as each point finishes."""
    results = [None] * len(points)
    started = time.monotonic()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(run, point, root): index for index, point in enumerate(points)}
        for count, future in enumerate(as_completed(futures), 1):
            point = points[futures[future]]
            figures = measure(future.result())
            results[futures[future]] = (point, figures)
            print(f"{count} of {len(points)}: {point.name}, SFDR {figures['sfdr_db']:.1f} dB, "
                  f"error {figures['error_rms_mv']:.2f} mV rms, {time.monotonic() - started:.0f} s", flush=True)
    return results


def table(results):
    lines = [
        "| Corner | Ss w (um) | Cs (pF) | k | Se w (um) | Exchange | SFDR (dB) | HD3 (dB) | Error rms (mV) "
        "| Gain error (%) | Phase error (deg) |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for point, f in results:
        lines.append(
            f"| {point.corner} | {point.wss:g} | {point.cs:g} | {point.k:g} | {point.wse:g} | {point.mode} "
            f"| {f['sfdr_db']:.1f} | {f['hd3_db']:.1f} | {f['error_rms_mv']:.2f} | {f['gain_error_pct']:.3f} "
            f"| {f['phase_error_deg']:.3f} |")
    return "\n".join(lines)


def read_table(path):
    """Points and figures back from a table that `table` wrote; any damaged row fails."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"no study table {path}")
    names = ("sfdr_db", "hd3_db", "error_rms_mv", "gain_error_pct", "phase_error_deg")
    results, header = [], False
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip().startswith("|"):
            continue
        fields = [field.strip() for field in line.strip().strip("|").split("|")]
        if fields[0] == "Corner":
            header = True
            continue
        if fields[0].startswith("---"):
            continue
        if not header:
            raise StudyError(f"{path}:{number}: a row before the table's header")
        if len(fields) != 11:
            raise StudyError(f"{path}:{number}: expected 11 cells, found {len(fields)}")
        corner, wss, cs, k, wse, mode = fields[:6]
        try:
            point = Point(float(wss), float(cs), float(k), mode, wse=float(wse), corner=corner)
            figures = dict(zip(names, (float(field) for field in fields[6:])))
        except ValueError:
            raise StudyError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        # an ideal record can read an infinite SFDR or HD3, never a NaN
        unbounded = ("sfdr_db", "hd3_db")
        if (mode not in MODES or corner not in CORNERS or any(math.isnan(v) for v in figures.values())
                or not all(math.isfinite(figures[name]) for name in names if name not in unbounded)):
            raise StudyError(f"{path}:{number}: bad row {line.strip()!r}")
        results.append((point, figures))
    if not results:
        raise StudyError(f"{path} holds no study rows")
    return results


def plot(results, folder):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    swept = [(p, f) for p, f in results if p.corner == "tt" and p.cs == CHOSEN.cs and p.wse == Point(p.wss, p.cs, p.k, p.mode).wse]
    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.6))
    for wss in sorted({p.wss for p, _ in swept}):
        off = [f for p, f in swept if p.wss == wss and p.mode == "off"]
        for mode, style in (("cec", "-o"), ("kept", "--x")):
            rows = sorted((p.k, f["error_rms_mv"], f["sfdr_db"]) for p, f in swept if p.wss == wss and p.mode == mode)
            ks = [0] + [row[0] for row in rows]
            label = f"Ss {wss:g} um, {'CEC' if mode == 'cec' else 'kept polarity'}"
            left.plot(ks, [off[0]["error_rms_mv"]] + [row[1] for row in rows], style, label=label)
            right.plot(ks, [off[0]["sfdr_db"]] + [row[2] for row in rows], style, label=label)
    left.set_xlabel("k = Ce/Cs")
    left.set_ylabel("sampled error (mV rms)")
    left.set_yscale("log")
    right.set_xlabel("k = Ce/Cs")
    right.set_ylabel("SFDR (dB)")
    right.axhline(SFDR_LIMIT, color="grey", linewidth=0.8)
    left.legend(fontsize=6)
    for axis in (left, right):
        axis.grid(True, linewidth=0.3)
    figure.suptitle(f"Cs = {CHOSEN.cs:g} pF, tt, bin {BIN} of {SAMPLES} at 25 MS/s (k = 0 is Ce = 0)", fontsize=9)
    figure.tight_layout()
    figure.savefig(folder / "study.png", dpi=100)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m analysis.sampling_study")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", default="build/study")
    parser.add_argument("--table", default="doc/cec/study_table.md")
    parser.add_argument("--replot", action="store_true", help="redraw the plot from the committed table")
    args = parser.parse_args(argv)

    if args.replot:
        plot(read_table(args.table), Path(args.table).parent)
        return 0

    results = run_all(study_points() + chosen_points(), args.out, args.jobs)
    text = table(results)
    Path(args.table).parent.mkdir(parents=True, exist_ok=True)
    Path(args.table).write_text(
        "<!-- Generated by `python -m analysis.sampling_study` (make study); do not edit. -->\n\n" + text + "\n")
    plot(results, Path(args.table).parent)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
