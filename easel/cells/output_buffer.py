from ..array import array
from ..stack import floating, label_ports

# A drives YB from VY, B drives VOUT from YB, C is the dummy input on VX. The first stage's NMOS is as
# wide as its PMOS, so that YB falls early on the slow rise of VY at the end of a set.
NMOS_PATTERN = "DAAAABBBBCCCCD"
PMOS_PATTERN = "DAABBBBCCD"
NETS = ("VY", "VX", "YB", "XB", "VOUT")


def draw(layout, top, tub=True):
    nmos = {"A": ("YB", "VY", "VSSH"), "B": ("VOUT", "YB", "VSSH"), "C": ("XB", "VX", "VSSH")}
    pmos = {"A": ("YB", "VY", "VDDH"), "B": ("VOUT", "YB", "VDDH"), "C": ("XB", "VX", "VDDH")}
    lower = array(layout, f"{top.name}_n", "nfet_g5v0d10v5", {"A": 2, "B": 2, "C": 2}, 0.5, NMOS_PATTERN, nmos,
                  ["VSSH", *NETS])
    upper = array(layout, f"{top.name}_p", "pfet_g5v0d10v5", {"A": 2, "B": 4, "C": 2}, 0.5, PMOS_PATTERN, pmos,
                  ["VDDH", *NETS])
    return floating(top, lower, upper, risers=NETS, tub=tub)


def build(layout, top):
    label_ports(top, draw(layout, top), ["VX", "VY", "VOUT", "VDDH", "VSSH"])
