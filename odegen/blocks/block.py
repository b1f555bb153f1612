"""Blocks built from our primitives: a netlist of instances, checked when it is built.

A block lists its instances, each a primitive with a map from the primitive's
ports to the block's nets. The netlist is refused with DesignError when a port
is left open or named twice, a net is neither a port nor one of the block's own
nets, a net of its own reaches only one pin, or two primitives of one name
differ. The SPICE view holds every primitive's subcircuit once, then the
block's own.
"""

import numbers
from dataclasses import dataclass

from odegen import tech
from odegen.errors import DesignError

NET_CHARS = set("abcdefghijklmnopqrstuvwxyzABCDEFGHIJKLMNOPQRSTUVWXYZ0123456789_")


@dataclass(frozen=True)
class Instance:
    """One primitive placed in a block, named without the X, with (port, net) pairs."""

    name: str
    cell: object
    nets: tuple

    def net(self, port):
        return dict(self.nets)[port]


def place(name, cell, **nets):
    return Instance(name, cell, tuple(nets.items()))


def check_fingers(owner, name, value):
    """Refuse a finger count that is not a whole number from 1 (a bool is refused too)."""
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < 1:
        raise DesignError(f"{owner}: {name} must be a whole number of fingers from 1, not {value!r}")


def _check_name(owner, kind, name):
    if not isinstance(name, str) or not name or not set(name) <= NET_CHARS:
        raise DesignError(f"{owner}: {kind} {name!r} must be letters, digits and underscores")


def check_netlist(owner, ports, nets, instances):
    """Refuse an open or doubled port, an unknown net, a net of one pin, or two cells of one name."""
    for port in ports:
        _check_name(owner, "port", port)
    for net in nets:
        _check_name(owner, "net", net)
    known = {net.lower(): net for net in tuple(ports) + tuple(nets)}
    if len(known) != len(ports) + len(nets):
        raise DesignError(f"{owner}: a port or net is named twice (names are not case-sensitive in SPICE)")

    pins = {net: 0 for net in known.values()}
    names, cells = set(), {}
    for instance in instances:
        _check_name(owner, "instance", instance.name)
        if instance.name.lower() in names:
            raise DesignError(f"{owner}: instance {instance.name} is placed twice")
        names.add(instance.name.lower())

        given = [port for port, _ in instance.nets]
        if len(set(given)) != len(given):
            raise DesignError(f"{owner}: {instance.name} names a port twice")
        missing = [port for port in instance.cell.ports if port not in given]
        extra = [port for port in given if port not in instance.cell.ports]
        if missing:
            raise DesignError(f"{owner}: {instance.name} leaves {', '.join(missing)} of "
                              f"{instance.cell.name} open")
        if extra:
            raise DesignError(f"{owner}: {instance.name} has no port {', '.join(extra)}")
        for port, net in instance.nets:
            if not isinstance(net, str) or net.lower() not in known:
                raise DesignError(f"{owner}: {instance.name}.{port} is on {net!r}, which is neither "
                                  f"a port nor a net of the block")
            pins[known[net.lower()]] += 1

        earlier = cells.setdefault(instance.cell.name, instance.cell)
        if earlier.spice() != instance.cell.spice():
            raise DesignError(f"{owner}: two different cells are named {instance.cell.name}")

    for net in nets:
        if pins[net] < 2:
            raise DesignError(f"{owner}: net {net} reaches {pins[net]} pin{'s' if pins[net] != 1 else ''}")
    for port in ports:
        if pins[port] < 1:
            raise DesignError(f"{owner}: port {port} reaches no pin")
    return cells


