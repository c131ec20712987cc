import math
import re
from pathlib import Path

import numpy as np
import pytest

from gumsar_sizer import cli, kit
from gumsar_sizer.sizer import cost

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "sar_adc.limits.toml"
SEGMENT = (0.35, 10.0)
IDEAL = np.array(cost.UNITS, dtype=float)
CODES = np.arange(1, 256, dtype=float)

# 100 arrays give about 7 % on a sigma, so 20 % is near three standard errors and still catches a factor of 2;
# the unit and segment sigmas pool 700 and 800 values
ARRAY_TOLERANCE = 0.2
POOLED_TOLERANCE = 0.1


@pytest.fixture(scope="module")
def pdk():
    return kit.Kit()


@pytest.fixture(scope="module")
def typical():
    return kit.corners(LIMITS)[0]


@pytest.fixture(scope="module")
def string(pdk, typical):
    return cost.segment(pdk, typical, *SEGMENT)


def levels_with_steps(steps):
    """Transitions from code 1 up whose steps are 1 LSB plus the given DNL, code 1 first."""
    return np.concatenate([[1.0], 1 + np.cumsum(1 + np.asarray(steps))])


# unit and segment from the kit

def test_unit_sigma_is_the_kit_expression(pdk, typical):
    mim = pdk.mim(typical)
    assert cost.unit_sigma(pdk, typical, 2.0) == pytest.approx(mim["matching_pct_um"] / 100 / (2.0 + mim["dw_um"]))


def test_unit_at_the_floor_passes_and_just_below_fails(pdk, typical):
    floor = pdk.floors()[kit.MIM]["wmin"]
    assert cost.unit_sigma(pdk, typical, floor) > 0
    with pytest.raises(cost.CostError, match="below the 2 um floor"):
        cost.unit_sigma(pdk, typical, floor - 0.001)


def test_unit_at_the_largest_side_passes_and_just_above_fails(pdk, typical):
    largest = pdk.floors()[kit.MIM]["wmax"]
    assert cost.unit_sigma(pdk, typical, largest) > 0
    with pytest.raises(cost.CostError, match="above"):
        cost.unit_sigma(pdk, typical, largest + 0.001)


@pytest.mark.parametrize("side", [math.nan, -2.0, 0.0])
def test_garbled_unit_side_fails(pdk, typical, side):
    with pytest.raises(cost.CostError, match="not a positive number"):
        cost.unit_sigma(pdk, typical, side)


def test_segment_at_the_floor_passes_and_just_below_fails(pdk, typical):
    floor = pdk.floors()[kit.RES]
    width = floor["widths"][0]
    assert cost.segment(pdk, typical, width, floor["lmin"]).sigma > 0
    with pytest.raises(cost.CostError, match="below"):
        cost.segment(pdk, typical, width, floor["lmin"] - 0.001)
    with pytest.raises(cost.CostError, match="no generator of width"):
        cost.segment(pdk, typical, width + 0.001, 10.0)


def test_mismatch_cost_refuses_a_unit_below_the_floor(pdk, typical):
    with pytest.raises(cost.CostError, match="below"):
        cost.mismatch_cost(pdk, typical, 1.999, *SEGMENT, draws=1)
    found = cost.mismatch_cost(pdk, typical, 2.0, *SEGMENT, draws=10)
    assert found["monte_carlo"]["draws"] == 10
    assert found["dnl_sigma_lsb"].shape == (254,)


# reference figures of the review at tt

def test_offset_term_is_39_2_unit_sigmas():
    assert cost.offset_sigma(1.0) == pytest.approx(math.sqrt(64 * 16 + 16 * 32))
    assert cost.offset_sigma(1.0) == pytest.approx(39.2, abs=0.01)


def test_review_figure_at_code_127_is_dnl_127_at_2um(pdk, typical, string):
    sigma = cost.unit_sigma(pdk, typical, 2.0)
    assert cost.dnl_sigma(sigma)[126] == pytest.approx(0.098, abs=0.001)
    assert cost.dnl_sigma(sigma, string.sigma)[126] == pytest.approx(0.10, abs=0.002)
    assert np.argmax(cost.dnl_sigma(sigma, string.sigma)) + 1 == 127


