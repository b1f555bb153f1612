"""Draw a cell's GDS to a PNG with KLayout: python -m odegen.picture GDS PNG [WIDTH], or --kinds BUILD FOLDER.

KLayout paints the drawn layers in the colours and stipples of STYLE. For a
labelled picture, Pillow then writes each pin's net name over its pin, moved
aside where two names would overlap, and adds a strip below with the cell's
name, a scale bar and a swatch of each layer shown, painted by KLayout too.
With --kinds, one labelled picture is drawn for each primitive kind.
"""

import io
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay
from PIL import Image, ImageDraw, ImageFont, PngImagePlugin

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

# the metal layers that carry pins, with their pin and label layers
PIN_LAYERS = ("li", "met1", "met2", "met3", "met4", "met5")

# one small swept cell of each primitive kind, for the primitives document
KINDS = {
    "Mosfet": "mos_nfet_01v8_w2_l0p5_f8_d2_r2",
    "DiffPair": "pair_nfet_01v8_w4_l1_f8_d1_r2",
    "CascodeMirror": "mirror_nfet_01v8_w0p42_l0p15_lc0p15_f4_x1_d1",
    "MimArray": "mim_w4p38_l2_r4_c4_cspx4_cepx4_cenx4_csnx4_d1",
    "XhighPoString": "res_xhigh_po_w1p41_l5_s3_d2",
    "PnpArray": "pnp_05v5_w0p68_l0p68_3x3",
    "GuardRing": "guard_dnw_w0p41_pair_nfet_01v8_w4_l1_f8_d1_r2",
    "ShieldedRoute": "route_met2_w2_s2_sh2_v5_e20_n20",
}
KINDS_COMMAND = "python -m odegen.picture --kinds build doc/pictures"

# labelled pictures: the cell fits in WIDTH by at most this many pixels
MOST_HEIGHT = 900
FONT_SIZE = 17
SWATCH = (32, 20)


def load(gds):
    """The layout of gds and its top cell, or an error for a missing, unreadable or empty GDS."""
    gds = Path(gds)
    if not gds.is_file():
        raise FileNotFoundError(f"no GDS {gds}")
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    if top is None or top.bbox().empty():
        raise ValueError(f"GDS {gds} has no drawn cell")
    return layout, top


def style_view(view, index, names=None):
    """Give view one layer entry of STYLE for each drawn layer, or for those in names."""
    view.clear_layers()
    for name, colour, stipple in STYLE:
        if names is not None and name not in names:
            continue
        node = lay.LayerPropertiesNode()
        number, datatype = tech.LAYERS[name]
        node.source = f"{number}/{datatype}@{index + 1}"
        node.name = name
        node.fill_color = node.frame_color = int(colour[1:], 16)
        node.dither_pattern = stipple
        view.insert_layer(view.end_layers(), node)
    view.max_hier()


def new_view():
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    return view


def paint(view, box, width, height):
    """The part box (um) of view as a Pillow image of width by height pixels."""
    pixels = view.get_pixels_with_options(width, height, 0, 0, 0, box)
    return Image.open(io.BytesIO(pixels.to_png_data())).convert("RGB")


def draw(gds, png, width=1600, labels=False, legend=False):
    """Write png from the top cell of gds and return its path.

    Plain, the picture is width pixels wide and as high as the drawn layers'
    aspect asks. With labels or legend the cell fits in width by MOST_HEIGHT
    pixels, centred on a white canvas width pixels wide.
    """
    gds, png = Path(gds), Path(png)
    layout, top = load(gds)
    names = shown_layers(layout, top)
    if not names:
        raise ValueError(f"GDS {gds} draws none of the layers {', '.join(name for name, *_ in STYLE)}")
    view = new_view()
    index = view.load_layout(str(gds), False)
    style_view(view, index)

    # the drawn layers only, since the outline keeps up to 4.5 um of nothing round a deep n-well
    drawn = db.DBox()
    for name in names:
        drawn += top.dbbox_per_layer(layout.find_layer(*tech.LAYERS[name]))
    # room for the names of pins at the edge
    margin = max(1.0, 30 * (drawn.width() + 2) / width) if labels else 1.0
    box = drawn.enlarged(margin)
    scale = width / box.width()
    if labels or legend:
        scale = min(scale, MOST_HEIGHT / box.height())
    size = (max(1, round(box.width() * scale)), max(1, round(box.height() * scale)))
    image = paint(view, box, *size)

    if labels or legend:
        canvas = Image.new("RGB", (width, size[1]), "white")
        left = (width - size[0]) // 2
        canvas.paste(image, (left, 0))
        if labels:
            place_labels(canvas, pin_labels(layout, top), box, scale, left)
        if legend:
            canvas = add_legend(canvas, top.name, names, scale)
        image = canvas

    info = PngImagePlugin.PngInfo()
    info.add_text("Software", "odegen.picture")
    info.add_text("Source", gds.name)
    png.parent.mkdir(parents=True, exist_ok=True)
    image.save(png, pnginfo=info)
    return png


