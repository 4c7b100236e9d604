import klayout.db as db
import pytest

from easel.cells import CELLS, build
from easel.tech import LABEL

PORTS = {
    "guard_ring_nfet": {"D", "G", "S", "B"},
    "guard_ring_pfet": {"D", "G", "S", "B"},
    "pmos_mirror_group": {"IN", "OUT1", "OUT2", "OUT3", "S2", "VDDH"},
    "latch_pair": {"VX", "VY", "VDDH", "VSSH"},
    "nmos_mirror_group": {"IN", "OUT1", "OUT2", "OUT3", "CLAMP", "S2", "VSSH", "VDDH"},
    "mux_pair": {"VX", "VY", "SEL", "SELB", "VA", "VB", "P5", "N5", "P10", "N10", "VDDH", "VSSH"},
    "output_buffer": {"VX", "VY", "VOUT", "VDDH", "VSSH"},
    "hsg_receiver": {"HSG", "SEL", "SELB", "VDDH", "VSSH"},
    "pulldown_pair": {"GS", "GR", "DS", "DR", "VSSL"},
    "pulse_generator": {"VIN", "GS", "GR", "VDDL", "VSSL"},
    "mux_level_shifter": {"VIN", "VDDL", "VSSL", "VDDH", "VSSH", "HSG", "VOUT",
                          "VX", "VY", "VA", "VB", "DS", "DR", "NS", "NR", "SEL"},
}


@pytest.mark.parametrize("name", sorted(CELLS))
def test_cell_is_flat_and_labels_every_port(name):
    layout, top = build(name)
    assert top.child_instances() == 0
    labels = set()
    for metal in LABEL.values():
        for shape in top.shapes(layout.layer(*metal)).each(db.Shapes.STexts):
            labels.add(shape.text_string)
    assert labels == PORTS[name]


def test_unknown_cell_is_refused():
    with pytest.raises(KeyError):
        build("nokit_cell")
