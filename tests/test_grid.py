import klayout.db as db
import pytest

from conftest import region
from easel.cells import build
from easel.grid import PITCH, Grid
from easel.ring import STRAP, ring
from easel.route import rect
from easel.tech import RULES, DrawError, dbu

WIDTH = dbu(STRAP)
SPACE = dbu(RULES["m5.2"])


def ringed(layout, box=db.Box(-10000, 0, 10000, 6000)):
    cell = layout.create_cell("grid")
    made = ring(cell, box, "n")
    return cell, made.metal


# BARS
def test_bar_narrower_than_m5_1_is_refused(layout):
    grid = Grid(layout.create_cell("grid"))
    grid.bar("VDDH", 0, 0, 10000, dbu(RULES["m5.1"]))
    with pytest.raises(DrawError):
        grid.bar("VDDH", 0, 5000, 10000, 5000 + dbu(RULES["m5.1"]) - 5)


@pytest.mark.parametrize("gap, refused", [(SPACE, False), (SPACE - 5, True)])
def test_bars_of_two_nets_keep_m5_2(layout, gap, refused):
    grid = Grid(layout.create_cell("grid"))
    grid.bar("VDDH", 0, 0, 10000, 2000)
    if refused:
        with pytest.raises(DrawError):
            grid.bar("VSSH", 0, 2000 + gap, 10000, 4000 + gap)
    else:
        grid.bar("VSSH", 0, 2000 + gap, 10000, 4000 + gap)
        assert region(grid.top, "met5").merged().count() == 2


def test_bars_of_one_net_may_touch(layout):
    grid = Grid(layout.create_cell("grid"))
    grid.bar("VDDH", 0, 0, 10000, 2000)
    grid.bar("VDDH", 0, 2000, 2000, 8000)
    assert region(grid.top, "met5").merged().count() == 1


# STACKS
def stacks(grid, net):
    return sorted(grid.stacks.get(net, []))


def test_stacks_fill_a_bar_over_a_ring(layout):
    cell, strap = ringed(layout)
    grid = Grid(cell)
    grid.bar("VDDH", strap.left - 1000, strap.bottom - 1000, strap.right + 1000, strap.top + 1000)
    placed = grid.join("VDDH", strap, WIDTH)
    assert placed == len(stacks(grid, "VDDH")) >= 10
    points = stacks(grid, "VDDH")
    pitch = dbu(PITCH)
    for index, (x, y) in enumerate(points):
        for other in points[index + 1:]:
            assert abs(x - other[0]) >= pitch or abs(y - other[1]) >= pitch
    # each stack has a cut on every level, and met5 over its via4
    for name in ("via", "via2", "via3", "via4"):
        assert region(cell, name).count() == len(points), name
    assert (region(cell, "via4") - region(cell, "met5")).is_empty()


def test_no_stack_outside_its_own_bar(layout):
    cell, strap = ringed(layout)
    grid = Grid(cell)
    grid.bar("VSSH", strap.left - 1000, strap.bottom - 1000, strap.right + 1000, strap.bottom + 1000)
    grid.join("VDDH", strap, WIDTH)
    assert stacks(grid, "VDDH") == []
    grid.join("VSSH", strap, WIDTH)
    reach = dbu(RULES["via4.1"] / 2 + RULES["m5.3"])
    assert stacks(grid, "VSSH")
    assert all(y + reach <= strap.bottom + 1000 for _, y in stacks(grid, "VSSH"))


@pytest.mark.parametrize("metal, space", [("met2", RULES["m2.2"]), ("met3", RULES["m3.2"]), ("met4", RULES["m4.2"])])
def test_stacks_keep_clear_of_other_metal(layout, metal, space):
    cell, strap = ringed(layout)
    # a wire across the ring's bottom side, at its middle
    wire = rect(cell, metal, -150, strap.bottom - 2000, 150, strap.bottom + 2000)
    grid = Grid(cell)
    grid.bar("VDDH", strap.left - 1000, strap.bottom - 1000, strap.right + 1000, strap.top + 1000)
    grid.join("VDDH", strap, WIDTH, sides="b")
    assert stacks(grid, "VDDH")
    pads = region(cell, metal) - db.Region(wire)
    assert pads.separation_check(db.Region(wire), dbu(space)).is_empty()
    assert pads.merged().count() == len(stacks(grid, "VDDH"))


def test_mirrored_stacks_are_mirror_images(layout):
    cell = layout.create_cell("grid")
    left = ring(cell, db.Box(-12000, 0, -2000, 5000), "n").metal
    right = ring(cell, db.Box(2000, 0, 12000, 5000), "n").metal
    # something on the left ring only, which the right one must then leave free too
    rect(cell, "met3", -7150, -1000, -6850, 6000)
    grid = Grid(cell)
    grid.bar("VDDH", -14000, -2000, 14000, 7000)
    grid.join("VDDH", left, WIDTH, mirror=True)
    points = set(stacks(grid, "VDDH"))
    assert points and points == {(-x, y) for x, y in points}
    assert all(right.left <= x <= right.right for x, y in points if x > 0)


# THE BLOCK'S GRID
@pytest.fixture(scope="module")
def block():
    return build("mux_level_shifter")


def test_block_supplies_on_met5_do_not_touch(block):
    layout, top = block
    met5 = region(top, "met5").merged()
    assert met5.count() == 4
    assert met5.space_check(SPACE).is_empty()
    assert met5.width_check(dbu(RULES["m5.1"])).is_empty()


def test_every_via4_sits_on_a_full_stack(block):
    layout, top = block
    via4 = region(top, "via4")
    assert via4.count() > 100
    for name in ("via3", "via2", "via"):
        assert via4.interacting(region(top, name)).count() == via4.count(), name


# GAPS OF ONE NET
@pytest.mark.parametrize("gap, filled", [(SPACE - 5, True), (SPACE, False)])
def test_a_gap_under_m5_2_between_one_nets_bars_is_filled(layout, gap, filled):
    grid = Grid(layout.create_cell("grid"))
    grid.bar("VDDH", 0, 0, 10000, 2000)
    grid.bar("VDDH", 0, 2000 + gap, 10000, 4000 + gap)
    grid.close()
    met5 = region(grid.top, "met5").merged()
    assert met5.count() == (1 if filled else 2)
    assert met5.space_check(SPACE).is_empty()


def test_a_fill_that_would_crowd_another_net_is_refused(layout):
    grid = Grid(layout.create_cell("grid"))
    grid.bar("VDDH", 0, 0, 10000, 2000)
    grid.bar("VDDH", 0, 3000, 10000, 5000)
    # A VSSH box 1.2 um beyond the end of the 1 um gap, set down without bar()'s own check, comes within
    # m5.2 of the filled VDDH, and close() must refuse it.
    grid.bars["VSSH"] = [db.Box(11200, 2400, 13000, 2600)]
    with pytest.raises(DrawError):
        grid.close()
