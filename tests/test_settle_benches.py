import pytest

from conftest import built_bench, reads, simulate

LIMIT_NS = 2.5
DECKS = {
    "build/benches/short_pulse.spice": ("settle_ns", "settle_high_pulse_ns", "settle_low_pulse_ns", "excursion_v"),
    "build/benches/double_pulse.spice": ("settle_ns", "settle_high_runt_ns", "settle_low_runt_ns"),
}


@pytest.fixture(scope="module", params=sorted(DECKS))
def deck(request):
    return request.param, built_bench(request.param)


@pytest.mark.parametrize("shifter, delay", [("over_limit_shifter.spice", 2.52), ("under_limit_shifter.spice", 2.48)])
def test_settle_near_the_limit_reads_true(deck, tmp_path, shifter, delay):
    _name, bench = deck
    status, figures = simulate(bench, [shifter], tmp_path)
    assert status == 0
    assert reads(figures["settle_ns"], delay)
    assert (figures["settle_ns"] > LIMIT_NS) == (delay > LIMIT_NS)


# No VX node for the .ic, VOUT in the wrong state before the first edge, VIN shorted so that no transient runs
@pytest.mark.parametrize("shifter", [
    "no_vx_pulse_shifter.spice",
    "inverted_shifter.spice",
    "shorted_input_pulse_shifter.spice",
])
def test_bad_shifter_fails_with_no_figure(deck, tmp_path, shifter):
    name, bench = deck
    status, figures = simulate(bench, [shifter], tmp_path)
    assert status != 0
    for figure in DECKS[name]:
        assert figure not in figures