def shown_layers(layout, top):
    """The layers of STYLE that the cell draws, from the bottom up."""
    names = []
    for name, *_ in reversed(STYLE):
        index = layout.find_layer(*tech.LAYERS[name])
        if index is not None and not top.bbox_per_layer(index).empty():
            names.append(name)
    return names


def pin_labels(layout, top):
    """(net, x, y, pin box) in um for every label on a pin layer, the pin box being None where no pin holds the label."""
    found = []
    for name in PIN_LAYERS:
        label = layout.find_layer(*tech.LAYERS[name + "_label"])
        if label is None:
            continue
        pin = layout.find_layer(*tech.LAYERS[name + "_pin"])
        pins = []
        if pin is not None:
            shapes = top.begin_shapes_rec(pin)
            while not shapes.at_end():
                if shapes.shape().is_box() or shapes.shape().is_polygon():
                    pins.append(shapes.shape().dbbox().transformed(shapes.dtrans()))
                shapes.next()
        texts = top.begin_shapes_rec(label)
        while not texts.at_end():
            shape = texts.shape()
            if shape.is_text():
                point = texts.dtrans() * db.DPoint(shape.dtext.x, shape.dtext.y)
                holder = next((b for b in pins if b.contains(point)), None)
                found.append((shape.text_string, point.x, point.y, holder))
            texts.next()
    return found


def font(size=FONT_SIZE):
    return ImageFont.load_default(size=size)


def place_labels(canvas, labels, box, scale, left):
    """Write each net name over its pin on canvas, and return (net, box, pin point) in pixels for each.

    A name that would cover another is moved along its pin, and failing that
    to the nearest free place round it, with a leader line back to the pin.
    """
    pen = ImageDraw.Draw(canvas)
    face = font()
    placed = []
    for net, x, y, pin in sorted(labels, key=lambda label: (-label[2], label[1], label[0])):
        point = (left + (x - box.left) * scale, (box.top - y) * scale)
        x0, y0, x1, y1 = pen.textbbox((0, 0), net, font=face)
        size = (x1 - x0 + 8, y1 - y0 + 6)
        span = None
        if pin is not None:
            span = (left + (pin.left - box.left) * scale, (box.top - pin.top) * scale,
                    left + (pin.right - box.left) * scale, (box.top - pin.bottom) * scale)
        taken = [spot for _, spot, _ in placed]
        spot = next((s for s in spots(point, size, span, canvas.size) if not any(overlap(s, t) for t in taken)),
                    clamp(centred(point, size), canvas.size))
        placed.append((net, spot, point))

    # leaders first, so that no line crosses a name
    for net, spot, point in placed:
        if not inside(point, spot):
            end = (min(max(point[0], spot[0]), spot[2]), min(max(point[1], spot[1]), spot[3]))
            pen.line((point, end), fill="#202020", width=1)
            pen.ellipse((point[0] - 3, point[1] - 3, point[0] + 3, point[1] + 3), fill="#202020")
    for net, spot, point in placed:
        pen.rounded_rectangle(spot, radius=3, fill="white", outline="#202020")
        pen.text(((spot[0] + spot[2]) / 2, (spot[1] + spot[3]) / 2), net, fill="black", font=face, anchor="mm")
    return placed


def spots(point, size, span, canvas):
    """Places for a name of size at point, nearest first: on the point, along the pin span, then round the point."""
    w, h = size
    yield clamp(centred(point, size), canvas)
    if span is not None:
        along = 0 if span[2] - span[0] > span[3] - span[1] else 1
        step = (w + 4, h + 4)[along]
        for k in range(1, 40):
            shift = (k + 1) // 2 * step * (1 if k % 2 else -1)
            centre = list(point)
            centre[along] += shift
            if not span[along] <= centre[along] <= span[along + 2]:
                continue
            yield clamp(centred(centre, size), canvas)
    rounds = [(i, j) for i in range(-4, 5) for j in range(-6, 7) if (i, j) != (0, 0)]
    for i, j in sorted(rounds, key=lambda step: ((step[0] * (w + 6)) ** 2 + (step[1] * (h + 6)) ** 2, step)):
        yield clamp(centred((point[0] + i * (w + 6), point[1] + j * (h + 6)), size), canvas)


def centred(point, size):
    return (point[0] - size[0] / 2, point[1] - size[1] / 2, point[0] + size[0] / 2, point[1] + size[1] / 2)


def inside(point, rect):
    return rect[0] <= point[0] <= rect[2] and rect[1] <= point[1] <= rect[3]


def clamp(rect, size):
    x0, y0, x1, y1 = rect
    dx = max(0, -x0) - max(0, x1 - (size[0] - 1))
    dy = max(0, -y0) - max(0, y1 - (size[1] - 1))
    return (x0 + dx, y0 + dy, x1 + dx, y1 + dy)


