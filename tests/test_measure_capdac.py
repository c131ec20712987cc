from pathlib import Path

import pytest

from gumsar_sizer.measure import MeasureError
from gumsar_sizer.measure import capdac

CASES = Path(__file__).resolve().parent / "cases" / "capdac"
UNITS = {"c1": 32, "d7": 16, "d6": 8, "d5": 4, "d4": 2, "d3": 1, "lsb": 1}


def steps_of(capacitance, parasitic=0.0, vref=3.0):
    total = sum(capacitance.values()) + parasitic
    return {group: vref * value / total for group, value in capacitance.items()}


def test_drawn_ratios_give_zero_error_and_no_parasitic():
    found = capdac.weights_from_steps(steps_of(dict(UNITS)), 3.0)
    assert found["error_lsb"] == pytest.approx(0, abs=1e-12)
    assert found["parasitic_fraction"] == pytest.approx(0, abs=1e-12)
    assert found["w_d7"] == pytest.approx(16)


def test_hand_calculation_of_a_heavy_d7_and_a_parasitic():
    # d7 of 16.1 units against C1 of 32 is 0.1 unit heavy, 0.8 LSB; 6.4 units at X beside the array is 10 %
    capacitance = dict(UNITS, d7=16.1)
    found = capdac.weights_from_steps(steps_of(capacitance, parasitic=6.4), 3.0)
    assert found["err_d7_lsb"] == pytest.approx(0.8)
    assert found["error_lsb"] == pytest.approx(0.8)
    assert found["parasitic_fraction"] == pytest.approx(6.4 / 64.1)


def test_a_heavier_c1_makes_every_weight_light():
    found = capdac.weights_from_steps(steps_of(dict(UNITS, c1=32.32)), 3.0)
    assert found["err_d7_lsb"] == pytest.approx((16 * 32 / 32.32 - 16) * 8)
    assert found["err_d7_lsb"] < 0


@pytest.mark.parametrize("first, second", [("d7", "lsb"), ("lsb", "d7")])
def test_the_largest_error_is_taken_in_either_order(first, second):
    capacitance = dict(UNITS)
    capacitance[first] += 0.01
    capacitance[second] -= 0.02
    found = capdac.weights_from_steps(steps_of(capacitance), 3.0)
    assert found["error_lsb"] == pytest.approx(0.16)
    assert found[f"err_{second}_lsb"] == pytest.approx(-0.16)


def test_the_reference_group_is_not_judged_against_itself():
    found = capdac.weights_from_steps(steps_of(dict(UNITS)), 3.0)
    assert "err_c1_lsb" not in found


@pytest.mark.parametrize("excess, refused", [(0.9e-4, False), (1.1e-4, True)])
def test_steps_adding_up_past_vref_are_refused(excess, refused):
    steps = steps_of(dict(UNITS))
    steps["c1"] += 3.0 * excess
    if refused:
        with pytest.raises(MeasureError, match="add up"):
            capdac.weights_from_steps(steps, 3.0)
    else:
        capdac.weights_from_steps(steps, 3.0)


@pytest.mark.parametrize("change", [{"d5": 0.0}, {"c1": -0.1}, {"lsb": None}])
def test_a_missing_or_falling_step_fails(change):
    steps = steps_of(dict(UNITS))
    for group, value in change.items():
        if value is None:
            del steps[group]
        else:
            steps[group] = value
    with pytest.raises(MeasureError):
        capdac.weights_from_steps(steps, 3.0)


def write_log(tmp_path, lines):
    log = tmp_path / "run.log"
    log.write_text("\n".join(lines) + "\n")
    return log


def good_lines():
    return [f"step {group} {value:.6e}" for group, value in steps_of(dict(UNITS), parasitic=6.4).items()] + \
           ["vref = 3.000000e+00"]


def test_log_is_read(tmp_path):
    steps, vref = capdac.read_steps(write_log(tmp_path, good_lines()))
    assert vref == 3.0 and set(steps) == set(UNITS)


@pytest.mark.parametrize("lines", [
    ["step d7 0.1 0.2"],
    ["step d9 0.1"],
    ["step d7 x0.1"],
    ["step d7 nan"],
    ["step d7 0.1", "step d7 0.1"],
])
def test_garbled_log_fails(tmp_path, lines):
    with pytest.raises(MeasureError):
        capdac.read_steps(write_log(tmp_path, good_lines()[1:] + lines))


def test_log_without_vref_fails(tmp_path):
    with pytest.raises(MeasureError, match="vref"):
        capdac.read_steps(write_log(tmp_path, good_lines()[:-1]))


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such log"):
        capdac.read_steps(tmp_path / "absent.log")


def test_coupling_of_each_bottom_plate_net_into_x():
    found = capdac.coupling(CASES / "coupling.spice")
    # both orders of the nodes, any case, suffixes, a continuation line; MIM devices and caps to vss are not coupling
    assert found["d7"] == pytest.approx(0.4)
    assert found["c1"] == pytest.approx(0.15)
    assert found["d6"] == pytest.approx(0.02)
    assert found["lsb"] == 0


def test_coupling_of_another_subcircuit_is_not_counted():
    assert capdac.coupling(CASES / "coupling.spice", cell="comparator") == {group: 0 for group in UNITS}


def test_netlist_without_the_array_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other x\nC0 x d7 1f\n.ends\n")
    with pytest.raises(MeasureError, match="no subcircuit capdac"):
        capdac.coupling(netlist)


def test_garbled_capacitor_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt capdac x d7\nC0 x d7 onef\n.ends\n")
    with pytest.raises(MeasureError, match="garbled"):
        capdac.coupling(netlist)


def test_weights_needs_the_netlist_beside_the_log(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    log = write_log(tmp_path, good_lines())
    with pytest.raises(MeasureError, match="cells.spice"):
        capdac.weights(log)
    (tmp_path / "cells.spice").write_text((CASES / "coupling.spice").read_text())
    found = capdac.weights(log)
    assert found["coupling_d7_ff"] == pytest.approx(0.4)
    assert found["parasitic_fraction"] == pytest.approx(0.1, rel=1e-5)


@pytest.mark.parametrize("word, farads", [("0.25f", 0.25e-15), ("150a", 150e-18), ("1.5e-16", 1.5e-16), ("2fF", 2e-15),
                                          ("1meg", 1e6), ("3M", 3e-3), (".5p", 0.5e-12)])
def test_spice_numbers(word, farads):
    assert capdac.value(word) == pytest.approx(farads)


@pytest.mark.parametrize("word", ["onef", "1..2f", "", "f1"])
def test_garbled_spice_numbers(word):
    with pytest.raises(ValueError):
        capdac.value(word)
