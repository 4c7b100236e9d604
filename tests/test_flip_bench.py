import pytest

from conftest import built_bench
from conftest import simulate as run

DECK = "build/benches/flip.spice"
FIGURES = ("delay_set_ns", "delay_reset_ns")
CELLS = [
    "empty_pulldown_pair.spice",
    "empty_pmos_mirror_group.spice",
    "empty_nmos_mirror_group.spice",
    "empty_mux_pair.spice",
    "empty_hsg_receiver.spice",
    "ideal_output_buffer.spice",
]


@pytest.fixture(scope="module")
def bench():
    return built_bench(DECK)


def simulate(bench, latch, folder):
    return run(bench, [*CELLS, latch], folder)


def test_delays_match_the_latch(bench, tmp_path):
    status, figures = simulate(bench, "scripted_latch_pair.spice", tmp_path)
    assert status == 0
    # GS and GR cross vdd/2 at 5.0 ns and 45.0 ns, VY crosses the middle at 5.65 ns and 45.45 ns.
    assert figures["delay_set_ns"] == pytest.approx(0.65, abs=0.003)
    assert figures["delay_reset_ns"] == pytest.approx(0.45, abs=0.003)


@pytest.mark.parametrize("latch", ["stuck_latch_pair.spice", "reversed_latch_pair.spice"])
def test_latch_that_does_not_flip_right_fails(bench, tmp_path, latch):
    status, figures = simulate(bench, latch, tmp_path)
    assert status != 0
    for name in FIGURES:
        assert name not in figures


def test_wiring_matches_the_block():
    block = built_bench("build/xschem/mux_level_shifter.spice")
    body = block.split(".subckt mux_level_shifter ", 1)[1].split(".ends", 1)[0]
    placed = {line.split()[0].lower(): line.split() for line in body.splitlines() if line.startswith("x")}
    flip = {line.split()[0].lower(): line.split() for line in built_bench(DECK).splitlines() if line.startswith("x")}

    # The bench drives the pulldown gates itself and holds HSG at VDDH.
    del placed["xpulse"]
    expected = {name: ["VDDH" if net == "HSG" else net for net in nets] for name, nets in placed.items()}
    assert flip == expected


# GS crosses vdd/2 at 90.5 ns, 0.5 ns after GR, with the bench's default gap and width.
@pytest.mark.parametrize("latch, delay", [("close_scripted_latch_pair.spice", 1.2), ("lost_set_latch_pair.spice", 19.5)])
def test_set_after_reset_reads_its_delay(bench, tmp_path, latch, delay):
    status, figures = simulate(bench, latch, tmp_path)
    assert status == 0
    assert figures["delay_set_after_reset_ns"] == pytest.approx(delay, abs=0.01)