def test_transition_error_at_code_127_at_2um(pdk, typical):
    sigma = cost.unit_sigma(pdk, typical, 2.0)
    assert cost.transition_sigma(sigma)[126] == pytest.approx(0.085, abs=0.001)


def test_offset_sigma_at_2um_and_3um(pdk, typical):
    assert cost.offset_sigma(cost.unit_sigma(pdk, typical, 2.0)) == pytest.approx(0.0857, abs=0.0005)
    assert cost.offset_sigma(cost.unit_sigma(pdk, typical, 3.0)) == pytest.approx(0.058, abs=0.001)


def test_worst_of_20_offset_terms_at_1um_and_2um(pdk, typical, string):
    below_floor = cost.mim_sigma(pdk.mim(typical), 1.0)
    assert cost.monte_carlo(below_floor, string)["offset_lsb"]["p50"] == pytest.approx(0.34, abs=0.02)
    at_floor = cost.unit_sigma(pdk, typical, 2.0)
    assert cost.monte_carlo(at_floor, string)["offset_lsb"]["p50"] == pytest.approx(0.18, abs=0.01)


def test_worst_dnl_of_20_samples_at_1um(pdk, typical, string):
    found = cost.monte_carlo(cost.mim_sigma(pdk.mim(typical), 1.0), string)
    assert found["dnl_lsb"]["p50"] == pytest.approx(0.40, abs=0.02)
    assert found["dnl_lsb"]["p1"] < found["dnl_lsb"]["p50"] < found["dnl_lsb"]["p99"]


def test_monte_carlo_is_fixed_by_its_seed(string):
    first = cost.monte_carlo(0.002, string, draws=20, seed=3)
    assert cost.monte_carlo(0.002, string, draws=20, seed=3) == first
    assert cost.monte_carlo(0.002, string, draws=20, seed=4) != first


# linear model against the transitions it linearizes

def test_sensitivities_match_finite_differences():
    units, segments = cost.sensitivities()
    step = 1e-6
    edges = np.cumsum(cost.UNITS)
    for column in range(sum(cost.UNITS)):
        group = int(np.searchsorted(edges, column, side="right"))
        groups = IDEAL.copy()
        groups[group] += step
        found = (cost.transitions(groups) - CODES) / step
        assert np.allclose(found, units[:, column], atol=1e-4), column
    for column in range(cost.SEGMENTS):
        resistances = np.ones(cost.SEGMENTS)
        resistances[column] += step
        found = (cost.transitions(IDEAL, cost.tap_fractions(resistances)) - CODES) / step
        assert np.allclose(found, segments[:, column], atol=1e-4), column


def test_numpy_draws_match_the_linear_model(string):
    generator = np.random.default_rng(11)
    groups = cost.draw_arrays(0.002, 20000, generator)
    resistances = cost.draw_strings(string, 20000, generator)
    found = cost.sample_figures(groups, resistances)
    for name, model in cost.model_figures(0.002, string).items():
        assert found[name] == pytest.approx(model, rel=0.03), name


# transitions and figures

def test_ideal_array_lands_on_every_code():
    assert np.allclose(cost.transitions(IDEAL), CODES)
    assert np.allclose(cost.transitions(dict(zip(cost.GROUPS, IDEAL))), CODES)
    found = cost.figures(cost.transitions(IDEAL))
    assert found["dnl_lsb"] == pytest.approx(0, abs=1e-12)
    assert found["inl_lsb"] == pytest.approx(0, abs=1e-12)
    assert cost.offset_term(IDEAL) == pytest.approx(0, abs=1e-12)


def test_scale_of_the_capacitances_does_not_matter():
    assert np.allclose(cost.transitions(IDEAL * 9.2e-15), CODES)


def test_swapped_groups_give_a_missing_code():
    groups = IDEAL.copy()
    groups[[2, 3]] = groups[[3, 2]]
    found = cost.figures(cost.transitions(groups))
    assert found["dnl_lsb"] > 1


def test_one_unit_more_in_d7_moves_mid_scale_by_8_lsb():
    groups = IDEAL.copy()
    groups[1] += 1
    assert cost.offset_term(groups) == pytest.approx(8)
    groups = IDEAL.copy()
    groups[0] += 1
    assert cost.offset_term(groups) == pytest.approx(256 * 16 / 33 - 128)


