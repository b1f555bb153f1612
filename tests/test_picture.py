import klayout.db as db
import pytest
from PIL import Image

import odegen
from odegen import picture
from odegen.drawing import Drawing
from odegen.picture import draw, main
from odegen.sweep import CELLS


def small_gds(path):
    drawing = Drawing("picture_case")
    drawing.rect("nwell", 0, 0, 3000, 2000)
    drawing.rect("tap", 500, 500, 1000, 1500)
    drawing.rect("met1", 500, 500, 2500, 1000)
    drawing.write_gds(path)
    return path


def pinned_gds(path):
    """Two met3 pins side by side, a met1 pin across the bottom, and poly without a pin."""
    drawing = Drawing("pinned_case")
    drawing.pin("IN", "met3", 1000, 1000, 1500, 9000)
    drawing.pin("OUT", "met3", 8500, 1000, 9000, 9000)
    drawing.pin("VSS", "met1", 0, 0, 10000, 500)
    drawing.rect("poly", 3000, 3000, 7000, 7000)
    drawing.write_gds(path)
    return path


def dark(image, box):
    """Count of near-black pixels of image in box."""
    return sum(image.crop(box).convert("L").histogram()[:80])


def colours(image):
    return {colour for _, colour in image.getcolors(maxcolors=1 << 24)}


def test_writes_a_png(tmp_path):
    png = draw(small_gds(tmp_path / "case.gds"), tmp_path / "case.png", width=300)
    data = png.read_bytes()
    assert data.startswith(b"\x89PNG")
    assert len(data) > 100
    with Image.open(png) as image:
        assert image.width == 300
        assert image.text["Software"] == "odegen.picture"
        assert image.text["Source"] == "case.gds"


def test_missing_gds_fails(tmp_path, capsys):
    assert main(["picture", str(tmp_path / "none.gds"), str(tmp_path / "none.png")]) == 1
    assert "no GDS" in capsys.readouterr().out
    assert not (tmp_path / "none.png").exists()


def test_garbled_gds_fails(tmp_path):
    gds = small_gds(tmp_path / "case.gds")
    gds.write_bytes(gds.read_bytes()[:100])
    assert main(["picture", str(gds), str(tmp_path / "case.png")]) == 1
    assert not (tmp_path / "case.png").exists()


def test_empty_gds_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("empty")
    layout.write(str(tmp_path / "empty.gds"))
    with pytest.raises(ValueError):
        draw(tmp_path / "empty.gds", tmp_path / "empty.png")


def test_gds_without_a_pictured_layer_fails(tmp_path, capsys):
    drawing = Drawing("cuts_only")
    drawing.rect("licon", 0, 0, 170, 170)
    drawing.write_gds(tmp_path / "cuts.gds")
    assert main(["picture", str(tmp_path / "cuts.gds"), str(tmp_path / "cuts.png")]) == 1
    assert "draws none of the layers" in capsys.readouterr().out
    assert not (tmp_path / "cuts.png").exists()


def test_bad_arguments_print_the_usage(capsys):
    assert main(["picture"]) == 2
    assert main(["picture", "--kinds", "build"]) == 2
    assert main(["picture", "--other", "a", "b"]) == 2
    assert "usage" in capsys.readouterr().out


def test_pin_labels_are_read_with_their_pins(tmp_path):
    layout = db.Layout()
    layout.read(str(pinned_gds(tmp_path / "pinned.gds")))
    labels = sorted(picture.pin_labels(layout, layout.top_cell()))
    assert [(net, x, y) for net, x, y, _ in labels] == [("IN", 1.25, 5.0), ("OUT", 8.75, 5.0), ("VSS", 5.0, 0.25)]
    assert labels[0][3] == db.DBox(1.0, 1.0, 1.5, 9.0)
    assert labels[2][3] == db.DBox(0, 0, 10.0, 0.5)


