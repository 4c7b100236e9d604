from ..array import array, chain
from ..stack import stack, label_ports

STAGES = 3      # inverters in each edge detector's chain


def tables():
    """NMOS and PMOS as letter: ((drain, gate, source), total W, L, fingers), in drawing order."""
    nmos, pmos = {}, {}
    letters = "ABCEFGHIJKLMNOPQRSTUVWXYZ"

    def put(table, nets, w, l, fingers):
        table[letters[len(table)]] = (nets, w, l, fingers)

    # INPUT INVERTER
    put(nmos, ("VINB", "VIN", "VSSL"), 2.52, 0.15, 6)
    put(pmos, ("VINB", "VIN", "VDDL"), 6.72, 0.15, 8)

    # EDGE DETECTOR CHAINS
    # Stage 1 is a NAND of the chain's input and the other gate's output, so a gate that fires re-arms the other
    # detector at once. Its long NMOS falls slowly and holds the re-armed level for as long as a full pulse.
    for prefix, first, slow, other in (("S", "VIN", (0.42, 0.42, 1), "RESETB"), ("R", "VINB", (0.84, 0.5, 2), "SETB")):
        put(nmos, (f"{prefix}1", first, f"X{prefix}1"), *slow)
        put(nmos, (f"X{prefix}1", other, "VSSL"), 1.26, 0.15, 3)
        put(pmos, (f"{prefix}1", first, "VDDL"), 6.72, 0.15, 8)
        put(pmos, (f"{prefix}1", other, "VDDL"), 1.68, 0.15, 2)
        for stage in range(2, STAGES + 1):
            node, previous = f"{prefix}{stage}", f"{prefix}{stage - 1}"
            put(nmos, (node, previous, "VSSL"), 1.68, 0.15, 4)
            put(pmos, (node, previous, "VDDL"), 3.36, 0.15, 4)

    # EDGE GATES: SETB = NAND(VIN, S3), RESETB = NAND(VINB, R3)
    for out, first, late, middle in (("SETB", "VIN", f"S{STAGES}", "XS"), ("RESETB", "VINB", f"R{STAGES}", "XR")):
        put(nmos, (out, first, middle), 2.52, 0.15, 6)
        put(nmos, (middle, late, "VSSL"), 2.52, 0.15, 6)
        put(pmos, (out, first, "VDDL"), 1.68, 0.15, 2)
        put(pmos, (out, late, "VDDL"), 3.36, 0.15, 4)

    # GATE DRIVERS
    for out, source in (("GS", "SETB"), ("GR", "RESETB")):
        put(nmos, (out, source, "VSSL"), 1.68, 0.15, 4)
        put(pmos, (out, source, "VDDL"), 3.36, 0.15, 4)
    return nmos, pmos


CHAINS = [f"{prefix}{stage}" for prefix in "SR" for stage in range(1, STAGES + 1)]

# The driver outputs take the first levels beside VIN and VINB, so that their drain lanes stop short of the
# lanes that rise past them to SETB and RESETB, and each driver's gates are barred in li under one lane.
# Both keep GS and GR from coupling to the gate that drives them (doc/pulse_generator.rst).
ORDER = [("VIN", "GR"), ("VINB", "GS"), *CHAINS, "SETB", "RESETB"]
BARS = ("SETB", "RESETB")


def row(layout, name, kind, table, rail, order):
    devices = {letter: nets for letter, (nets, _w, _l, _n) in table.items()}
    counts = {letter: fingers for letter, (_nets, _w, _l, fingers) in table.items()}
    widths = {letter: w for letter, (_nets, w, _l, _n) in table.items()}
    lengths = {letter: l for letter, (_nets, _w, l, _n) in table.items()}
    return array(layout, name, kind, widths, lengths, chain(devices, counts), devices, [rail, *order], BARS)


def draw(layout, top):
    nmos, pmos = tables()
    shared = ["VIN", "VINB", *CHAINS, "SETB", "RESETB", "GS", "GR"]
    lower = row(layout, f"{top.name}_n", "nfet_01v8", nmos, "VSSL", [*ORDER, "XS", "XR", "XS1", "XR1"])
    upper = row(layout, f"{top.name}_p", "pfet_01v8", pmos, "VDDL", ORDER)
    return stack(top, lower, upper, risers=shared)


def build(layout, top):
    label_ports(top, draw(layout, top), ["VIN", "GS", "GR", "VDDL", "VSSL"])
    return []
