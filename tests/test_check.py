import random

import klayout.db as db
import pytest

from easel.cells import CELLS, build
from easel.check import REACH, check, main
from easel.ring import ring, tub
from easel.route import layer, rect
from conftest import region

STEP = 5                    # one grid step in database units
HOLE = db.Box(0, 0, 40000, 40000)


def nfet(cell, right):
    """A bare NMOS from x = 5 um to right, whose farthest point from the edge of HOLE is at x = right."""
    rect(cell, "diff", 5000, 5000, right, 35000)
    rect(cell, "nsdm", 4875, 4875, right + 125, 35125)
    rect(cell, "poly", 9750, 4870, 10250, 35130)


def cut(cell, name, box):
    cut_away = region(cell, name) - db.Region(box)
    cell.shapes(layer(cell, name)).clear()
    cell.shapes(layer(cell, name)).insert(cut_away)


def misses(cell):
    return check(cell)[0]


# GOOD LAYOUTS
@pytest.mark.parametrize("name", sorted(CELLS))
def test_every_cell_passes(name, tmp_path, capsys):
    layout, top = build(name)
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    assert main([str(path)]) == 0
    assert capsys.readouterr().out.startswith(f"{name}: guard rings pass")


def test_diffusion_exactly_at_the_reach_passes(layout):
    cell = layout.create_cell("top")
    nfet(cell, round(REACH * 1000))
    ring(cell, HOLE, "p")
    assert misses(cell) == []


# MISSING OR BAD RINGS
def test_diffusion_one_step_beyond_the_reach_fails(layout):
    cell = layout.create_cell("top")
    nfet(cell, round(REACH * 1000) + STEP)
    ring(cell, HOLE, "p")
    assert misses(cell) == ["nfet at (10.000, 20.000) is over 15 um from its p+ ring"]


def test_ring_with_a_one_step_gap_fails(layout):
    cell = layout.create_cell("top")
    nfet(cell, 15000)
    ring(cell, HOLE, "p")
    cut(cell, "tap", db.Box(20000, -1000, 20000 + STEP, 0))
    assert misses(cell) == ["nfet at (10.000, 20.000) is in no closed p+ ring"]


def test_missing_ring_fails(layout):
    cell = layout.create_cell("top")
    nfet(cell, 15000)
    assert misses(cell) == ["nfet at (10.000, 20.000) is in no closed p+ ring"]


def test_n_ring_around_an_nfet_fails(layout):
    cell = layout.create_cell("top")
    nfet(cell, 15000)
    ring(cell, HOLE, "n")
    assert misses(cell) == ["nfet at (10.000, 20.000) is in no closed p+ ring"]


@pytest.mark.parametrize("name, miss", [("nwell", "a gap in its n-well band"), ("tap", "no closed n+ tap loop")])
def test_tub_with_a_gap_fails(layout, name, miss):
    cell = layout.create_cell("top")
    nfet(cell, 15000)
    inner = ring(cell, HOLE, "p")
    deep, taps = tub(cell, inner.outer)
    assert misses(cell) == []
    middle = deep.center().x
    cut(cell, name, db.Box(middle, taps.well.bottom - 1000, middle + STEP, deep.bottom + 2000))
    found = misses(cell)
    assert found and all(line.startswith("tub at ") for line in found)
    assert any(miss in line for line in found)


# FILES THAT CANNOT BE CHECKED
def no_cell(path):
    db.Layout().write(str(path))


def no_shapes(path):
    layout = db.Layout()
    layout.create_cell("top")
    layout.write(str(path))


def two_tops(path):
    layout = db.Layout()
    for name in ("one", "two"):
        rect(layout.create_cell(name), "diff", 0, 0, 1000, 1000)
    layout.write(str(path))


@pytest.mark.parametrize("write, message", [
    (lambda path: path.write_bytes(b""), "empty file"),
    (no_cell, "no cell"),
    (no_shapes, "has no shapes"),
    (lambda path: path.write_bytes(random.Random(1).randbytes(4096)), "not a readable GDS"),
    (two_tops, "2 top cells"),
    (None, "no such file"),
])
def test_bad_file_fails(tmp_path, capsys, write, message):
    path = tmp_path / "bad.gds"
    if write:
        write(path)
    assert main([str(path)]) != 0
    assert message in capsys.readouterr().err


def test_unknown_cell_fails(tmp_path, capsys):
    layout, _ = build("guard_ring_nfet")
    path = tmp_path / "guard_ring_nfet.gds"
    layout.write(str(path))
    assert main(["--cell", "nokit_cell", str(path)]) != 0
    assert "no cell named nokit_cell" in capsys.readouterr().err
    assert main(["--cell", "guard_ring_nfet", str(path)]) == 0
