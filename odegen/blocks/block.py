"""Blocks built from our primitives: a netlist of instances, checked when it is built.

A block lists its instances, each a primitive with a map from the primitive's
ports to the block's nets. The netlist is refused with DesignError when a port
is left open or named twice, a net is neither a port nor one of the block's own
nets, a net of its own reaches only one pin, or two primitives of one name
differ. The SPICE view holds every primitive's subcircuit once, then the
block's own.
"""

from dataclasses import dataclass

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
        """Write out/spice/NAME.spice and return its path."""
        from pathlib import Path

        path = Path(out) / "spice" / f"{self.name}.spice"
        text = self.spice()
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        return path
