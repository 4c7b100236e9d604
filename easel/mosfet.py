from dataclasses import dataclass, field

import klayout.db as db

from . import route
from .route import rect
from .tech import RULES, DrawError, dbu, device, on_grid

SOURCE_DRAIN = 0.35       # contacted source/drain length between gates
LANE = 0.26               # met1 lane over every terminal, wide enough for a via
TRACK = 0.32              # met2 track height
TRACK_SPACE = 0.16
# poly contact to p+ diffusion: licon.9 to the psdm that psd.5a puts around it
HEAD_GAP = RULES["licon.9"] + RULES["psd.5a"]


@dataclass
class Finger:
    gate: str
    left: str
    right: str
    dummy: bool = False
    length: int = 0


BREAK = None        # a diffusion break between two islands of a row
ISLAND_GAP = 0.4    # diffusion to diffusion across a break, above hvdifftap.15a


@dataclass
class Row:
    """A drawn row: its cell, device, finger geometry and the met2 track of each net."""
    cell: db.Cell
    device: object
    width: int
    fingers: list
    tracks: dict = field(default_factory=dict)
    gates: list = field(default_factory=list)
    diffusions: list = field(default_factory=list)

    def bbox(self):
        return self.cell.bbox()


def check_size(name, w, l, fingers):
    """Refuse what cannot be drawn; returns (device, finger width, length) in database units."""
    kind = device(name)
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise DrawError(f"fingers must be a whole number of at least 1, not {fingers!r}")
    length = on_grid(l, "L")
    total = on_grid(w, "W")
    if length < on_grid(kind.lmin, "L"):
        raise DrawError(f"L = {l} um is under the {kind.lmin} um minimum of {name}")
    if total % fingers or (total // fingers) % 5:
        raise DrawError(f"W = {w} um does not split into {fingers} fingers on the 0.005 um grid")
    width = total // fingers
    if width < on_grid(kind.wmin, "W"):
        raise DrawError(f"W/nf = {width / 1000} um is under the {kind.wmin} um minimum of {name}")
    return kind, width, length


def draw_row(layout, name, kind, width, fingers, order, bars=()):
    """Draw fingers left to right, BREAK starting a new diffusion island; terminals go up to met2 tracks.

    Tracks are stacked above the gate contacts in the given net order, nearest first. An entry of order may be
    a tuple of nets that share one level, side by side, where their tracks do not overlap. Neighbouring gates
    of a net in bars are joined by an li bar over their contacts, and only the first of them takes a lane.
    """
    cell = layout.create_cell(name)
    # Lanes over a strip and a gate must clear each other, which short gates cannot give.
    shortest = min(finger.length for finger in fingers if finger is not BREAK)
    sd = max(dbu(SOURCE_DRAIN), 2 * (dbu(LANE) + dbu(RULES["m1.2"])) - shortest)
    contact = dbu(RULES["licon.1"])
    islands = [[]]
    for finger in fingers:
        if finger is BREAK:
            islands.append([])
        else:
            islands[-1].append(finger)
    if any(not island for island in islands):
        raise DrawError("a row has an empty island")

    # DIFFUSION
    strips, gate_boxes, x = [], [], 0
    diffusions = []
    for island in islands:
        start = x
        strips.append((x + sd // 2, island[0].left))
        x += sd
        for finger in island:
            gate_boxes.append((db.Box(x, 0, x + finger.length, width), finger))
            x += finger.length
            strips.append((x + sd // 2, finger.right))
            x += sd
        diffusions.append(rect(cell, "diff", start, 0, x, width))
        x += dbu(ISLAND_GAP)
    total = diffusions[-1].right

    # IMPLANTS
    implant = "nsdm" if kind.polarity == "n" else "psdm"
    grow = dbu(RULES["psd.5a"])
    rect(cell, implant, -grow, -grow, total + grow, width + grow)
    if kind.thick and kind.polarity == "n":
        tip = dbu(RULES["hvntm.3"])
        rect(cell, "hvntm", -tip, -tip, total + tip, width + tip)

    # SOURCE AND DRAIN CONTACTS
    lane = dbu(LANE) // 2
    enclosure = dbu(RULES["licon.5c"])
    mcon = dbu(RULES["ct.1"])
    terminals = []   # (x centre, bottom of its met1, net)
    for centre, net in strips:
        rows = route.cuts(enclosure, width - enclosure, contact, dbu(RULES["licon.2"]))
        for y in rows:
            rect(cell, "licon", centre - contact // 2, y, centre + contact // 2, y + contact)
        li_low, li_high = strap(rows[0], rows[-1] + contact)
        rect(cell, "li", centre - contact // 2, li_low, centre + contact // 2, li_high)
        tops = route.cuts(li_low, li_high, mcon, dbu(RULES["ct.2"]))
        for y in tops:
            rect(cell, "mcon", centre - mcon // 2, y, centre + mcon // 2, y + mcon)
        terminals.append((centre, tops[0] - dbu(RULES["m1.5"]), net))

    # GATES AND THEIR CONTACTS
    head_low = width + dbu(HEAD_GAP)
    head_high = head_low + contact
    poly_top = head_high + dbu(RULES["licon.8a"])
    li_low, li_high = strap(head_low, head_high)
    for index, (box, finger) in enumerate(gate_boxes):
        centre = box.center().x
        head = max(finger.length, contact + 2 * dbu(RULES["licon.8"]))
        rect(cell, "poly", box.left, -dbu(RULES["poly.8"]), box.right, poly_top)
        if head > finger.length:
            rect(cell, "poly", centre - head // 2, head_low - dbu(RULES["licon.8a"]), centre + head // 2, poly_top)
        rect(cell, "licon", centre - contact // 2, head_low, centre + contact // 2, head_high)
        rect(cell, "li", centre - contact // 2, li_low, centre + contact // 2, li_high)
        before = gate_boxes[index - 1] if index else None
        if before and finger.gate in bars and before[1].gate == finger.gate and box.left - before[0].right == sd:
            rect(cell, "li", before[0].center().x, li_low, centre, li_high)
            continue
        middle = (li_low + li_high) // 2
        rect(cell, "mcon", centre - mcon // 2, middle - mcon // 2, centre + mcon // 2, middle + mcon // 2)
        terminals.append((centre, middle - mcon // 2 - dbu(RULES["m1.5"]), finger.gate))
    grow = dbu(RULES["licon.15"])
    first, last = gate_boxes[0][0].center().x, gate_boxes[-1][0].center().x
    rect(cell, "npc", first - contact // 2 - grow, head_low - grow, last + contact // 2 + grow, head_high + grow)

    # TRACKS
    drawn = {terminal[2] for terminal in terminals}
    levels = [[net for net in (entry if isinstance(entry, tuple) else (entry,)) if net in drawn] for entry in order]
    levels = [level for level in levels if level]
    missing = drawn - {net for level in levels for net in level}
    if missing:
        raise DrawError(f"no track is ordered for {sorted(missing)}")
    row = Row(cell, kind, width, [finger for finger in fingers], gates=[box for box, _ in gate_boxes],
              diffusions=diffusions)
    track = dbu(TRACK)
    bottom = poly_top + dbu(0.3)
    reach = dbu(RULES["via.5a"]) + dbu(RULES["via.1a"]) // 2
    for position, level in enumerate(levels):
        low = bottom + position * (track + dbu(TRACK_SPACE))
        for net in level:
            reached = [terminal[0] for terminal in terminals if terminal[2] == net]
            row.tracks[net] = rect(cell, "met2", min(reached) - reach, low, max(reached) + reach, low + track)
        check_level(level, row.tracks)

    # LANES
    for centre, start, net in terminals:
        middle = row.tracks[net].center().y
        rect(cell, "met1", centre - lane, start, centre + lane, middle + reach)
        route.via1(cell, centre, middle)
    return row


def check_level(level, tracks):
    """Refuse tracks that share a level and would touch or overlap."""
    space = dbu(RULES["m2.2"])
    spans = sorted((tracks[net].left, tracks[net].right, net) for net in level)
    for (_left, right, net), (left, _right, other) in zip(spans, spans[1:]):
        if left - right < space:
            raise DrawError(f"the tracks of {net} and {other} share a level and come closer than {RULES['m2.2']} um")


def strap(low, high):
    """An li strap over contacts from low to high: li.5 enclosure at the ends and at least li.6 area."""
    end = dbu(RULES["li.5"])
    least = dbu(RULES["li.6"] / RULES["li.1"]) + 10
    span = max(high - low + 2 * end, least)
    middle = (low + high) // 2
    start = middle - span // 2
    start -= start % 5
    return start, start + span + (-span) % 5


def mosfet(layout, cell_name, name, w, l, fingers, drain="D", gate="G", source="S"):
    """One multi-finger device; W is the total width, as in the kit's schematic symbols."""
    kind, width, length = check_size(name, w, l, fingers)
    row = []
    for index in range(fingers):
        left, right = (source, drain) if index % 2 == 0 else (drain, source)
        row.append(Finger(gate, left, right, length=length))
    return draw_row(layout, cell_name, kind, width, row, [source, gate, drain])
