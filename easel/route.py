import klayout.db as db

from .tech import LABEL, LAYERS, PIN, RULES, dbu


def layer(cell, name):
    return cell.layout().layer(*LAYERS[name])


def rect(cell, name, x0, y0, x1, y1):
    box = db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
    cell.shapes(layer(cell, name)).insert(box)
    return box


def cuts(start, stop, size, space):
    """Lower edges of as many cuts of size as fit between start and stop, centred (at least one)."""
    pitch = size + space
    count = max(1, (stop - start + space) // pitch)
    used = count * pitch - space
    first = start + (stop - start - used) // 2
    first -= first % 5
    return [first + index * pitch for index in range(count)]


def via1(cell, x, y):
    """A via centred on (x, y); met1 is narrow across x, so that it fits a 0.26 um lane."""
    half = dbu(RULES["via.1a"]) // 2
    narrow = half + dbu(RULES["via.4a"])
    wide = half + dbu(RULES["via.5a"])
    rect(cell, "via", x - half, y - half, x + half, y + half)
    rect(cell, "met1", x - narrow, y - wide, x + narrow, y + wide)
    rect(cell, "met2", x - wide, y - wide, x + wide, y + wide)


def landed(cell, x, y, cut, size, lower, lower_enclosure, upper, upper_enclosure):
    """A square cut centred on (x, y) with square landing pads on the metals below and above it."""
    half = dbu(size) // 2
    for name, reach in ((cut, half), (lower, half + dbu(lower_enclosure)), (upper, half + dbu(upper_enclosure))):
        rect(cell, name, x - reach, y - reach, x + reach, y + reach)


def via2(cell, x, y):
    landed(cell, x, y, "via2", RULES["via2.1a"], "met2", RULES["via2.4"], "met3", RULES["via2.5"])


def via3(cell, x, y):
    landed(cell, x, y, "via3", RULES["via3.1"], "met3", RULES["via3.5"], "met4", RULES["m4.3"])


def label(cell, metal, box, net):
    """A text on a metal of the top cell, naming an inner net without making it a pin."""
    centre = box.center()
    cell.shapes(cell.layout().layer(*LABEL[metal])).insert(db.Text(net, db.Trans(centre.x, centre.y)))


def pin(cell, metal, box, net):
    """A pin shape and its text on a metal of the top cell."""
    layout = cell.layout()
    cell.shapes(layout.layer(*PIN[metal])).insert(box)
    centre = box.center()
    cell.shapes(layout.layer(*LABEL[metal])).insert(db.Text(net, db.Trans(centre.x, centre.y)))


def tie(cell, track, strap, width):
    """Stretch a met2 track across both sides of a ring's met1 strap and drop a via on each side."""
    left = strap.left + width // 2
    right = strap.right - width // 2
    middle = track.center().y
    reach = dbu(RULES["via.5a"]) + dbu(RULES["via.1a"]) // 2
    rect(cell, "met2", left - reach, track.bottom, right + reach, track.top)
    via1(cell, left, middle)
    via1(cell, right, middle)
