import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
DECK = "build/benches/hsg_receiver.spice"

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)", re.M)


@pytest.fixture(scope="module")
def bench():
    subprocess.run(["make", "-s", DECK], cwd=ROOT, check=True)
    return (ROOT / DECK).read_text()


def simulate(bench, receiver, folder):
    """Run the bench with a stand-in receiver placed after its title line."""
    title, rest = bench.split("\n", 1)
    deck = folder / "bench.sp"
    deck.write_text("\n".join([title, (CASES / receiver).read_text(), rest]))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=60)
    figures = {}
    for name, value in FIGURE.findall(done.stdout):
        try:
            figures[name] = float(value)
        except ValueError:
            pass
    return done.returncode, figures


def test_thresholds_match_the_receiver(bench, tmp_path):
    status, figures = simulate(bench, "schmitt_receiver.spice", tmp_path)
    assert status == 0
    assert figures["rise_threshold_v"] == pytest.approx(1.0, abs=0.003)
    assert figures["fall_threshold_v"] == pytest.approx(0.6, abs=0.003)
    assert figures["hysteresis_v"] == pytest.approx(0.4, abs=0.005)


def test_delays_and_plateau_current_are_printed(bench, tmp_path):
    status, figures = simulate(bench, "schmitt_receiver.spice", tmp_path)
    assert status == 0
    assert 0 <= figures["delay_rise_ns"] < 1
    assert 0 <= figures["delay_fall_ns"] < 1
    # At the plateau both switches are on, and each drives 5 V into its 10 kOhm.
    assert figures["static_current_na"] == pytest.approx(2 * 5.0 / 10001 * 1e9, rel=0.01)


def test_receiver_that_never_switches_fails(bench, tmp_path):
    status, figures = simulate(bench, "stuck_receiver.spice", tmp_path)
    assert status != 0
    for name in ("rise_threshold_v", "fall_threshold_v", "hysteresis_v", "delay_rise_ns", "delay_fall_ns"):
        assert name not in figures


def test_receiver_that_never_falls_back_fails(bench, tmp_path):
    status, figures = simulate(bench, "latching_receiver.spice", tmp_path)
    assert status != 0
    assert figures["rise_threshold_v"] == pytest.approx(1.0, abs=0.003)
    for name in ("fall_threshold_v", "hysteresis_v", "delay_fall_ns"):
        assert name not in figures


@pytest.mark.parametrize("receiver", ["slow_sel_receiver.spice", "slow_selb_receiver.spice"])
def test_fall_delay_is_the_slower_select(bench, tmp_path, receiver):
    status, figures = simulate(bench, receiver, tmp_path)
    assert status == 0
    # 90 % of the swing through 10 kOhm into 1.02 pF
    assert figures["delay_fall_ns"] == pytest.approx(2.303 * 10e3 * 1.02e-12 * 1e9, rel=0.05)
