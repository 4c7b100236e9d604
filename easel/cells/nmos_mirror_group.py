from ..mirror import mirror
from ..stack import floating, label_ports

# drain: W, L, fingers
DEVICES = {
    "IN": (1.68, 0.5, 4),      # MA, the diode
    "OUT1": (6.72, 0.5, 16),   # MB
    "OUT2": (6.72, 0.5, 16),   # MC, sourced from S2
    "OUT3": (1.68, 1.0, 4),    # MF, half the diode current onto the other group's diode
    "CLAMP": (0.84, 0.5, 2),   # MG, the release clamp
}
OUTPUTS = ["OUT1", "OUT2", "OUT3"]
SOURCES = {"OUT2": "S2"}

# MG holds the diode down while the latch already stands where this group's pulse would put it.
OTHERS = {"CLAMP": ("IN", "CLAMP", "VSSH")}


def draw(layout, top, tub=True, devices=DEVICES):
    row = mirror(layout, f"{top.name}_row", "nfet_g5v0d10v5",
                 w={net: w for net, (w, _l, _n) in devices.items()},
                 l={net: l for net, (_w, l, _n) in devices.items()},
                 fingers={net: fingers for net, (_w, _l, fingers) in devices.items()},
                 diode="IN", outputs=OUTPUTS, rail="VSSH", sources=SOURCES, others=OTHERS)
    return floating(top, lower=row, tub=tub)


def build(layout, top):
    label_ports(top, draw(layout, top), ["IN", *OUTPUTS, "CLAMP", *SOURCES.values(), "VSSH", "VDDH"])
