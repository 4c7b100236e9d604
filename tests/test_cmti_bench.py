import math
import re

import pytest

from conftest import built_bench, simulate_logged, statements, with_params

DECK = "build/benches/cmti.spice"
MIRROR = "build/xschem/pmos_mirror_group.spice"
JUNCTION = "junction_pfet.spice"
VFLOAT = 5.0
LIMIT_NS = 2.5
EXCURSION_LIMIT = 0.5
DELAYS = ("delay_rise_after_slew_ns", "delay_fall_after_slew_ns")
FIGURES = (
    "margin_high_rise_v", "margin_high_fall_v", "margin_low_rise_v", "margin_low_fall_v",
    "margin_low_rise_both_fired_v", "margin_high_rise_select_late_v", *DELAYS,
    "interface_excursion_v", "forward_charge_fc",
)

# Histories behind each margin figure
GROUPS = {
    "margin_high_rise_v": ("high_rise_rest", "high_rise_after"),
    "margin_high_fall_v": ("high_fall_rest", "high_fall_after"),
    "margin_low_rise_v": ("low_rise_rest", "low_rise_after", "low_rise_window"),
    "margin_low_fall_v": ("low_fall_rest", "low_fall_after"),
    "margin_low_rise_both_fired_v": ("low_rise_after",),
    "margin_high_rise_select_late_v": ("select_late_rest", "select_late_after"),
}
HISTORIES = sorted({history for group in GROUPS.values() for history in group})
LOW_RISE = {"low_rise_rest", "low_rise_after", "low_rise_window"}
HIGH_FALL = {"high_fall_rest", "high_fall_after"}


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    """Simulate a stand-in once for the whole module, with the junction PMOS stand-in beside it."""
    bench = built_bench(DECK)
    done = {}

    def simulate(shifter):
        if shifter not in done:
            folder = tmp_path_factory.mktemp(shifter.removesuffix(".spice"))
            done[shifter] = simulate_logged(bench, [shifter, JUNCTION], folder)
        return done[shifter]

    return simulate


def margins(figures):
    return {history: figures[f"margin_{history}_v"] for history in HISTORIES}


def assert_failed(result):
    status, figures, _ = result
    assert status != 0
    for name in FIGURES:
        assert name not in figures


# WELL-BEHAVED SHIFTER
def test_ideal_shifter_gives_every_figure(run):
    status, figures, _ = run("ideal_cmti_shifter.spice")
    assert status == 0
    assert set(FIGURES) <= set(figures)
    for margin in [*margins(figures).values(), *[figures[name] for name in GROUPS]]:
        assert margin == pytest.approx(VFLOAT / 2, abs=0.01)
    assert figures["delay_rise_after_slew_ns"] == pytest.approx(0.7, abs=0.003)
    assert figures["delay_fall_after_slew_ns"] == pytest.approx(0.4, abs=0.003)
    assert figures["interface_excursion_v"] == pytest.approx(-1.7, abs=0.001)
    assert abs(figures["forward_charge_fc"]) < 1e-3


# UPSETS
@pytest.mark.parametrize("shifter, upset, margin", [
    ("rise_flip_cmti_shifter.spice", LOW_RISE, -2.5),
    ("fall_flip_cmti_shifter.spice", HIGH_FALL, -2.5),
    ("rise_glitch_cmti_shifter.spice", LOW_RISE, -1.0),
    ("fall_glitch_cmti_shifter.spice", HIGH_FALL, -1.0),
])
def test_upset_reads_negative_only_where_it_happens(run, shifter, upset, margin):
    status, figures, _ = run(shifter)
    assert status == 0
    for history, value in margins(figures).items():
        expected = margin if history in upset else VFLOAT / 2
        assert value == pytest.approx(expected, abs=0.01), history
    for name, group in GROUPS.items():
        assert (figures[name] < 0) == bool(upset & set(group)), name


