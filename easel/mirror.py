from .array import DUMMY, GAP, array
from .tech import DrawError

LETTERS = "ABCEFGHIJK"     # D is the dummy


def centred(letters, fingers):
    """A pattern symmetric about its middle: each letter's fingers split into two runs, dummies at both ends.

    fingers is one count for every letter, or a mapping of letter to count.
    """
    counts = fingers if isinstance(fingers, dict) else {letter: fingers for letter in letters}
    for letter in letters:
        if counts[letter] < 4 or counts[letter] % 4:
            raise DrawError(f"a centred pattern needs a multiple of 4 fingers a device, not {counts[letter]} for {letter}")
    half = "".join(letter * (counts[letter] // 2) for letter in letters)
    return DUMMY + half + half[::-1] + DUMMY


def island(letter, fingers):
    """One device between two dummies; an even count puts its source at both ends, where the dummies share it."""
    if fingers < 2 or fingers % 2:
        raise DrawError(f"a device on a source of its own needs an even number of fingers, not {fingers} for {letter}")
    return DUMMY + letter * fingers + DUMMY


def per_device(value, what, nets):
    """value for every device, or a mapping by net or by letter, as a mapping by letter."""
    if not isinstance(value, dict):
        return {letter: value for letter in nets}
    letters = {net: letter for letter, net in nets.items()}
    given = {}
    for key, item in value.items():
        if key in letters:
            letter = letters[key]
        elif key in nets:
            letter = key
        else:
            raise DrawError(f"{what} is given for {key!r}, which is no net or letter of the group")
        if letter in given:
            raise DrawError(f"{what} is given twice for {nets[letter]}")
        given[letter] = item
    missing = [net for letter, net in nets.items() if letter not in given]
    if missing:
        raise DrawError(f"{what} is not given for {', '.join(missing)}")
    return given


def mirror(layout, cell_name, name, w, l, fingers, diode, outputs, rail, pattern=None, sources=None, others=None):
    """diode is the input net; outputs lists the output nets. Devices are lettered A (diode), B, C, E, ...

    w (a device's total width), l and fingers are each one value for all devices or a mapping by net or letter.
    sources maps an output to a source net of its own. The rail's devices are interdigitated about the middle,
    and each output with its own source follows them, in output order, in an island of its own.
    others maps a name to the (drain, gate, source) of a device outside the mirror, which is sized by that name
    and drawn last in an island of its own.
    """
    others = dict(others or {})
    if not outputs or len(outputs) + len(others) >= len(LETTERS):
        raise DrawError(f"a mirror group takes 1 to {len(LETTERS) - 1} outputs and other devices, "
                        f"not {len(outputs) + len(others)}")
    if len({diode, rail, *outputs}) != len(outputs) + 2:
        raise DrawError(f"the diode {diode}, rail {rail} and outputs {', '.join(outputs)} must all differ")
    clash = [other for other in others if other in (diode, rail, *outputs)]
    if clash:
        raise DrawError(f"another device is named {clash[0]}, a net of the mirror")
    nets = dict(zip(LETTERS, [diode, *outputs, *others]))

    # SOURCES
    sources = dict(sources or {})
    for net, source in sources.items():
        if net not in outputs:
            raise DrawError(f"a source is given for {net}, which is not an output of the group")
        if source in (diode, net):
            raise DrawError(f"{net} cannot take its source from {source}")
    devices = {letter: others[net] if net in others else (net, diode, sources.get(net, rail))
               for letter, net in nets.items()}

    # SIZES
    counts = per_device(fingers, "fingers", nets)
    for letter, count in counts.items():
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise DrawError(f"fingers must be a whole number of at least 1, not {count!r} for {nets[letter]}")
    widths = per_device(w, "W", nets)
    lengths = per_device(l, "L", nets)

    # PATTERN
    apart = [letter for letter in nets if nets[letter] in others]
    own = [letter for letter in nets if devices[letter][2] != rail and letter not in apart]
    shared = [letter for letter in nets if letter not in own + apart]
    if pattern is None:
        pattern = GAP.join([centred(shared, counts), *[island(letter, counts[letter]) for letter in own + apart]])
    drawn = {letter: pattern.count(letter) for letter in nets} if isinstance(pattern, str) else counts
    if drawn != counts:
        raise DrawError(f"pattern {pattern!r} does not give each device its fingers {counts}")

    order = [rail, diode, *outputs]
    order += [source for source in dict.fromkeys(sources.values()) if source not in order]
    order += [net for net in dict.fromkeys(net for device in others.values() for net in device) if net not in order]
    return array(layout, cell_name, name, widths, lengths, pattern, devices, order)
