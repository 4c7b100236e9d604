"""Supply grids: met5 bars over ring straps, joined to the straps by via stacks."""

import klayout.db as db

from .route import rect
from .tech import LAYERS, RULES, DrawError, dbu

PITCH = 3.0        # least distance between two stacks of one net, each way
STEP = 0.05        # the step in which a strap is searched for free places

# Each stack is a via on the strap, then square pads and cuts up to met5, each a (layer, half side).
# The met3 pad is 0.5 um square, over its m3.6 area; the others are as large as their cuts' enclosures ask.
CUTS = [("via", RULES["via.1a"] / 2), ("via2", RULES["via2.1a"] / 2), ("via3", RULES["via3.1"] / 2),
        ("via4", RULES["via4.1"] / 2)]
PADS = [("met2", RULES["via2.1a"] / 2 + RULES["via2.4a"], RULES["m2.2"]),
        ("met3", 0.25, RULES["m3.2"]),
        ("met4", RULES["via4.1"] / 2 + RULES["via4.4"], RULES["m4.2"])]
REACH = RULES["via4.1"] / 2 + RULES["m5.3"]    # met5 around a stack's centre


class Grid:
    """met5 bars of named supplies, and the stacks that join them to met1 straps below."""

    def __init__(self, top):
        self.top = top
        layout = top.layout()
        self.taken = {name: db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name]))) for name, _, _ in PADS}
        self.bars = {}
        self.stacks = {}

    def bar(self, net, left, bottom, right, top):
        """A met5 bar of net, at least m5.2 from every other net's bars."""
        box = db.Box(left, bottom, right, top)
        if min(box.width(), box.height()) < dbu(RULES["m5.1"]):
            raise DrawError(f"a {net} bar at {box} is narrower than m5.1")
        space = dbu(RULES["m5.2"])
        for other, boxes in self.bars.items():
            if other != net and any(box.enlarged(space - 1, space - 1).overlaps(drawn) for drawn in boxes):
                raise DrawError(f"the {net} bar at {box} comes within m5.2 of {other}")
        rect(self.top, "met5", box.left, box.bottom, box.right, box.top)
        self.bars.setdefault(net, []).append(box)
        return box

    def close(self):
        """Fill every gap narrower than m5.2 between one net's bars, and refuse a fill that comes within m5.2
        of another net. Call it once all bars are drawn, before the stacks."""
        half = dbu(RULES["m5.2"]) // 2 - 1    # a gap of m5.2 itself is left open
        closed = {}
        for net, boxes in self.bars.items():
            drawn = db.Region(boxes).merged()
            closed[net] = drawn.sized(half).sized(-half).merged()
            fill = closed[net] - drawn
            self.top.shapes(self.top.layout().layer(*LAYERS["met5"])).insert(fill)
            self.bars[net] = boxes + [polygon.bbox() for polygon in fill.each() if polygon.is_box()]
        space = dbu(RULES["m5.2"])
        for net, region in closed.items():
            for other, theirs in closed.items():
                if other > net and not region.separation_check(theirs, space).is_empty():
                    raise DrawError(f"{net} and {other} come within m5.2 once their gaps are filled")

    def fits(self, net, x, y):
        reach = dbu(REACH)
        footprint = db.Box(x - reach, y - reach, x + reach, y + reach)
        return db.Region(footprint).not_inside(db.Region(self.bars.get(net, [])).merged()).is_empty()

    def free(self, x, y):
        for name, size, space in PADS:
            pad = db.Box(x - dbu(size), y - dbu(size), x + dbu(size), y + dbu(size))
            grow = dbu(space) - 1
            if not self.taken[name].interacting(db.Region(pad.enlarged(grow, grow))).is_empty():
                return False
        return True

    def near(self, net, x, y):
        pitch = dbu(PITCH)
        return any(abs(x - px) < pitch and abs(y - py) < pitch for px, py in self.stacks.get(net, []))

    def stack(self, net, x, y):
        for name, size in CUTS:
            rect(self.top, name, x - dbu(size), y - dbu(size), x + dbu(size), y + dbu(size))
        for name, size, _ in PADS:
            self.taken[name].insert(rect(self.top, name, x - dbu(size), y - dbu(size), x + dbu(size), y + dbu(size)))
        self.stacks.setdefault(net, []).append((x, y))

    def join(self, net, strap, width, sides="blrt", mirror=False):
        """Stacks along the named sides of a ring's met1 strap (its outer box, width wide) up to net's bars.

        A side is searched from its middle outwards, and a place is taken where it is free on every metal,
        under a bar of net and at least PITCH from the net's other stacks. With mirror, each place is taken
        together with its mirror image about x = 0 (a mirrored cell's ring, or the other side of a symmetric
        ring) or not at all. Returns the number of stacks placed.
        """
        middle = width // 2
        inner = strap.enlarged(-middle, -middle)
        lines = {"b": (inner.left, inner.bottom, inner.right, inner.bottom),
                 "t": (inner.left, inner.top, inner.right, inner.top),
                 "l": (inner.left, inner.bottom, inner.left, inner.top),
                 "r": (inner.right, inner.bottom, inner.right, inner.top)}
        placed = 0
        for side in sides:
            placed += self.along(net, *lines[side], mirror)
        return placed

    def along(self, net, x0, y0, x1, y1, mirror):
        step = dbu(STEP)
        mid_x, mid_y = snap((x0 + x1) // 2), snap((y0 + y1) // 2)
        length = max(x1 - x0, y1 - y0)
        end = dbu(RULES["via.1a"] / 2 + RULES["via.5a"])
        offsets = [0]
        for offset in range(step, length // 2 - end + 1, step):
            offsets += [offset, -offset]
        placed = 0
        for offset in offsets:
            x, y = (mid_x + offset, mid_y) if y0 == y1 else (mid_x, mid_y + offset)
            places = [(x, y), (-x, y)] if mirror and x != 0 else [(x, y)]
            if len(places) == 2 and abs(2 * x) < dbu(PITCH):
                continue
            if all(not self.near(net, px, py) and self.fits(net, px, py) and self.free(px, py) for px, py in places):
                for px, py in places:
                    self.stack(net, px, py)
                placed += len(places)
        return placed


def snap(value):
    return value - value % 5