def overlap(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def swatches(names):
    """One KLayout-painted swatch of SWATCH pixels for each layer in names."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("legend")
    pitch = 2 * SWATCH[0]
    for i, name in enumerate(names):
        cell.shapes(layout.layer(*tech.LAYERS[name])).insert(db.Box(i * pitch, 0, i * pitch + SWATCH[0], SWATCH[1]))
    view = new_view()
    # one nm to the pixel, so each box is exactly a swatch
    index = view.show_layout(layout, False)
    style_view(view, index, names)
    image = paint(view, db.DBox(0, 0, len(names) * pitch / 1000, SWATCH[1] / 1000), len(names) * pitch, SWATCH[1])
    return [image.crop((i * pitch, 0, i * pitch + SWATCH[0], SWATCH[1])) for i in range(len(names))]


def scale_bar(scale, greatest):
    """The longest round length in um whose bar is at most greatest pixels."""
    length = 0.1
    for value in (0.1, 0.2, 0.5, 1, 2, 5, 10, 20, 50, 100, 200, 500, 1000):
        if value * scale <= greatest:
            length = value
    return length


def add_legend(canvas, name, names, scale):
    """canvas with a strip below: the cell's name and a scale bar, then a swatch and name of each layer shown."""
    face = font()
    pen = ImageDraw.Draw(canvas)
    line = pen.textbbox((0, 0), "Mg", font=face)[3] + 10
    width = canvas.width
    items = [(image, layer, f"{layer} {tech.LAYERS[layer][0]}/{tech.LAYERS[layer][1]}")
             for image, layer in zip(swatches(names), names)]
    spans = [SWATCH[0] + 8 + round(pen.textlength(text, font=face)) + 28 for *_, text in items]

    rows, row, used = [], [], 0
    for item, span in zip(items, spans):
        if row and used + span > width - 24:
            rows.append(row)
            row, used = [], 0
        row.append((item, span))
        used += span
    if row:
        rows.append(row)

    strip = 12 + line + len(rows) * (SWATCH[1] + 12) + 8
    result = Image.new("RGB", (width, canvas.height + strip), "white")
    result.paste(canvas, (0, 0))
    pen = ImageDraw.Draw(result)
    top = canvas.height
    pen.line((0, top + 1, width, top + 1), fill="#909090", width=1)

    # cell name and scale bar
    pen.text((12, top + 10), name, fill="black", font=face)
    length = scale_bar(scale, width / 6)
    bar = length * scale
    x1 = width - 12
    text = f"{length:g} um"
    x0 = x1 - bar
    y = top + 10 + line / 2
    pen.line((x0, y, x1, y), fill="black", width=3)
    pen.line((x0, y - 5, x0, y + 5), fill="black", width=2)
    pen.line((x1, y - 5, x1, y + 5), fill="black", width=2)
    pen.text((x0 - 8, y), text, fill="black", font=face, anchor="rm")

    # layers
    y = top + 12 + line
    for row in rows:
        x = 12
        for (image, layer, label), span in row:
            result.paste(image, (x, y))
            pen.rectangle((x, y, x + SWATCH[0] - 1, y + SWATCH[1] - 1), outline="#606060")
            pen.text((x + SWATCH[0] + 8, y + SWATCH[1] / 2), label, fill="black", font=face, anchor="lm")
            x += span
        y += SWATCH[1] + 12
    return result


def draw_kinds(build, folder, width=1200):
    """One labelled picture of each primitive kind from the GDS under build, and folder/README.md naming them."""
    build, folder = Path(build), Path(folder)
    sources = {kind: build / "gds" / f"{cell}.gds" for kind, cell in KINDS.items()}
    missing = [str(path) for path in sources.values() if not path.is_file()]
    if missing:
        raise FileNotFoundError("no GDS " + ", ".join(missing))

    paths = [draw(gds, folder / f"{kind}.png", width, labels=True, legend=True) for kind, gds in sources.items()]
    lines = [f"Generated by odegen.picture (`make pictures`, which runs `{KINDS_COMMAND}` after `make build`); do not edit.",
             "",
             "| Picture | Primitive | Cell |",
             "|---|---|---|"]
    lines += [f"| {kind}.png | `{kind}` | `{cell}` |" for kind, cell in KINDS.items()]
    (folder / "README.md").write_text("\n".join(lines) + "\n")
    return paths


def main(argv):
    try:
        if len(argv) == 4 and argv[1] == "--kinds":
            paths = draw_kinds(argv[2], argv[3])
        elif len(argv) in (3, 4) and not argv[1].startswith("-"):
            paths = [draw(argv[1], argv[2], int(argv[3]) if len(argv) == 4 else 1600)]
        else:
            print("usage: python -m odegen.picture GDS PNG [WIDTH]\n"
                  "       python -m odegen.picture --kinds BUILD FOLDER")
            return 2
    except (OSError, RuntimeError, ValueError) as error:
        print(f"picture: {error}")
        return 1
    for path in paths:
        print(f"wrote {path} ({path.stat().st_size} bytes)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
