from ..latch import latch
from .floating import floating, label_ports

SIZE = {"w": 2, "l": 0.5, "fingers": 4}


def build(layout, top):
    lower = latch(layout, f"{top.name}_n", "nfet_g5v0d10v5", left="VX", right="VY", rail="VSSH", **SIZE)
    upper = latch(layout, f"{top.name}_p", "pfet_g5v0d10v5", left="VX", right="VY", rail="VDDH", **SIZE)
    pins = floating(top, lower, upper, risers=("VX", "VY"))
    label_ports(top, pins, ["VX", "VY", "VDDH", "VSSH"])
