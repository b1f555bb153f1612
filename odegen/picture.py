"""Draw one cell's GDS to a PNG with KLayout: python -m odegen.picture GDS PNG [WIDTH]."""

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

from odegen import tech

# layer, colour and KLayout stipple, from the top down (KLayout paints the first layer last)
STYLE = (
    ("met4", "#a8a820", 5),        # light left hatch
    ("capm", "#e377c2", 3),        # sparse dots
    ("met3", "#17becf", 9),        # light right hatch
    ("met2", "#ff7f0e", 13),       # light cross-hatch
    ("met1", "#1f5fb4", 5),
    ("li", "#9467bd", 9),
    ("poly", "#d62728", 0),        # solid
    ("tap", "#1e6b2a", 2),         # dense dots
    ("diff", "#3cb043", 2),
    ("nwell", "#5a9e5a", 13),
    ("dnwell", "#8fb0d8", 3),
)


def draw(gds, png, width=1600):
    """Write png, width pixels wide and as high as the cell's aspect asks, from the top cell of gds."""
    gds, png = Path(gds), Path(png)
    if not gds.is_file():
        raise FileNotFoundError(f"no GDS {gds}")
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    if top is None or top.bbox().empty():
        raise ValueError(f"GDS {gds} has no drawn cell")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), False)
    view.clear_layers()
    for name, colour, stipple in STYLE:
        node = lay.LayerPropertiesNode()
        number, datatype = tech.LAYERS[name]
        node.source = f"{number}/{datatype}@{index + 1}"
        node.name = name
        node.fill_color = node.frame_color = int(colour[1:], 16)
        node.dither_pattern = stipple
        view.insert_layer(view.end_layers(), node)
    view.max_hier()

    box = top.dbbox().enlarged(1.0)
    height = max(1, round(width * box.height() / box.width()))
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(png), width, height, 0, 0, 0, box, False)
    return png


def main(argv):
    if len(argv) not in (3, 4):
        print("usage: python -m odegen.picture GDS PNG [WIDTH]")
        return 2
    try:
        path = draw(argv[1], argv[2], int(argv[3]) if len(argv) == 4 else 1600)
    except (OSError, RuntimeError, ValueError) as error:
        print(f"picture: {error}")
        return 1
    print(f"wrote {path} ({path.stat().st_size} bytes)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
