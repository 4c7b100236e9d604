import klayout.db as db

from .. import route
from ..grid import Grid
from ..ring import STRAP, tub
from ..route import rect
from ..stack import label_ports, stretch
from ..tech import LAYERS, RULES, DrawError, dbu
from . import (hsg_receiver, latch_pair, mux_pair, nmos_mirror_group, output_buffer, pmos_mirror_group,
               pulldown_pair, pulse_generator)

GAP = 1.2               # between cells in the tub, and between its rows
WIRE = 0.4              # met3 and met4 width
PITCH = 0.8             # met4 track pitch in the channel
TUB_TO_PULLDOWN = 2.0   # tub n-well to the pulldowns' p+ rings
PULLDOWN_TO_PULSE = 1.5
BRIDGE = 1.0            # met1 ties between rings
FRAME = 2.0             # met5 VDDH frame over the tub ring
LINK = 2.0              # met5 VSSH links at both ends of the channel
STRIP = 1.8             # met5 strips over ring straps

# Channel tracks from the bottom. VX and VY each lie between their own half's switch nodes, five tracks
# apart, because the latch's flip doubles any capacitance between them. NS and NR cross the axis for the
# NMOS interlock, next to the groups that they join.
CHANNEL = ["NS", "NR", "P5", "VX", "N5", "SELB", "SEL", "N10", "VY", "P10"]
PORTS = ["VIN", "VDDL", "VSSL", "VDDH", "VSSH", "HSG", "VOUT"]

# Sizes of the four mirror groups, each its cell's own unless a variant is drawn
SET_PMOS = pmos_mirror_group.DEVICES
RESET_PMOS = pmos_mirror_group.DEVICES
SET_NMOS = nmos_mirror_group.DEVICES
RESET_NMOS = nmos_mirror_group.DEVICES


class Part:
    """A placed cell: its box and its pins in the block's coordinates."""

    def __init__(self, top, cell, pins, trans):
        top.insert(db.CellInstArray(cell.cell_index(), trans))
        self.cell = cell
        self.trans = trans
        self.box = cell.bbox().transformed(trans)
        self.pins = {net: (metal, box.transformed(trans)) for net, (metal, box) in pins.items()}

    def pin(self, net):
        return self.pins[net][1]


def part(layout, top, name, draw, **options):
    cell = layout.create_cell(f"{top.name}_{name}")
    return cell, draw(layout, cell, **options)


def put(top, drawn, mirror=False, left=None, right=None, bottom=None, top_edge=None, flip=False):
    """Place a drawn cell with one side on a given x and its bottom (or top) on a given y."""
    cell, pins = drawn
    turn = db.Trans(db.Trans.M90) if mirror else db.Trans(db.Trans.M0) if flip else db.Trans()
    box = cell.bbox().transformed(turn)
    dx = left - box.left if left is not None else right - box.right
    dy = bottom - box.bottom if bottom is not None else top_edge - box.top
    return Part(top, cell, pins, db.Trans(dx, dy) * turn)


def snap(value):
    return value - value % 5


