import pytest

from odegen import tech
from odegen.drawing import Drawing
from odegen.fingers import spread
from views import covered, lef_shapes, overlap


def test_off_grid_edge_is_refused():
    drawing = Drawing("probe")
    with pytest.raises(ValueError):
        drawing.rect("met1", 0, 0, 102, 200)


def test_unknown_layer_is_refused():
    with pytest.raises(KeyError):
        Drawing("probe").rect("met9", 0, 0, 100, 100)


def test_lef_keeps_every_metal_under_pin_or_obs(tmp_path):
    drawing = Drawing("probe")
    drawing.pin("A", "met3", 0, 0, 400, 1000)
    drawing.rect("met1", 0, 0, 300, 300)
    drawing.rect("met2", 500, 0, 800, 300)
    drawing.rect("poly", 0, 0, 150, 500)
    drawing.write_lef(tmp_path / "probe.lef")
    text = (tmp_path / "probe.lef").read_text()
    pin, obs = text.split("  OBS")
    assert "RECT 0.000 0.000 0.400 1.000" in pin
    assert "LAYER met1 ;\n      RECT 0.000 0.000 0.300 0.300" in obs
    assert "LAYER met2 ;\n      RECT 0.500 0.000 0.800 0.300" in obs
    assert "poly" not in text
    # the outline keeps met3 0.2 um and met2 0.14 um inside it
    assert "SIZE 1.140 BY 1.400" in text


def offset_probe():
    """A cell far from the origin with a blocked device area, a pin beside it and a ring pin around both."""
    x, y = 41230, 57115
    drawing = Drawing("probe")
    drawing.rect("poly", x + 1000, y + 1000, x + 3000, y + 2000)
    drawing.rect("met2", x + 1200, y + 1200, x + 2800, y + 1500)
    drawing.block(x + 900, y + 900, x + 3100, y + 2100)
    drawing.pin("A", "met3", x + 3400, y + 900, x + 3800, y + 2100)
    drawing.rect("met2", x + 2800, y + 1200, x + 3800, y + 1500)
    for box in ((x, y, x + 4500, y + 400), (x, y + 2600, x + 4500, y + 3000),
                (x, y, x + 400, y + 3000), (x + 4100, y, x + 4500, y + 3000)):
        drawing.pin("B", "met1", *box)
    drawing.rect("met1", x + 400, y + 1400, x + 900, y + 1600)
    return drawing


def test_lef_blocks_every_routing_layer_over_the_device_area(tmp_path):
    drawing = offset_probe()
    drawing.write_lef(tmp_path / "probe.lef")
    _, obs = lef_shapes(tmp_path / "probe.lef")
    x, y = 41230, 57115
    area = (x + 900, y + 900, x + 3100, y + 2100)
    for layer in tech.LEF_LAYERS.values():
        assert covered(area, [box for name, box in obs if name == layer]), layer
    assert ("met2", (x + 2800, y + 1200, x + 3800, y + 1500)) in obs
    assert ("met2", (x + 1200, y + 1200, x + 2800, y + 1500)) not in obs


def test_lef_leaves_every_pin_open(tmp_path):
    drawing = offset_probe()
    drawing.write_lef(tmp_path / "probe.lef")
    pins, obs = lef_shapes(tmp_path / "probe.lef")
    assert {net for net, _, _ in pins} == {"A", "B"}
    assert len(pins) == 5
    for net, layer, box in pins:
        assert not any(name == layer and overlap(box, other) for name, other in obs), (net, layer, box)


def test_pin_in_a_blocked_area_is_refused(tmp_path):
    drawing = offset_probe()
    drawing.pin("C", "met4", 42330, 58215, 42630, 58515)
    with pytest.raises(ValueError):
        drawing.write_lef(tmp_path / "probe.lef")


def test_spread_centres_cuts():
    assert spread(0, 510, 170, 340) == [0, 340]
    assert spread(0, 300, 170, 340) == [65]


def test_spread_fails_without_room():
    with pytest.raises(ValueError):
        spread(0, 165, 170, 340)


def test_an_obstruction_closes_one_layer_only(tmp_path):
    drawing = Drawing("probe")
    drawing.pin("A", "met2", 0, 0, 500, 200)
    drawing.rect("met2", 500, 0, 3000, 200)
    drawing.rect("met1", 0, 0, 3000, 3000)
    drawing.obstruct("met2", 500, -300, 3000, 500)
    drawing.write_lef(tmp_path / "probe.lef")
    pins, obs = lef_shapes(tmp_path / "probe.lef")
    assert [box for layer, box in obs if layer == "met2"] == [(500, -300, 3000, 500)]
    assert [box for layer, box in obs if layer == "met1"] == [(0, 0, 3000, 3000)]
    assert not [layer for layer, _ in obs if layer not in ("met1", "met2")]
    assert pins == [("A", "met2", (0, 0, 500, 200))]


def test_a_pin_in_an_obstruction_is_refused(tmp_path):
    drawing = Drawing("probe")
    drawing.pin("A", "met2", 0, 0, 500, 200)
    drawing.obstruct("met2", 400, 0, 3000, 200)
    with pytest.raises(ValueError):
        drawing.write_lef(tmp_path / "probe.lef")


def test_an_obstruction_needs_a_routing_layer():
    with pytest.raises(KeyError):
        Drawing("probe").obstruct("via2", 0, 0, 100, 100)
