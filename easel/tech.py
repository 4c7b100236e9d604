import math

GRID = 0.005  # x.1b: every vertex on the 5 nm manufacturing grid
DBU = 0.001

# LAYERS (GDS number, datatype)
LAYERS = {
    "dnwell": (64, 18),
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "hvi": (75, 20),
    "hvntm": (125, 20),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
    "prbndry": (235, 4),
}

# PIN AND LABEL PURPOSES
PIN = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16), "met5": (72, 16)}
LABEL = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}

# RULES (um), named as in the SKY130 periphery rule manual
RULES = {
    "poly.1a": 0.15,         # poly width, the thin-oxide gate length
    "poly.8": 0.13,          # poly extension beyond diffusion
    "hvpoly.13": 0.5,        # gate length inside hvi
    "hvdifftap.19": 0.33,    # n-well enclosure of an n+ tap inside hvi
    "hvdifftap.20": 0.43,    # p+ tap to n-well inside hvi
    "hvdifftap.22": 0.18,    # hvi enclosure of diffusion and tap
    "hvntm.3": 0.185,        # hvntm enclosure of n+ diffusion inside hvi
    "psd.5a": 0.125,         # implant enclosure of diffusion (nsd.5a alike)
    "licon.1": 0.17,         # contact size
    "licon.2": 0.17,         # contact spacing
    "licon.5c": 0.06,        # diffusion enclosure of a contact on one of two adjacent sides
    "licon.7": 0.12,         # tap enclosure of a contact on one of two adjacent sides
    "licon.8": 0.05,         # poly enclosure of a poly contact
    "licon.8a": 0.08,        # the same, on one of two adjacent sides
    "licon.9": 0.11,         # poly contact to psdm
    "licon.15": 0.1,         # npc enclosure of a poly contact
    "li.1": 0.17,            # li width
    "li.5": 0.08,            # li enclosure of a contact on one of two adjacent sides
    "li.6": 0.0561,          # li area
    "ct.1": 0.17,            # mcon size
    "ct.2": 0.19,            # mcon spacing
    "m1.2": 0.14,            # met1 spacing
    "m1.5": 0.06,            # met1 enclosure of mcon on one of two adjacent sides
    "m2.2": 0.14,            # met2 spacing
    "via.1a": 0.15,          # via size
    "via.4a": 0.055,         # met1 enclosure of via
    "via.5a": 0.085,         # the same, on one of two adjacent sides
    "via2.1a": 0.2,          # via2 size
    "via2.4": 0.04,          # met2 enclosure of via2
    "via2.4a": 0.085,        # the same, on one of two adjacent sides
    "via2.5": 0.085,         # met3 enclosure of via2 on one of two adjacent sides
    "m3.1": 0.3,             # met3 width
    "m3.2": 0.3,             # met3 spacing
    "m3.6": 0.24,            # met3 area
    "via3.1": 0.2,           # via3 size
    "via3.4": 0.06,          # met3 enclosure of via3
    "via3.5": 0.09,          # the same, on one of two adjacent sides
    "m4.1": 0.3,             # met4 width
    "m4.2": 0.3,             # met4 spacing
    "m4.3": 0.065,           # met4 enclosure of via3
    "via4.1": 0.8,           # via4 size
    "via4.2": 0.8,           # via4 spacing
    "via4.4": 0.19,          # met4 enclosure of via4
    "m5.1": 1.6,             # met5 width
    "m5.2": 1.6,             # met5 spacing
    "m5.3": 0.31,            # met5 enclosure of via4
    "nwell.5": 0.4,          # n-well enclosure of deep n-well
    "nwell.6": 1.03,         # deep n-well enclosure of an n-well hole
    "dnwell.2": 3.0,         # deep n-well width
}


class Device:
    """One entry of the device table."""

    def __init__(self, name, polarity, thick, lmin, wmin):
        self.name = name
        self.model = f"sky130_fd_pr__{name}"
        self.polarity = polarity
        self.thick = thick
        self.lmin = lmin
        self.wmin = wmin

    def __repr__(self):
        return f"Device({self.name})"


# DEVICE TABLE
DEVICES = {
    "nfet_01v8": Device("nfet_01v8", "n", False, RULES["poly.1a"], 0.42),
    "pfet_01v8": Device("pfet_01v8", "p", False, RULES["poly.1a"], 0.42),
    "nfet_g5v0d10v5": Device("nfet_g5v0d10v5", "n", True, RULES["hvpoly.13"], 0.42),
    "pfet_g5v0d10v5": Device("pfet_g5v0d10v5", "p", True, RULES["hvpoly.13"], 0.42),
}


class DrawError(ValueError):
    """A request that the generators refuse to draw."""


def device(name):
    if name not in DEVICES:
        raise DrawError(f"unknown device {name!r}: EASEL draws {', '.join(sorted(DEVICES))}")
    return DEVICES[name]


def on_grid(value, what):
    """Microns to database units, refusing a value off the 5 nm grid."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DrawError(f"{what} must be a number of microns, not {value!r}")
    steps = round(value / GRID)
    if abs(steps * GRID - value) > 1e-9:
        raise DrawError(f"{what} = {value} um is off the {GRID} um grid")
    return steps * round(GRID / DBU)


def dbu(value):
    """Microns to database units, rounded up to the grid (for rule values)."""
    steps = -(-round(value / DBU * 1000) // round(GRID / DBU * 1000))
    return steps * round(GRID / DBU)
