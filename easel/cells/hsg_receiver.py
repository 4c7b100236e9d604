from ..array import array, chain
from ..stack import floating, label_ports

# letter: (drain, gate, source), total W, L, fingers
NMOS = {
    "A": (("N1", "HSG", "VSSH"), 72, 1.5, 18),     # MN1, the input
    "B": (("SELB", "N2", "VSSH"), 8, 0.5, 2),      # MN3
    "C": (("SEL", "SELB", "VSSH"), 8, 0.5, 2),     # MN4
    "E": (("N2", "N1", "VSSH"), 4, 0.5, 1),        # MN2
    "F": (("VDDH", "VDDH", "PE"), 8, 0.7, 2),      # MND, upper diode of the load
    "G": (("PE", "PE", "PD"), 8, 0.7, 2),          # MNE, lower diode of the load
}
PMOS = {
    "A": (("N2", "N1", "VDDH"), 2.52, 0.5, 6),     # MP2
    "B": (("SELB", "N2", "VDDH"), 1.68, 0.5, 4),   # MP3
    "C": (("SEL", "SELB", "VDDH"), 5.04, 0.5, 12), # MP4
    "E": (("N1", "N2", "VDDH"), 0.42, 0.8, 1),     # MPF, the hysteresis pull-up
    "F": (("N1", "HSG", "PD"), 0.42, 2, 1),        # MP1, the input's load
}
SHARED = ("HSG", "N1", "N2", "SELB", "SEL", "PD", "VDDH")


def row(layout, name, kind, table, rail):
    devices = {letter: nets for letter, (nets, _w, _l, _n) in table.items()}
    counts = {letter: fingers for letter, (_nets, _w, _l, fingers) in table.items()}
    widths = {letter: w for letter, (_nets, w, _l, _n) in table.items()}
    lengths = {letter: l for letter, (_nets, _w, l, _n) in table.items()}
    order = [rail, *[net for net in SHARED if net != rail], "PE"]
    return array(layout, name, kind, widths, lengths, chain(devices, counts), devices, order)


def draw(layout, top, tub=True):
    lower = row(layout, f"{top.name}_n", "nfet_g5v0d10v5", NMOS, "VSSH")
    upper = row(layout, f"{top.name}_p", "pfet_g5v0d10v5", PMOS, "VDDH")
    return floating(top, lower, upper, risers=SHARED, tub=tub)


def build(layout, top):
    label_ports(top, draw(layout, top), ["HSG", "SEL", "SELB", "VDDH", "VSSH"])
