import math
from fractions import Fraction
from pathlib import Path

import pytest
import sympy as sp
import yaml

from gumsar_sizer import cli, kit, spice
from gumsar_sizer.sizer import charge, cost

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff/sar_adc.limits.toml"
SIZES = ROOT / "design/sizes.yaml"

# the array as drawn, in units, and the segments of the test's resistor string
UNITS = {"c1": 32, "d7": 16, "d6": 8, "d5": 4, "d4": 2, "d3": 1, "lsb": 1}
SEGMENT = {"w": 0.35, "l": 36}
SEGMENTS = 8

# bench timing in ns: X released from its hold, then the plates stepped
T_RELEASE = 100
T_STEP = 200
T_STOP = 400
T_EDGE = 1

# 0.01 LSB, as a fraction of VREF
TOLERANCE = 0.01 / 256
CP_SHARE = 0.15
CP_CODES = (77, 153, 230)

LSB = Fraction(1, 256)
EXAMPLE_LEVELS = [0.5, 0.75, 0.625, 0.5625, 0.59375, 0.609375, 0.6015625, 0.59765625]
EXAMPLE_DECISIONS = [1, 0, 0, 1, 1, 0, 0, 1]


def test_bit_weights_are_binary_fractions_of_vref():
    weights = charge.derive().weights
    assert list(weights) == ["d7", "d6", "d5", "d4", "d3", "d2", "d1", "d0"]
    assert weights == {f"d{7 - k}": sp.Rational(1, 2 ** (k + 1)) for k in range(8)}


def test_total_is_64_units_and_takes_in_cp():
    found = charge.derive()
    assert found.drawn_total() == 64
    assert sp.expand(found.total.subs(found.drawn) - 64 * charge.CU - charge.CP) == 0


def test_offset_is_stored_on_x_and_drops_out_of_the_decision():
    found = charge.derive()
    assert found.sampled == charge.VAZ + charge.U0
    assert charge.U0 in (found.residue + found.sampled).free_symbols
    assert charge.U0 not in found.decision.free_symbols
    assert charge.VAZ not in found.decision.free_symbols
    assert sp.diff(found.decision, charge.U0) == 0
    assert sp.expand(found.decision + found.residue) == 0


def test_cp_scales_the_residue_but_moves_no_transition():
    found = charge.derive()
    assert charge.CP not in found.level.free_symbols
    assert sp.simplify(found.residue_scale() - 64 * charge.CU / (64 * charge.CU + charge.CP)) == 0


def test_tap_levels_of_the_string():
    found = charge.derive()
    assert [tap / charge.VREF for tap in found.taps] == [sp.Rational(j, 8) for j in range(8)]
    d2, d1, d0 = sp.symbols("d2 d1 d0")
    assert sp.expand(found.tap - charge.VREF * (d2 / 2 + d1 / 4 + d0 / 8)) == 0


@pytest.mark.parametrize("capacitor_bits, resistor_bits, capacitors, ratio, total",
                         [(5, 3, 7, 32, 64), (8, 0, 10, 256, 512), (1, 7, 3, 2, 4)])
def test_area_of_split_and_all_binary_arrays(capacitor_bits, resistor_bits, capacitors, ratio, total):
    found = charge.area(capacitor_bits, resistor_bits)
    assert (found.capacitors, found.ratio, found.total) == (capacitors, ratio, total)


def test_all_binary_array_has_the_same_weights():
    assert charge.derive(8, 0).weights == charge.derive().weights


@pytest.mark.parametrize("capacitor_bits, resistor_bits", [(0, 3), (5, -1), (2.5, 3), (True, 3), ("5", 3), (5, None),
                                                                (7, 6), (1, 12)])
def test_garbled_bit_counts_are_refused(capacitor_bits, resistor_bits):
    with pytest.raises(charge.ChargeError):
        charge.area(capacitor_bits, resistor_bits)


@pytest.mark.parametrize("capacitor_bits, resistor_bits, ratio", [(1, 0, 2), (12, 0, 4096), (1, 11, 2), (7, 5, 128)])
def test_least_and_most_bits_are_accepted(capacitor_bits, resistor_bits, ratio):
    assert charge.area(capacitor_bits, resistor_bits).ratio == ratio


def test_worked_example_of_parts_b_and_c():
    done = charge.trials(0.6)
    assert [trial.bit for trial in done] == ["d7", "d6", "d5", "d4", "d3", "d2", "d1", "d0"]
    assert [float(trial.level) for trial in done] == EXAMPLE_LEVELS
    assert [trial.decision for trial in done] == EXAMPLE_DECISIONS
    assert charge.code(0.6) == 153 == 0b10011001


