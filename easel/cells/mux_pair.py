from ..array import array
from ..stack import floating, label_ports

# Two transmission-gate MUXes share one island, the four switches another
PATTERN = "ABBAECCE|DFFFFGGGGD"
WIDTH = {"A": 2, "B": 2, "C": 2, "E": 2, "F": 4, "G": 4}
PORTS = ["VX", "VY", "SEL", "SELB", "VA", "VB", "P5", "N5", "P10", "N10", "VDDH", "VSSH"]
SHARED = ("VX", "VY", "VA", "VB", "SEL", "SELB")


def draw(layout, top, tub=True):
    nmos = {"A": ("VA", "SEL", "VX"), "B": ("VA", "SELB", "VY"), "C": ("VB", "SEL", "VY"),
            "E": ("VB", "SELB", "VX"), "F": ("N5", "VB", "VSSH"), "G": ("N10", "VA", "VSSH")}
    pmos = {"A": ("VA", "SELB", "VX"), "B": ("VA", "SEL", "VY"), "C": ("VB", "SELB", "VY"),
            "E": ("VB", "SEL", "VX"), "F": ("P5", "VA", "VDDH"), "G": ("P10", "VB", "VDDH")}
    lower = array(layout, f"{top.name}_n", "nfet_g5v0d10v5", WIDTH, 0.5, PATTERN, nmos,
                  ["VSSH", *SHARED, "N5", "N10"])
    upper = array(layout, f"{top.name}_p", "pfet_g5v0d10v5", WIDTH, 0.5, PATTERN, pmos,
                  ["VDDH", *SHARED, "P5", "P10"])
    return floating(top, lower, upper, risers=SHARED, tub=tub)


def build(layout, top):
    label_ports(top, draw(layout, top), PORTS)
