import klayout.db as db

from . import route
from .ring import CLEARANCE, STRAP, TAP, around
from .ring import tub as deep_tub
from .route import rect
from .tech import RULES, DrawError, dbu

RISER = 0.37    # met3 width: via2 and its via2.5 enclosure
RISER_SPACE = 0.5


def floating(top, lower=None, upper=None, risers=(), low="VSSH", high="VDDH", tub=True):
    """Place an NMOS row (lower) and a mirrored PMOS row (upper) in one deep n-well tub.

    The NMOS row sits in the isolated p-well inside its p+ ring at low, the PMOS row above it in the tub's
    n-well inside its own n+ ring at high. Both rows face their tracks inward, and a met3 riser joins each
    net of risers across the rings. With tub=False the rows and rings are drawn bare, for a block that
    places several cells in one tub of its own. Returns the pins placed: {net: (metal, box)}.
    """
    return stack(top, lower, upper, risers, low, high, tub=tub)


def stack(top, lower=None, upper=None, risers=(), low="VSSL", high="VDDL", tub=False):
    """The same rows and rings on the substrate, or in a tub."""
    strap = dbu(STRAP)
    pins, rings, tracks = {}, [], {}
    if lower:
        top.insert(db.CellInstArray(lower.cell.cell_index(), db.Trans()))
        p_ring = around(top, lower.bbox(), "p")
        route.tie(top, lower.tracks[low], p_ring.metal, strap)
        rings.append(p_ring)
        pins[low] = ("met1", bottom_side(p_ring.metal, strap))
        pins[f"ring:{low}"] = ("met1", p_ring.metal)
    if upper:
        mirrored = upper.bbox().transformed(db.Trans(db.Trans.M0))
        base = rings[0].outer.top if lower else 0
        # p+ taps to n+ taps: hvdifftap.20 to the n-well, hvdifftap.19 inside it, and a clearance
        apart = dbu(RULES["hvdifftap.20"] + RULES["hvdifftap.19"]) + dbu(CLEARANCE)
        gap = apart + dbu(TAP) + dbu(CLEARANCE)
        place = db.Trans(0, base + gap - mirrored.bottom) * db.Trans(db.Trans.M0, 0, 0)
        top.insert(db.CellInstArray(upper.cell.cell_index(), place))
        n_ring = around(top, upper.bbox().transformed(place), "n")
        tracks = {net: box.transformed(place) for net, box in upper.tracks.items()}
        route.tie(top, tracks[high], n_ring.metal, strap)
        rings.append(n_ring)
        pins[f"ring:{high}"] = ("met1", n_ring.metal)

    # TUB
    if tub:
        contents = rings[0].outer
        for ring in rings[1:]:
            contents += ring.outer
        deep, tub_ring = deep_tub(top, contents)
        if upper:
            reach = dbu(RULES["nwell.5"])
            rect(top, "nwell", deep.left - reach, n_ring.well.bottom, deep.right + reach, deep.top + reach)
            route.tie(top, tracks[high], tub_ring.metal, strap)
        pins[high] = ("met1", bottom_side(tub_ring.metal, strap))
    elif upper:
        pins[high] = ("met1", bottom_side(n_ring.metal, strap))

    # RISERS
    if risers:
        for net, x in riser_places(risers, lower.tracks, tracks):
            y0, y1 = lower.tracks[net].center().y, tracks[net].center().y
            for track, row_tracks in ((lower.tracks[net], lower.tracks), (tracks[net], tracks)):
                stretch(top, track, x, row_tracks.values())
            route.via2(top, x, y0)
            route.via2(top, x, y1)
            width = dbu(RISER)
            column = rect(top, "met3", x - width // 2, min(y0, y1) - width // 2, x + width // 2, max(y0, y1) + width // 2)
            pins[net] = ("met3", column)

    # ONE-ROW NETS
    for row_tracks in (lower.tracks if lower else {}, tracks):
        for net, box in row_tracks.items():
            pins.setdefault(net, ("met2", box))
    return pins


def riser_places(nets, lower, upper):
    """Each riser as near as it can stand to the middle of its two tracks, at least a riser pitch apart."""
    pitch = dbu(RISER) + dbu(RISER_SPACE)
    wanted = sorted(((lower[net].center().x + upper[net].center().x) // 2, net) for net in nets)
    placed, last = [], None
    for x, net in wanted:
        x = x if last is None else max(x, last + pitch)
        x -= x % 5
        placed.append((net, x))
        last = x
    return placed


def stretch(top, track, x, others=()):
    """Stretch a met2 track sideways, where needed, to take a via2 at x, clear of the others on its level."""
    pad = dbu(0.2)
    if track.left > x - pad or track.right < x + pad:
        left, right = min(track.left, x - pad), max(track.right, x + pad)
        space = dbu(RULES["m2.2"])
        for other in others:
            beside = other != track and other.bottom == track.bottom
            if beside and other.left < right + space and left < other.right + space:
                raise DrawError("a riser stretches a track into another track on its level")
        rect(top, "met2", left, track.bottom, right, track.top)


def bottom_side(metal, strap):
    return db.Box(metal.left, metal.bottom, metal.right, metal.bottom + strap)


def label_ports(top, pins, ports):
    for net in ports:
        metal, box = pins[net]
        route.pin(top, metal, box, net)
