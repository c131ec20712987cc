import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from gumsar_sizer.measure import MeasureError
from gumsar_sizer.measure import __main__ as command
from gumsar_sizer.measure import linearity

ROOT = Path(__file__).resolve().parent.parent
VREF = 3.0
LSB = VREF / 256
DRAWN = VREF / 512
MEASURED = 0.85 * DRAWN
IDEAL_WEIGHTS = {7: 128.0, 6: 64.0, 5: 32.0, 4: 16.0, 3: 8.0}
IDEAL_TAPS = [1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0]


def rebuilt(start=0.0, weights=None, taps=None):
    return linearity.transitions(start, {**IDEAL_WEIGHTS, **(weights or {})}, taps or IDEAL_TAPS)


def residue_levels(start=0.0, weights=None, taps=None):
    """T in LSB of each code of the linearity bench, ideal unless given."""
    weights = {**IDEAL_WEIGHTS, **(weights or {})}
    taps = taps or IDEAL_TAPS
    levels = {0: start}
    levels.update({code: start + taps[code - 1] for code in range(1, 8)})
    levels.update({1 << bit: start + weight for bit, weight in weights.items()})
    return levels


def run_lines(levels, per_lsb=MEASURED):
    """The lines a deck echoes for the transitions {code: T}, each residue being what T leaves at VIN = code LSB."""
    lines = ["Circuit: * linearity of the capacitor array", "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    lines += [f"residue {code} {code * LSB:.12g} {per_lsb * (level - code):.12g}" for code, level in levels.items()]
    return lines + [f"tapspan 7 {7 * per_lsb:.12g}", f"range 0 {VREF}"]


def write(tmp_path, lines, name="run.log"):
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return path


def replace(lines, start, text):
    """The lines with the one that starts with start replaced by text, or dropped if text is None."""
    index = next(k for k, line in enumerate(lines) if line.startswith(start))
    return lines[:index] + ([] if text is None else [text]) + lines[index + 1:]


def test_ideal_parts_rebuild_every_code_exactly():
    levels = rebuilt()
    assert levels == list(range(1, 256))
    dnl, inl = linearity.endpoint(levels)
    assert len(dnl) == len(inl) == 254
    assert max(map(abs, dnl + inl)) == 0


def test_each_transition_adds_the_parts_of_its_set_bits():
    levels = rebuilt(0.1, {7: 128.2, 5: 32.25}, [1, 2, 3, 4, 5.1, 6, 7])
    assert levels[8 - 1] == pytest.approx(8.1)
    assert levels[37 - 1] == pytest.approx(0.1 + 32.25 + 5.1)
    assert levels[165 - 1] == pytest.approx(0.1 + 128.2 + 32.25 + 5.1)
    assert levels[255 - 1] == pytest.approx(255.55)


def test_endpoint_fit_of_a_bowed_transfer():
    # T(k) = k + 0.002 (k - 1)^2 by hand: LSBavg = 1 + 0.002 * 254 = 1.508, DNL(k) = (0.004 k - 0.51) / 1.508 and
    # INL(k) = (k - 1) (0.002 (k - 1) - 0.508) / 1.508, whose largest magnitude is 127 * 0.254 / 1.508 at k = 128
    levels = [k + 0.002 * (k - 1) ** 2 for k in range(1, 256)]
    dnl, inl = linearity.endpoint(levels)
    assert dnl[0] == pytest.approx(-0.506 / 1.508)
    assert dnl[126] == pytest.approx(-0.002 / 1.508)
    assert dnl[253] == pytest.approx(0.506 / 1.508)
    assert inl[0] == 0
    found = linearity.figures(levels)
    assert found["dnl_lsb"] == pytest.approx(0.335544, abs=1e-6)
    assert found["inl_lsb"] == pytest.approx(21.391247, abs=1e-6)
    assert found["inl_code"] == 128


# each change keeps both ends. e traded from d6 to d7 gives DNL(127) of 2e; a tap part off by d makes steps of 1 + d
# and 1 - d; e added to d7 and taken half from d6 and half from d5 puts T(96) to T(159) e off the line
@pytest.mark.parametrize("weights, taps, figure, value, limit", [
    ({7: 128.255, 6: 63.745}, None, "dnl_lsb", 0.51, 0.5),
    ({7: 128.245, 6: 63.755}, None, "dnl_lsb", 0.49, 0.5),
    (None, [1, 2, 3, 4.51, 5, 6, 7], "dnl_lsb", 0.51, 0.5),
    (None, [1, 2, 3, 4.49, 5, 6, 7], "dnl_lsb", 0.49, 0.5),
    ({7: 129.01, 6: 63.495, 5: 31.495}, None, "inl_lsb", 1.01, 1.0),
    ({7: 128.99, 6: 63.505, 5: 31.505}, None, "inl_lsb", 0.99, 1.0),
])
def test_figures_just_past_and_just_inside_the_limits(weights, taps, figure, value, limit):
    found = linearity.figures(rebuilt(0.0, weights, taps))
    assert found[figure] == pytest.approx(value, abs=1e-9)
    assert (found[figure] > limit) is (value > limit)


def test_traded_weight_names_the_major_carry():
    assert linearity.figures(rebuilt(0.0, {7: 128.255, 6: 63.745}))["dnl_code"] == 127


# a transition displaced by -0.4 makes steps of 0.6 and 1.4, and the lower of the two codes is named
@pytest.mark.parametrize("up, down", [(40, 200), (200, 40)])
def test_the_larger_of_two_errors_is_taken_in_either_order(up, down):
    levels = [float(k) for k in range(1, 256)]
    levels[up - 1] += 0.3
    levels[down - 1] -= 0.4
    found = linearity.figures(levels)
    assert found["inl_lsb"] == pytest.approx(0.4)
    assert found["inl_code"] == down
    assert found["dnl_lsb"] == pytest.approx(0.4)
    assert found["dnl_code"] == down - 1


def test_a_tie_names_the_lowest_code():
    assert linearity.worst([0.1, -0.3, 0.3, 0.2]) == (0.3, 2)


def test_residues_are_divided_by_the_measured_step(tmp_path):
    levels = residue_levels(0.3, {7: 128.2}, [1, 2, 3.1, 4, 5, 6, 7])
    found = linearity.linearity(write(tmp_path, run_lines(levels, MEASURED)))
    assert found["lsb_residue_mv"] == pytest.approx(4.98046875)
    assert found["lsb_drawn_mv"] == pytest.approx(5.859375)
    assert found["err_d7_lsb"] == pytest.approx(0.2, abs=1e-9)
    assert found["err_tap3_lsb"] == pytest.approx(0.1, abs=1e-9)
    assert found["err_tap4_lsb"] == pytest.approx(-0.1, abs=1e-9)
    for name in ("err_d6_lsb", "err_d5_lsb", "err_d4_lsb", "err_d3_lsb", "err_tap1_lsb", "err_tap7_lsb"):
        assert found[name] == pytest.approx(0, abs=1e-9)


def test_ideal_log_gives_no_error(tmp_path):
    found = linearity.linearity(write(tmp_path, run_lines(residue_levels())))
    assert list(found)[:4] == ["dnl_lsb", "inl_lsb", "dnl_code", "inl_code"]
    assert found["dnl_lsb"] == pytest.approx(0, abs=1e-9)
    assert found["inl_lsb"] == pytest.approx(0, abs=1e-9)
    assert len(found) == 18


def test_numbers_in_exponent_form_are_read(tmp_path):
    text = f"residue 1.280000e+02 1.500000e+00 {0.1 * MEASURED:e}"
    lines = replace(run_lines(residue_levels()), "residue 128 ", text)
    assert linearity.linearity(write(tmp_path, lines))["err_d7_lsb"] == pytest.approx(0.1, abs=1e-6)


@pytest.mark.parametrize("change, message", [
    (lambda lines: replace(lines, "residue 5 ", None), "no residue line of code 5$"),
    (lambda lines: replace(lines, "residue 64 ", None), "no residue line of code 64$"),
    (lambda lines: lines + [f"residue 64 {64 * LSB} 0"], "two residue lines of code 64"),
    (lambda lines: lines + [f"residue 9 {9 * LSB} 0"], "unknown code 9"),
    (lambda lines: lines + [f"residue 2.5 {2.5 * LSB} 0"], "unknown code 2.5"),
    (lambda lines: replace(lines, "residue 3 ", f"residue 3 {3 * LSB}"), "garbled"),
    (lambda lines: replace(lines, "residue 3 ", f"residue 3 {3 * LSB} 0 V"), "garbled"),
    (lambda lines: replace(lines, "residue 3 ", f"residue 3 {3 * LSB} small"), "not a number"),
    (lambda lines: replace(lines, "residue 3 ", f"residue 3 {3 * LSB} nan"), "not a finite number"),
    (lambda lines: replace(lines, "residue 3 ", "residue 3 inf 0"), "not a finite number"),
    (lambda lines: replace(lines, "range ", None), "no input range"),
    (lambda lines: replace(lines, "tapspan ", None), "no tapspan line"),
    (lambda lines: lines + ["tapspan 7 0.03"], "two tapspan lines"),
    (lambda lines: replace(lines, "tapspan ", "tapspan 7"), "garbled"),
    (lambda lines: replace(lines, "tapspan ", "tapspan 0 0.03"), "tapspan of 0 steps"),
    (lambda lines: replace(lines, "tapspan ", "tapspan -7 0.03"), "tapspan of -7 steps"),
    (lambda lines: replace(lines, "tapspan ", "tapspan 8 0.03"), "tapspan of 8 steps"),
    (lambda lines: replace(lines, "tapspan ", "tapspan 3.5 0.03"), "tapspan of 3.5 steps"),
    (lambda lines: replace(lines, "tapspan ", "tapspan 7 0"), "wrong way round"),
    (lambda lines: replace(lines, "tapspan ", "tapspan 7 -0.03"), "wrong way round"),
    (lambda lines: replace(lines, "residue 64 ", f"residue 64 {(64 + 2e-3) * LSB:.12g} 0"), "code 64 sampled"),
    (lambda lines: replace(lines, "residue 0 ", f"residue 0 {-2e-3 * LSB:.12g} 0"), "code 0 sampled"),
])
def test_faulty_logs_fail_and_name_the_log(tmp_path, change, message):
    path = write(tmp_path, change(run_lines(residue_levels())))
    with pytest.raises(MeasureError, match=message) as caught:
        linearity.linearity(path)
    assert str(path) in str(caught.value)


def test_input_within_a_thousandth_of_an_lsb_is_taken(tmp_path):
    lines = replace(run_lines(residue_levels()), "residue 64 ", f"residue 64 {(64 + 0.5e-3) * LSB:.12g} 0")
    assert linearity.linearity(write(tmp_path, lines))["err_d7_lsb"] == pytest.approx(0, abs=1e-9)


def test_heavy_lower_bits_make_the_transfer_fall_and_the_dnl_fail(tmp_path):
    # d6 of 66 LSB puts T(127) at 129 LSB, one above T(128); the endpoint step is (257 - 1)/254 LSB
    figures = linearity.linearity(write(tmp_path, run_lines(residue_levels(weights={6: 66.0}))))
    assert figures["dnl_code"] == 127
    assert figures["dnl_lsb"] == pytest.approx(1 + 1 / (256 / 254))


def test_flat_transfer_fails():
    with pytest.raises(MeasureError, match="no step"):
        linearity.endpoint([5.0] * 255)


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such log"):
        linearity.linearity(tmp_path / "absent.log")


def full_levels(weights=None, taps=None):
    return dict(zip(range(1, 256), rebuilt(0.0, weights, taps)))


def test_transfer_of_a_linear_array_agrees_with_the_reconstruction(tmp_path):
    parts = ({7: 128.2, 6: 63.9}, [1, 2, 3.1, 4, 5, 6, 7])
    measured = linearity.transfer(write(tmp_path, run_lines(full_levels(*parts)), "full.log"))
    reconstructed = linearity.linearity(write(tmp_path, run_lines(residue_levels(0.0, *parts))))
    for name in ("dnl_lsb", "inl_lsb", "dnl_code", "inl_code", "lsb_residue_mv"):
        assert measured[name] == pytest.approx(reconstructed[name], abs=1e-9)
    assert measured["dnl_code"] == 127


def test_compare_finds_a_transition_off_the_reconstruction():
    levels = rebuilt(0.0, {7: 128.2})
    measured = list(levels)
    measured[200 - 1] += 0.3
    assert linearity.compare(levels, levels) == 0
    # the heavy d7 stretches LSBavg of both to 254.2 / 254
    assert linearity.compare(levels, measured) == pytest.approx(0.3 * 254 / 254.2)
    assert linearity.compare([level + 0.5 for level in levels], levels) == pytest.approx(0, abs=1e-12)


def test_compare_refuses_lists_of_unequal_length():
    with pytest.raises(MeasureError, match="255 reconstructed transitions against 254 measured"):
        linearity.compare(rebuilt(), rebuilt()[1:])


@pytest.mark.parametrize("change, message", [
    (lambda lines: replace(lines, "residue 255 ", None), "no residue line of code 255$"),
    (lambda lines: lines + ["residue 0 0 0"], "unknown code 0"),
    (lambda lines: lines + [f"residue 17 {17 * LSB} 0"], "two residue lines of code 17"),
])
def test_faulty_transfer_logs_fail(tmp_path, change, message):
    path = write(tmp_path, change(run_lines(full_levels())))
    with pytest.raises(MeasureError, match=message) as caught:
        linearity.transfer(path)
    assert str(path) in str(caught.value)


def test_main_prints_the_transfer_figures(tmp_path, capsys):
    assert command.main(["transfer", str(write(tmp_path, run_lines(full_levels({7: 128.2, 6: 63.8}))))]) == 0
    out = capsys.readouterr().out
    assert "dnl_lsb = 0.4\n" in out
    assert "dnl_code = 127\n" in out


def run_command(path):
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    return subprocess.run([sys.executable, "-m", "gumsar_sizer.measure", "linearity", str(path)], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def test_command_prints_the_figures(tmp_path):
    result = run_command(write(tmp_path, run_lines(residue_levels(weights={7: 128.2, 6: 63.8}))))
    assert result.returncode == 0
    assert "dnl_lsb = 0.4\n" in result.stdout
    assert "dnl_code = 127\n" in result.stdout
    assert "lsb_drawn_mv = 5.85938\n" in result.stdout
    lines = result.stdout.splitlines()
    assert len(lines) == 18
    for line in lines:
        name, equals, value = line.split()
        assert equals == "=" and math.isfinite(float(value))


def test_command_on_a_garbled_log_exits_with_1(tmp_path):
    path = write(tmp_path, replace(run_lines(residue_levels()), "residue 16 ", f"residue 16 {16 * LSB}"))
    result = run_command(path)
    assert result.returncode == 1
    assert "garbled" in result.stderr
    assert str(path) in result.stderr
