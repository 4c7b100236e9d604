import klayout.db as db

from .. import route
from ..mirror import mirror
from ..ring import STRAP, around
from ..tech import dbu

OUTPUTS = ["OUT1", "OUT2", "OUT3"]


def build(layout, top):
    row = mirror(layout, f"{top.name}_row", "pfet_g5v0d10v5", w=4, l=1, fingers=4,
                 diode="IN", outputs=OUTPUTS, rail="VDDH")
    top.insert(db.CellInstArray(row.cell.cell_index(), db.Trans()))
    guard = around(top, row.bbox(), "n")
    route.tie(top, row.tracks["VDDH"], guard.metal, dbu(STRAP))
    for net in ["IN", *OUTPUTS]:
        route.pin(top, "met2", row.tracks[net], net)
    side = guard.metal
    route.pin(top, "met1", db.Box(side.left, side.bottom, side.right, side.bottom + dbu(STRAP)), "VDDH")