# WORSE HISTORY
@pytest.mark.parametrize("shifter, rest, after", [
    ("worse_rest_cmti_shifter.spice", 1.5, 2.0),
    ("worse_after_cmti_shifter.spice", 2.0, 1.5),
])
def test_worse_history_is_reported(run, shifter, rest, after):
    status, figures, _ = run(shifter)
    assert status == 0
    expected = {history: after if history.endswith("_after") else rest for history in HISTORIES}
    for history, value in margins(figures).items():
        assert value == pytest.approx(expected[history], abs=0.01), history
    for name, group in GROUPS.items():
        assert figures[name] == pytest.approx(min(expected[history] for history in group), abs=0.01), name


# START OFF THE OPERATING POINT
@pytest.mark.parametrize("shifter", ["drifting_diode_cmti_shifter.spice", "drifting_copy_cmti_shifter.spice"])
def test_history_off_its_operating_point_fails(run, shifter):
    result = run(shifter)
    assert_failed(result)
    assert "off its operating point" in result[2]


# FIGURES AT THEIR LIMITS
@pytest.mark.parametrize("shifter, delay, margin, excursion", [
    ("over_limit_cmti_shifter.spice", 2.52, -0.02, 0.52),
    ("under_limit_cmti_shifter.spice", 2.48, 0.02, 0.48),
])
def test_figure_near_its_limit_reads_true(run, shifter, delay, margin, excursion):
    status, figures, _ = run(shifter)
    assert status == 0
    for name in DELAYS:
        assert figures[name] == pytest.approx(delay, abs=0.003)
        assert (figures[name] > LIMIT_NS) == (delay > LIMIT_NS)
    for name in GROUPS:
        assert figures[name] == pytest.approx(margin, abs=0.002)
        assert (figures[name] < 0) == (margin < 0)
    assert figures["interface_excursion_v"] == pytest.approx(excursion, abs=0.002)
    assert (figures["interface_excursion_v"] > EXCURSION_LIMIT) == (excursion > EXCURSION_LIMIT)


@pytest.mark.parametrize("shifter, excursion", [
    ("over_limit_cmti_shifter.spice", 0.52),
    ("under_limit_cmti_shifter.spice", 0.48),
])
def test_forward_charge_matches_the_junction(run, shifter, excursion):
    status, figures, _ = run(shifter)
    assert status == 0

    # The stand-in drain holds the excursion for 1.9 ns between 0.1 ns ramps from 1.7 V below VDDH.
    # The copy's junction has the model's default 1e-4 A/m2 over 0.58 um2 and an ideality of 1 at 27 C.
    saturation = 1e-4 * 0.58e-12
    thermal = 8.617333e-5 * 300.15
    seconds = 1.9e-9 + 2 * 0.1e-9 * thermal / (excursion + 1.7)
    charge = saturation * math.exp(excursion / thermal) * seconds
    assert figures["forward_charge_fc"] == pytest.approx(1e15 * charge, rel=0.02)


# SHIFTERS THE DECK MUST REJECT
@pytest.mark.parametrize("shifter", [
    "no_sel_cmti_shifter.spice",
    "no_ds_cmti_shifter.spice",
    "no_ns_cmti_shifter.spice",
])
def test_missing_vector_fails(run, shifter):
    assert_failed(run(shifter))


def test_shifter_that_never_follows_fails(run):
    result = run("stuck_cmti_shifter.spice")
    assert_failed(result)
    assert "did not follow the VIN pulse" in result[2]


# A pulse followed too slowly leaves VOUT on the wrong side when the slew begins.
@pytest.mark.parametrize("shifter, upset", [
    ("late_rise_cmti_shifter.spice", {"high_rise_after", "high_fall_after", "select_late_after"}),
    ("late_fall_cmti_shifter.spice", {"low_rise_after", "low_fall_after"}),
])
def test_output_not_back_by_the_slew_reads_as_an_upset(run, shifter, upset):
    status, figures, log = run(shifter)
    assert status == 0
    for history, margin in margins(figures).items():
        if history in upset:
            assert margin < 0, history
            assert f"{history}: VOUT is not back in its state" in log
        elif history in HISTORIES and not history.endswith("window"):
            assert margin > 0, history


