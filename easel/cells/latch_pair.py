from ..latch import latch
from ..stack import floating, label_ports

NMOS = {"w": 1.68, "l": 2, "fingers": 4}
PMOS = {"w": 2.52, "l": 0.5, "fingers": 4}


def draw(layout, top, tub=True):
    lower = latch(layout, f"{top.name}_n", "nfet_g5v0d10v5", left="VX", right="VY", rail="VSSH", **NMOS)
    upper = latch(layout, f"{top.name}_p", "pfet_g5v0d10v5", left="VX", right="VY", rail="VDDH", **PMOS)
    return floating(top, lower, upper, risers=("VX", "VY"), tub=tub)


def build(layout, top):
    label_ports(top, draw(layout, top), ["VX", "VY", "VDDH", "VSSH"])
