import klayout.db as db
import pytest

from easel.array import array, parse
from easel.latch import latch
from easel.mirror import centred, mirror
from easel.tech import DrawError
from conftest import region

PAIR = {"A": ("VX", "VY", "VSS"), "B": ("VY", "VX", "VSS")}


def strips(fingers):
    return [fingers[0].left] + [finger.right for finger in fingers]


def test_good_pattern_gives_the_order():
    fingers = parse("DAABBAAD", PAIR)
    assert [finger.gate for finger in fingers] == ["VSS", "VY", "VY", "VX", "VX", "VY", "VY", "VSS"]
    assert strips(fingers) == ["VSS", "VSS", "VX", "VSS", "VY", "VSS", "VX", "VSS", "VSS"]
    assert [finger.dummy for finger in fingers] == [True] + [False] * 6 + [True]


def test_dummy_next_to_a_drain_is_refused():
    with pytest.raises(DrawError, match="cannot share"):
        parse("DABBAD", PAIR)
    with pytest.raises(DrawError, match="cannot share"):
        parse("DAD", {"A": ("OUT", "IN", "VDD")})


def test_devices_that_share_no_source_cannot_abut():
    with pytest.raises(DrawError):
        parse("AADBB", {"A": ("X", "G", "S1"), "B": ("Y", "G", "S2")})


@pytest.mark.parametrize("pattern", ["", "DD", "DAXD", "daad", None])
def test_empty_or_malformed_pattern_is_refused(pattern):
    with pytest.raises(DrawError):
        parse(pattern, PAIR)


def test_shorted_device_is_refused():
    with pytest.raises(DrawError, match="drain and source"):
        parse("AA", {"A": ("S", "G", "S")})


def test_unequal_finger_widths_are_refused(layout):
    with pytest.raises(DrawError, match="unequal"):
        array(layout, "row", "nfet_g5v0d10v5", {"A": 2, "B": 3}, 0.5, "DAABBAAD", PAIR, ["VSS", "VX", "VY"])


def test_array_draws_every_finger(layout):
    row = array(layout, "row", "nfet_g5v0d10v5", 2, 0.5, "DAABBBBAAD", PAIR, ["VSS", "VX", "VY"])
    gates = (region(row.cell, "poly") & region(row.cell, "diff")).merged()
    assert gates.count() == 10
    assert set(row.tracks) == {"VSS", "VX", "VY"}


def test_mirror_pattern_is_centred():
    assert centred("ABC", 4) == "DAABBCCCCBBAAD"
    with pytest.raises(DrawError):
        centred("AB", 2)


def test_mirror_tracks(layout):
    row = mirror(layout, "group", "pfet_g5v0d10v5", 4, 1, 4, "IN", ["OUT1", "OUT2"], "VDD")
    assert list(row.tracks) == ["VDD", "IN", "OUT1", "OUT2"]
    assert sum(finger.dummy for finger in row.fingers) == 2


def test_latch_is_common_centroid(layout):
    row = latch(layout, "pair", "nfet_g5v0d10v5", 2, 0.5, 4, "VX", "VY", "VSS")
    centre = {}
    for index, finger in enumerate(row.fingers):
        if not finger.dummy:
            centre.setdefault(finger.gate, []).append(index)
    assert sum(centre["VY"]) / 4 == sum(centre["VX"]) / 4


def test_gap_breaks_the_diffusion(layout):
    devices = {"A": ("VA", "SEL", "VX"), "F": ("N5", "VB", "VSS")}
    fingers = parse("AA|DFFD", devices)
    assert fingers[2] is None
    row = array(layout, "row", "nfet_g5v0d10v5", {"A": 2, "F": 2}, 0.5, "AA|DFFD", devices,
                ["VSS", "VA", "VX", "VB", "SEL", "N5"])
    assert region(row.cell, "diff").merged().count() == 2


@pytest.mark.parametrize("pattern", ["AA||FF", "|AA", "AA|", "AA|DD"])
def test_empty_island_is_refused(pattern):
    with pytest.raises(DrawError, match="island"):
        parse(pattern, {"A": ("VA", "SEL", "VX"), "F": ("N5", "VB", "VSS")})


