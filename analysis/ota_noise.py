"""Hold-phase noise of the ota bench by device group, split into white and flicker noise.

The circuit is the bench's own deck as signoff wrote it for one corner, cut
before its control section. analysis/ota_noise.sp runs the bench's noise
analysis on it with a summary of every noise generator, over the bench's band,
in four bands and at 1 kHz, and prints the operating point of one finger of
each main device. Every generator is put in its device group, and its
integrated noise power is counted as flicker or white noise.
"""

import argparse
import math
import re
import sys
from pathlib import Path

from analysis.ngspice import SimulationError, run_deck

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = ROOT / "analysis" / "ota_noise.sp"
BUILD_ROOT = ROOT / "build" / "ota_noise"

# the bench's noise line, which the deck repeats
BENCH_NOISE = "noise v(outp, outn) vtp dec 20 10 10g"
TOTAL = "total.txt"
BANDS = (("10 Hz to 1 kHz", "band1.txt"), ("1 kHz to 100 kHz", "band2.txt"),
         ("100 kHz to 10 MHz", "band3.txt"), ("10 MHz to 10 GHz", "band4.txt"))
SPOT = "spot.txt"
OPERATING_POINT = "op.txt"
PLACEHOLDER = "OPERATING_POINT"
OUTPUTS = (TOTAL, *(name for _, name in BANDS), SPOT, OPERATING_POINT)

# what signoff's start-up file sets for sky130; ngbehavior must be set before the deck is read
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"

# device groups by instance name in the OTA
GROUPS = (
    ("input pair", r"pair"),
    ("nMOS cascodes", r"ncas[np]"),
    ("pMOS cascodes", r"pcas[np]"),
    ("pMOS loads", r"load"),
    ("tail", r"tailc?"),
    ("nMOS output devices", r"nout"),
    ("nMOS common-mode devices", r"ncm"),
    ("pMOS output devices", r"pout"),
    ("nulling resistors", r"rz[np]"),
    ("CMFB and level-shifter switches", r"(lp|ln|r1p|r1n|r2p|r2n)[tb][12][np]"),
    ("first-stage short", r"s1[np]"),
    ("bias", r"pref|pnref|pnbc|pnc|nref|nrefc|nbcd|nc1|nc2|npb|npbc|rep|repc|npbcs|pbcd|no1|no1c|o1rep|o1cp|bn2d"),
)
BENCH = "bench"

# instances whose operating point the hand analysis uses, and what it reads
OP_INSTANCES = ("pair", "ncasn", "pcasn", "load", "tail", "nout", "ncm", "pout")
OP_PARAMETERS = ("id", "gm", "gmbs", "gds", "vdseff")

MOS_SOURCES = {"rd", "rs", "rg", "rbps", "rbpd", "rbpb", "rbsb", "rbdb", "id", "1overf", "igs", "igd", "igb", "corl"}
RESISTOR_SOURCES = {"thermal", "1overf"}
SPECTRA = {"onoise_spectrum", "inoise_spectrum"}
FLICKER = "1overf"
CHANNEL = "id"


class NoiseError(RuntimeError):
    pass


def group_of(instance):
    for name, pattern in GROUPS:
        if re.fullmatch(pattern, instance):
            return name
    raise NoiseError(f"OTA instance {instance} is in no device group")


