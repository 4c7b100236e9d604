from ..array import array, chain
from ..stack import stack, label_ports

CHAIN = 3   # inverters after VINB: D(CHAIN - 1) feeds the set gate, D(CHAIN) the reset gate


def tables():
    """NMOS and PMOS as letter: ((drain, gate, source), total W, L, fingers), in drawing order."""
    nmos, pmos = {}, {}
    letters = "ABCEFGHIJKLMNOPQRSTUVWXYZ"

    def put(table, nets, w, l, fingers):
        table[letters[len(table)]] = (nets, w, l, fingers)

    # INPUT INVERTER AND DELAY CHAIN
    put(nmos, ("VINB", "VIN", "VSSL"), 1.26, 0.39, 3)
    put(pmos, ("VINB", "VIN", "VDDL"), 6.72, 0.15, 8)
    previous = "VINB"
    for stage in range(1, CHAIN + 1):
        put(nmos, (f"D{stage}", previous, "VSSL"), 0.84, 0.42, 2)
        put(pmos, (f"D{stage}", previous, "VDDL"), 3.36, 0.15, 4)
        previous = f"D{stage}"

    # EDGE GATES: SETB = NAND(VIN, D(CHAIN - 1)), RESETB = NAND(VINB, D(CHAIN))
    for out, first, late, middle in (("SETB", "VIN", f"D{CHAIN - 1}", "XS"), ("RESETB", "VINB", f"D{CHAIN}", "XR")):
        put(nmos, (out, first, middle), 2.52, 0.15, 6)
        put(nmos, (middle, late, "VSSL"), 2.52, 0.15, 6)
        put(pmos, (out, first, "VDDL"), 0.84, 0.15, 1)
        put(pmos, (out, late, "VDDL"), 3.36, 0.15, 4)

    # GATE DRIVERS
    for out, source in (("GS", "SETB"), ("GR", "RESETB")):
        put(nmos, (out, source, "VSSL"), 1.68, 0.15, 4)
        put(pmos, (out, source, "VDDL"), 3.36, 0.15, 4)
    return nmos, pmos


# The driver outputs take the first levels beside VIN and VINB, so that their drain lanes stop short of the
# lanes that rise past them to SETB and RESETB, and each driver's gates are barred in li under one lane.
# Both keep GS and GR from coupling to the gate that drives them (doc/pulse_generator.rst).
ORDER = [("VIN", "GR"), ("VINB", "GS"), *[f"D{stage}" for stage in range(1, CHAIN + 1)], "SETB", "RESETB"]
BARS = ("SETB", "RESETB")


def row(layout, name, kind, table, rail, order):
    devices = {letter: nets for letter, (nets, _w, _l, _n) in table.items()}
    counts = {letter: fingers for letter, (_nets, _w, _l, fingers) in table.items()}
    widths = {letter: w for letter, (_nets, w, _l, _n) in table.items()}
    lengths = {letter: l for letter, (_nets, _w, l, _n) in table.items()}
    return array(layout, name, kind, widths, lengths, chain(devices, counts), devices, [rail, *order], BARS)


def draw(layout, top):
    nmos, pmos = tables()
    shared = ["VIN", "VINB", *[f"D{stage}" for stage in range(1, CHAIN + 1)], "SETB", "RESETB", "GS", "GR"]
    lower = row(layout, f"{top.name}_n", "nfet_01v8", nmos, "VSSL", [*ORDER, "XS", "XR"])
    upper = row(layout, f"{top.name}_p", "pfet_01v8", pmos, "VDDL", ORDER)
    return stack(top, lower, upper, risers=shared)


def build(layout, top):
    label_ports(top, draw(layout, top), ["VIN", "GS", "GR", "VDDL", "VSSL"])
    return []