@pytest.mark.parametrize("fraction, expected", [(0.5 * LSB, 0), (0.3, 76), (152.6 * LSB, 152), (154.6 * LSB, 154),
                                                (255.5 * LSB, 255), (0, 0), (1, 255)])
def test_codes(fraction, expected):
    assert charge.code(fraction) == expected


@pytest.mark.parametrize("k", [1, 2, 127, 128, 153, 254, 255])
def test_input_exactly_on_a_transition(k):
    assert charge.code(k * LSB) == k
    assert charge.code(float(k * LSB) - 1e-12) == k - 1


@pytest.mark.parametrize("fraction", [-1e-12, 1 + 1e-12, -1, 2, math.nan, math.inf, "0.6", None, True])
def test_inputs_outside_the_range_or_garbled_are_refused(fraction):
    with pytest.raises(charge.ChargeError):
        charge.trials(fraction)


def test_ideal_transitions_lie_at_k_lsb():
    for k in range(256):
        assert charge.transition(k) == float(k * LSB)
        assert charge.transition(k, vref=3.0) == pytest.approx(3.0 * k / 256, abs=1e-15)


def test_transitions_from_given_capacitances():
    swapped = dict(UNITS, d7=UNITS["d6"], d6=UNITS["d7"])
    assert charge.transition(128, swapped) == 0.25
    assert charge.transition(64, swapped) == 0.5
    assert charge.transition(153, {name: units * 2e-14 for name, units in UNITS.items()}) == float(153 * LSB)
    heavy = dict(UNITS, c1=UNITS["c1"] * 1.01)
    assert charge.transition(255, heavy) == pytest.approx(float(255 * LSB) / 1.01)


def test_transitions_from_given_taps():
    taps = [j / 8 for j in range(8)]
    taps[5] += 0.01
    assert charge.transition(5, taps=taps) == pytest.approx((5 / 8 + 0.01) / 32)
    assert charge.transition(13, taps=taps) == pytest.approx(1 / 32 + (5 / 8 + 0.01) / 32)
    assert charge.transition(12, taps=taps) == float(12 * LSB)


@pytest.mark.parametrize("arguments", [dict(code=256), dict(code=-1), dict(code=1.5), dict(code=True),
                                       dict(code="7"), dict(code=7, vref=0), dict(code=7, vref=math.nan),
                                       dict(code=7, capacitances={"c1": 32}),
                                       dict(code=7, capacitances=dict(UNITS, d2=1)),
                                       dict(code=7, capacitances=dict(UNITS, d3=0)),
                                       dict(code=7, capacitances=dict(UNITS, d3=-1)),
                                       dict(code=7, capacitances=dict(UNITS, d3=math.nan)),
                                       dict(code=7, capacitances=[32, 16, 8, 4, 2, 1, 1]),
                                       dict(code=7, taps=[0, 0.125]), dict(code=7, taps="01234567"),
                                       dict(code=7, taps=[0, 0.125, 0.25, 0.375, 0.5, 0.625, 0.75, math.nan])])
def test_garbled_transition_arguments_are_refused(arguments):
    with pytest.raises(charge.ChargeError):
        charge.transition(**arguments)


def test_residue_of_the_array():
    vref = 3.0
    assert charge.residue(1.8, 153, vref) == pytest.approx((153 / 256 - 0.6) * vref / 2)
    assert charge.residue(153 / 256 * vref, 153, vref) == pytest.approx(0, abs=1e-15)
    assert charge.residue(0.6 * vref, 153, vref, cp=0.15 * 64) == pytest.approx((153 / 256 - 0.6) * vref / 2 / 1.15)
    assert charge.residue(0.0, 0, vref) == 0
    assert charge.residue(vref, 255, vref) == pytest.approx(-vref / 512)


@pytest.mark.parametrize("arguments", [dict(vin=-1e-9, code=0, vref=3.0), dict(vin=3.0 + 1e-9, code=255, vref=3.0),
                                       dict(vin=1.0, code=256, vref=3.0), dict(vin=1.0, code=-1, vref=3.0),
                                       dict(vin=1.0, code=7, vref=0.0), dict(vin=1.0, code=7, vref=3.0, cp=-1e-3),
                                       dict(vin=1.0, code=7, vref=3.0, cp=math.inf), dict(vin="1", code=7, vref=3.0)])
