"""Device stress in a transient: the largest Vgs, Vgd, Vds, gate-to-body voltage without a channel, and junction voltages.

The deck that ngspice ran is flattened down to the kit's transistors, so each
one is known by its path (xdut.xss_ss.x2) and its four nets. The waveforms come
from binary raw files that the deck wrote with every node and, for some
devices, the model's threshold voltage. A device has no channel at an instant
when its gate is less than its threshold above both source and drain (below
them for a pfet), so it has one as soon as the gate is past its threshold from
either of them. A device whose threshold was not saved counts as having no
channel at any instant, which is the strict reading.
"""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

LIMIT = 1.98                   # V, Vgs, Vgd, Vds and Vgb without a channel
# The kit's source and drain junctions are the diodes diode_pw2nd_05v5 and
# diode_pd2nw_05v5, rated 5.5 V in reverse; the n-well to substrate junction
# is held to the same figure.
JUNCTION_LIMIT = 5.5
KINDS = ("vgs", "vgd", "vds", "vgb_off", "junction", "forward")
TRANSISTOR = re.compile(r"sky130_fd_pr__([np])fet_\w+")
GROUND = ("0", "gnd")


class StressError(RuntimeError):
    pass


@dataclass(frozen=True)
class Device:
    path: str                  # xdut.xss_ss.x2
    kind: str                  # "n" or "p"
    d: str
    g: str
    s: str
    b: str
    model: str                 # the kit subcircuit, sky130_fd_pr__nfet_01v8_lvt


def _logical_lines(text):
    """Lines with continuations joined and comments dropped, lower case as ngspice keeps names."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise StressError(f"a continuation line with nothing before it: {raw!r}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return [line.lower() for line in lines]


def read_netlist(path, seen=None):
    """The deck's lines with every .include spliced in, control blocks left out."""
    path = Path(path)
    if not path.is_file():
        raise StressError(f"no netlist {path}")
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        raise StressError(f"{path} includes itself")
    seen.add(path.resolve())
    try:
        text = path.read_text()
    except UnicodeDecodeError as error:
        raise StressError(f"netlist {path} is not text: {error}") from None
    lines, control = [], False
    for line in _logical_lines(text):
        word = line.split()[0]
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        elif control:
            continue
        elif word == ".include":
            parts = line.split(None, 1)
            if len(parts) < 2:
                raise StressError(f"{path}: an .include line without a file: {line!r}")
            name = parts[1].strip().strip("'\"")
            included = Path(name) if Path(name).is_absolute() else path.parent / name
            if included.name.startswith(("parameters_", "models_", "specialized_")) or "libs.tech" in name:
                continue
            lines += read_netlist(included, seen)
        else:
            lines.append(line)
    return lines


def _nodes_and_model(words):
    """An X line's nodes and subcircuit name, without its parameters."""
    plain = [w for w in words[1:] if "=" not in w]
    if len(plain) < 2:
        raise StressError(f"an instance with no subcircuit: {' '.join(words)!r}")
    return plain[:-1], plain[-1]


def devices(lines):
    """Every kit transistor under the top level of the deck, with its nets as ngspice names them."""
    subckts, top, current = {}, [], None
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise StressError(f"subcircuit {words[1]} starts inside {current}")
            current = words[1]
            subckts[current] = ([w for w in words[2:] if "=" not in w], [])
        elif words[0] == ".ends":
            if current is None:
                raise StressError("an .ends with no .subckt")
            current = None
        elif words[0].startswith("x"):
            (subckts[current][1] if current else top).append(words)
    if current is not None:
        raise StressError(f"subcircuit {current} has no .ends")

    found = []

    def walk(instances, prefix, nets):
        for words in instances:
            nodes, model = _nodes_and_model(words)
            path = prefix + words[0]
            mapped = [nets.get(node, node if not prefix else f"{prefix}{node}") for node in nodes]
            mapped = ["0" if node in GROUND else node for node in mapped]
            transistor = TRANSISTOR.fullmatch(model)
            if transistor:
                if len(mapped) != 4:
                    raise StressError(f"{path}: a transistor with {len(mapped)} nets")
                found.append(Device(path, transistor.group(1), *mapped, model))
                continue
            if model not in subckts:
                continue
            ports, body = subckts[model]
            if len(ports) != len(mapped):
                raise StressError(f"{path}: {len(mapped)} nets for the {len(ports)} ports of {model}")
            walk(body, path + ".", dict(zip(ports, mapped)))

    walk(top, "", {})
    return found


