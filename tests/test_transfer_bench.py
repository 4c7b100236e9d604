import pytest

from conftest import built_bench, with_params
from conftest import simulate as run

DECK = "build/benches/transfer.spice"
PARAMETERS = ".param vdd=1.8 vfloat=5 vssh=0"
VDD = 1.8
VFLOAT = 5.0
LIMIT_NS = 2.5
FIGURES = (
    "delay_rise_isolated_ns", "delay_rise_window_ns", "delay_fall_isolated_ns", "delay_fall_window_ns",
    "delay_rise_ns", "delay_fall_ns", "energy_pj",
)


@pytest.fixture(scope="module")
def bench():
    return built_bench(DECK)


def simulate(bench, shifter, folder):
    return run(bench, [shifter], folder)


def assert_no_figures(figures):
    for name in FIGURES:
        assert name not in figures


def test_delays_match_the_shifter(bench, tmp_path):
    status, figures = simulate(bench, "ideal_shifter.spice", tmp_path)
    assert status == 0
    for name in ("delay_rise_isolated_ns", "delay_rise_window_ns", "delay_rise_ns"):
        assert figures[name] == pytest.approx(0.7, abs=0.003)
    for name in ("delay_fall_isolated_ns", "delay_fall_window_ns", "delay_fall_ns"):
        assert figures[name] == pytest.approx(0.4, abs=0.003)


@pytest.mark.parametrize("shifter, slower, faster", [
    ("slow_isolated_shifter.spice", "isolated", "window"),
    ("slow_window_shifter.spice", "window", "isolated"),
])
def test_slower_history_is_reported(bench, tmp_path, shifter, slower, faster):
    status, figures = simulate(bench, shifter, tmp_path)
    assert status == 0
    assert figures[f"delay_rise_{slower}_ns"] == pytest.approx(1.3, abs=0.003)
    assert figures[f"delay_rise_{faster}_ns"] == pytest.approx(0.8, abs=0.003)
    assert figures[f"delay_fall_{slower}_ns"] == pytest.approx(0.9, abs=0.003)
    assert figures[f"delay_fall_{faster}_ns"] == pytest.approx(0.5, abs=0.003)
    assert figures["delay_rise_ns"] == pytest.approx(1.3, abs=0.003)
    assert figures["delay_fall_ns"] == pytest.approx(0.9, abs=0.003)


@pytest.mark.parametrize("shifter, delay", [("over_limit_shifter.spice", 2.52), ("under_limit_shifter.spice", 2.48)])
def test_delay_near_the_limit_reads_true(bench, tmp_path, shifter, delay):
    status, figures = simulate(bench, shifter, tmp_path)
    assert status == 0
    for name in ("delay_rise_ns", "delay_fall_ns"):
        assert figures[name] == pytest.approx(delay, abs=0.003)
        assert (figures[name] > LIMIT_NS) == (delay > LIMIT_NS)


# Never switches, switches the wrong way, has no SEL vector, writes no data, releases the select early
@pytest.mark.parametrize("shifter", [
    "stuck_shifter.spice",
    "inverted_shifter.spice",
    "selectless_shifter.spice",
    "shorted_shifter.spice",
    "early_release_shifter.spice",
])
def test_bad_shifter_fails_with_no_figure(bench, tmp_path, shifter):
    status, figures = simulate(bench, shifter, tmp_path)
    assert status != 0
    assert_no_figures(figures)


@pytest.mark.parametrize("vssh", [0, 5])
def test_energy_matches_the_drawn_charge(bench, tmp_path, vssh):
    assert PARAMETERS in bench
    deck = bench.replace(PARAMETERS, PARAMETERS.replace("vssh=0", f"vssh={vssh}"))
    status, figures = run(deck, ["known_charge_shifter.spice"], tmp_path)
    assert status == 0

    # Each edge moves 0.5 pC from VDDH to VSSL, 0.5 pC from VDDH to VSSH and 0.2 pC from VDDL to VSSL.
    # That is 5.36 pJ at vssh = 0 and 7.86 pJ at vssh = 5, the same for the rise and the fall.
    rise = fall = (vssh + VFLOAT) * 0.5 + VFLOAT * 0.5 + VDD * 0.2
    assert figures["energy_pj"] == pytest.approx((rise + fall) / 2, rel=0.03)


# STEP CEILING
# The stand-in's output edges are VIN's 0.1 ns ramps, delayed, which 100 ps steps read to within a tenth of a step.
def test_short_form_gives_the_same_delays(bench, tmp_path):
    status, figures = simulate(with_params(bench, ceiling="100p"), "ideal_shifter.spice", tmp_path)
    assert status == 0
    assert figures["delay_rise_ns"] == pytest.approx(0.7, abs=0.01)
    assert figures["delay_fall_ns"] == pytest.approx(0.4, abs=0.01)


@pytest.mark.parametrize("ceiling", ["4p", "1.1n", "0"])
def test_ceiling_out_of_range_fails(bench, tmp_path, ceiling):
    status, figures = simulate(with_params(bench, ceiling=ceiling), "ideal_shifter.spice", tmp_path)
    assert status != 0
    assert_no_figures(figures)
