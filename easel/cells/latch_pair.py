from ..latch import latch
from .floating import floating, label_ports

NMOS = {"w": 1.68, "l": 2, "fingers": 4}
PMOS = {"w": 1.68, "l": 0.5, "fingers": 4}


def build(layout, top):
    lower = latch(layout, f"{top.name}_n", "nfet_g5v0d10v5", left="VX", right="VY", rail="VSSH", **NMOS)
    upper = latch(layout, f"{top.name}_p", "pfet_g5v0d10v5", left="VX", right="VY", rail="VDDH", **PMOS)
    pins = floating(top, lower, upper, risers=("VX", "VY"))
    label_ports(top, pins, ["VX", "VY", "VDDH", "VSSH"])
