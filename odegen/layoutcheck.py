"""Pieces that our own layout checks (rings, shields) share: reading a cell's GDS and its list, and the command line."""

import json
from pathlib import Path

import klayout.db as db

from odegen import tech


def read_json(path, kind, error):
    """The object in the JSON file at path; `error` for a missing file, bad JSON or no object."""
    path = Path(path)
    if not path.is_file():
        raise error(f"no {kind} {path}")
    try:
        data = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as problem:
        raise error(f"{kind} {path} is no JSON: {problem}")
    if not isinstance(data, dict):
        raise error(f"{kind} {path} is no object")
    return data


def box(value, where, error):
    """Four integer nm, x0 y0 x1 y1 of a box that is not empty."""
    if (not isinstance(value, list) or len(value) != 4
            or any(isinstance(v, bool) or not isinstance(v, int) for v in value)):
        raise error(f"{where} {value!r} is not four integers")
    if value[2] <= value[0] or value[3] <= value[1]:
        raise error(f"{where} {value!r} is empty")
    return tuple(value)


def read_gds(path, name, error, absent=""):
    """The layout at path and its cell `name`; `error` for a missing or unreadable file or cell."""
    path = Path(path)
    if not path.is_file():
        raise error(f"no GDS {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as problem:
        raise error(f"GDS {path} can't be read: {problem}")
    if abs(layout.dbu - 0.001) > 1e-12:
        raise error(f"GDS {path} has a database unit of {layout.dbu} um, not 1 nm")
    cell = layout.cell(name)
    if cell is None:
        raise error(f"GDS {path} has no cell {name}{absent}")
    return layout, cell


def region(cell, layer):
    """The merged shapes of a drawn layer in cell and below it."""
    index = cell.layout().find_layer(*tech.LAYERS[layer])
    if index is None:
        return db.Region()
    shapes = db.Region(cell.begin_shapes_rec(index))
    # Shapes that only touch at a corner are not joined on silicon, so keep them apart.
    shapes.min_coherence = True
    return shapes.merged()


def largest_gap(band, along_x, centres):
    """The longest stretch of a box along its axis, from both of its ends, with no cut centre in it (nm),
    and the count of cut centres in the box."""
    start, stop = (band.left, band.right) if along_x else (band.bottom, band.top)
    inside = sorted(x if along_x else y for x, y in centres if band.contains(db.Point(x, y)))
    marks = [start] + inside + [stop]
    return max(b - a for a, b in zip(marks, marks[1:])), len(inside)


def swept(kind):
    """Names of the swept cells of one primitive class."""
    from odegen.sweep import CELLS

    return [cell.name for cell in CELLS if isinstance(cell, kind)]


def count(number, noun):
    return f"{number} {noun}{'' if number == 1 else 's'}"


def run(argv, program, default_names, check_cell, folder, error, unit, done, nothing):
    """The command line of a check: [--build DIR] [CELL ...], one check_cell(name, gds, list) per cell.

    check_cell returns (count done, failures); the last line counts cells and what they passed, or
    the problems, and the exit status is 1 on any problem, or when there is no cell to check.
    """
    args = list(argv[1:])
    build = Path("build")
    if args[:1] == ["--build"]:
        if len(args) < 2:
            print(f"usage: python -m odegen.{program} [--build DIR] [CELL ...]")
            return 2
        build, args = Path(args[1]), args[2:]
    names = args or default_names()
    if not names:
        print(f"{program}: FAIL, no {nothing} to check")
        return 1

    passed, failures = 0, 0
    for name in names:
        try:
            good, failed = check_cell(name, build / "gds" / f"{name}.gds", build / folder / f"{name}.json")
        except error as problem:
            print(f"FAIL {name}: {problem}")
            failures += 1
            continue
        passed += good
        failures += failed
    if failures:
        print(f"{program}: FAIL, {count(failures, 'problem')} in {count(len(names), unit)}")
        return 1
    print(f"{program}: {count(len(names), unit)}, {done(passed)}")
    return 0
