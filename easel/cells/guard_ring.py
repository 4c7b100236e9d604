import klayout.db as db

from .. import route
from ..mosfet import mosfet
from ..ring import STRAP, around
from ..tech import dbu

SIZE = {"w": 4, "l": 0.5, "fingers": 4}


def single(layout, top, name, kind):
    row = mosfet(layout, f"{top.name}_row", name, **SIZE)
    top.insert(db.CellInstArray(row.cell.cell_index(), db.Trans()))
    guard = around(top, row.bbox(), kind)
    for net in ("D", "G", "S"):
        route.pin(top, "met2", row.tracks[net], net)
    side = guard.metal
    route.pin(top, "met1", db.Box(side.left, side.bottom, side.right, side.bottom + dbu(STRAP)), "B")


def nfet(layout, top):
    single(layout, top, "nfet_g5v0d10v5", "p")


def pfet(layout, top):
    single(layout, top, "pfet_g5v0d10v5", "n")
