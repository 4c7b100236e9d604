import re

import pytest

from conftest import built_bench, simulate_logged

DECK = "build/benches/short_pulse.spice"
LIMIT_NS = 2.5
RUNS = 48
FIGURES = ("settle_ns", "settle_high_pulse_ns", "settle_low_pulse_ns", "excursion_v")
SETTLES = ("settle_ns", "settle_high_pulse_ns", "settle_low_pulse_ns")
PULSE = re.compile(r"^pulse high (\d) hsg (\d) width (\S+) settle (\S+)", re.M)

# A stand-in's VOUT edge is close to a step, and the deck interpolates between time points up to 50 ps apart.
# The band crossing can then read up to a tenth of a step early or nine tenths late.
EARLY_NS = 0.005
LATE_NS = 0.045


@pytest.fixture(scope="module")
def bench():
    return built_bench(DECK)


def simulate(bench, shifter, folder):
    """Status, figures and the settle time of every run, keyed by (high, hsg, width)."""
    status, figures, log = simulate_logged(bench, [shifter], folder)
    settles = {(int(high), int(hsg), float(width)): float(settle) for high, hsg, width, settle in PULSE.findall(log)}
    return status, figures, settles


def reads(settle, delay):
    return delay - EARLY_NS <= settle <= delay + LATE_NS


def test_a_dropped_reset_reads_past_the_limit(bench, tmp_path):
    status, figures, _ = simulate(bench, "sticky_set_pulse_shifter.spice", tmp_path)
    assert status == 0
    assert figures["settle_ns"] > LIMIT_NS
    assert figures["settle_high_pulse_ns"] > LIMIT_NS
    assert figures["settle_low_pulse_ns"] < LIMIT_NS

    # The shortest pulse, 0.06 ns, ends at 5.06 ns and VOUT is still high at 30 ns.
    assert figures["settle_ns"] == pytest.approx(30 - 5.06, abs=0.001)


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


@pytest.mark.parametrize("shifter, delay", [("over_limit_shifter.spice", 2.52), ("under_limit_shifter.spice", 2.48)])
def test_settle_near_the_limit_reads_true(bench, tmp_path, shifter, delay):
    status, figures, _ = simulate(bench, shifter, tmp_path)
    assert status == 0
    assert reads(figures["settle_ns"], delay)
    assert (figures["settle_ns"] > LIMIT_NS) == (delay > LIMIT_NS)


# No VX node for the .ic, VOUT in the wrong state before the pulse, VIN shorted so that no transient runs
@pytest.mark.parametrize("shifter", [
    "no_vx_pulse_shifter.spice",
    "inverted_shifter.spice",
    "shorted_input_pulse_shifter.spice",
])
def test_bad_shifter_fails_with_no_figure(bench, tmp_path, shifter):
    status, figures, _ = simulate(bench, shifter, tmp_path)
    assert status != 0
    for name in FIGURES:
        assert name not in figures
