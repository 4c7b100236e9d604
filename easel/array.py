from .mosfet import BREAK, Finger, check_size, draw_row
from .tech import DrawError

DUMMY = "D"
GAP = "|"


def parse(pattern, devices):
    """Fingers for pattern, where devices maps each letter to its (drain, gate, source) nets.

    Neighbouring fingers share a diffusion, so the net on each strip must agree from both sides;
    GAP breaks the diffusion. A dummy takes the source net of the device beside it on both strips
    and its gate, and must stand next to that device's source, so that it is shorted and drops out of LVS.
    """
    if not isinstance(pattern, str) or not pattern:
        raise DrawError("the pattern is empty")
    unknown = sorted({letter for letter in pattern if letter not in (DUMMY, GAP) and letter not in devices})
    if unknown:
        raise DrawError(f"pattern {pattern!r} has letters with no device: {', '.join(unknown)}")
    for letter, (drain, _gate, source) in devices.items():
        if drain == source:
            raise DrawError(f"device {letter} has its drain and source on one net")
    fingers = []
    for number, island in enumerate(pattern.split(GAP)):
        if not island.strip(DUMMY):
            raise DrawError(f"pattern {pattern!r} has an island with no device")
        if number:
            fingers.append(BREAK)
        fingers += parse_island(pattern, island, devices)
    return fingers


def parse_island(pattern, island, devices):
    # strip nets: try both orientations of each finger, keeping every choice that agrees
    choices = [({}, None)]
    for index, letter in enumerate(island):
        grown = []
        for chosen, right in choices:
            for left_net, right_net, gate in options(island, index, devices):
                if right is not None and right != left_net:
                    continue
                grown.append(({**chosen, index: (left_net, right_net, gate)}, right_net))
        if not grown:
            raise DrawError(f"pattern {pattern!r}: {letter} at finger {index + 1} of {island!r} cannot share a "
                            f"diffusion with its neighbour; a dummy must stand next to a source")
        choices = unique(grown)
    chosen = choices[0][0]
    return [Finger(gate, left, right, island[index] == DUMMY)
            for index, (left, right, gate) in sorted(chosen.items())]


def options(island, index, devices):
    letter = island[index]
    if letter != DUMMY:
        drain, gate, source = devices[letter]
        return [(source, drain, gate), (drain, source, gate)]
    real = [position for position, other in enumerate(island) if other != DUMMY]
    beside = [position for position in (index - 1, index + 1) if position in real]
    if not beside:
        beside = [min(real, key=lambda position: abs(position - index))]
    sources = {devices[island[position]][2] for position in beside}
    if len(sources) != 1:
        raise DrawError(f"the dummy at finger {index + 1} of {island!r} has no single source to share")
    net = sources.pop()
    return [(net, net, net)]


def unique(choices):
    seen, kept = set(), []
    for chosen, right in choices:
        key = (tuple(sorted(chosen.items())), right)
        if key not in seen:
            seen.add(key)
            kept.append((chosen, right))
    return kept


def array(layout, cell_name, name, w, l, pattern, devices, order, bars=()):
    """A row of one device type. w and l are each device's total width and length, or dicts of them by letter.

    Every finger has one width, so a device's total width over its finger count must be the same for all.
    A dummy takes the length of the nearest device. order and bars go to draw_row.
    """
    fingers = parse(pattern, devices)
    letters = [letter for letter in pattern if letter != GAP]
    counts = {letter: letters.count(letter) for letter in sorted(set(letters)) if letter != DUMMY}
    widths = w if isinstance(w, dict) else {letter: w for letter in counts}
    lengths = l if isinstance(l, dict) else {letter: l for letter in counts}
    for given in (widths, lengths):
        if set(given) != set(counts):
            raise DrawError(f"sizes are given for {sorted(given)}, the pattern has {sorted(counts)}")
    drawn = {letter: check_size(name, widths[letter], lengths[letter], count) for letter, count in counts.items()}
    finger_widths = {width for _kind, width, _length in drawn.values()}
    if len(finger_widths) != 1:
        raise DrawError(f"pattern {pattern!r} gives its fingers unequal widths: {sorted(finger_widths)} nm")
    kind, width, _length = next(iter(drawn.values()))
    real = [position for position, letter in enumerate(letters) if letter != DUMMY]
    placed = [finger for finger in fingers if finger is not None]
    for position, finger in enumerate(placed):
        nearest = min(real, key=lambda other: abs(other - position))
        finger.length = drawn[letters[nearest]][2]
    return draw_row(layout, cell_name, kind, width, fingers, order, bars)


def chain(devices, counts):
    """A pattern that runs the devices in the given order, sharing a diffusion wherever the nets allow.

    Each device's fingers stand together; a device whose nets cannot meet the strip before it starts a new island.
    """
    pattern, end = "", None
    for letter, count in counts.items():
        drain, _gate, source = devices[letter]
        if end is not None and end not in (drain, source):
            pattern += GAP
            end = None
        start = end if end is not None else source
        other = drain if start == source else source
        pattern += letter * count
        end = start if count % 2 == 0 else other
    return pattern
