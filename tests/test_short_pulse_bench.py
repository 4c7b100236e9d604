import re

import pytest

from conftest import built_bench, reads, simulate_logged

DECK = "build/benches/short_pulse.spice"
LIMIT_NS = 2.5
RUNS = 48
SETTLES = ("settle_ns", "settle_high_pulse_ns", "settle_low_pulse_ns")
PULSE = re.compile(r"^pulse high (\d) hsg (\d) width (\S+) settle (\S+)", re.M)


@pytest.fixture(scope="module")
def bench():
    return built_bench(DECK)


def simulate(bench, shifter, folder):
    """Status, figures and the settle time of every run, keyed by (high, hsg, width)."""
    status, figures, log = simulate_logged(bench, [shifter], folder)
    settles = {(int(high), int(hsg), float(width)): float(settle) for high, hsg, width, settle in PULSE.findall(log)}
    return status, figures, settles


def test_a_dropped_reset_reads_past_the_limit(bench, tmp_path):
    status, figures, _ = simulate(bench, "sticky_set_pulse_shifter.spice", tmp_path)
    assert status == 0
    assert figures["settle_ns"] > LIMIT_NS
    assert figures["settle_high_pulse_ns"] > LIMIT_NS
    assert figures["settle_low_pulse_ns"] < LIMIT_NS

    # The shortest pulse, 0.06 ns, ends at 5.06 ns and VOUT is still high at 20 ns.
    assert figures["settle_ns"] == pytest.approx(20 - 5.06, abs=0.001)


def test_a_swallowed_pulse_settles_at_once(bench, tmp_path):
    status, figures, settles = simulate(bench, "inertial_pulse_shifter.spice", tmp_path)
    assert status == 0
    assert len(settles) == RUNS
    for (high, hsg, width), settle in settles.items():
        if width < 0.45:
            assert settle == 0, (high, hsg, width)
        else:
            assert reads(settle, 1.0), (high, hsg, width)
    assert reads(figures["settle_ns"], 1.0)


@pytest.mark.parametrize("shifter, high_pulse, low_pulse", [
    ("slow_fall_pulse_shifter.spice", 1.3, 0.8),
    ("slow_rise_pulse_shifter.spice", 0.8, 1.3),
])
def test_the_slower_polarity_sets_the_settle_time(bench, tmp_path, shifter, high_pulse, low_pulse):
    status, figures, _ = simulate(bench, shifter, tmp_path)
    assert status == 0
    assert reads(figures["settle_high_pulse_ns"], high_pulse)
    assert reads(figures["settle_low_pulse_ns"], low_pulse)
    assert figures["settle_ns"] == max(figures["settle_high_pulse_ns"], figures["settle_low_pulse_ns"])
    assert reads(figures["settle_ns"], 1.3)


@pytest.mark.parametrize("shifter, slow_hsg", [
    ("slow_hsg_high_pulse_shifter.spice", 1),
    ("slow_hsg_low_pulse_shifter.spice", 0),
])
def test_the_slower_hsg_level_sets_the_settle_time(bench, tmp_path, shifter, slow_hsg):
    status, figures, settles = simulate(bench, shifter, tmp_path)
    assert status == 0
    assert len(settles) == RUNS
    for (high, hsg, width), settle in settles.items():
        assert reads(settle, 1.3 if hsg == slow_hsg else 0.8), (high, hsg, width)
    for name in SETTLES:
        assert reads(figures[name], 1.3)
