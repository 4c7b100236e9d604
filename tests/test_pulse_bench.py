import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
DECK = "build/benches/pulse_generator.spice"
FIGURES = ("set_width_ns", "reset_width_ns", "delay_set_ns", "delay_reset_ns")

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)", re.M)


@pytest.fixture(scope="module")
def bench():
    subprocess.run(["make", "-s", DECK], cwd=ROOT, check=True)
    return (ROOT / DECK).read_text()


def simulate(bench, generator, folder):
    """Run the bench with a stand-in generator and stand-in pulldowns placed after its title line."""
    title, rest = bench.split("\n", 1)
    stand_ins = [(CASES / name).read_text() for name in (generator, "ideal_pulldown_pair.spice")]
    deck = folder / "bench.sp"
    deck.write_text("\n".join([title, *stand_ins, rest]))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=60)
    figures = {}
    for name, value in FIGURE.findall(done.stdout):
        try:
            figures[name] = float(value)
        except ValueError:
            pass
    return done.returncode, figures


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