def read_summary(path):
    """{name: value} of a file of ngspice's `print all` of scalars."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path} is missing")
    values = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise NoiseError(f"{path}: garbled line {line!r}")
        try:
            value = float(match[2])
        except ValueError:
            raise NoiseError(f"{path}: {match[2]!r} is no number") from None
        if not math.isfinite(value):
            raise NoiseError(f"{path}: {match[1]} is not finite")
        values[match[1].lower()] = value
    if not values:
        raise NoiseError(f"{path} is empty")
    return values


def generators(values, prefix):
    """(group, source, value) of every noise source under prefix; element totals are left out.

    ngspice names a source after its element, "m.xdut.xpair.x2.msky130_fd_pr__nfet_01v8.id" inside
    subcircuits or "rb_thermal" at the top, behind prefix and a dot (MOS) or an underscore (resistors).
    """
    for name, value in values.items():
        match = re.fullmatch(rf"{prefix}[._](.+)", name)
        if not match or name in SPECTRA:
            continue
        element = match[1]
        if element[0] == "m":
            element, _, source = element.rpartition(".")
            if source not in MOS_SOURCES:
                continue
        elif element[0] == "r":
            element, _, source = element.rpartition("_")
            if not element or source not in RESISTOR_SOURCES:
                continue
        else:
            raise NoiseError(f"noise generator {name} is of a kind this script doesn't know")
        path = element.split(".")
        if len(path) < 3 or path[1] != "xdut":
            yield BENCH, source, value
        elif len(path) > 3 and path[2].startswith("x"):
            yield group_of(path[2][1:]), source, value
        else:
            raise NoiseError(f"noise generator {name} is no instance of the OTA")


def breakdown(values):
    """{group: [white, flicker]} in V^2 of a noise2 summary, and the total in V^2."""
    if "onoise_total" not in values:
        raise NoiseError("the summary has no onoise_total")
    groups = {}
    for group, source, rms in generators(values, "onoise_total"):
        groups.setdefault(group, [0.0, 0.0])[source == FLICKER] += rms ** 2
    total = values["onoise_total"] ** 2
    if total == 0:
        raise NoiseError("onoise_total is zero")
    found = sum(sum(power) for power in groups.values())
    if not math.isclose(found, total, rel_tol=1e-3):
        raise NoiseError(f"the generators add up to {found:.4g} V^2, onoise_total to {total:.4g} V^2")
    return groups, total


def flicker_ratios(values):
    """{group: flicker over channel thermal noise} of the MOS groups in a one-frequency noise1 summary."""
    parts = {}
    for group, source, density in generators(values, "onoise"):
        if source in (FLICKER, CHANNEL):
            parts.setdefault(group, [0.0, 0.0])[source == FLICKER] += density ** 2
    return {group: flicker / channel for group, (channel, flicker) in parts.items() if channel > 0 and flicker > 0}


def noise_gain(values):
    try:
        return values["onoise_spectrum"] / values["inoise_spectrum"]
    except (KeyError, ZeroDivisionError):
        raise NoiseError("the spot summary has no onoise_spectrum and inoise_spectrum") from None


def split_control(text):
    """(circuit, control) of a deck: the lines before its .control line, and the rest."""
    lines = text.splitlines()
    for k, line in enumerate(lines):
        if line.strip().lower() == ".control":
            return lines[:k], lines[k:]
    raise NoiseError("the bench's deck has no control section")


def circuit(run_deck_path):
    """The bench's circuit as circuit.sp text: no .save lines, its own includes by whole path."""
    run_deck_path = Path(run_deck_path).resolve()
    if not run_deck_path.is_file():
        raise NoiseError(f"{run_deck_path} is missing")
    lines, control = split_control(run_deck_path.read_text())
    if not any(" ".join(line.split()).lower() == BENCH_NOISE for line in control):
        raise NoiseError(f"the bench's noise analysis is no longer `{BENCH_NOISE}`")

    out, dropping = [], False
    for line in lines:
        words = line.split()
        if line.startswith("+") and dropping:
            continue
        dropping = bool(words) and words[0].lower() == ".save"
        if dropping:
            continue
        if words and words[0].lower() == ".include":
            target = Path(include_target(words))
            if not target.is_absolute():
                line = f".include {run_deck_path.parent / target}"
        out.append(line)
    return "\n".join(out) + "\n"


def include_target(words):
    if len(words) < 2:
        raise NoiseError("the bench's deck has an .include line without a file")
    return words[1].strip("\"'")


def local_includes(run_deck_path):
    """Texts of the deck and of the files it includes by a relative path (the cells, not the kit)."""
    run_deck_path = Path(run_deck_path)
    if not run_deck_path.is_file():
        raise NoiseError(f"{run_deck_path} is missing")
    texts = [run_deck_path.read_text()]
    for line in texts[0].splitlines():
        words = line.split()
        if words and words[0].lower() == ".include" and not Path(include_target(words)).is_absolute():
            path = run_deck_path.parent / include_target(words)
            if not path.is_file():
                raise NoiseError(f"{path} is missing")
            texts.append(path.read_text())
    return texts


