from ..mirror import mirror
from .floating import floating, label_ports

OUTPUTS = ["OUT1", "OUT2"]


def build(layout, top):
    row = mirror(layout, f"{top.name}_row", "nfet_g5v0d10v5", w=2, l=1, fingers=4,
                 diode="IN", outputs=OUTPUTS, rail="VSSH")
    pins = floating(top, lower=row)
    label_ports(top, pins, ["IN", *OUTPUTS, "VSSH", "VDDH"])