def read_raw(path):
    """Vectors of an ngspice binary raw file by name: v(net) becomes net, @m...[vth] stays as it is."""
    path = Path(path)
    if not path.is_file():
        raise StressError(f"no raw file {path}")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise StressError(f"{path} is no binary raw file")
    header = data[:marker].decode("ascii", errors="replace").splitlines()
    try:
        variables = int(next(l for l in header if l.startswith("No. Variables:")).split(":")[1])
        points = int(next(l for l in header if l.startswith("No. Points:")).split(":")[1])
        start = header.index("Variables:")
    except (StopIteration, ValueError, IndexError):
        raise StressError(f"{path}: unreadable raw header") from None
    if any("complex" in l for l in header if l.startswith("Flags:")):
        raise StressError(f"{path}: complex data, not a transient")
    names = []
    for line in header[start + 1:start + 1 + variables]:
        fields = line.split()
        if len(fields) < 3:
            raise StressError(f"{path}: unreadable variable line {line!r}")
        name = fields[1].lower()
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        names.append(name)
    if len(names) != variables or names[0] != "time" or variables < 2 or points < 2:
        raise StressError(f"{path}: expected time and {variables - 1} vectors over {points} points")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * variables * points:
        raise StressError(f"{path}: {len(body)} bytes of data for {variables} vectors of {points} points")
    values = np.frombuffer(body, dtype="<f8").reshape(points, variables)
    if not np.all(np.isfinite(values)):
        raise StressError(f"{path}: a value that is not a finite number")
    if np.any(np.diff(values[:, 0]) <= 0):
        raise StressError(f"{path}: time does not rise")
    return dict(zip(names, values.T))


def threshold_name(device):
    """The name of the saved threshold of the device: the kit's subcircuit holds one model of its own name."""
    return f"@m.{device.path}.m{device.model}[vth]"


def node(waves, name, source=""):
    """The waveform of a net, ground as zeros."""
    if name == "0":
        return np.zeros_like(waves["time"])
    if name not in waves:
        raise StressError(f"{source}: no waveform of net {name}")
    return waves[name]


def overdrive(device, d, g, s, vth):
    """How far the gate is past its threshold from the lower channel end of an nfet (the higher of a pfet).

    It is positive where the device has a channel, which is as soon as the gate is past its threshold from
    either end: the channel then conducts from that end, pinched off or not at the other.
    """
    if device.kind == "n":
        return g - np.minimum(s, d) - np.abs(vth)
    return np.maximum(s, d) - g - np.abs(vth)


@dataclass(frozen=True)
class Worst:
    value: float
    device: str
    time: float
    source: str


def ranking(devices_found, waves, source="", start=0.0):
    """Each device's largest value of each kind from time start on, with its instant, largest first."""
    if not devices_found:
        raise StressError("no transistor in the netlist")
    if "time" not in waves:
        raise StressError(f"{source}: no time vector")
    kept = waves["time"] >= start
    if np.count_nonzero(kept) < 2:
        raise StressError(f"{source}: no waveform after {start * 1e9:g} ns")
    waves = {name: values[kept] for name, values in waves.items()}
    time = waves["time"]
    ranked = {kind: [] for kind in KINDS}

    def keep(kind, values, device, mask=None):
        if mask is not None:
            if not np.any(mask):
                return
            values = np.where(mask, values, -math.inf)
        index = int(np.argmax(values))
        ranked[kind].append(Worst(float(values[index]), device.path, float(time[index]), source))

    for device in devices_found:
        d, g, s, b = (node(waves, n, source) for n in (device.d, device.g, device.s, device.b))
        keep("vgs", np.abs(g - s), device)
        keep("vgd", np.abs(g - d), device)
        keep("vds", np.abs(d - s), device)

        vth = waves.get(threshold_name(device))
        if vth is None:
            channel = np.zeros_like(time, dtype=bool)
        else:
            channel = overdrive(device, d, g, s, vth) > 0
        keep("vgb_off", np.abs(g - b), device, ~channel)

        # reverse bias of the source and drain junctions, and of the n-well to the substrate
        if device.kind == "n":
            keep("junction", np.maximum(d - b, s - b), device)
            keep("forward", np.maximum(b - d, b - s), device)
        else:
            keep("junction", np.maximum(np.maximum(b - d, b - s), b), device)
            keep("forward", np.maximum(np.maximum(d - b, s - b), -b), device)
    return {kind: sorted(entries, key=lambda e: -e.value) for kind, entries in ranked.items()}


