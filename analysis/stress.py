"""Device stress in a transient: the largest Vgs, Vgd, Vds, gate-to-body voltage without a channel, and junction voltage.

The deck that ngspice ran is flattened down to the kit's transistors, so each
one is known by its path (xdut.xss_ss.x2) and its four nets. The waveforms come
from binary raw files that the deck wrote with every node and, for some
devices, the model's threshold voltage. A device has a channel at an instant
when its gate is more than its threshold beyond both source and drain (above
them for an nfet, below them for a pfet). A device whose threshold was not
saved counts as having no channel at any instant, which is the strict reading.
"""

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
KINDS = ("vgs", "vgd", "vds", "vgb_off", "junction")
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
    lines, control = [], False
    for line in _logical_lines(path.read_text()):
        word = line.split()[0]
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        elif control:
            continue
        elif word == ".include":
            name = line.split(None, 1)[1].strip().strip("'\"")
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
                found.append(Device(path, transistor.group(1), *mapped))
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
    model = f"msky130_fd_pr__{'n' if device.kind == 'n' else 'p'}fet_01v8"
    return f"@m.{device.path}.{model}[vth]"


def node(waves, name, source=""):
    """The waveform of a net, ground as zeros."""
    if name == "0":
        return np.zeros_like(waves["time"])
    if name not in waves:
        raise StressError(f"{source}: no waveform of net {name}")
    return waves[name]


def overdrive(device, d, g, s, vth):
    """How far the gate is beyond both source and drain, less the threshold: the device has a channel where it is positive."""
    if device.kind == "n":
        return g - np.minimum(s, d) - np.abs(vth)
    return np.maximum(s, d) - g - np.abs(vth)


@dataclass(frozen=True)
class Worst:
    value: float
    device: str
    time: float
    source: str


def stress(devices_found, waves, source="", start=0.0):
    """The largest value of each kind over the devices from time start on, with the device and instant that see it."""
    if not devices_found:
        raise StressError("no transistor in the netlist")
    kept = waves["time"] >= start
    if np.count_nonzero(kept) < 2:
        raise StressError(f"{source}: no waveform after {start * 1e9:g} ns")
    waves = {name: values[kept] for name, values in waves.items()}
    time = waves["time"]
    worst = {kind: Worst(-math.inf, "", math.nan, source) for kind in KINDS}

    def keep(kind, values, device, mask=None):
        if mask is not None:
            if not np.any(mask):
                return
            values = np.where(mask, values, -math.inf)
        index = int(np.argmax(values))
        if values[index] > worst[kind].value:
            worst[kind] = Worst(float(values[index]), device.path, float(time[index]), source)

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
        sign = 1 if device.kind == "n" else -1
        keep("junction", sign * np.maximum(d - b, s - b), device)
        if device.kind == "p":
            keep("junction", b, device)
    return worst


def combine(results):
    merged = {}
    for worst in results:
        for kind, entry in worst.items():
            if kind not in merged or entry.value > merged[kind].value:
                merged[kind] = entry
    return merged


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
    if len(argv) < 4:
        print("usage: python -m analysis.stress START_NS DECK RAW...", file=sys.stderr)
        return 2
    try:
        start = float(argv[1]) * 1e-9
        found = devices(read_netlist(argv[2]))
        worst = combine(stress(found, read_raw(path), Path(path).name, start) for path in argv[3:])
        print("\n".join(report(worst)))
    except StressError as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