def subcircuits(texts):
    """{name: (ports, instance lines)} of every .subckt in texts, names lower case."""
    cells, current = {}, None
    for text in texts:
        for line in text.splitlines():
            words = line.split()
            if not words:
                continue
            if words[0].lower() == ".subckt":
                if len(words) < 2:
                    raise NoiseError("a .subckt line without a name")
                current = words[1].lower()
                cells[current] = ([w.upper() for w in words[2:] if "=" not in w], [])
            elif words[0].lower() == ".ends":
                current = None
            elif current and words[0][0] in "xX":
                cells[current][1].append(words)
    return cells


def operating_devices(texts):
    """(instance, ngspice path of its first active finger, active fingers per side) of each OP_INSTANCES found."""
    cells = subcircuits(texts)
    dut = None
    for text in texts:
        for line in text.splitlines():
            words = line.split()
            if words and words[0].lower() == "xdut":
                dut = [w for w in words if "=" not in w][-1].lower()
    if dut not in cells:
        raise NoiseError("the bench's deck has no Xdut of a known subcircuit")

    found = []
    instances = {words[0].lower(): words for words in cells[dut][1]}
    for instance in OP_INSTANCES:
        words = instances.get(f"x{instance}")
        if words is None:
            continue
        cell = [w for w in words if "=" not in w][-1].lower()
        if cell not in cells:
            raise NoiseError(f"instance {instance} is of an unknown subcircuit {cell}")
        ports, fingers = cells[cell]
        gate = "GA" if "GA" in ports else "G"
        active = [w for w in fingers if len(w) > 2 and w[2].upper() == gate]
        if not active:
            raise NoiseError(f"{cell} has no finger on its gate {gate}")
        model = [w for w in active[0] if "=" not in w][-1].lower()
        found.append((instance, f"m.xdut.x{instance}.{active[0][0].lower()}.m{model}", len(active)))
    return found


def operating_point_lines(devices):
    lines = [f"let op_{instance}_{parameter} = @{path}[{parameter}]"
             for instance, path, _ in devices for parameter in OP_PARAMETERS]
    names = [f"op_{instance}_{parameter}" for instance, _, _ in devices for parameter in OP_PARAMETERS]
    lines.append(f"print {' '.join(names)} > {OPERATING_POINT}" if names else f"echo > {OPERATING_POINT}")
    return "\n".join(lines)


def fill_deck(text, lines):
    """The template with lines on its placeholder line."""
    deck = text.splitlines()
    places = [k for k, line in enumerate(deck) if line.strip() == PLACEHOLDER]
    if len(places) != 1:
        raise NoiseError(f"the deck needs exactly one {PLACEHOLDER} line")
    deck[places[0]] = lines
    return "\n".join(deck) + "\n"


def operating_point(path, devices):
    """{instance: {parameter: value per side}}: currents and conductances times the finger count."""
    values = read_summary(path) if devices else {}
    table = {}
    for instance, _, fingers in devices:
        row = {"fingers": fingers}
        for parameter in OP_PARAMETERS:
            key = f"op_{instance}_{parameter}"
            if key not in values:
                raise NoiseError(f"{path}: {key} is missing")
            row[parameter] = abs(values[key]) * (1 if parameter == "vdseff" else fingers)
        table[instance] = row
    return table


def bench_figure(folder):
    """hold_noise_uv from the bench's own log in folder, or None without a log."""
    log = Path(folder) / "run.log"
    if not log.is_file():
        return None
    match = re.search(r"^hold_noise_uv\s*=\s*(\S+)", log.read_text(), re.M)
    if not match:
        raise NoiseError(f"{log} has no hold_noise_uv")
    try:
        value = float(match[1])
    except ValueError:
        raise NoiseError(f"{log}: hold_noise_uv {match[1]!r} is no number") from None
    if not math.isfinite(value) or value <= 0:
        raise NoiseError(f"{log}: hold_noise_uv is {value}")
    return value


