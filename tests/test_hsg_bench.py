import pytest

from conftest import built_bench
from conftest import simulate as run

DECK = "build/benches/hsg_receiver.spice"


@pytest.fixture(scope="module")
def bench():
    return built_bench(DECK)


def simulate(bench, receiver, folder):
    return run(bench, [receiver], folder)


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
