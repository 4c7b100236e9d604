from .mosfet import Finger, check_size, draw_row
from .tech import DrawError

DUMMY = "D"


def parse(pattern, devices):
    """Fingers for pattern, where devices maps each letter to its (drain, gate, source) nets.

    Neighbouring fingers share a diffusion, so the net on each strip must agree from both sides.
    A dummy takes the source net of the device beside it on both strips and its gate, and must stand
    next to that device's source, so that it is shorted and drops out of LVS.
    """
    if not isinstance(pattern, str) or not pattern:
        raise DrawError("the pattern is empty")
    unknown = sorted({letter for letter in pattern if letter != DUMMY and letter not in devices})
    if unknown:
        raise DrawError(f"pattern {pattern!r} has letters with no device: {', '.join(unknown)}")
    if set(pattern) == {DUMMY}:
        raise DrawError(f"pattern {pattern!r} holds only dummies")
    for letter, (drain, _gate, source) in devices.items():
        if drain == source:
            raise DrawError(f"device {letter} has its drain and source on one net")

    # strip nets: try both orientations of each finger, keeping every choice that agrees
    choices = [({}, None)]
    for index, letter in enumerate(pattern):
        grown = []
        for chosen, right in choices:
            for left_net, right_net, gate in options(pattern, index, devices):
                if right is not None and right != left_net:
                    continue
                grown.append(({**chosen, index: (left_net, right_net, gate)}, right_net))
        if not grown:
            raise DrawError(f"pattern {pattern!r}: finger {index + 1} ({letter}) cannot share a diffusion "
                            f"with its neighbour; a dummy must stand next to a source")
        choices = unique(grown)
    chosen = choices[0][0]
    return [Finger(gate, left, right, pattern[index] == DUMMY)
            for index, (left, right, gate) in sorted(chosen.items())]


def options(pattern, index, devices):
    letter = pattern[index]
    if letter != DUMMY:
        drain, gate, source = devices[letter]
        return [(source, drain, gate), (drain, source, gate)]
    sources = {devices[pattern[side]][2] for side in (index - 1, index + 1)
               if 0 <= side < len(pattern) and pattern[side] != DUMMY}
    if not sources:
        near = [devices[letter][2] for letter in pattern if letter != DUMMY]
        sources = {near[0]} if index in (0, len(pattern) - 1) and len(set(near)) == 1 else set()
    if len(sources) != 1:
        raise DrawError(f"pattern {pattern!r}: the dummy at finger {index + 1} has no single source to share")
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


def array(layout, cell_name, name, w, l, pattern, devices, order):
    """A row of one device type. w is each device's total width, or a dict of them by letter.

    Every finger has one width, so a device's total width over its finger count must be the same for all.
    """
    fingers = parse(pattern, devices)
    counts = {letter: pattern.count(letter) for letter in sorted(set(pattern)) if letter != DUMMY}
    widths = w if isinstance(w, dict) else {letter: w for letter in counts}
    if set(widths) != set(counts):
        raise DrawError(f"widths are given for {sorted(widths)}, the pattern has {sorted(counts)}")
    drawn = {letter: check_size(name, widths[letter], l, count) for letter, count in counts.items()}
    finger_widths = {width for _kind, width, _length in drawn.values()}
    if len(finger_widths) != 1:
        raise DrawError(f"pattern {pattern!r} gives its fingers unequal widths: {sorted(finger_widths)} nm")
    kind, width, length = next(iter(drawn.values()))
    return draw_row(layout, cell_name, kind, width, length, fingers, order)
