import klayout.db as db
import pytest

from easel.cells import build
from easel.tech import LABEL, LAYERS, PIN

PORTS = {"VIN", "VDDL", "VSSL", "VDDH", "VSSH", "HSG", "VOUT"}
INNER = {"VX", "VY", "VA", "VB", "DS", "DR", "NS", "NR"}


@pytest.fixture(scope="module")
def block():
    return build("mux_level_shifter")


def texts(layout, top):
    found = {}
    for metal, purpose in LABEL.items():
        for shape in top.shapes(layout.layer(*purpose)).each(db.Shapes.STexts):
            point = db.Point(shape.text.x, shape.text.y)
            pins = db.Region(top.shapes(layout.layer(*PIN[metal])))
            drawn = db.Region(top.shapes(layout.layer(*LAYERS[metal])))
            found[shape.text_string] = (metal, point, pins, drawn)
    return found


def on(region, point):
    return not region.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).is_empty()


def test_every_port_is_a_pin_on_its_metal(block):
    layout, top = block
    for net, (metal, point, pins, drawn) in texts(*block).items():
        if net in PORTS:
            assert on(pins, point) and on(drawn, point), net


def test_inner_nets_are_labelled_and_not_pins(block):
    found = texts(*block)
    assert INNER <= set(found)
    for net in INNER:
        metal, point, pins, drawn = found[net]
        assert on(drawn, point) and not on(pins, point), net


def test_one_tub(block):
    layout, top = block
    deep = db.Region(top.shapes(layout.layer(*LAYERS["dnwell"]))).merged()
    assert deep.count() == 1


def column(layout, top, net):
    """The met3 polygon under a net's label."""
    metal, point, _, drawn = texts(layout, top)[net]
    return drawn.merged().interacting(db.Region(db.Box(point, point).enlarged(1, 1)))


def test_interface_wires_are_a_mirror_pair(block):
    layout, top = block
    set_side, reset_side = column(*block, "DS"), column(*block, "DR")
    assert set_side.count() == 1 and reset_side.count() == 1
    assert (set_side.transformed(db.Trans(db.Trans.M90)) ^ reset_side).is_empty()


def test_vx_and_vy_tracks_match(block):
    layout, top = block
    vx, vy = column(*block, "VX").bbox(), column(*block, "VY").bbox()
    assert (vx.left, vx.right, vx.height()) == (vy.left, vy.right, vy.height())