def stress(devices_found, waves, source="", start=0.0):
    """The largest value of each kind over the devices from time start on, with the device and instant that see it."""
    ranked = ranking(devices_found, waves, source, start)
    return {kind: entries[0] if entries else Worst(-math.inf, "", math.nan, source)
            for kind, entries in ranked.items()}


def combine(results):
    merged = {}
    for worst in results:
        for kind, entry in worst.items():
            if kind not in merged or entry.value > merged[kind].value:
                merged[kind] = entry
    return merged


def combine_rankings(results):
    """Rankings of several runs as one: each device keeps its largest value of each kind over the runs."""
    merged = {kind: {} for kind in KINDS}
    for ranked in results:
        for kind, entries in ranked.items():
            for entry in entries:
                held = merged[kind].get(entry.device)
                if held is None or entry.value > held.value:
                    merged[kind][entry.device] = entry
    return {kind: sorted(entries.values(), key=lambda e: -e.value) for kind, entries in merged.items()}


def top(ranked):
    """The largest entry of each kind of a ranking, as stress gives it."""
    return {kind: entries[0] for kind, entries in ranked.items() if entries}


def listing(ranked, count, period=None, limit=LIMIT):
    """Comment lines naming the count largest devices of each kind, and how many are past its bar.

    A value counts as past the bar when it is still past it as the figure
    prints (six decimals). Forward bias has no bar of its own, so any forward
    voltage counts.
    """
    bars = {"junction": JUNCTION_LIMIT, "forward": 0.0}
    lines = []
    for kind in KINDS:
        entries = ranked.get(kind, [])
        bar = bars.get(kind, limit)
        past = sum(1 for entry in entries if round(entry.value, 6) > bar)
        lines.append(f"* {kind}: {past} of {len(entries)} devices over {bar:g} V")
        for entry in entries[:count]:
            when = f"{entry.time * 1e9:.3f} ns"
            if period:
                when += f", {math.fmod(entry.time, period) * 1e9:.3f} ns into the period"
            lines.append(f"*   {entry.value:.4f} V on {entry.device} at {when} ({entry.source})")
    return lines


def report(worst):
    """Figure lines for the bench, and a line naming the device behind each."""
    lines = []
    for kind in KINDS:
        entry = worst.get(kind)
        if entry is None or not math.isfinite(entry.value):
            raise StressError(f"no {kind} was found")
        lines.append(f"stress_{kind} = {entry.value:.6f}")
        lines.append(f"* largest {kind}: {entry.value:.4f} V on {entry.device} at {entry.time * 1e9:.3f} ns ({entry.source})")
    return lines


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m analysis.stress",
                                     description="largest stress of each kind over the raw files of one deck")
    parser.add_argument("start_ns", type=float, help="instants before this are left out")
    parser.add_argument("deck", help="the deck that ngspice ran")
    parser.add_argument("raw", nargs="+", help="binary raw files it wrote")
    parser.add_argument("--list", type=int, default=0, metavar="N", help="also name the N largest devices of each kind")
    parser.add_argument("--period", type=float, default=0, metavar="NS", help="give each instant within this period too")
    args = parser.parse_args(argv[1:])
    try:
        found = devices(read_netlist(args.deck))
        ranked = combine_rankings(ranking(found, read_raw(path), Path(path).name, args.start_ns * 1e-9)
                                  for path in args.raw)
        lines = report(top(ranked))
        if args.list:
            lines += listing(ranked, args.list, args.period * 1e-9)
        print("\n".join(lines))
    except StressError as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