class Wiring:
    """met3 verticals and met4 tracks, placed so that no two nets' met3 come closer than m3.2."""

    def __init__(self, top):
        self.top = top
        self.met3 = db.Region(top.begin_shapes_rec(top.layout().layer(*LAYERS["met3"])))
        self.width = dbu(WIRE)
        self.space = dbu(RULES["m3.2"])
        self.vias = {}

    def column(self, x, y0, y1):
        half = self.width // 2
        return db.Box(x - half, min(y0, y1) - half, x + half, max(y0, y1) + half)

    def free(self, box):
        return self.met3.interacting(db.Region(box.enlarged(self.space - 1, self.space - 1))).is_empty()

    def take(self, box):
        rect(self.top, "met3", box.left, box.bottom, box.right, box.top)
        self.met3.insert(box)

    def places(self, track):
        """x positions along a met2 track that a via2 can take, from its left end."""
        margin = dbu(RULES["via2.1a"]) // 2 + dbu(RULES["via2.4"])
        return list(range(snap(track.left + margin) + 5, track.right - margin + 1, 50))

    def drop(self, pairs):
        """One met3 column for each (met2 track, to y) in pairs, the second at the mirror x of the first.

        Each column starts on a via2 on its track, and the x taken is the first that is free for every pair.
        """
        first = pairs[0][0]
        for x in self.places(first):
            spots = [(x if index == 0 else -x, track, to) for index, (track, to) in enumerate(pairs)]
            if all(track.left + self.width // 2 <= spot <= track.right - self.width // 2 for spot, track, _ in spots) and \
                    all(self.free(self.column(spot, track.center().y, to)) for spot, track, to in spots):
                for spot, track, to in spots:
                    self.take(self.column(spot, track.center().y, to))
                    route.via2(self.top, spot, track.center().y)
                return [spot for spot, _, _ in spots]
        # A group resized on one side only has no mirror place, so each column then finds its own.
        if len(pairs) > 1:
            return [self.drop([pair])[0] for pair in pairs]
        raise DrawError(f"no free place for a met3 column from the met2 track at {first}")

    def extend(self, riser, to):
        """A riser's met3 carried straight down or up to y."""
        box = db.Box(riser.left, min(riser.bottom, to - self.width // 2), riser.right, max(riser.top, to + self.width // 2))
        others = self.met3 - self.met3.interacting(db.Region(riser))
        if not others.interacting(db.Region(box.enlarged(self.space - 1, self.space - 1))).is_empty():
            raise DrawError(f"the riser at {riser} cannot reach y {to}")
        self.take(box)
        return riser.center().x

    def via(self, net, x, y):
        route.via3(self.top, x, y)
        self.vias.setdefault(net, []).append(x)

    def track(self, net, y, span=None):
        xs = span or self.vias[net]
        half = self.width // 2
        return rect(self.top, "met4", min(xs) - half, y - half, max(xs) + half, y + half)


def build(layout, top):
    # FLOATING CELLS, BARE
    set_pmos = part(layout, top, "set_pmos", pmos_mirror_group.draw, devices=SET_PMOS)
    reset_pmos = part(layout, top, "reset_pmos", pmos_mirror_group.draw, devices=RESET_PMOS)
    set_nmos = part(layout, top, "set_nmos", nmos_mirror_group.draw, tub=False, devices=SET_NMOS)
    reset_nmos = part(layout, top, "reset_nmos", nmos_mirror_group.draw, tub=False, devices=RESET_NMOS)
    centre = [part(layout, top, name, module.draw, tub=False)
              for name, module in (("mux", mux_pair), ("latch", latch_pair), ("buffer", output_buffer),
                                   ("receiver", hsg_receiver))]

    # ROWS: the set half on the left, the reset half its mirror image on the right
    half = dbu(GAP) // 2
    gap = 2 * half
    row1 = [put(top, set_pmos, right=-half, bottom=0), put(top, reset_pmos, mirror=True, left=half, bottom=0)]
    row1_top = max(cell.box.top for cell in row1)
    row2 = [put(top, set_nmos, right=-half, bottom=row1_top + gap),
            put(top, reset_nmos, mirror=True, left=half, bottom=row1_top + gap)]
    row2_top = max(cell.box.top for cell in row2)
    pitch = dbu(PITCH)
    tracks = {net: row2_top + gap + index * pitch for index, net in enumerate(CHANNEL)}
    channel_top = tracks[CHANNEL[-1]] + gap

    # The centre cells stand with their PMOS wells on one line, so that one n-well joins them to the tub ring.
    depths = [well_bottom(cell) - cell.bbox().bottom for cell, _ in centre]
    well_line = channel_top + max(depths)
    width = sum(cell.bbox().width() for cell, _ in centre) + gap * (len(centre) - 1)
    x = snap(-width // 2)
    row3 = []
    for (cell, pins), depth in zip(centre, depths):
        row3.append(put(top, (cell, pins), left=x, bottom=well_line - depth))
        x = row3[-1].box.right + gap
    mux, latch, buffer, receiver = row3

    # TUB
    contents = db.Box()
    for cell in row1 + row2 + row3:
        contents += cell.box
    deep, tub_ring = tub(top, contents)
    reach = dbu(RULES["nwell.5"])
    rect(top, "nwell", deep.left - reach, deep.bottom - reach, deep.right + reach, row1_top)
    rect(top, "nwell", deep.left - reach, well_line, deep.right + reach, deep.top + reach)

    # PULLDOWNS AND PULSE GENERATOR, on the substrate below the tub
    pulldown_cell = part(layout, top, "pulldown", pulldown_pair.draw)
    pins = pulldown_cell[1]
    axis = (pins["DS"][1].center().x + pins["DR"][1].center().x) // 2
    below = deep.bottom - reach - dbu(TUB_TO_PULLDOWN)
    pulldown = put(top, pulldown_cell, left=pulldown_cell[0].bbox().left - axis, top_edge=below)
    pulse_cell = part(layout, top, "pulse", pulse_generator.draw)
    pins = pulse_cell[1]
    middle = (pins["GS"][1].center().x + pins["GR"][1].center().x) // 2
    pulse = put(top, pulse_cell, left=pulse_cell[0].bbox().left - middle,
                top_edge=pulldown.box.bottom - dbu(PULLDOWN_TO_PULSE), flip=True)

    # SUPPLY TIES
    strap = dbu(STRAP)
    bridge = dbu(BRIDGE)
    middle = strap // 2
    tub_low, tub_high = tub_ring.metal.bottom + middle, tub_ring.metal.top - middle
    for cell in row1:
        ring = cell.pin("ring:VDDH")
        for x in (ring.left + 4 * bridge, ring.right - 4 * bridge):
            rect(top, "met1", x - bridge // 2, tub_low, x + bridge // 2, ring.bottom + middle)
    for cell in row3:
        ring = cell.pin("ring:VDDH")
        for x in (ring.left + 4 * bridge, ring.right - 4 * bridge):
            rect(top, "met1", x - bridge // 2, ring.top - middle, x + bridge // 2, tub_high)
    for cell in row2:
        ring = cell.pin("ring:VSSH")
        for other in row3:
            above = other.pin("ring:VSSH")
            low, high = max(ring.left, above.left) + 2 * bridge, min(ring.right, above.right) - 2 * bridge
            if low < high:
                x = snap((low + high) // 2)
                rect(top, "met1", x - bridge // 2, ring.top - middle, x + bridge // 2, above.bottom + middle)
    for left_cell, right_cell in zip(row3, row3[1:]):
        left_ring, right_ring = left_cell.pin("ring:VSSH"), right_cell.pin("ring:VSSH")
        y = max(left_ring.bottom, right_ring.bottom) + middle
        rect(top, "met1", left_ring.right - middle, y - middle, right_ring.left + middle, y + middle)
    low_side, pulse_side = pulldown.pin("VSSL"), pulse.pin("VSSL")
    for x in (low_side.left + bridge, low_side.right - bridge):
        rect(top, "met1", x - bridge // 2, pulse_side.center().y, x + bridge // 2, low_side.center().y)

    # SIGNAL WIRING
    wiring = Wiring(top)

    # pulse generator to the pulldown gates, straight up from its risers
    for net in ("GS", "GR"):
        riser, gate = pulse.pin(net), pulldown.pin(net)
        x = wiring.extend(riser, gate.center().y)
        route.via2(top, x, gate.center().y)
        stretch(top, gate, x, tracks_of(pulldown))

    # pulldown drains to the PMOS diodes, a mirror pair
    for net, pmos in (("DS", row1[0]), ("DR", row1[1])):
        drain, diode = pulldown.pin(net), pmos.pin("IN")
        x = snap(drain.center().x)
        box = wiring.column(x, drain.center().y, diode.center().y)
        wiring.take(box)
        route.via2(top, x, drain.center().y)
        # the drain's own met2 is too short for via2.4a, so the landing is widened along the row
        reach = dbu(RULES["via2.1a"]) // 2 + dbu(RULES["via2.4a"])
        rect(top, "met2", x - reach, drain.bottom, x + reach, drain.top)
        route.via2(top, x, diode.center().y)
        stretch(top, diode, x, tracks_of(pmos))
        route.label(top, "met3", box, net)

    # PMOS mirror feeds to the NMOS diodes
    set_x = wiring.drop([(row1[0].pin("OUT3"), row2[0].pin("IN").center().y),
                         (row1[1].pin("OUT3"), row2[1].pin("IN").center().y)])
    for x, cell, net in zip(set_x, row2, ("NS", "NR")):
        route.via2(top, x, cell.pin("IN").center().y)
        route.label(top, "met3", wiring.column(x, cell.pin("IN").center().y, cell.pin("IN").center().y), net)

    # NMOS interlock: each group's OUT3 onto the other group's diode
    for ends in ((("IN", "NS"), ("IN", "NR")), (("OUT3", "NR"), ("OUT3", "NS"))):
        xs = wiring.drop([(cell.pin(pin), tracks[net]) for cell, (pin, net) in zip(row2, ends)])
        for x, (_pin, net) in zip(xs, ends):
            wiring.via(net, x, tracks[net])

    # release clamps: the set group's gate on VY, the reset group's on VX
    xs = wiring.drop([(row2[0].pin("CLAMP"), tracks["VY"]), (row2[1].pin("CLAMP"), tracks["VX"])])
    for x, net in zip(xs, ("VY", "VX")):
        wiring.via(net, x, tracks[net])

    # centre cells' risers down to the channel
    for cell, nets in ((mux, ["VX", "VY", "SEL", "SELB"]), (latch, ["VX", "VY"]), (buffer, ["VX", "VY"]),
                       (receiver, ["SEL", "SELB"])):
        for net in nets:
            x = wiring.extend(cell.pin(net), tracks[net])
            wiring.via(net, x, tracks[net])
    for net in ("P5", "N5", "P10", "N10"):
        x, = wiring.drop([(mux.pin(net), tracks[net])])
        wiring.via(net, x, tracks[net])

    # mirror group outputs up to the channel, set and reset halves alike
    for (set_cell, set_pin, set_net), (reset_cell, reset_pin, reset_net) in (
            ((row2[0], "OUT1", "VX"), (row2[1], "OUT1", "VY")),
            ((row2[0], "OUT2", "VX"), (row2[1], "OUT2", "VY")),
            ((row2[0], "S2", "N5"), (row2[1], "S2", "N10")),
            ((row1[0], "OUT1", "VY"), (row1[1], "OUT1", "VX")),
            ((row1[0], "OUT2", "VY"), (row1[1], "OUT2", "VX")),
            ((row1[0], "S2", "P5"), (row1[1], "S2", "P10"))):
        xs = wiring.drop([(set_cell.pin(set_pin), tracks[set_net]), (reset_cell.pin(reset_pin), tracks[reset_net])])
        for x, net in zip(xs, (set_net, reset_net)):
            wiring.via(net, x, tracks[net])

    # tracks, VX and VY over one span
    pair = wiring.vias["VX"] + wiring.vias["VY"]
    for net in CHANNEL:
        box = wiring.track(net, tracks[net], pair if net in ("VX", "VY") else None)
        if net in ("VX", "VY", "SEL"):
            route.label(top, "met4", box, net)
    for net in ("VA", "VB"):
        route.label(top, "met3", mux.pin(net), net)

    # SUPPLY GRID
    supplies = supply_grid(top, tub_ring, row1, row2, row3, pulse, row2_top, channel_top)

    # PORTS
    # VDDH's pin is the frame's bottom side, VSSH's the strip along the channel's top, VDDL's and VSSL's the
    # strips along the pulse generator's outer ring edges.
    pins = {
        "VIN": pulse.pins["VIN"], **{net: ("met5", box) for net, box in supplies.items()},
        "HSG": receiver.pins["HSG"], "VOUT": buffer.pins["VOUT"],
    }
    label_ports(top, pins, PORTS)

    # Thick oxide covers the tub and the pulldowns, and stays off the pulse generator.
    thick = db.Box(tub_ring.well.left, pulldown.box.bottom, tub_ring.well.right, tub_ring.well.top)
    return [thick]


def supply_grid(top, tub_ring, row1, row2, row3, pulse, row2_top, channel_top):
    """met5 strips over the rings' straps, each joined to its strap by via stacks.

    VDDH is a frame over the tub ring, and strips over the PMOS rings' outer edges and sides that join it.
    VSSH is a strip along the channel's top, with strips up the sides and along the lower edges of the
    centre cells' NMOS rings, joined at the channel's ends to strips over the outer ends of the NMOS mirror
    row's rings. No strip runs along that row's inner edge, under the channel's first tracks NS and NR.
    The low side has the same over the pulse generator. Strips cover the rings and leave the cells' insides
    bare, so that signal wires gain little capacitance. Two nets' strips leave m5.2 between them at the
    middle of the gap between their rows, so neither takes the ring edges that face that gap.
    Returns each supply's pin box: {net: box}.
    """
    grid = Grid(top)
    strap = dbu(STRAP)
    space = dbu(RULES["m5.2"]) // 2
    half = dbu(STRIP) // 2
    frame = dbu(FRAME)
    grow = (frame - strap) // 2
    outer = tub_ring.metal.enlarged(grow, grow)
    inner = outer.enlarged(-frame, -frame)
    side = inner.right - 2 * space
    lower_gap = snap((max(cell.box.top for cell in row1) + row2[0].box.bottom) // 2)
    upper_gap = snap((ring_span(row3, "VSSH").top + ring_span(row3, "VDDH").bottom) // 2)

    def lines(ring):
        return ring.enlarged(-(strap // 2), -(strap // 2))

    def strip(net, x0, y0, x1, y1, clip=None):
        """A strip, cut to x within clip of the axis and kept m5.1 wide inwards."""
        if clip:
            least = dbu(RULES["m5.1"])
            if x0 < -clip:
                x0 = -clip
                x1 = max(x1, x0 + least)
            if x1 > clip:
                x1 = clip
                x0 = min(x0, x1 - least)
        return grid.bar(net, x0, y0, x1, y1)

    # VDDH
    pins = {"VDDH": grid.bar("VDDH", outer.left, outer.bottom, outer.right, outer.bottom + frame)}
    grid.bar("VDDH", outer.left, outer.bottom, inner.left, outer.top)
    grid.bar("VDDH", inner.right, outer.bottom, outer.right, outer.top)
    grid.bar("VDDH", outer.left, outer.top - frame, outer.right, outer.top)
    for cell in row1:
        ring = lines(cell.pin("ring:VDDH"))
        strip("VDDH", ring.left - half, outer.bottom, ring.right + half, ring.bottom + half)
        for x in (ring.left, ring.right):
            strip("VDDH", x - half, outer.bottom, x + half, lower_gap - space)
    for cell in row3:
        ring = lines(cell.pin("ring:VDDH"))
        strip("VDDH", ring.left - half, ring.top - half, ring.right + half, outer.top)
        for x in (ring.left, ring.right):
            strip("VDDH", x - half, upper_gap + space, x + half, outer.top)

    # VSSH
    edge = lines(row2[0].pin("ring:VSSH")).top
    outside = lines(row2[1].pin("ring:VSSH")).right
    for sign in (-1, 1):
        grid.bar("VSSH", sign * (outside - half), edge - half, sign * side, edge + half)
        grid.bar("VSSH", sign * (outside - half), lower_gap + space, sign * (outside + half), edge + half)
    bottom = min(lines(cell.pin("ring:VSSH")).bottom for cell in row3) - half
    if bottom < channel_top - half:
        raise DrawError("a centre cell's NMOS ring reaches into the channel")
    pins["VSSH"] = grid.bar("VSSH", -side, bottom, side, bottom + 2 * half)
    for cell in row3:
        ring = lines(cell.pin("ring:VSSH"))
        strip("VSSH", ring.left - half, bottom, ring.right + half, ring.bottom + half, clip=side)
        for x in (ring.left, ring.right):
            strip("VSSH", x - half, bottom, x + half, upper_gap - space, clip=side)
    link = dbu(LINK)
    tracks_end = max(abs(x) for box in channel_boxes(top, row2_top, channel_top) for x in (box.left, box.right))
    if side - link < tracks_end + space:
        raise DrawError("the channel leaves no room for the VSSH links at its ends")
    for x in (-side, side - link):
        grid.bar("VSSH", x, edge, x + link, bottom + 2 * half)

    # THE LOW SIDE: VSSL along the pulse generator's NMOS ring, VDDL along its PMOS ring
    vssl_ring, vddl_ring = lines(pulse.pin("ring:VSSL")), lines(pulse.pin("ring:VDDL"))
    pulse_gap = snap((vssl_ring.bottom + vddl_ring.top) // 2)
    pins["VSSL"] = grid.bar("VSSL", vssl_ring.left - half, vssl_ring.top - half, vssl_ring.right + half,
                            vssl_ring.top + half)
    for x in (vssl_ring.left, vssl_ring.right):
        grid.bar("VSSL", x - half, pulse_gap + space, x + half, vssl_ring.top + half)
    pins["VDDL"] = grid.bar("VDDL", vddl_ring.left - half, vddl_ring.bottom - half, vddl_ring.right + half,
                            vddl_ring.bottom + half)
    for x in (vddl_ring.left, vddl_ring.right):
        grid.bar("VDDL", x - half, vddl_ring.bottom - half, x + half, pulse_gap - space)
    grid.close()

    # STACKS
    grid.join("VDDH", tub_ring.metal, strap, "btl", mirror=True)
    grid.join("VDDH", row1[0].pin("ring:VDDH"), strap, mirror=True)
    grid.join("VSSH", row2[0].pin("ring:VSSH"), strap, mirror=True)
    for cell in row3:
        grid.join("VSSH", cell.pin("ring:VSSH"), strap)
        grid.join("VDDH", cell.pin("ring:VDDH"), strap)
    grid.join("VSSL", pulse.pin("ring:VSSL"), strap)
    grid.join("VDDL", pulse.pin("ring:VDDL"), strap)
    return pins


def channel_boxes(top, bottom, upper):
    """The met4 tracks between two heights."""
    tracks = db.Region(top.begin_shapes_rec(top.layout().layer(*LAYERS["met4"])))
    return [box for box in (polygon.bbox() for polygon in tracks.merged().each())
            if box.bottom >= bottom and box.top <= upper]


def ring_span(row, net):
    """The box that spans the rings of net over a row of cells."""
    boxes = db.Box()
    for cell in row:
        boxes += cell.pin(f"ring:{net}")
    return boxes


def tracks_of(placed):
    return [box for metal, box in placed.pins.values() if metal == "met2"]


def well_bottom(cell):
    wells = db.Region(cell.begin_shapes_rec(cell.layout().layer(*LAYERS["nwell"])))
    return wells.bbox().bottom
