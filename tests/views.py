"""Ports as the SPICE, GDS and LEF views of one cell name them."""

import re

import klayout.db as db

from odegen import tech


def spice_ports(path):
    """The cell's own subcircuit, named as the file, among any others the file holds."""
    match = re.search(rf"^\.subckt\s+({re.escape(path.stem)})\s+(.*)$", path.read_text(), re.M)
    return match.group(1), set(match.group(2).split())


def gds_labels(path):
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.top_cell()
    names = set()
    for name in ("li", "met1", "met2", "met3", "met4"):
        layer = layout.find_layer(*tech.LAYERS[name + "_label"])
        if layer is None:
            continue
        for shape in cell.shapes(layer).each():
            if shape.is_text():
                names.add(shape.text_string)
    return cell.name, names


def lef_pins(path):
    text = path.read_text()
    return re.search(r"^MACRO (\S+)", text, re.M).group(1), set(re.findall(r"^  PIN (\S+)", text, re.M))


def assert_same_ports(cell, folder):
    """The emitted SPICE, GDS and LEF of cell name the cell and its ports alike."""
    spice, gds, lef, *_ = cell.emit(folder)
    name, ports = spice_ports(spice)
    assert ports == set(cell.ports)
    assert gds_labels(gds) == (name, ports)
    assert lef_pins(lef) == (name, ports)


def lef_shapes(path):
    """Pin rectangles as (net, layer, box) and OBS rectangles as (layer, box), boxes in the cell's own nm."""
    pins, obs = [], []
    net = layer = None
    section = None
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "PIN":
            section, net = "pin", words[1]
        elif words[0] == "OBS":
            section = "obs"
        elif words[0] == "LAYER":
            layer = words[1]
        elif words[0] == "RECT":
            box = tuple(round(float(value) * 1000) for value in words[1:5])
            if section == "pin":
                pins.append((net, layer, box))
            elif section == "obs":
                obs.append((layer, box))
            else:
                raise ValueError(f"{path}: RECT outside a PIN or OBS: {line}")
        elif words[0] == "END" and len(words) == 1 and section == "obs":
            section = None
    return pins, obs


def overlap(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def covered(box, rects):
    """Whether the union of rects covers box."""
    region = db.Region()
    for rect in rects:
        region.insert(db.Box(*rect))
    return (db.Region(db.Box(*box)) - region.merged()).is_empty()