def test_garbled_residue_arguments_are_refused(arguments):
    with pytest.raises(charge.ChargeError):
        charge.residue(**arguments)


def test_compare_just_inside_and_just_past_the_tolerance():
    assert charge.compare({"d7": 0.5 + 0.99e-4}, {"d7": 0.5}, 1e-4) == ("d7", pytest.approx(0.99e-4))
    with pytest.raises(charge.ChargeError, match="d7"):
        charge.compare({"d7": 0.5 + 1.01e-4}, {"d7": 0.5}, 1e-4)
    with pytest.raises(charge.ChargeError, match="d7"):
        charge.compare({"d7": 0.5 - 1.01e-4}, {"d7": 0.5}, 1e-4)


def test_compare_names_the_worst_in_either_order():
    derived = {"d7": 0.5, "d6": 0.25}
    assert charge.compare({"d7": 0.5 + 2e-5, "d6": 0.25 + 1e-5}, derived, 1e-4)[0] == "d7"
    assert charge.compare({"d7": 0.5 + 1e-5, "d6": 0.25 + 2e-5}, derived, 1e-4)[0] == "d6"
    with pytest.raises(charge.ChargeError, match="d6"):
        charge.compare({"d7": 0.5 + 2e-4, "d6": 0.25 + 3e-4}, derived, 1e-4)
    with pytest.raises(charge.ChargeError, match="d7"):
        charge.compare({"d7": 0.5 + 3e-4, "d6": 0.25 + 2e-4}, derived, 1e-4)


@pytest.mark.parametrize("measured, derived, tolerance", [({}, {}, 1e-4), ({"d7": 0.5}, {"d7": 0.5, "d6": 0.25}, 1e-4),
                                                          ({"d7": 0.5, "d6": 0.25}, {"d7": 0.5}, 1e-4),
                                                          ({"d7": math.nan}, {"d7": 0.5}, 1e-4),
                                                          ({"d7": "0.5"}, {"d7": 0.5}, 1e-4),
                                                          ({"d7": 0.5}, {"d7": 0.5}, 0),
                                                          ({"d7": 0.5}, {"d7": 0.5}, -1e-4)])
def test_compare_refuses_missing_or_garbled_values(measured, derived, tolerance):
    with pytest.raises(charge.ChargeError):
        charge.compare(measured, derived, tolerance)


def test_report_holds_the_equations_and_the_table():
    text = charge.report()
    lines = text.splitlines()
    assert "V(X) - V(AZ) = (-C1*VIN + C3*VREF + Cu*Vtap)/Ctot" in text
    assert "VREF (d7/2 + d6/4 + d5/8 + d4/16 + d3/32 + d2/64 + d1/128 + d0/256)" in text
    assert "Ctot = 64Cu + Cp" in text
    assert "Cmax/Cmin = 32, Ctot = 64Cu" in text and "Cmax/Cmin = 256, Ctot = 512Cu" in text
    header = next(k for k, line in enumerate(lines) if line.split()[:2] == ["trial", "bit"])
    rows = [line.split() for line in lines[header + 1:header + 9]]
    assert [row[1] for row in rows] == [f"d{7 - k}" for k in range(8)]
    assert [float(row[2]) for row in rows] == EXAMPLE_LEVELS
    assert [row[3] == "yes" for row in rows] == [bool(decision) for decision in EXAMPLE_DECISIONS]
    assert lines[-1] == "code 153 (10011001)"
    assert charge.report(0.3).splitlines()[-1] == "code 76 (01001100)"


def test_report_refuses_an_input_outside_the_range():
    with pytest.raises(charge.ChargeError):
        charge.report(1.5)


def typical():
    corner = kit.corners(LIMITS)[0]
    assert corner.name == "tt"
    return corner


def unit_side():
    return float(yaml.safe_load(SIZES.read_text())["capdac"]["unit_um"])