def test_a_label_without_its_pin_is_still_read(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("loose")
    cell.shapes(layout.layer(70, 20)).insert(db.Box(0, 0, 1000, 1000))
    cell.shapes(layout.layer(70, 5)).insert(db.Text("X", db.Trans(db.Vector(500, 500))))
    assert picture.pin_labels(layout, cell) == [("X", 0.5, 0.5, None)]


def test_labels_are_drawn_over_their_pins(tmp_path):
    gds = pinned_gds(tmp_path / "pinned.gds")
    labelled = draw(gds, tmp_path / "labelled.png", 600, labels=True)
    with Image.open(labelled) as image:
        # the drawn 10 um by 9 um with 1 um round it, more than the 30 px (0.6 um) that the names need
        margin = 1.0
        scale = 600 / (10.0 + 2 * margin)
        assert image.size == (600, round((9.0 + 2 * margin) * scale))
        for x, y in ((1.25, 5.0), (8.75, 5.0), (5.0, 0.25)):
            px, py = (x + margin) * scale, (9.0 + margin - y) * scale
            assert dark(image, (px - 12, py - 8, px + 12, py + 8)) > 15
        # no name where no pin is
        px, py = (5.0 + margin) * scale, (9.0 + margin - 8.0) * scale
        assert dark(image, (px - 12, py - 8, px + 12, py + 8)) == 0


def test_names_that_would_overlap_are_moved_apart():
    canvas = Image.new("RGB", (400, 300), "white")
    box = db.DBox(0, 0, 20, 15)
    labels = [("SHIELD", 10.0, 7.6, None), ("SIG", 10.0, 7.5, None), ("SHIELD", 10.0, 7.4, None)]
    placed = picture.place_labels(canvas, labels, box, 20.0, 0)
    spots = [spot for _, spot, _ in placed]
    assert all(not picture.overlap(a, b) for i, a in enumerate(spots) for b in spots[i + 1:])

    # the first stays on its point, the others get a leader back to theirs
    assert picture.inside(placed[0][2], spots[0])
    assert not picture.inside(placed[1][2], spots[1])
    assert not picture.inside(placed[2][2], spots[2])


def test_a_name_moves_along_its_pin_before_leaving_it():
    canvas = Image.new("RGB", (400, 400), "white")
    box = db.DBox(0, 0, 20, 20)
    pin = db.DBox(9.5, 2.0, 10.5, 18.0)
    placed = picture.place_labels(canvas, [("A", 10.0, 10.0, pin), ("B", 10.0, 10.0, pin)], box, 20.0, 0)
    (_, first, point), (_, second, _) = placed
    assert picture.inside(point, first)
    assert not picture.overlap(first, second)
    # moved straight up or down, and still over the pin
    assert second[0] == first[0] and second[2] == first[2]
    middle = (second[1] + second[3]) / 2
    assert 2.0 * 20 <= 400 - middle <= 18.0 * 20


def test_a_name_at_the_edge_stays_on_the_canvas():
    canvas = Image.new("RGB", (200, 100), "white")
    placed = picture.place_labels(canvas, [("VSUB", 0.0, 0.0, None)], db.DBox(0, 0, 10, 5), 20.0, 0)
    x0, y0, x1, y1 = placed[0][1]
    assert 0 <= x0 and x1 <= 199 and 0 <= y0 and y1 <= 99


def test_swatches_are_painted_in_their_layers_colours():
    solid, hatched = picture.swatches(["poly", "met1"])
    assert solid.size == hatched.size == picture.SWATCH
    assert solid.getpixel((16, 10)) == (0xd6, 0x27, 0x28)
    assert {(0x1f, 0x5f, 0xb4), (255, 255, 255)} <= colours(hatched)


def test_legend_lists_the_drawn_layers_from_the_bottom_up(tmp_path):
    gds = small_gds(tmp_path / "case.gds")
    layout = db.Layout()
    layout.read(str(gds))
    assert picture.shown_layers(layout, layout.top_cell()) == ["nwell", "tap", "met1"]

    plain = draw(gds, tmp_path / "plain.png", 600)
    legend = draw(gds, tmp_path / "legend.png", 600, legend=True)
    with Image.open(plain) as before, Image.open(legend) as after:
        assert after.width == 600 and after.height > before.height
        strip = colours(after.crop((0, after.height - 40, 600, after.height)))
    # the tap swatch's dots, and no layer the cell does not draw
    assert (0x1e, 0x6b, 0x2a) in strip
    assert (0xd6, 0x27, 0x28) not in strip


def test_legend_wraps_onto_more_rows():
    canvas = Image.new("RGB", (300, 100), "white")
    names = [name for name, *_ in picture.STYLE]
    narrow = picture.add_legend(canvas, "case", names, 10.0)
    wide = picture.add_legend(Image.new("RGB", (3000, 100), "white"), "case", names, 10.0)
    assert narrow.height > wide.height


@pytest.mark.parametrize("scale, length", [(100.0, 0.5), (10.0, 5), (1.0, 50), (0.5, 100)])
def test_scale_bar_is_the_longest_round_length_that_fits(scale, length):
    assert picture.scale_bar(scale, 99.0) == length


def test_one_swept_cell_of_each_primitive_kind():
    kinds = {name for name in odegen.__all__ if name != "DesignError"}
    assert set(picture.KINDS) == kinds
    swept = {cell.name: type(cell).__name__ for cell in CELLS}
    for kind, name in picture.KINDS.items():
        assert swept.get(name) == kind, name


def test_kinds_draws_each_picture_and_names_its_generator(tmp_path):
    wanted = set(picture.KINDS.values())
    for cell in CELLS:
        if cell.name in wanted:
            cell.emit(tmp_path / "build")
    assert main(["picture", "--kinds", str(tmp_path / "build"), str(tmp_path / "pictures")]) == 0

    for kind in picture.KINDS:
        with Image.open(tmp_path / "pictures" / f"{kind}.png") as image:
            assert image.width == 1200
            assert image.height <= picture.MOST_HEIGHT + 200
            assert image.text["Source"] == f"{picture.KINDS[kind]}.gds"
    first = (tmp_path / "pictures" / "README.md").read_text().splitlines()[0]
    assert first.startswith("Generated by odegen.picture")
    assert picture.KINDS_COMMAND in first


def test_kinds_fails_on_a_missing_gds_and_draws_nothing(tmp_path, capsys):
    wanted = set(picture.KINDS.values()) - {picture.KINDS["PnpArray"]}
    for cell in CELLS:
        if cell.name in wanted:
            cell.emit(tmp_path / "build")
    assert main(["picture", "--kinds", str(tmp_path / "build"), str(tmp_path / "pictures")]) == 1
    out = capsys.readouterr().out
    assert "no GDS" in out and picture.KINDS["PnpArray"] in out
    assert not (tmp_path / "pictures").exists()
