import klayout.db as db

from .. import route
from ..mirror import mirror
from ..ring import STRAP, around
from ..stack import label_ports
from ..tech import dbu

# drain: W, L, fingers
DEVICES = {
    "IN": (4, 0.5, 4),     # MA, the diode
    "OUT1": (8, 0.5, 8),   # MB, twice the diode
    "OUT2": (4, 0.5, 4),   # MC, sourced from S2
    "OUT3": (8, 0.5, 8),   # ME
}
OUTPUTS = ["OUT1", "OUT2", "OUT3"]
SOURCES = {"OUT2": "S2"}


def draw(layout, top, devices=DEVICES):
    row = mirror(layout, f"{top.name}_row", "pfet_g5v0d10v5",
                 w={net: w for net, (w, _l, _n) in devices.items()},
                 l={net: l for net, (_w, l, _n) in devices.items()},
                 fingers={net: fingers for net, (_w, _l, fingers) in devices.items()},
                 diode="IN", outputs=OUTPUTS, rail="VDDH", sources=SOURCES)
    top.insert(db.CellInstArray(row.cell.cell_index(), db.Trans()))
    guard = around(top, row.bbox(), "n")
    route.tie(top, row.tracks["VDDH"], guard.metal, dbu(STRAP))
    pins = {net: ("met2", row.tracks[net]) for net in ["IN", *OUTPUTS, *SOURCES.values()]}
    side = guard.metal
    pins["VDDH"] = ("met1", db.Box(side.left, side.bottom, side.right, side.bottom + dbu(STRAP)))
    pins["ring:VDDH"] = ("met1", side)
    return pins


def build(layout, top):
    label_ports(top, draw(layout, top), ["IN", *OUTPUTS, *SOURCES.values(), "VDDH"])