def bench(title, corner, copies, cp=0.0):
    """A deck of independent split DACs on one resistor string; each copy is (name, vin, set bits, tap, with cp)."""
    side = unit_side()
    lines = [f"* {title}", kit.Kit().header(corner).rstrip(), ".param vaz={vdd/2}"]
    lines.append(f".subckt splitdac x {' '.join(UNITS)}")
    for plate, count in UNITS.items():
        lines += [f"xu{plate}_{k} x {plate} {kit.MIM} w={side:g} l={side:g}" for k in range(count)]
    lines.append(".ends splitdac")
    units = [line for line in lines if f" {kit.MIM} " in line]
    assert len(units) == sum(UNITS.values())
    assert not any(" m=" in line or "mult" in line for line in units)

    lines += [".model ideal sw vt=0.5 vh=0.1 ron=1 roff=1e12",
              "vvref vref 0 {vref}", "vvaz az 0 {vaz}",
              f"vhold hold 0 pwl(0 1 {T_RELEASE}n 1 {T_RELEASE + T_EDGE}n 0)",
              f"vidle idle 0 pwl(0 1 {T_STEP - 2 * T_EDGE}n 1 {T_STEP - T_EDGE}n 0)",
              f"vconvert convert 0 pwl(0 0 {T_STEP}n 0 {T_STEP + T_EDGE}n 1)"]
    nodes = ["0"] + [f"t{j}" for j in range(1, SEGMENTS)] + ["vref"]
    for j in range(SEGMENTS):
        lines.append(f"xr{j} {nodes[j + 1]} {nodes[j]} 0 {kit.RES} w={SEGMENT['w']:g} l={SEGMENT['l']:g}")

    step = f"{T_STEP}n"
    after = f"{T_STEP + T_EDGE}n"
    for name, vin, bits, tap, parasitic in copies:
        plates = [f"{plate}_{name}" for plate in UNITS]
        lines.append(f"xdac_{name} x_{name} {' '.join(plates)} splitdac")
        lines.append(f"shold_{name} x_{name} az hold 0 ideal")
        lines.append(f"vc1_{name} c1_{name} 0 pwl(0 {vin!r} {step} {vin!r} {after} 0)")
        for bit in ("d7", "d6", "d5", "d4", "d3"):
            high = "{vref}" if bit in bits else "0"
            lines.append(f"v{bit}_{name} {bit}_{name} 0 pwl(0 0 {step} 0 {after} {high})")
        lines.append(f"sidle_{name} lsb_{name} 0 idle 0 ideal")
        lines.append(f"stap_{name} lsb_{name} {nodes[tap]} convert 0 ideal")
        if parasitic:
            lines.append(f"cp_{name} x_{name} 0 {cp!r}")

    probes = [f"v(x_{name})" for name, *rest in copies] + [f"v({node})" for node in nodes[1:]]
    lines += [".control", f"tran 0.5n {T_STOP}n", f"wrdata levels.txt {' '.join(probes)}", ".endc", ".end"]
    return "\n".join(lines) + "\n", probes


def simulate(deck, probes, folder):
    """Each probe just before the plates step and at the end of the run."""
    spice.run(deck, folder)
    rows = spice.table(Path(folder) / "levels.txt", 2 * len(probes))
    assert all(row[2 * k] == row[0] for row in rows for k in range(len(probes)))
    before = [row for row in rows if row[0] <= (T_STEP - 3 * T_EDGE) * 1e-9][-1]
    assert before[0] > (T_RELEASE + T_EDGE) * 1e-9
    assert rows[-1][0] == pytest.approx(T_STOP * 1e-9)
    return ({probe: before[2 * k + 1] for k, probe in enumerate(probes)},
            {probe: rows[-1][2 * k + 1] for k, probe in enumerate(probes)})


@pytest.fixture(scope="module")
def weights_run(tmp_path_factory):
    corner = typical()
    vref = dict(corner.params)["vref"]
    copies = [("c1", vref, (), 0, False)]
    copies += [(bit, 0.0, (bit,), 0, False) for bit in ("d7", "d6", "d5", "d4", "d3")]
    copies += [(f"tap{j}", 0.0, (), j, False) for j in range(SEGMENTS)]
    deck, probes = bench("split DAC bit weights and string taps at tt", corner, copies)
    before, end = simulate(deck, probes, tmp_path_factory.mktemp("weights"))
    swing = {name: end[f"v(x_{name})"] - before[f"v(x_{name})"] for name, *rest in copies}
    assert end["v(vref)"] == pytest.approx(vref, abs=1e-12)
    for name, *rest in copies:
        assert before[f"v(x_{name})"] == pytest.approx(corner.vdd / 2, abs=1e-9)

    # each weight against C1, which took X down by VREF C1/Ctot
    full = -swing["c1"]
    measured = {bit: swing[bit] / full for bit in ("d7", "d6", "d5", "d4", "d3")}
    measured.update({f"lsb{j}": swing[f"tap{j}"] / full for j in range(SEGMENTS)})
    measured.update({f"tap{j}": end[f"v(t{j})"] / vref for j in range(1, SEGMENTS)})
    return measured


