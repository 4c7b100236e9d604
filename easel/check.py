import argparse
import math
import os
import sys

import klayout.db as db

from .tech import LAYERS, RULES

REACH = 15.0        # LU.2 and LU.3: farthest diffusion from its guard ring's tap, um
DISC_SIDES = 256


class CheckError(Exception):
    """A file that cannot be checked."""


def load(path, name=None):
    """The layout and the cell to check: name, or else the only top cell of the file."""
    if not os.path.isfile(path):
        raise CheckError(f"{path}: no such file")
    if os.path.getsize(path) == 0:
        raise CheckError(f"{path}: empty file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"{path}: not a readable GDS ({error})") from None
    if layout.cells() == 0:
        raise CheckError(f"{path}: no cell")
    if name:
        cell = layout.cell(name)
        if cell is None:
            raise CheckError(f"{path}: no cell named {name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(top.name for top in tops)
            raise CheckError(f"{path}: {len(tops)} top cells ({names}), choose one with --cell")
        cell = tops[0]
    if cell.bbox().empty():
        raise CheckError(f"{path}: cell {cell.name} has no shapes")
    return layout, cell


def loops(taps):
    """Every merged tap polygon with a hole, as (polygon, its holes)."""
    found = []
    for polygon in taps.merged().each():
        holes = [db.Polygon(list(polygon.each_point_hole(index))) for index in range(polygon.holes())]
        if holes:
            found.append((polygon, db.Region(holes)))
    return found


def disc(radius):
    # The corners lie on the circle, so the reach it gives is exact along the axes and within
    # about 1 nm of the exact one elsewhere.
    step = 2 * math.pi / DISC_SIDES
    return db.Polygon([db.Point(round(radius * math.cos(index * step)), round(radius * math.sin(index * step)))
                       for index in range(DISC_SIDES)])


def check(cell):
    """Guard-ring misses of cell as lines of text, with the counts of transistors and tubs checked."""
    layout = cell.layout()

    def region(name):
        index = layout.find_layer(*LAYERS[name])
        return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))

    def place(box):
        centre = box.to_dtype(layout.dbu).center()
        return f"({centre.x:.3f}, {centre.y:.3f})"

    diff, tap, nwell = region("diff").merged(), region("tap"), region("nwell")
    nsdm, psdm = region("nsdm"), region("psdm")
    gates = region("poly") & diff
    misses = [f"gate at {place(gate.bbox())} is under neither nsdm nor psdm" for gate in (gates - nsdm - psdm).each()]

    # TRANSISTORS
    reach = disc(round(REACH / layout.dbu))
    for name, implant, kind, taps in (("nfet", nsdm, "p+", tap & psdm), ("pfet", psdm, "n+", tap & nsdm & nwell)):
        rings = loops(taps)
        reaches = {}
        typed = gates & implant
        for island in diff.interacting(typed).each():
            diffusion = db.Region(island)
            enclosing = [index for index, (_, holes) in enumerate(rings) if not diffusion.inside(holes).is_empty()]
            for index in enclosing:
                if index not in reaches:
                    reaches[index] = db.Region(rings[index][0]).minkowski_sum(reach)
            if any((diffusion - reaches[index]).is_empty() for index in enclosing):
                continue
            problem = f"is over {REACH:g} um from its {kind} ring" if enclosing else f"is in no closed {kind} ring"
            misses += [f"{name} at {place(gate.bbox())} {problem}" for gate in (typed & diffusion).each()]

    # TUBS
    inner, outer = round(RULES["nwell.6"] / layout.dbu), round(RULES["nwell.5"] / layout.dbu)
    n_taps = tap & nsdm & nwell
    deep_wells = region("dnwell").merged()
    for deep in deep_wells.each():
        deep = db.Region(deep)
        core = deep.sized(-inner)
        band = deep.sized(outer) - core
        where = place(deep.bbox())
        for gap in (band - nwell).each():
            misses.append(f"tub at {where} has a gap in its n-well band at {place(gap.bbox())}")
        if not any((core - holes).is_empty() for _, holes in loops(n_taps & band)):
            misses.append(f"tub at {where} has no closed n+ tap loop in its n-well band")
    return misses, gates.count(), deep_wells.count()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m easel.check", description="Check the guard rings of GDS layouts.")
    parser.add_argument("gds", nargs="+", help="GDS files")
    parser.add_argument("--cell", help="cell to check instead of the top cell")
    args = parser.parse_args(argv)
    failed = False
    for path in args.gds:
        # the layout is held here because its cells die with it
        try:
            layout, cell = load(path, args.cell)
        except CheckError as error:
            print(f"error: {error}", file=sys.stderr)
            failed = True
            continue
        misses, transistors, tubs = check(cell)
        for miss in misses:
            print(f"{cell.name}: {miss}")
        if not misses:
            print(f"{cell.name}: guard rings pass (transistors {transistors}, tubs {tubs})")
        failed = failed or bool(misses)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
