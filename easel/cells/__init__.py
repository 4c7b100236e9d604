import sys

import klayout.db as db

from ..tech import DBU, LAYERS, RULES, dbu
from ..route import rect
from . import (guard_ring, hsg_receiver, latch_pair, mux_level_shifter, mux_pair, nmos_mirror_group, output_buffer,
               pmos_mirror_group, pulldown_pair, pulse_generator)

CELLS = {
    "guard_ring_nfet": guard_ring.nfet,
    "guard_ring_pfet": guard_ring.pfet,
    "pmos_mirror_group": pmos_mirror_group.build,
    "latch_pair": latch_pair.build,
    "nmos_mirror_group": nmos_mirror_group.build,
    "mux_pair": mux_pair.build,
    "output_buffer": output_buffer.build,
    "hsg_receiver": hsg_receiver.build,
    "pulldown_pair": pulldown_pair.build,
    "pulse_generator": pulse_generator.build,
    "mux_level_shifter": mux_level_shifter.build,
}


def build(name):
    """A new Layout holding the flat cell name."""
    if name not in CELLS:
        raise KeyError(f"no cell {name!r}; EASEL builds {', '.join(CELLS)}")
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(name)
    thick = CELLS[name](layout, top)
    top.flatten(True)
    finish(top, thick)
    return layout, top


def finish(top, thick=None):
    """Merge each layer and cover thick-oxide work with hvi: the boxes in thick, or the whole cell if None."""
    layout = top.layout()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype in (5, 16):
            continue
        region = db.Region(top.shapes(index))
        top.shapes(index).clear()
        top.shapes(index).insert(region.merged())
    margin = dbu(RULES["hvdifftap.22"])
    for box in [top.bbox()] if thick is None else thick:
        box = box.enlarged(margin, margin)
        rect(top, "hvi", box.left, box.bottom, box.right, box.top)


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: python -m easel.cells CELL OUT.gds")
    layout, top = build(argv[1])
    options = db.SaveLayoutOptions()
    options.select_cell(top.cell_index())
    layout.write(argv[2], options)


if __name__ == "__main__":
    main(sys.argv)