def derived_weights():
    found = charge.derive()
    derived = {bit: float(found.weights[bit]) for bit in ("d7", "d6", "d5", "d4", "d3")}
    derived.update({f"lsb{j}": charge.transition(j) - charge.transition(0) for j in range(SEGMENTS)})
    derived.update({f"tap{j}": float(found.taps[j] / charge.VREF) for j in range(1, SEGMENTS)})
    return derived


def test_ngspice_weights_and_taps_match_the_derivation(weights_run):
    name, deviation = charge.compare(weights_run, derived_weights(), TOLERANCE)
    assert deviation < TOLERANCE


def test_ngspice_comparison_rejects_wrong_derivations(weights_run):
    derived = derived_weights()
    swapped = dict(derived, d7=derived["d6"], d6=derived["d7"])
    with pytest.raises(charge.ChargeError, match="d7|d6"):
        charge.compare(weights_run, swapped, TOLERANCE)
    for name, value in derived.items():
        if value:
            with pytest.raises(charge.ChargeError, match=name):
                charge.compare(weights_run, dict(derived, **{name: 2 * value}), TOLERANCE)
    with pytest.raises(charge.ChargeError):
        charge.compare(weights_run, {name: -value for name, value in derived.items()}, TOLERANCE)


def test_ngspice_cp_scales_the_residue_and_keeps_the_transitions(tmp_path):
    corner = typical()
    vref = dict(corner.params)["vref"]
    unit = kit.Kit().mim_capacitance(corner, unit_side(), unit_side())
    cp = CP_SHARE * sum(UNITS.values()) * unit
    lsb = vref / 256
    copies = []
    for k in CP_CODES:
        bits = tuple(f"d{i}" for i in range(3, 8) if k >> i & 1)
        for parasitic in (False, True):
            for side, offset in (("low", -0.5), ("high", 0.5)):
                copies.append((f"k{k}_{'cp' if parasitic else 'bare'}_{side}", (k + offset) * lsb, bits, k & 7,
                               parasitic))
    deck, probes = bench("split DAC residue with and without cp at tt", corner, copies, cp)
    before, end = simulate(deck, probes, tmp_path / "residue")
    assert end["v(vref)"] == pytest.approx(vref, abs=1e-12)
    residue = {name: end[f"v(x_{name})"] - before[f"v(x_{name})"] for name, *rest in copies}

    capacitances = {name: units * unit for name, units in UNITS.items()}
    for name, vin, bits, tap, parasitic in copies:
        code = int(name.split("_")[0][1:])
        expected = charge.residue(vin, code, vref, capacitances, cp if parasitic else 0.0)
        assert residue[name] == pytest.approx(expected, rel=1e-4)

    scale = float(charge.derive().residue_scale().subs(charge.CP, CP_SHARE * 64 * charge.CU))
    assert scale == pytest.approx(1 / (1 + CP_SHARE))
    for k in CP_CODES:
        crossing, slope = {}, {}
        for kind in ("bare", "cp"):
            low, high = residue[f"k{k}_{kind}_low"], residue[f"k{k}_{kind}_high"]
            slope[kind] = high - low
            crossing[kind] = k - 0.5 - low / slope[kind]
        assert slope["cp"] / slope["bare"] == pytest.approx(scale, rel=1e-4)
        assert abs(crossing["cp"] - crossing["bare"]) < 1e-3
        assert crossing["bare"] == pytest.approx(charge.transition(k) * 256, abs=0.01)


def test_the_mismatch_models_build_the_derived_transitions():
    drawn = {"c1": 31.7, "d7": 16.2, "d6": 7.9, "d5": 4.05, "d4": 1.98, "d3": 1.01, "lsb": 0.97}
    taps = [0, 0.124, 0.251, 0.374, 0.502, 0.623, 0.751, 0.876]
    levels = cost.transitions(drawn, taps)
    for k in (1, 7, 8, 64, 127, 128, 153, 192, 255):
        assert levels[k - 1] == pytest.approx(256 * charge.transition(k, drawn, taps), rel=1e-12)


def test_the_command_prints_the_worked_example(capsys):
    assert cli.main(["derive"]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "code 153 (10011001)"


def test_the_command_refuses_an_input_outside_the_range(capsys):
    assert cli.main(["derive", "--fraction", "1.5"]) == 1
    output = capsys.readouterr()
    assert output.out == "" and "outside 0 to VREF" in output.err