def run(folder, out, ngspice="ngspice"):
    """Run the deck on the bench's deck in folder, in out; returns the report's text."""
    folder, out = Path(folder), Path(out)
    devices = operating_devices(local_includes(folder / "run.sp"))
    out.mkdir(parents=True, exist_ok=True)
    (out / ".spiceinit").write_text(SPICEINIT)
    (out / "circuit.sp").write_text(circuit(folder / "run.sp"))
    deck = fill_deck(TEMPLATE.read_text(), operating_point_lines(devices))
    try:
        run_deck(out, "ota_noise.sp", deck, OUTPUTS, ngspice)
    except SimulationError as error:
        raise NoiseError(f"{out}: {error}") from None

    groups, total = breakdown(read_summary(out / TOTAL))
    bands = [(label, *breakdown(read_summary(out / name))) for label, name in BANDS]
    band_total = sum(power for _, _, power in bands)
    if not math.isclose(band_total, total, rel_tol=1e-3):
        raise NoiseError(f"the bands add up to {band_total:.4g} V^2, the whole band to {total:.4g} V^2")
    spot = read_summary(out / SPOT)
    bench = bench_figure(folder)
    if bench is not None and not math.isclose(1e6 * math.sqrt(total), bench, rel_tol=1e-3):
        raise NoiseError(f"{1e6 * math.sqrt(total):.2f} uVrms here, {bench:.2f} uVrms in the bench's log")
    table = operating_point(out / OPERATING_POINT, devices)
    return report(folder.name, groups, total, bands, flicker_ratios(spot), noise_gain(spot), table, bench)


def report(corner, groups, total, bands, ratios, gain, table, bench):
    uv2 = 1e12
    lines = [f"ota hold-phase noise at {corner}: {1e6 * math.sqrt(total):.2f} uVrms"
             + ("" if bench is None else f" (the bench's log: {bench:.2f} uVrms)"), ""]
    lines.append(f"{'group':34s}{'white uV2':>12s}{'flicker uV2':>13s}{'total uV2':>12s}{'share %':>9s}")
    order = [name for name, _ in GROUPS] + [BENCH]
    for name in order:
        white, flicker = groups.get(name, (0.0, 0.0))
        lines.append(f"{name:34s}{white * uv2:12.1f}{flicker * uv2:13.1f}{(white + flicker) * uv2:12.1f}"
                     f"{100 * (white + flicker) / total:9.2f}")
    white = sum(power[0] for power in groups.values())
    lines.append(f"{'all':34s}{white * uv2:12.1f}{(total - white) * uv2:13.1f}{total * uv2:12.1f}{100:9.2f}")

    lines += ["", f"{'band':34s}{'white uV2':>12s}{'flicker uV2':>13s}{'total uV2':>12s}{'share %':>9s}"]
    for label, band_groups, power in bands:
        flicker = sum(part[1] for part in band_groups.values())
        lines.append(f"{label:34s}{(power - flicker) * uv2:12.1f}{flicker * uv2:13.1f}{power * uv2:12.1f}"
                     f"{100 * power / total:9.2f}")

    lines += ["", f"noise gain at 1 kHz (output over the vtp input): {gain:.4f}", "",
              "flicker over channel thermal noise at 1 kHz"]
    lines += [f"{name:34s}{ratios[name]:12.1f}" for name in order if name in ratios]

    if table:
        lines += ["", "operating point per side (fingers times one finger)",
                  f"{'instance':12s}{'fingers':>8s}{'id uA':>9s}{'gm mS':>9s}{'gmbs mS':>9s}{'gds uS':>9s}"
                  f"{'vdseff mV':>11s}"]
        for instance, row in table.items():
            lines.append(f"{instance:12s}{row['fingers']:8d}{1e6 * row['id']:9.1f}{1e3 * row['gm']:9.3f}"
                         f"{1e3 * row['gmbs']:9.3f}{1e6 * row['gds']:9.2f}{1e3 * row['vdseff']:11.1f}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folders", nargs="+", type=Path,
                        help="run folders of the ota bench, as build/signoff/sampler.sim.ota/spec/ota/tt")
    parser.add_argument("--out", type=Path, default=BUILD_ROOT, help="where each corner's run goes")
    args = parser.parse_args(argv)
    try:
        for folder in args.folders:
            text = run(folder, args.out / folder.name)
            (args.out / folder.name / "breakdown.txt").write_text(text)
            print(text)
    except (NoiseError, OSError) as error:
        print(f"ota_noise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
