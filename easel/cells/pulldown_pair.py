import klayout.db as db

from .. import route
from ..mosfet import mosfet
from ..ring import STRAP, around
from ..route import rect
from ..stack import label_ports
from ..tech import dbu

SIZE = {"w": 4, "l": 0.5, "fingers": 2}
GAP = 1.0   # between the two rings


def draw(layout, top):
    """MS on the left and MR as its mirror image on the right, each in a p+ ring at VSSL."""
    row = mosfet(layout, f"{top.name}_row", "nfet_g5v0d10v5", drain="D", gate="G", source="VSSL", **SIZE)
    top.insert(db.CellInstArray(row.cell.cell_index(), db.Trans()))
    left = around(top, row.bbox(), "p")
    axis = left.outer.right + dbu(GAP) // 2
    mirror = db.Trans(db.Trans.M90, 2 * axis, 0)
    top.insert(db.CellInstArray(row.cell.cell_index(), mirror))
    right = around(top, row.bbox().transformed(mirror), "p")

    strap = dbu(STRAP)
    for guard, place in ((left, db.Trans()), (right, mirror)):
        route.tie(top, row.tracks["VSSL"].transformed(place), guard.metal, strap)
    rail = row.tracks["VSSL"]
    rect(top, "met2", left.metal.left, rail.bottom, right.metal.right, rail.top)

    pins = {}
    for suffix, place in (("S", db.Trans()), ("R", mirror)):
        pins[f"G{suffix}"] = ("met2", row.tracks["G"].transformed(place))
        pins[f"D{suffix}"] = ("met2", row.tracks["D"].transformed(place))
    side = left.metal
    pins["VSSL"] = ("met1", db.Box(side.left, side.bottom, side.right, side.bottom + strap))
    return pins


def build(layout, top):
    label_ports(top, draw(layout, top), ["GS", "GR", "DS", "DR", "VSSL"])
