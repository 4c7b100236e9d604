import pytest

from easel.mosfet import mosfet
from easel.tech import DEVICES, DrawError
from conftest import region


def gates(row):
    return sorted((region(row.cell, "poly") & region(row.cell, "diff")).merged().each(), key=lambda gate: gate.bbox().left)


@pytest.mark.parametrize("name", sorted(DEVICES))
def test_drawn_device_reads_back(layout, name):
    row = mosfet(layout, "device", name, w=4, l=0.6, fingers=4)
    drawn = gates(row)
    assert len(drawn) == 4
    for gate in drawn:
        assert gate.bbox().width() == 600
        assert gate.bbox().height() == 1000


@pytest.mark.parametrize("name", sorted(DEVICES))
def test_minimum_is_drawn(layout, name):
    kind = DEVICES[name]
    row = mosfet(layout, "device", name, w=kind.wmin, l=kind.lmin, fingers=1)
    (gate,) = gates(row)
    assert gate.bbox().width() == round(kind.lmin * 1000)
    assert gate.bbox().height() == round(kind.wmin * 1000)


@pytest.mark.parametrize("name", sorted(DEVICES))
def test_one_step_under_minimum_is_refused(layout, name):
    kind = DEVICES[name]
    with pytest.raises(DrawError, match="under the"):
        mosfet(layout, "short", name, w=kind.wmin, l=round(kind.lmin - 0.005, 3), fingers=1)
    with pytest.raises(DrawError, match="under the"):
        mosfet(layout, "narrow", name, w=round(kind.wmin - 0.005, 3), l=kind.lmin, fingers=1)
    with pytest.raises(DrawError, match="under the"):
        mosfet(layout, "split", name, w=round(2 * kind.wmin - 0.01, 3), l=kind.lmin, fingers=2)


def test_off_grid_is_refused(layout):
    with pytest.raises(DrawError, match="off the"):
        mosfet(layout, "off", "nfet_g5v0d10v5", w=1.002, l=0.5, fingers=1)
    with pytest.raises(DrawError, match="off the"):
        mosfet(layout, "off", "nfet_g5v0d10v5", w=1, l=0.5013, fingers=1)


def test_unknown_device_is_refused(layout):
    with pytest.raises(DrawError, match="unknown device 'nokit'"):
        mosfet(layout, "none", "nokit", w=1, l=0.5, fingers=1)


@pytest.mark.parametrize("fingers", [0, -2, 1.5, "4", True])
def test_bad_finger_count_is_refused(layout, fingers):
    with pytest.raises(DrawError, match="fingers"):
        mosfet(layout, "bad", "nfet_g5v0d10v5", w=4, l=0.5, fingers=fingers)


@pytest.mark.parametrize("value", [None, "1", float("nan")])
def test_garbled_size_is_refused(layout, value):
    with pytest.raises(DrawError):
        mosfet(layout, "bad", "pfet_g5v0d10v5", w=value, l=0.5, fingers=1)
