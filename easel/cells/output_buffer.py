from ..array import array
from ..stack import floating, label_ports

# A drives YB from VY, B drives VOUT from YB, C is the dummy input on VX
PATTERN = "DAABBBBCCD"
NETS = ("VY", "VX", "YB", "XB", "VOUT")


def draw(layout, top, tub=True):
    nmos = {"A": ("YB", "VY", "VSSH"), "B": ("VOUT", "YB", "VSSH"), "C": ("XB", "VX", "VSSH")}
    pmos = {"A": ("YB", "VY", "VDDH"), "B": ("VOUT", "YB", "VDDH"), "C": ("XB", "VX", "VDDH")}
    lower = array(layout, f"{top.name}_n", "nfet_g5v0d10v5", {"A": 1, "B": 2, "C": 1}, 0.5, PATTERN, nmos,
                  ["VSSH", *NETS])
    upper = array(layout, f"{top.name}_p", "pfet_g5v0d10v5", {"A": 2, "B": 4, "C": 2}, 0.5, PATTERN, pmos,
                  ["VDDH", *NETS])
    return floating(top, lower, upper, risers=NETS, tub=tub)


def build(layout, top):
    label_ports(top, draw(layout, top), ["VX", "VY", "VOUT", "VDDH", "VSSH"])
