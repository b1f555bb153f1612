"""Parameter checks shared by the primitives, and the one-pass writer of their views."""

import math
import numbers
from pathlib import Path

from odegen import tech
from odegen.errors import DesignError


def check_kit(owner, kit):
    if kit not in tech.KITS:
        raise DesignError(f"{owner}: kit {kit!r} is not supported (supported: {', '.join(tech.KITS)})")


def check_device(owner, device):
    if not isinstance(device, str) or device not in tech.DEVICES:
        raise DesignError(f"{owner}: unknown device {device!r} (known: {', '.join(tech.DEVICES)})")


def check_length(owner, name, value, least, greatest):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise DesignError(f"{owner}: {name} must be a number in um, not {value!r}")
    if not math.isfinite(value):
        raise DesignError(f"{owner}: {name} = {value} um is no finite length")
    if not tech.on_grid(value):
        raise DesignError(f"{owner}: {name} = {value} um is off the {tech.grid} um grid")
    if value < least - 1e-9:
        raise DesignError(f"{owner}: {name} = {value} um is below the least {least} um")
    if value > greatest + 1e-9:
        raise DesignError(f"{owner}: {name} = {value} um is above the library's greatest {greatest} um")


def check_transistor(owner, kit, device, w, l, w_max, l_max):
    """The kit, the device and one finger's w and l of a transistor primitive."""
    check_kit(owner, kit)
    check_device(owner, device)
    limits = tech.DEVICES[device]
    check_length(owner, "w", w, limits["w_min"], w_max)
    check_length(owner, "l", l, limits["l_min"], l_max)
    return limits


def check_count(owner, name, value, least, greatest):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise DesignError(f"{owner}: {name} must be a whole number, not {value!r}")
    if not least <= value <= greatest:
        raise DesignError(f"{owner}: {name} = {value} is outside {least} to {greatest}")


def size_text(value):
    """A size in um as it goes into a cell name: 0.42 becomes 0p42."""
    return f"{value:.3f}".rstrip("0").rstrip(".").replace(".", "p")


def emit_views(primitive, out, uses=None, outline=True):
    """Write out/spice, out/gds and out/lef of one primitive and return the three paths.

    With outline, a well or implant that ends just inside the outline, where a
    neighbour's would come too near, raises DesignError.
    """
    out = Path(out)
    drawing = primitive.drawing()
    problems = drawing.outline_problems() if outline else []
    if problems:
        raise DesignError(f"{primitive.name}: " + "; ".join(problems))
    paths = (out / "spice" / f"{primitive.name}.spice", out / "gds" / f"{primitive.name}.gds",
             out / "lef" / f"{primitive.name}.lef")
    paths[0].parent.mkdir(parents=True, exist_ok=True)
    paths[0].write_text(primitive.spice())
    drawing.write_gds(paths[1])
    drawing.write_lef(paths[2], uses=uses)
    return paths


def body_use(device):
    return {"B": "GROUND" if tech.DEVICES[device]["type"] == "n" else "POWER"}