def test_edge_unfollowed_after_the_slew_reads_as_the_rest_of_the_run(run):
    status, figures, _ = run("deaf_cmti_shifter.spice")
    assert status == 0
    for name in DELAYS:
        assert figures[name] >= 15


# JUNCTION COPIES
def properties(line):
    return {key.lower(): value.strip("'") for key, value in re.findall(r"(\w+)=('[^']*'|\S+)", line)}


def test_junction_copies_match_the_mirror_diode():
    mirror = statements(built_bench(MIRROR))
    diodes = [line for line in mirror if line[:1] in "xX" and line.split()[1:3] == ["IN", "IN"]]
    assert len(diodes) == 1
    diode = properties(diodes[0])
    size = {key: float(diode[key]) for key in ("l", "w", "nf")}

    # The kit's own drain formulas in the diode's line, evaluated for its width and fingers
    names = {"__builtins__": {}, "int": int}
    drain = {key: eval(diode[key], names, {"W": size["w"], "nf": size["nf"]}) for key in ("ad", "pd")}

    bench = statements(built_bench(DECK))
    copies = [properties(line) for line in bench if line.startswith(("xset_junction ", "xreset_junction "))]
    assert len(copies) == 2
    for copy in copies:
        for key, value in {**size, **drain}.items():
            assert float(copy[key]) == pytest.approx(value, rel=1e-6), key


# ONE HISTORY
HISTORY = {1: "high_rise_rest", 9: "low_fall_after", 12: "rise_after_slew"}


@pytest.mark.parametrize("only, printed", [
    (1, {"margin_high_rise_rest_v"}),
    (9, {"margin_low_fall_after_v"}),
    (12, {"delay_rise_after_slew_ns"}),
])
def test_one_history_prints_its_own_figure_alone(tmp_path, only, printed):
    bench = with_params(built_bench(DECK), only=only)
    status, figures, log = simulate_logged(bench, ["ideal_cmti_shifter.spice", JUNCTION], tmp_path)
    assert status == 0
    named = {name: value for name, value in figures.items() if name.startswith("margin_") or name in FIGURES}
    assert set(named) == printed
    value, = named.values()
    if only == 12:
        assert value == pytest.approx(0.7, abs=0.003)
    else:
        assert value == pytest.approx(VFLOAT / 2, abs=0.01)
    assert log.count("diode Vsg") <= 1
    assert {name for name in figures if name.startswith("excursion_")} == {f"excursion_{HISTORY[only]}_v"}
    assert figures[f"excursion_{HISTORY[only]}_v"] == pytest.approx(-1.7, abs=0.001)


@pytest.mark.parametrize("only", [14, -1, 1.5])
def test_only_naming_no_history_fails(tmp_path, only):
    bench = with_params(built_bench(DECK), only=only)
    status, figures, log = simulate_logged(bench, ["ideal_cmti_shifter.spice", JUNCTION], tmp_path)
    assert status != 0
    assert not [name for name in figures if name.startswith("margin_") or name in FIGURES]
    assert "names no history" in log


def test_one_history_that_fails_fails(tmp_path):
    bench = with_params(built_bench(DECK), only=4)
    result = simulate_logged(bench, ["stuck_cmti_shifter.spice", JUNCTION], tmp_path)
    assert_failed(result)
    assert "did not follow the VIN pulse" in result[2]


def test_short_form_gives_the_same_margin(tmp_path):
    bench = with_params(built_bench(DECK), only=1, ceiling="100p")
    status, figures, _ = simulate_logged(bench, ["ideal_cmti_shifter.spice", JUNCTION], tmp_path)
    assert status == 0
    assert figures["margin_high_rise_rest_v"] == pytest.approx(VFLOAT / 2, abs=0.01)


@pytest.mark.parametrize("ceiling", ["4p", "1.1n"])
def test_ceiling_out_of_range_fails(tmp_path, ceiling):
    bench = with_params(built_bench(DECK), only=1, ceiling=ceiling)
    status, figures, log = simulate_logged(bench, ["ideal_cmti_shifter.spice", JUNCTION], tmp_path)
    assert status != 0
    assert "margin_high_rise_rest_v" not in figures
    assert "outside 5 ps to 1 ns" in log
