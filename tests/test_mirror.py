import pytest

from easel.mirror import mirror
from easel.tech import DrawError
from conftest import region

OUTPUTS = ["OUT1", "OUT2", "OUT3"]


def group(layout, fingers=4, **options):
    return mirror(layout, "group", "pfet_g5v0d10v5", 4, 1, fingers, "IN", OUTPUTS, "VDDH", **options)


def islands(row):
    found = [[]]
    for finger in row.fingers:
        if finger is None:
            found.append([])
        else:
            found[-1].append(finger)
    return found


def test_own_source_stands_in_its_own_island(layout):
    row = group(layout, sources={"OUT2": "S2"})
    assert len(islands(row)) == 2
    assert region(row.cell, "diff").merged().count() == 2


def test_own_island_carries_only_its_source_and_drain(layout):
    _rail, own = islands(group(layout, sources={"OUT2": "S2"}))
    assert {net for finger in own for net in (finger.left, finger.right)} == {"S2", "OUT2"}
    assert sum(not finger.dummy for finger in own) == 4


def test_own_island_dummies_sit_on_the_source(layout):
    _rail, own = islands(group(layout, sources={"OUT2": "S2"}))
    for dummy in (own[0], own[-1]):
        assert dummy.dummy
        assert (dummy.gate, dummy.left, dummy.right) == ("S2", "S2", "S2")


def test_rail_devices_never_touch_the_own_source(layout):
    rail, _own = islands(group(layout, sources={"OUT2": "S2"}))
    nets = {net for finger in rail for net in (finger.gate, finger.left, finger.right)}
    assert nets == {"VDDH", "IN", "OUT1", "OUT3"}
    assert rail[0].dummy and rail[-1].dummy


def test_own_source_gets_a_track(layout):
    row = group(layout, sources={"OUT2": "S2"})
    assert list(row.tracks) == ["VDDH", "IN", "OUT1", "OUT2", "OUT3", "S2"]


def test_group_without_sources_is_one_island(layout):
    row = group(layout)
    assert len(islands(row)) == 1
    assert sum(finger.dummy for finger in row.fingers) == 2


def test_finger_count_per_device(layout):
    row = mirror(layout, "group", "pfet_g5v0d10v5", {"IN": 4, "OUT1": 8, "C": 2}, 1, {"A": 4, "OUT1": 8, "C": 2},
                 "IN", ["OUT1", "OUT2"], "VDDH", sources={"OUT2": "S2"})
    drains = [({finger.left, finger.right} - {"VDDH", "S2"}).pop() for finger in row.fingers
              if finger is not None and not finger.dummy]
    assert {net: drains.count(net) for net in set(drains)} == {"IN": 4, "OUT1": 8, "OUT2": 2}
    gates = (region(row.cell, "poly") & region(row.cell, "diff")).merged()
    assert gates.count() == 14 + 4


@pytest.mark.parametrize("sources", [{"IN": "S2"}, {"S2": "S2"}, {"OUT2": "IN"}, {"OUT2": "OUT2"}])
def test_bad_source_is_refused(layout, sources):
    with pytest.raises(DrawError, match="source"):
        group(layout, sources=sources)


@pytest.mark.parametrize("fingers", [6, 2, {"IN": 4, "OUT1": 4, "OUT2": 4, "OUT3": 6}])
def test_rail_finger_count_that_cannot_be_centred_is_refused(layout, fingers):
    with pytest.raises(DrawError, match="multiple of 4"):
        group(layout, fingers)


@pytest.mark.parametrize("count", [1, 3])
def test_odd_count_on_an_own_source_is_refused(layout, count):
    with pytest.raises(DrawError, match="even number"):
        group(layout, {"IN": 4, "OUT1": 4, "OUT2": count, "OUT3": 4}, sources={"OUT2": "S2"})


@pytest.mark.parametrize("fingers", [{"IN": 4}, {"IN": 4, "OUT1": 4, "OUT2": 4, "OUT3": 4, "OUT4": 4}, 4.0, True])
def test_bad_finger_mapping_is_refused(layout, fingers):
    with pytest.raises(DrawError):
        group(layout, fingers)


def clamped(layout):
    sizes = {"IN": 4, "OUT1": 4, "OUT2": 4, "OUT3": 4, "CLAMP": 2}
    return mirror(layout, "group", "pfet_g5v0d10v5", sizes, 1, sizes, "IN", OUTPUTS, "VDDH",
                  others={"CLAMP": ("IN", "CLAMP", "VDDH")})


def test_other_device_stands_last_in_its_own_island(layout):
    row = clamped(layout)
    *_rest, other = islands(row)
    real = [finger for finger in other if not finger.dummy]
    assert len(real) == 2
    assert {finger.gate for finger in real} == {"CLAMP"}
    assert {net for finger in real for net in (finger.left, finger.right)} == {"IN", "VDDH"}
    assert list(row.tracks)[-1] == "CLAMP"


def test_rail_devices_keep_the_diode_gate_beside_another_device(layout):
    rail, _other = islands(clamped(layout))
    assert {finger.gate for finger in rail if not finger.dummy} == {"IN"}


def test_other_device_named_as_a_net_is_refused(layout):
    with pytest.raises(DrawError, match="named OUT1"):
        group(layout, others={"OUT1": ("IN", "G", "VDDH")})
