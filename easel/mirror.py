from .array import DUMMY, array
from .tech import DrawError


def centred(letters, fingers):
    """A pattern symmetric about its middle: each letter's fingers split into two runs, dummies at both ends."""
    if fingers < 4 or fingers % 4:
        raise DrawError(f"a centred pattern needs a multiple of 4 fingers a device, not {fingers}")
    half = "".join(letter * (fingers // 2) for letter in letters)
    return DUMMY + half + half[::-1] + DUMMY


def mirror(layout, cell_name, name, w, l, fingers, diode, outputs, rail, pattern=None):
    """diode is the input net; outputs lists the output nets. Devices are lettered A (diode), B, C, E, ..."""
    letters = [letter for letter in "ABCEFGHIJK"][: len(outputs) + 1]
    if len(outputs) + 1 > len(letters) or not outputs:
        raise DrawError(f"a mirror group takes 1 to {len(letters) - 1} outputs, not {len(outputs)}")
    devices = {letters[0]: (diode, diode, rail)}
    for letter, net in zip(letters[1:], outputs):
        devices[letter] = (net, diode, rail)
    pattern = pattern or centred(letters, fingers)
    return array(layout, cell_name, name, w, l, pattern, devices, [rail, diode, *outputs])