@pytest.mark.parametrize("first, last, code", [(0.3, 0.2, 1), (0.2, 0.3, 254), (-0.3, -0.2, 1), (-0.2, -0.3, 254)])
def test_worst_dnl_at_either_end_and_sign(first, last, code):
    steps = np.zeros(254)
    steps[0], steps[-1] = first, last
    steps[126] = steps[127] = -(first + last) / 2
    found = cost.figures(levels_with_steps(steps))
    assert found["dnl_lsb"] == pytest.approx(max(abs(first), abs(last)))
    assert found["dnl_code"] == code


@pytest.mark.parametrize("first, last, code", [(0.4, 0.3, 2), (0.3, 0.4, 254), (-0.4, -0.3, 2), (-0.3, -0.4, 254)])
def test_worst_inl_at_either_end_and_sign(first, last, code):
    levels = CODES.copy()
    levels[1] += first
    levels[253] += last
    found = cost.figures(levels)
    assert found["inl_lsb"] == pytest.approx(max(abs(first), abs(last)))
    assert found["inl_code"] == code


def test_figures_of_many_arrays_at_once():
    levels = np.stack([CODES, CODES + np.where(CODES == 100, 0.25, 0)])
    found = cost.figures(levels)
    assert found["dnl_lsb"] == pytest.approx([0, 0.25])
    assert list(found["dnl_code"]) == [1, 99]


@pytest.mark.parametrize("values, expected", [([5, 1, 2, 3, 1, 4], [5, 4]), ([1, 2, 5, 4, 3, 1], [5, 4])])
def test_worst_of_samples_at_either_end(values, expected):
    assert list(cost.worst_of(values, samples=3)) == expected


def test_tap_fractions_of_a_string():
    assert np.allclose(cost.tap_fractions(np.ones(8)), np.arange(8) / 8)
    assert np.allclose(cost.tap_fractions([3, 1, 1, 1, 1, 1, 1, 1]), [0, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9])


# garbled input

@pytest.mark.parametrize("groups, message", [
    ([math.nan, 16, 8, 4, 2, 1, 1], "not finite"),
    ([32, 16, 8, -4, 2, 1, 1], "not positive"),
    ([32, 16, 8, 4, 2, 1, 0], "not positive"),
    ([32, 16, 8, 4, 2, 1], "must hold 7"),
    ([32, 16, 8, 4, 2, 1, 1, 1], "must hold 7"),
    ({"c1": 32, "d7": 16}, "lack d6"),
    ("thirty-two", "not numbers"),
])
def test_garbled_capacitances_fail(groups, message):
    with pytest.raises(cost.CostError, match=message):
        cost.transitions(groups)


@pytest.mark.parametrize("taps, message", [(np.arange(7) / 8, "must hold 8"), ([0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 1.1], "outside"),
                                           ([0, 0.1, math.nan, 0.3, 0.4, 0.5, 0.6, 0.7], "not finite")])
def test_garbled_taps_fail(taps, message):
    with pytest.raises(cost.CostError, match=message):
        cost.transitions(IDEAL, taps)


def test_taps_that_do_not_pair_with_the_arrays_fail():
    with pytest.raises(cost.CostError, match="do not pair"):
        cost.transitions(np.stack([IDEAL] * 3), np.stack([cost.IDEAL_TAPS] * 2))


@pytest.mark.parametrize("resistances", [[1, 1, 1, -1, 1, 1, 1, 1], [1] * 7, [1, 1, 1, math.inf, 1, 1, 1, 1]])
def test_garbled_resistances_fail(resistances):
    with pytest.raises(cost.CostError):
        cost.tap_fractions(resistances)


def test_transitions_of_wrong_length_or_without_span_fail():
    with pytest.raises(cost.CostError, match="must hold 255"):
        cost.figures(CODES[:-1])
    with pytest.raises(cost.CostError, match="does not lie above"):
        cost.figures(CODES[::-1])


def test_zero_samples_or_draws_fail(string):
    with pytest.raises(cost.CostError, match="samples"):
        cost.monte_carlo(0.002, string, samples=0)
    with pytest.raises(cost.CostError, match="draws"):
        cost.monte_carlo(0.002, string, draws=0)
    with pytest.raises(cost.CostError, match="do not split"):
        cost.worst_of([], samples=20)
    with pytest.raises(cost.CostError, match="do not split"):
        cost.worst_of(np.ones(21), samples=20)
    with pytest.raises(cost.CostError, match="not finite"):
        cost.worst_of([1.0, math.nan], samples=2)
    with pytest.raises(cost.CostError, match="no values"):
        cost.spread([])


