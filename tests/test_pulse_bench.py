import pytest

from conftest import built_bench
from conftest import simulate as run

DECK = "build/benches/pulse_generator.spice"
FIGURES = ("set_width_ns", "reset_width_ns", "delay_set_ns", "delay_reset_ns")


@pytest.fixture(scope="module")
def bench():
    return built_bench(DECK)


def simulate(bench, generator, folder):
    return run(bench, [generator, "ideal_pulldown_pair.spice"], folder)


def test_widths_and_delays_match_the_generator(bench, tmp_path):
    status, figures = simulate(bench, "ideal_pulse_generator.spice", tmp_path)
    assert status == 0
    assert figures["set_width_ns"] == pytest.approx(0.6, abs=0.003)
    assert figures["reset_width_ns"] == pytest.approx(0.8, abs=0.003)
    assert figures["delay_set_ns"] == pytest.approx(0.15, abs=0.003)
    assert figures["delay_reset_ns"] == pytest.approx(0.25, abs=0.003)


@pytest.mark.parametrize("generator", [
    "silent_pulse_generator.spice",
    "swapped_pulse_generator.spice",
    "level_pulse_generator.spice",
    "inverted_pulse_generator.spice",
])
def test_generator_without_proper_pulses_fails(bench, tmp_path, generator):
    status, figures = simulate(bench, generator, tmp_path)
    assert status != 0
    for name in FIGURES:
        assert name not in figures