class Block:
    """Base of the blocks: a subclass gives name, ports, nets() and instances()."""

    def netlist(self):
        """The instances after the checks, and the distinct primitives by name."""
        instances = self.instances()
        cells = check_netlist(type(self).__name__, self.ports, self.nets(), instances)
        return instances, cells

    def spice(self):
        instances, cells = self.netlist()
        parts = [cell.spice().rstrip("\n") + "\n" for cell in cells.values()]
        lines = [f"* {self.name}: drawn by odegen", f".subckt {self.name} {' '.join(self.ports)}"]
        for instance in instances:
            nets = " ".join(instance.net(port) for port in instance.cell.ports)
            lines.append(f"X{instance.name} {nets} {instance.cell.name}")
        lines += [f".ends {self.name}", ""]
        return "\n".join(parts + lines)

    def emit(self, out="build"):
        """Write out/spice/NAME.spice with the benches' probe lists beside it, and return its path."""
        from pathlib import Path

        path = Path(out) / "spice" / f"{self.name}.spice"
        text = self.spice()
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        write_probes(self, out)
        return path


MOSFET_MODELS = {limits["model"]: name for name, limits in tech.DEVICES.items()}


@dataclass(frozen=True)
class Device:
    """One transistor of a block, finger by finger: its path in ngspice under the top-level instance
    xdut, its terminals as block nets (an inner net of a primitive as INSTANCE.NET), and its kind."""

    instance: str
    finger: int
    device: str
    d: str
    g: str
    s: str
    b: str

    @property
    def dummy(self):
        return self.g == self.b and self.d == self.s

    def path(self, top="xdut"):
        model = tech.DEVICES[self.device]["model"]
        return f"m.{top}.x{self.instance}.x{self.finger}.m{model}".lower()


def kit_devices(block):
    """Every transistor finger of the block, read from its primitives' SPICE."""
    instances, _cells = block.netlist()
    devices = []
    for instance in instances:
        nets = dict(instance.nets)
        for line in instance.cell.spice().splitlines():
            words = line.split()
            if not words or not words[0].upper().startswith("X") or len(words) < 6:
                continue
            model = words[5]
            if model not in MOSFET_MODELS:
                continue
            terminals = [nets.get(net, f"{instance.name}.{net}".lower()) for net in words[1:5]]
            devices.append(Device(instance.name, int(words[0][1:]), MOSFET_MODELS[model], *terminals))
    return devices


def threshold_saves(block, top, keep):
    """.save lines for the threshold of every active finger of block under top for which keep(device) holds."""
    return [f".save @{device.path(top)}[vth]" for device in kit_devices(block)
            if not device.dummy and keep(device)]


def device_groups(block):
    """One finger for each set of fingers that share terminals, named INSTANCE.DRAIN (dummies
    INSTANCE.dummy.NET), with whether it must be saturated at the operating point."""
    saturated = set(getattr(block, "saturated", ()))
    groups = {}
    for device in kit_devices(block):
        key = (device.instance, device.device, device.d, device.g, device.s, device.b)
        if key in groups:
            continue
        drain = device.d.lower()
        name = f"{device.instance}.dummy.{drain}" if device.dummy else f"{device.instance}.{drain}"
        groups[key] = {"name": name, "path": device.path(), "device": device.device,
                       "type": tech.DEVICES[device.device]["type"],
                       "d": device.d, "g": device.g, "s": device.s, "b": device.b,
                       "saturated": device.instance in saturated and not device.dummy}
    names = [group["name"] for group in groups.values()]
    if len(set(names)) != len(names):
        raise DesignError(f"{type(block).__name__}: two finger groups share a name")
    return list(groups.values())


def write_probes(block, out):
    """out/spice/NAME_probes.spice, the .save lines a bench includes (every inner net under xdut,
    and vds and vdsat of every device that must be saturated), and out/spice/NAME_devices.json."""
    import json
    from pathlib import Path

    groups = device_groups(block)
    inner = sorted({net for group in groups for net in (group["d"], group["g"], group["s"], group["b"])
                    if net not in block.ports})
    lines = [f"* {block.name}: probes written by odegen"]
    lines += [f".save v(xdut.{net})" for net in inner]
    for group in groups:
        if group["saturated"]:
            lines.append(f".save @{group['path']}[vds] @{group['path']}[vdsat]")
    folder = Path(out) / "spice"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{block.name}_probes.spice").write_text("\n".join(lines) + "\n")
    (folder / f"{block.name}_devices.json").write_text(
        json.dumps({"cell": block.name, "ports": list(block.ports), "devices": groups}, indent=1) + "\n")