def test_negative_sigma_fails(string):
    with pytest.raises(cost.CostError, match="unit sigma"):
        cost.dnl_sigma(-0.001)
    with pytest.raises(cost.CostError, match="segment sigma"):
        cost.transition_sigma(0.002, math.nan)
    with pytest.raises(cost.CostError, match="unit sigma"):
        cost.monte_carlo(-0.001, string)


def test_sample_figures_need_two_arrays_with_a_string_each():
    with pytest.raises(cost.CostError, match="two or more"):
        cost.sample_figures([IDEAL], [np.ones(8)])
    with pytest.raises(cost.CostError, match="two or more"):
        cost.sample_figures([IDEAL, IDEAL], [np.ones(8)])


# ngspice mismatch run on kit devices

def test_deck_draws_every_unit_on_its_own_line(pdk, typical):
    deck, sources = cost.spice_deck(pdk, typical, 2.0, *SEGMENT, arrays=2)
    lines = deck.splitlines()
    assert lines[0].startswith("*")
    units = [line for line in lines if kit.MIM in line and line.startswith("x")]
    assert len(units) == 2 * sum(cost.UNITS)
    assert len(sources) == 2 * (len(cost.GROUPS) + cost.SEGMENTS)
    assert not [line for line in lines if line.startswith("x") and re.search(r"\b(m|mult)\s*=", line)]
    seeds = [int(line.split("=")[1]) for line in lines if line.startswith(".option seed")]
    assert seeds == [cost.SPICE_SEED]
    assert cost.SPICE_SEED not in range(1, 21)


def test_deck_refuses_a_unit_below_the_floor(pdk, typical):
    with pytest.raises(cost.CostError, match="below"):
        cost.spice_deck(pdk, typical, 1.999, *SEGMENT)


def test_model_matches_an_ngspice_mismatch_run(pdk, typical, string, tmp_path):
    groups, resistances = cost.spice_draws(pdk, typical, 2.0, *SEGMENT, tmp_path / "mismatch")
    assert groups.shape == (cost.SPICE_ARRAYS, len(cost.GROUPS))
    assert np.mean(groups / IDEAL) == pytest.approx(1, rel=1e-3)
    assert np.mean(resistances) == pytest.approx(pdk.resistance(typical, *SEGMENT), rel=5e-3)

    simulated = cost.sample_figures(groups, resistances)
    model = cost.model_figures(cost.unit_sigma(pdk, typical, 2.0), string)
    for name in ("unit_sigma", "segment_sigma"):
        assert simulated[name] == pytest.approx(model[name], rel=POOLED_TOLERANCE), name
    for name in ("offset_sigma_lsb", "dnl_sigma_lsb", "transition_sigma_lsb"):
        assert simulated[name] == pytest.approx(model[name], rel=ARRAY_TOLERANCE), name


def test_report_of_the_model_alone(pdk, typical):
    text = cost.report(pdk, typical, 2.0, *SEGMENT)
    assert "| sigma of 256 C16/C1 - 128 (LSB) | 0.0857 |" in text
    assert "ngspice" not in text


def test_report_beside_an_ngspice_run(pdk, typical, tmp_path):
    text = cost.report(pdk, typical, 2.0, *SEGMENT, tmp_path / "mismatch")
    row = next(line for line in text.splitlines() if line.startswith("| unit sigma"))
    model, simulated = (float(cell) for cell in row.strip("|").split("|")[1:])
    assert simulated == pytest.approx(model, rel=POOLED_TOLERANCE)


def test_the_command_refuses_a_unit_below_the_floor(capsys):
    assert cli.main(["mismatch", "--unit", "1.999", "--segment", "0.35", "10", "--limits", str(LIMITS)]) == 1
    output = capsys.readouterr()
    assert output.out == "" and "below the 2 um floor" in output.err


def test_the_command_refuses_an_unknown_corner(capsys):
    assert cli.main(["mismatch", "--unit", "2", "--segment", "0.35", "10", "--corner", "nowhere", "--limits", str(LIMITS)]) == 1
    assert "has no corner nowhere" in capsys.readouterr().err
