import klayout.db as db
import pytest

from odegen.drawing import Drawing
from odegen.picture import draw, main


def small_gds(path):
    drawing = Drawing("picture_case")
    drawing.rect("nwell", 0, 0, 3000, 2000)
    drawing.rect("tap", 500, 500, 1000, 1500)
    drawing.rect("met1", 500, 500, 2500, 1000)
    drawing.write_gds(path)
    return path


def test_writes_a_png(tmp_path):
    png = draw(small_gds(tmp_path / "case.gds"), tmp_path / "case.png", width=300)
    data = png.read_bytes()
    assert data.startswith(b"\x89PNG")
    assert len(data) > 100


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