def test_lengths_differ_by_device(layout):
    devices = {"A": ("OUT", "IN", "VSS"), "B": ("X", "IN", "VSS")}
    row = array(layout, "row", "nfet_g5v0d10v5", 2, {"A": 0.5, "B": 1.5}, "DAABBD", devices, ["VSS", "IN", "OUT", "X"])
    gates = sorted((region(row.cell, "poly") & region(row.cell, "diff")).merged().each(), key=lambda gate: gate.bbox().left)
    assert [gate.bbox().width() for gate in gates] == [500, 500, 500, 1500, 1500, 1500]


def test_length_under_minimum_for_one_device_is_refused(layout):
    devices = {"A": ("OUT", "IN", "VSS"), "B": ("X", "IN", "VSS")}
    with pytest.raises(DrawError, match="under the"):
        array(layout, "row", "nfet_g5v0d10v5", 2, {"A": 0.5, "B": 0.495}, "DAABBD", devices, ["VSS", "IN", "OUT", "X"])


def test_chain_shares_where_it_can_and_breaks_where_it_cannot():
    from easel.array import chain
    devices = {"A": ("Y1", "IN", "VSS"), "B": ("Y2", "Y1", "VSS"), "C": ("X", "IN", "VSS"),
               "E": ("Y1", "IN", "X"), "F": ("Z", "Y2", "W")}
    pattern = chain(devices, {"A": 2, "B": 2, "C": 1, "E": 1, "F": 2})
    assert pattern == "AABBCE|FF"
    fingers = parse(pattern, devices)
    assert fingers[5].right == "Y1" and fingers[6] is None


SIDE = {"A": ("OUT1", "IN1", "VSS"), "B": ("OUT2", "IN2", "VSS")}


def test_tracks_share_a_level_side_by_side(layout):
    row = array(layout, "row", "nfet_01v8", 0.84, 0.15, "AABB", SIDE, ["VSS", ("OUT1", "OUT2"), "IN1", "IN2"])
    tracks = row.tracks
    assert tracks["OUT1"].bottom == tracks["OUT2"].bottom
    assert tracks["OUT1"].right < tracks["OUT2"].left
    assert tracks["IN1"].bottom > tracks["OUT1"].top
    alone = array(layout, "alone", "nfet_01v8", 0.84, 0.15, "AABB", SIDE, ["VSS", "OUT1", "OUT2", "IN1", "IN2"])
    assert alone.tracks["IN2"].bottom > tracks["IN2"].bottom


def test_tracks_that_overlap_cannot_share_a_level(layout):
    with pytest.raises(DrawError, match="share a level"):
        array(layout, "row", "nfet_01v8", 0.84, 0.15, "AABB", SIDE, ["VSS", ("OUT1", "IN1"), "OUT2", "IN2"])


def test_barred_gates_take_one_lane(layout):
    def vias_on(row, net):
        return (region(row.cell, "via") & db.Region(row.tracks[net])).count()

    plain = array(layout, "plain", "nfet_01v8", 0.84, 0.15, "AABB", SIDE, ["VSS", "OUT1", "OUT2", "IN1", "IN2"])
    barred = array(layout, "barred", "nfet_01v8", 0.84, 0.15, "AABB", SIDE, ["VSS", "OUT1", "OUT2", "IN1", "IN2"],
                   bars=("IN1",))
    assert (vias_on(plain, "IN1"), vias_on(plain, "IN2")) == (2, 2)
    assert (vias_on(barred, "IN1"), vias_on(barred, "IN2")) == (1, 2)
    assert region(barred.cell, "li").merged().count() == region(plain.cell, "li").merged().count() - 1


def test_a_riser_may_not_stretch_a_track_into_its_neighbour(layout):
    from easel.stack import stack
    crossed = {"A": ("OUT1", "IN1", "VDD"), "B": ("OUT2", "IN2", "VDD")}
    order = [("OUT1", "OUT2"), "IN1", "IN2"]
    widths = {"A": 1.68, "B": 0.84}
    lower = array(layout, "lower", "nfet_01v8", widths, 0.15, "AAAABB", SIDE, ["VSS", *order])
    upper = array(layout, "upper", "pfet_01v8", widths, 0.15, "BBAAAA", crossed, ["VDD", *order])
    with pytest.raises(DrawError, match="stretches a track"):
        stack(layout.create_cell("top"), lower, upper, risers=["OUT2"], low="VSS", high="VDD")
    apart = array(layout, "apart", "pfet_01v8", widths, 0.15, "AAAABB", crossed, ["VDD", *order])
    stack(layout.create_cell("fine"), lower, apart, risers=["OUT1", "OUT2"], low="VSS", high="VDD")
