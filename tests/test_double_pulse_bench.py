import re

import pytest

from conftest import built_bench, reads, simulate_logged

DECK = "build/benches/double_pulse.spice"
LIMIT_NS = 2.5
RUNS = 36
FIGURES = ("settle_ns", "settle_high_runt_ns", "settle_low_runt_ns")
RUN = re.compile(r"^runt high (\d) hsg (\d) width (\S+) gap (\S+) settle (\S+)", re.M)


@pytest.fixture(scope="module")
def bench():
    return built_bench(DECK)


def simulate(bench, shifter, folder):
    """Status, figures and the settle time of every run, keyed by (high, hsg, width, gap)."""
    status, figures, log = simulate_logged(bench, [shifter], folder)
    settles = {
        (int(high), int(hsg), float(width), float(gap)): float(settle)
        for high, hsg, width, gap, settle in RUN.findall(log)
    }
    return status, figures, settles


def test_a_dropped_last_edge_reads_past_the_limit(bench, tmp_path):
    status, figures, settles = simulate(bench, "frozen_after_runt_shifter.spice", tmp_path)
    assert status == 0
    assert len(settles) == RUNS
    for name in FIGURES:
        assert figures[name] > LIMIT_NS

    # The earliest last edge, a 0.15 ns runt and a 0.6 ns gap, is at 5.75 ns and VOUT never follows it.
    assert figures["settle_ns"] == pytest.approx(30 - 5.75, abs=0.001)


def test_a_swallowed_runt_leaves_the_last_edge_alone(bench, tmp_path):
    status, figures, settles = simulate(bench, "inertial_pulse_shifter.spice", tmp_path)
    assert status == 0
    assert len(settles) == RUNS
    for key, settle in settles.items():
        assert reads(settle, 1.0), key


@pytest.mark.parametrize("shifter, high_runt, low_runt", [
    ("slow_fall_pulse_shifter.spice", 0.8, 1.3),
    ("slow_rise_pulse_shifter.spice", 1.3, 0.8),
])
def test_the_slower_polarity_sets_the_settle_time(bench, tmp_path, shifter, high_runt, low_runt):
    status, figures, _ = simulate(bench, shifter, tmp_path)
    assert status == 0
    assert reads(figures["settle_high_runt_ns"], high_runt)
    assert reads(figures["settle_low_runt_ns"], low_runt)
    assert figures["settle_ns"] == max(figures["settle_high_runt_ns"], figures["settle_low_runt_ns"])


@pytest.mark.parametrize("shifter, slow_hsg", [
    ("slow_hsg_high_pulse_shifter.spice", 1),
    ("slow_hsg_low_pulse_shifter.spice", 0),
])
def test_the_slower_hsg_level_sets_the_settle_time(bench, tmp_path, shifter, slow_hsg):
    status, figures, settles = simulate(bench, shifter, tmp_path)
    assert status == 0
    assert len(settles) == RUNS
    for (high, hsg, width, gap), settle in settles.items():
        assert reads(settle, 1.3 if hsg == slow_hsg else 0.8), (high, hsg, width, gap)
    for name in FIGURES:
        assert reads(figures[name], 1.3)
