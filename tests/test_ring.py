import klayout.db as db
import pytest

from easel.cells import build
from easel.ring import ring, tub
from easel.tech import DrawError
from conftest import region


def one_loop(shapes):
    """A closed ring merges to one polygon with exactly one hole."""
    merged = shapes.merged()
    polygons = list(merged.each())
    return len(polygons) == 1 and polygons[0].holes() == 1


@pytest.mark.parametrize("kind", ["p", "n"])
def test_ring_is_closed(layout, kind):
    cell = layout.create_cell("ring")
    ring(cell, db.Box(0, 0, 3000, 2000), kind)
    for name in ("tap", "li", "met1"):
        assert one_loop(region(cell, name)), name
    assert region(cell, "licon").count() > 10


def test_ring_with_a_gap_is_seen(layout):
    cell = layout.create_cell("ring")
    ring(cell, db.Box(0, 0, 3000, 2000), "p")
    cut = region(cell, "tap") - db.Region(db.Box(1500, -1000, 1505, 0))
    assert not one_loop(cut)


def test_bad_ring_is_refused(layout):
    cell = layout.create_cell("ring")
    with pytest.raises(DrawError):
        ring(cell, db.Box(0, 0, 3000, 2000), "x")
    with pytest.raises(DrawError):
        ring(cell, db.Box(0, 0, 100, 2000), "p")


@pytest.mark.parametrize("name, kind", [("guard_ring_nfet", "psdm"), ("guard_ring_pfet", "nsdm")])
def test_guard_ring_encloses_its_device(name, kind):
    _layout, top = build(name)
    taps = region(top, "tap").merged()
    assert one_loop(taps)
    hole = taps.holes()
    assert (region(top, "diff") - hole).is_empty()
    assert (taps - region(top, kind)).is_empty()


def test_tub_is_closed_and_encloses_both_rows():
    _layout, top = build("latch_pair")
    deep = region(top, "dnwell")
    assert deep.count() == 1
    assert (region(top, "diff") - deep).is_empty()
    nwell = region(top, "nwell")
    band = nwell & (deep.sized(400) - deep.sized(-1030))
    assert (deep.sized(400) - deep.sized(-1030) - nwell).is_empty()
    outer_taps = region(top, "tap") & band
    assert one_loop(outer_taps)
    assert (outer_taps - region(top, "nsdm")).is_empty()


def test_small_tub_grows_to_the_deep_well_width(layout):
    cell = layout.create_cell("tub")
    deep, _ = tub(cell, db.Box(0, 0, 200, 200))
    assert deep.width() >= 3000 and deep.height() >= 3000


@pytest.mark.parametrize("name", ["nmos_mirror_group", "latch_pair", "mux_pair", "output_buffer"])
def test_floating_nmos_sit_in_the_isolated_p_well(name):
    _layout, top = build(name)
    deep, nwell = region(top, "dnwell"), region(top, "nwell")
    n_diffusion = region(top, "diff") & region(top, "nsdm")
    assert not n_diffusion.is_empty()
    assert (n_diffusion - deep).is_empty()
    assert (n_diffusion & nwell).is_empty()
    p_taps = region(top, "tap") & region(top, "psdm")
    assert one_loop(p_taps)
    assert (n_diffusion - p_taps.holes()).is_empty()
