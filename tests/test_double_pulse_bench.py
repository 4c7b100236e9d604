import re

import pytest

from conftest import built_bench, reads, simulate_logged, with_params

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
    assert figures["settle_ns"] == pytest.approx(20 - 5.75, abs=0.001)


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


# ONE CASE
# Cases run in loop order: high runts first, then HSG high, then runt width, then gap.
@pytest.mark.parametrize("only, key, delay", [
    (1, (1, 1, 0.15, 0.6), 1.3),
    (14, (1, 0, 0.2, 1.0), 0.8),
    (21, (0, 1, 0.15, 1.5), 1.3),
    (36, (0, 0, 0.25, 1.5), 0.8),
])
def test_one_case_runs_alone(bench, tmp_path, only, key, delay):
    status, figures, settles = simulate(with_params(bench, only=only), "slow_hsg_high_pulse_shifter.spice", tmp_path)
    assert status == 0
    assert list(settles) == [key]
    polarity = "settle_high_runt_ns" if key[0] else "settle_low_runt_ns"
    assert set(name for name in figures if name in FIGURES) == {"settle_ns", polarity}
    assert reads(figures["settle_ns"], delay)
    assert figures[polarity] == figures["settle_ns"]


def test_one_dropped_edge_reads_past_the_limit(bench, tmp_path):
    # case 3: a 0.15 ns runt and a 1.5 ns gap put the last edge at 6.65 ns, after the stand-in has frozen
    status, figures, settles = simulate(with_params(bench, only=3), "frozen_after_runt_shifter.spice", tmp_path)
    assert status == 0
    assert list(settles) == [(1, 1, 0.15, 1.5)]
    assert figures["settle_ns"] == pytest.approx(20 - 6.65, abs=0.001)
    assert figures["settle_ns"] > LIMIT_NS


@pytest.mark.parametrize("only", [37, -1, 1.5])
def test_only_naming_no_case_fails(bench, tmp_path, only):
    status, figures, settles = simulate(with_params(bench, only=only), "slow_hsg_high_pulse_shifter.spice", tmp_path)
    assert status != 0
    assert not settles
    assert not set(figures) & set(FIGURES)


# STEP CEILING
# The stand-in's output edges are VIN's ramps, delayed, so a 100 ps short form reads the same settle time.
def test_short_form_gives_the_same_settle_time(bench, tmp_path):
    status, figures, settles = simulate(
        with_params(bench, only=21, ceiling="100p"), "slow_hsg_high_pulse_shifter.spice", tmp_path)
    assert status == 0
    assert list(settles) == [(0, 1, 0.15, 1.5)]
    assert reads(figures["settle_ns"], 1.3)


@pytest.mark.parametrize("ceiling", ["4p", "1.1n", "0"])
def test_ceiling_out_of_range_fails(bench, tmp_path, ceiling):
    status, figures, settles = simulate(
        with_params(bench, only=1, ceiling=ceiling), "slow_hsg_high_pulse_shifter.spice", tmp_path)
    assert status != 0
    assert not settles
    assert not set(figures) & set(FIGURES)
