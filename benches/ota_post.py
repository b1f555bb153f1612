"""Headroom and device stress of the ota bench, from the raw files its deck writes.

The deck writes op.raw (the operating point) and tran.raw (the clocked hold)
as ASCII in the run folder. The devices, their terminals and which of them
must be saturated come from build/spice/ota_devices.json, which the build
writes from the same block object as the netlist. The headroom is the least
|vds| - |vdsat| over the saturated devices at the operating point and at the
end of both full-scale holds; the stress is the largest |vgs|, |vgd|, |vds| or
|vgb| of any device over the operating point and the whole transient.
"""

import json
import math
import os
import re
import sys
from pathlib import Path

# ends of the two full-scale holds in the deck, where the output swing is largest
HOLD_ENDS = (99.4e-9, 139.4e-9)

DEVICE_KEYS = {"name", "path", "saturated", "d", "g", "s", "b"}


class PostError(Exception):
    """An input that can't be read, or a figure that can't be decided."""


def read_raw(path):
    """The vectors of one ASCII raw file as {name: [values]}, names lower case without v()."""
    path = Path(path)
    if not path.is_file():
        raise PostError(f"{path} is missing")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError) as error:
        raise PostError(f"{path}: not an ASCII raw file ({error})") from None
    if count < 1 or points < 1:
        raise PostError(f"{path}: {count} vectors of {points} points")
    if any(line.startswith("Flags:") and "complex" in line for line in lines):
        raise PostError(f"{path}: complex data, not an operating point or transient")

    names = []
    for line in lines[start:start + count]:
        words = line.split()
        if len(words) < 3:
            raise PostError(f"{path}: garbled variable line {line!r}")
        name = words[1].lower()
        match = re.fullmatch(r"v\((.*)\)", name)
        names.append(match.group(1) if match else name)

    numbers = []
    for line in lines[values_at:]:
        words = line.split()
        if not words:
            continue
        # a point starts with its index, then the first value
        if len(numbers) % count == 0:
            if len(words) != 2:
                raise PostError(f"{path}: garbled point line {line!r}")
            words = words[1:]
        if len(words) != 1:
            raise PostError(f"{path}: garbled value line {line!r}")
        try:
            value = float(words[0])
        except ValueError:
            raise PostError(f"{path}: {words[0]!r} is no number") from None
        if not math.isfinite(value):
            raise PostError(f"{path}: a value is not finite")
        numbers.append(value)
    if len(numbers) != count * points:
        raise PostError(f"{path}: {len(numbers)} values for {count} vectors of {points} points")
    return {name: numbers[k::count] for k, name in enumerate(names)}


def net_voltage(vectors, net, ports):
    """The voltage vector of a block net: a port through the bench's net, an inner net under xdut."""
    name = ports.get(net, f"xdut.{net}".lower())
    if name in ("0", "gnd"):
        return None
    if name not in vectors:
        raise PostError(f"net {net} ({name}) was not saved")
    return vectors[name]


def samples_at(vectors, times):
    """Indices of the time points nearest to each of times."""
    scale = vectors.get("time")
    if scale is None:
        raise PostError("the transient has no time vector")
    indices = []
    for t in times:
        if not scale[0] <= t <= scale[-1]:
            raise PostError(f"{t:g} s lies outside the transient")
        indices.append(min(range(len(scale)), key=lambda k: abs(scale[k] - t)))
    return indices


def headroom(devices, op, tran):
    """(least |vds| - |vdsat| in V, device name, where) over the saturated devices."""
    worst = None
    cases = [("op", op, [0])]
    if tran is not None:
        cases.append(("hold end", tran, samples_at(tran, HOLD_ENDS)))
    for device in devices:
        if not device["saturated"]:
            continue
        for where, vectors, indices in cases:
            vds = vectors.get(f"@{device['path']}[vds]")
            vdsat = vectors.get(f"@{device['path']}[vdsat]")
            if vds is None or vdsat is None:
                raise PostError(f"vds or vdsat of {device['name']} was not saved ({where})")
            for k in indices:
                margin = abs(vds[k]) - abs(vdsat[k])
                if worst is None or margin < worst[0]:
                    worst = (margin, device["name"], where)
    if worst is None:
        raise PostError("no device must be saturated, so no headroom can be read")
    return worst


def stress(devices, ports, runs):
    """(largest terminal difference in V, device name, pair) over every device and run."""
    worst = None
    for device in devices:
        for vectors in runs:
            terminal = {}
            for key in "dgsb":
                wave = net_voltage(vectors, device[key], ports)
                terminal[key] = wave if wave is not None else [0.0] * len(next(iter(vectors.values())))
            for pair in ("gs", "gd", "ds", "gb"):
                a, b = terminal[pair[0]], terminal[pair[1]]
                value = max(abs(x - y) for x, y in zip(a, b))
                if worst is None or value > worst[0]:
                    worst = (value, device["name"], "v" + pair)
    if worst is None:
        raise PostError("no device to judge")
    return worst


def bench_ports(deck, cell):
    """The bench nets on the cell's ports, from the deck's Xdut line."""
    for line in Path(deck).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == "xdut":
            if words[-1].lower() != cell:
                raise PostError(f"xdut is {words[-1]}, not {cell}")
            return [w.lower() for w in words[1:-1]]
    raise PostError(f"{deck} has no xdut line")


def read_listing(path):
    """(cell, ports, devices) of the build's device listing."""
    listing = json.loads(Path(path).read_text())
    if not isinstance(listing, dict) or not {"cell", "ports", "devices"} <= listing.keys():
        raise PostError(f"{path}: no object of cell, ports and devices")
    cell, ports, devices = listing["cell"], listing["ports"], listing["devices"]
    if not isinstance(cell, str) or not isinstance(ports, list) or not isinstance(devices, list):
        raise PostError(f"{path}: cell, ports or devices of the wrong kind")
    for device in devices:
        if not isinstance(device, dict) or not DEVICE_KEYS <= device.keys():
            raise PostError(f"{path}: a device without {', '.join(sorted(DEVICE_KEYS))}: {device!r}")
    return cell, ports, devices


def main(folder, listing):
    cell, port_names, devices = read_listing(listing)
    nets = bench_ports(Path(folder) / "run.sp", cell)
    if len(nets) != len(port_names):
        raise PostError(f"xdut has {len(nets)} nets for {len(port_names)} ports")
    ports = dict(zip(port_names, nets))

    op = read_raw(Path(folder) / "op.raw")
    tran = read_raw(Path(folder) / "tran.raw")
    margin, name, where = headroom(devices, op, tran)
    value, stressed, pair = stress(devices, ports, [op, tran])
    print(f"headroom_mv = {1000 * margin:.3f}")
    print(f"headroom_device: {name} ({where})")
    print(f"stress_v = {value:.4f}")
    print(f"stress_device: {stressed} ({pair})")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."), sys.argv[1] if len(sys.argv) > 1 else "build/spice/ota_devices.json")
    except (PostError, OSError, KeyError, json.JSONDecodeError) as error:
        print(f"ota_post: {error}", file=sys.stderr)
        sys.exit(1)
