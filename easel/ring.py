from dataclasses import dataclass

import klayout.db as db

from . import route
from .route import rect
from .tech import RULES, DrawError, dbu

TAP = RULES["licon.1"] + 2 * RULES["licon.7"]
STRAP = 0.29      # li and met1 width over the ring
CLEARANCE = 0.5   # device diffusion and metal to the ring's inner edge


@dataclass
class Ring:
    kind: str          # "p" (p+ in substrate or p-well) or "n" (n+ in n-well)
    inner: db.Box      # inside edge of the tap
    outer: db.Box      # outside edge of the tap
    metal: db.Box      # outside edge of the met1 strap
    well: db.Box = None


def frame(cell, name, outer, width):
    """A closed frame of one layer, width wide, inside outer."""
    region = db.Region(outer) - db.Region(outer.enlarged(-width, -width))
    cell.shapes(route.layer(cell, name)).insert(region)
    return region


def ring(cell, inner, kind, well=True):
    """A closed tap ring whose inside edge is the box inner, with contacts, li and met1 all round."""
    if kind not in ("p", "n"):
        raise DrawError(f"a ring is p or n, not {kind!r}")
    tap = dbu(TAP)
    minimum = 2 * dbu(RULES["licon.1"])
    if inner.width() < minimum or inner.height() < minimum:
        raise DrawError("a ring needs an inside of at least 0.34 um each way")
    outer = inner.enlarged(tap, tap)
    frame(cell, "tap", outer, tap)
    implant = "psdm" if kind == "p" else "nsdm"
    grow = dbu(RULES["psd.5a"])
    frame(cell, implant, outer.enlarged(grow, grow), tap + 2 * grow)

    # CONTACTS, STRAPS
    contact, space = dbu(RULES["licon.1"]), dbu(RULES["licon.2"])
    mcon, mcon_space = dbu(RULES["ct.1"]), dbu(RULES["ct.2"])
    strap = dbu(STRAP)
    middle = (tap - strap) // 2
    strap_outer = outer.enlarged(-middle, -middle)
    frame(cell, "li", strap_outer, strap)
    frame(cell, "met1", strap_outer, strap)
    centre_line = strap_outer.enlarged(-strap // 2, -strap // 2)
    for size, gap, name, end in ((contact, space, "licon", dbu(RULES["li.5"])), (mcon, mcon_space, "mcon", dbu(RULES["m1.5"]))):
        sides = []
        low, high = strap_outer.left + end, strap_outer.right - end
        for y in (centre_line.bottom, centre_line.top):
            sides += [(x, y - size // 2) for x in route.cuts(low, high, size, gap)]
        low, high = centre_line.bottom + size // 2 + gap, centre_line.top - size // 2 - gap
        for x in (centre_line.left, centre_line.right):
            sides += [(x - size // 2, y) for y in route.cuts(low, high, size, gap)]
        for x, y in sides:
            rect(cell, name, x, y, x + size, y + size)
    made = Ring(kind, inner, outer, strap_outer)
    if kind == "n" and well:
        grow = dbu(RULES["hvdifftap.19"])
        made.well = rect(cell, "nwell", *box_edges(outer.enlarged(grow, grow)))
    return made


def around(cell, contents, kind):
    """A ring at the clearance around the box contents."""
    gap = dbu(CLEARANCE)
    return ring(cell, contents.enlarged(gap, gap), kind)


def box_edges(box):
    return box.left, box.bottom, box.right, box.top


def tub(cell, contents):
    """A deep n-well under contents, closed by an n-well ring with n+ taps; returns (dnwell, ring)."""
    inside, outside = dbu(RULES["nwell.6"]), dbu(RULES["nwell.5"])
    well = dbu(RULES["hvdifftap.19"])
    band = inside + outside
    tap = dbu(TAP)
    # the tap sits in the middle of the band, at least hvdifftap.19 from either well edge
    if band < tap + 2 * well:
        band = tap + 2 * well
    gap = dbu(CLEARANCE) + dbu(RULES["hvdifftap.20"] + RULES["hvdifftap.19"])
    deep = contents.enlarged(gap + inside, gap + inside)
    for side in (deep.width(), deep.height()):
        if side < dbu(RULES["dnwell.2"]):
            deep = deep.enlarged(dbu(RULES["dnwell.2"]), dbu(RULES["dnwell.2"]))
    rect(cell, "dnwell", *box_edges(deep))
    outer_well = deep.enlarged(outside, outside)
    frame(cell, "nwell", outer_well, band)
    inset = (band - tap) // 2
    inset -= inset % 5
    tap_outer = outer_well.enlarged(-inset, -inset)
    taps = ring(cell, tap_outer.enlarged(-tap, -tap), "n", well=False)
    taps.well = outer_well
    return deep, taps
