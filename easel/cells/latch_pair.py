import klayout.db as db

from .. import route
from ..latch import latch
from ..ring import STRAP, around, tub
from ..route import rect
from ..tech import RULES, dbu

SIZE = {"w": 2, "l": 0.5, "fingers": 4}
RISER = 0.37    # met3 width: via2 and its via2.5 enclosure


def build(layout, top):
    """NMOS pair in the isolated p-well in its p+ ring, PMOS pair above it in the tub's n-well in its n+ ring.

    Both rows face their tracks inward, and two met3 risers join VX and VY across the rings.
    """
    lower = latch(layout, f"{top.name}_n", "nfet_g5v0d10v5", left="VX", right="VY", rail="VSSH", **SIZE)
    upper = latch(layout, f"{top.name}_p", "pfet_g5v0d10v5", left="VX", right="VY", rail="VDDH", **SIZE)
    top.insert(db.CellInstArray(lower.cell.cell_index(), db.Trans()))
    strap = dbu(STRAP)
    p_ring = around(top, lower.bbox(), "p")

    # PMOS ROW, MIRRORED ABOVE
    gap = dbu(RULES["hvdifftap.20"] + RULES["hvdifftap.19"]) + dbu(0.5)
    inner = upper.bbox().transformed(db.Trans(db.Trans.M0))
    clearance = dbu(0.5) + dbu(0.41)
    shift = p_ring.outer.top + gap + clearance - inner.bottom
    place = db.Trans(db.Trans.M0, 0, 0)
    place = db.Trans(0, shift) * place
    top.insert(db.CellInstArray(upper.cell.cell_index(), place))
    n_ring = around(top, upper.bbox().transformed(place), "n")
    upper_tracks = {net: box.transformed(place) for net, box in upper.tracks.items()}

    # TUB
    contents = p_ring.outer + n_ring.outer
    deep, tub_ring = tub(top, contents)
    reach = dbu(RULES["nwell.5"])
    rect(top, "nwell", deep.left - reach, n_ring.well.bottom, deep.right + reach, deep.top + reach)

    # SUPPLIES
    route.tie(top, lower.tracks["VSSH"], p_ring.metal, strap)
    route.tie(top, upper_tracks["VDDH"], tub_ring.metal, strap)
    route.tie(top, upper_tracks["VDDH"], n_ring.metal, strap)

    # CROSS-COUPLING RISERS
    riser = dbu(RISER)
    x = lower.tracks["VX"].left + dbu(0.6)
    for net in ("VX", "VY"):
        bottom, upper_box = lower.tracks[net], upper_tracks[net]
        y0, y1 = bottom.center().y, upper_box.center().y
        route.via2(top, x, y0)
        route.via2(top, x, y1)
        column = rect(top, "met3", x - riser // 2, min(y0, y1) - riser // 2, x + riser // 2, max(y0, y1) + riser // 2)
        route.pin(top, "met3", column, net)
        x += riser + dbu(RULES["m3.2"]) + dbu(0.2)

    side = p_ring.metal
    route.pin(top, "met1", db.Box(side.left, side.bottom, side.right, side.bottom + strap), "VSSH")
    side = tub_ring.metal
    route.pin(top, "met1", db.Box(side.left, side.bottom, side.right, side.bottom + strap), "VDDH")
