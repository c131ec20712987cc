import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from gumsar_sizer.measure import MeasureError
from gumsar_sizer.measure import __main__ as command
from gumsar_sizer.measure import dacsw

ROOT = Path(__file__).resolve().parent.parent
VREF = 3.0
LSB = VREF / 256
MID = VREF / 2
SUPPLY = 3.3
X_SLOPE = -0.43
SLOPES = {"still": 0.0, "up1": 0.19, "down1": -0.19, "up2": 0.38, "down2": -0.38}


def series_lines(name, slope, flip, steps=30, low=MID - 12 * LSB, high=MID + 12 * LSB):
    """The lines the deck echoes for one series, with a comparator that flips when the opening level passes flip."""
    lines = [f"slope {name} {slope:g}", f"bounds {name} {low:.12g} {high:.12g}"]
    for k in range(steps):
        middle = (low + high) / 2
        above = middle > flip
        level = SUPPLY if above else 0.0
        lines.append(f"trial {name} {k} {middle:.12g} {X_SLOPE * (middle - flip):.6g} {level} {SUPPLY}")
        if above:
            high = middle
        else:
            low = middle
    return lines


def moving_log(delay_ns=30.0, left=None, slopes=SLOPES, still=MID):
    """Lines for every series, each flipping where a sample delayed by delay_ns puts it, plus left (in LSB)."""
    left = left or {}
    lines = []
    for name, slope in slopes.items():
        flip = still + slope * delay_ns * 1e-3 + left.get(name, 0.0) * LSB
        lines += series_lines(name, slope, flip)
    return lines


def write(tmp_path, lines, span=(0.0, VREF)):
    path = tmp_path / "run.log"
    path.write_text("\n".join(lines + [f"range {span[0]} {span[1]}"]) + "\n")
    return path


def without(lines, name):
    return [line for line in lines if line.split()[1] != name]


def test_exact_delay_leaves_nothing(tmp_path):
    figures = dacsw.moving(write(tmp_path, moving_log(30.0)))
    assert figures["aperture_ns"] == pytest.approx(30.0, abs=1e-4)
    assert figures["moving_lsb"] == pytest.approx(0.0, abs=1e-5)
    assert figures["still_v"] == pytest.approx(MID, abs=1e-7)


def test_errors_are_signed_and_referred_to_the_still_flip(tmp_path):
    figures = dacsw.moving(write(tmp_path, moving_log(30.0, still=MID + 3 * LSB)))
    assert figures["still_v"] == pytest.approx(MID + 3 * LSB, abs=1e-7)
    assert figures["aperture_ns"] == pytest.approx(30.0, abs=1e-4)
    for name in ("up1", "down1", "up2", "down2"):
        assert figures[f"error_{name}_lsb"] == pytest.approx(SLOPES[name] * 0.03 / LSB, abs=1e-5)
    assert figures["error_up2_lsb"] > 0 > figures["error_down2_lsb"]


def test_sample_ahead_of_the_input_gives_a_negative_delay(tmp_path):
    figures = dacsw.moving(write(tmp_path, moving_log(-30.0)))
    assert figures["aperture_ns"] == pytest.approx(-30.0, abs=1e-4)
    assert figures["moving_lsb"] == pytest.approx(0.0, abs=1e-5)
    assert figures["error_up1_lsb"] < 0


# each set of errors left over is orthogonal to the slopes (0.19 times 1, -1, 2, -2), so the fit keeps 30 ns
@pytest.mark.parametrize("left, largest", [
    ((0.3, 0.1, 0.0, 0.1), "up1"),
    ((0.1, 0.3, 0.1, 0.0), "down1"),
    ((-0.2, 0.2, 0.3, 0.1), "up2"),
    ((0.2, -0.2, 0.1, 0.3), "down2"),
    ((-0.3, -0.1, 0.0, -0.1), "up1"),
])
def test_the_largest_error_left_is_taken_wherever_it_lies(tmp_path, left, largest):
    names = ("up1", "down1", "up2", "down2")
    figures = dacsw.moving(write(tmp_path, moving_log(30.0, dict(zip(names, left)))))
    assert figures["aperture_ns"] == pytest.approx(30.0, abs=1e-4)
    assert figures["moving_lsb"] == pytest.approx(0.3, abs=1e-5)
    found = dict(zip(names, left))[largest]
    assert figures[f"error_{largest}_lsb"] == pytest.approx(SLOPES[largest] * 0.03 / LSB + found, abs=1e-5)


def test_a_lone_error_is_shared_with_the_fitted_delay(tmp_path):
    # 0.5 LSB on up2 alone moves the delay by 0.38 * 0.5 LSB / 0.361 us, which takes 0.2 LSB back from up2
    figures = dacsw.moving(write(tmp_path, moving_log(30.0, {"up2": 0.5})))
    assert figures["aperture_ns"] == pytest.approx(30.0 + 1e3 * LSB / 1.9, abs=1e-4)
    assert figures["moving_lsb"] == pytest.approx(0.3, abs=1e-5)


@pytest.mark.parametrize("left, past", [(0.126, True), (0.124, False)])
def test_error_left_either_side_of_an_eighth(tmp_path, left, past):
    figures = dacsw.moving(write(tmp_path, moving_log(30.0, {"up1": left, "down1": left})))
    assert figures["moving_lsb"] == pytest.approx(left, abs=1e-5)
    assert (figures["moving_lsb"] > 0.125) is past


def test_two_distinct_slopes_are_enough(tmp_path):
    slopes = dict(SLOPES, up1=0.19, down1=0.19, up2=0.19, down2=0.38)
    figures = dacsw.moving(write(tmp_path, moving_log(30.0, slopes=slopes)))
    assert figures["aperture_ns"] == pytest.approx(30.0, abs=1e-4)


def test_range_sets_the_lsb(tmp_path):
    lines = moving_log(30.0, {"up1": 0.1, "down1": 0.1})
    figures = dacsw.moving(write(tmp_path, lines, span=(0.0, 2 * VREF)))
    assert figures["moving_lsb"] == pytest.approx(0.05, abs=1e-5)


def replace_slope(lines, name, text):
    return [text if line == f"slope {name} {SLOPES[name]:g}" else line for line in lines]


def set_slopes(lines, **slopes):
    return [f"slope {line.split()[1]} {slopes[line.split()[1]]}" if line.startswith("slope") else line
            for line in lines]


def no_flip(lines):
    return without(lines, "up2") + series_lines("up2", 0.38, MID + 20 * LSB)


@pytest.mark.parametrize("change, message", [
    (no_flip, "no flip in the series up2"),
    (lambda lines: without(lines, "down1"), "expected the series"),
    (lambda lines: [line for line in lines if not line.startswith("slope up1")], "no slope of up1"),
    (lambda lines: lines + ["slope down2 -0.38"], "two slopes of down2"),
    (lambda lines: replace_slope(lines, "up1", "slope up1 fast"), "not a number"),
    (lambda lines: replace_slope(lines, "up1", "slope up1"), "garbled"),
    (lambda lines: replace_slope(lines, "up1", "slope up1 0.19 V/us"), "garbled"),
    (lambda lines: lines + ["slope up3 0.57"], "unknown series up3"),
    (lambda lines: lines + series_lines("up3", 0.57, MID), "expected the series"),
    (lambda lines: replace_slope(lines, "still", "slope still 0.01"), "series still has a slope"),
    (lambda lines: set_slopes(lines, still=0, up1=0.19, down1=0.19, up2=0.19, down2=0.19), "distinct nonzero"),
    (lambda lines: set_slopes(lines, still=0, up1=0, down1=0, up2=0, down2=0), "distinct nonzero"),
    (lambda lines: set_slopes(lines, still=0, up1=0.19, down1=0, up2=0, down2=0), "distinct nonzero"),
])
def test_faulty_logs_fail_and_name_the_log(tmp_path, change, message):
    path = write(tmp_path, change(moving_log(30.0)))
    with pytest.raises(MeasureError, match=message) as caught:
        dacsw.moving(path)
    assert str(path) in str(caught.value)


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such log"):
        dacsw.moving(tmp_path / "absent.log")


def test_garbled_trial_line_fails(tmp_path):
    lines = moving_log(30.0)
    index = next(k for k, line in enumerate(lines) if line.startswith("trial down1 3 "))
    lines[index] = lines[index].rsplit(" ", 1)[0]
    with pytest.raises(MeasureError, match="garbled"):
        dacsw.moving(write(tmp_path, lines))


def test_trial_off_the_bisection_names_the_series(tmp_path):
    lines = moving_log(30.0)
    index = next(k for k, line in enumerate(lines) if line.startswith("trial up2 4 "))
    words = lines[index].split()
    words[3] = f"{float(words[3]) + 0.01:.12g}"
    lines[index] = " ".join(words)
    path = write(tmp_path, lines)
    with pytest.raises(MeasureError, match="series up2: .*does not follow the bisection") as caught:
        dacsw.moving(path)
    assert str(path) in str(caught.value)


def test_main_prints_the_figures(tmp_path, capsys):
    assert command.main(["moving", str(write(tmp_path, moving_log(30.0)))]) == 0
    out = capsys.readouterr().out
    assert "aperture_ns = 30" in out
    assert "moving_lsb = " in out


def test_command_on_a_garbled_log_exits_non_zero(tmp_path):
    lines = moving_log(30.0)
    lines[4] = lines[4].rsplit(" ", 1)[0]
    path = write(tmp_path, lines)
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    result = subprocess.run([sys.executable, "-m", "gumsar_sizer.measure", "moving", str(path)], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "garbled" in result.stderr


PLATES = ("c1", "d7", "d6", "d5", "d4", "d3", "lsb")
LOW_V = 0.5 * LSB
HIGH_V = 255.5 * LSB


def write_lines(tmp_path, lines):
    path = tmp_path / "run.log"
    path.write_text("\n".join(lines) + "\n")
    return path


def drive_target(code, cycle, plate):
    """Level a plate is driven to tdac into a cycle, as the drive bench sets its bits and tap."""
    if plate == "c1":
        return 0.0
    if plate == "lsb":
        sign = 1 if code else -1
        return VREF * (0.5 * (cycle >= 5) + sign * (0.25 * (cycle >= 6) + 0.125 * (cycle >= 7)))
    trial = PLATES.index(plate) - 1
    return VREF if cycle == trial or (code and cycle > trial) else 0.0


def drive_lines(errors=None, extremes=None):
    """Lines of the drive bench with a plate errors[(code, cycle, plate)] LSB off its target and the swing of a plate
    extremes[(code, plate)] in volts; the rest settle exactly and swing from -0.02 V to VREF + 0.02 V."""
    errors, extremes = errors or {}, extremes or {}
    lines = []
    for code in (1, 0):
        for plate in PLATES:
            low, high = extremes.get((code, plate), (-0.02, VREF + 0.02))
            lines.append(f"extreme {code} {plate} {low:.9g} {high:.9g}")
        for cycle in range(8):
            for plate in PLATES:
                target = drive_target(code, cycle, plate)
                value = target + errors.get((code, cycle, plate), 0.0) * LSB
                lines.append(f"error {code} {cycle} {plate} {value:.12g} {target:.12g}")
    return lines


def track_lines(c1_down=0.0, c1_up=0.0, x_down=0.0, x_up=0.0):
    """Lines of the track bench with c1 the given LSB off vin after each step, and x the given LSB off its level
    after a sample of the same input. c1 of frames 2 and 4 stands 0.5 LSB off vin, which no figure may use."""
    x_low, x_high = 1.31, 1.29
    return [f"track 1 {LOW_V + c1_down * LSB:.12g} {LOW_V:.12g} {x_low + x_down * LSB:.12g}",
            f"track 2 {LOW_V + 0.5 * LSB:.12g} {LOW_V:.12g} {x_low:.12g}",
            f"track 3 {HIGH_V + c1_up * LSB:.12g} {HIGH_V:.12g} {x_high + x_up * LSB:.12g}",
            f"track 4 {HIGH_V - 0.5 * LSB:.12g} {HIGH_V:.12g} {x_high:.12g}"]


def injection_lines(step_low=-2.1e-3, step_high=-2.7e-3):
    """Lines of the injection bench with c1 stepping by step_low and step_high volts at 0.5 and 255.5 LSB."""
    lines = []
    for level, step in ((0.5, step_low), (255.5, step_high)):
        before = level * LSB + 1e-4
        lines.append(f"injection {level:g} {before:.12g} {before + step:.12g}")
    return lines


def replace(lines, start, text):
    """The lines with the one that starts with start replaced by text, or dropped if text is None."""
    index = next(k for k, line in enumerate(lines) if line.startswith(start))
    return lines[:index] + ([] if text is None else [text]) + lines[index + 1:]


def test_drive_figures(tmp_path):
    errors = {(1, 2, "d6"): 0.05, (0, 5, "lsb"): -0.09, (1, 7, "c1"): 0.07}
    extremes = {(1, "d7"): (-0.031, 3.01), (0, "c1"): (-0.012, 3.044)}
    figures = dacsw.drive(write(tmp_path, drive_lines(errors, extremes)))
    assert figures["settle_lsb"] == pytest.approx(0.09, abs=1e-6)
    assert figures["plate_low_v"] == pytest.approx(-0.031)
    assert figures["plate_high_v"] == pytest.approx(3.044)
    assert (figures["worst_code"], figures["worst_cycle"], figures["worst_plate"]) == (0, 5, 6)


def test_drive_that_settles_exactly(tmp_path):
    figures = dacsw.drive(write(tmp_path, drive_lines()))
    assert figures["settle_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert figures["plate_low_v"] == pytest.approx(-0.02)
    assert figures["plate_high_v"] == pytest.approx(VREF + 0.02)


def test_drive_reads_numbers_in_exponent_form(tmp_path):
    text = f"error 0.000000e+00 3.000000e+00 d4 {VREF + 0.1 * LSB:.9E} {VREF:.9E}"
    lines = replace(drive_lines(), "error 0 3 d4 ", text)
    figures = dacsw.drive(write(tmp_path, lines))
    assert figures["settle_lsb"] == pytest.approx(0.1, abs=1e-6)
    assert (figures["worst_code"], figures["worst_cycle"], figures["worst_plate"]) == (0, 3, 4)


# the largest error on the first line, the last line, and lines in other codes, cycles and plates
@pytest.mark.parametrize("errors, worst", [
    ({(1, 0, "c1"): 0.3, (0, 7, "lsb"): -0.2, (1, 4, "d4"): 0.1}, (1, 0, 0)),
    ({(1, 0, "c1"): -0.2, (0, 7, "lsb"): -0.3, (1, 4, "d4"): 0.1}, (0, 7, 6)),
    ({(0, 3, "d5"): 0.3, (1, 6, "d7"): -0.25}, (0, 3, 3)),
    ({(0, 3, "d5"): 0.25, (1, 6, "d7"): -0.3}, (1, 6, 1)),
])
@pytest.mark.parametrize("reverse", [False, True])
def test_drive_takes_the_largest_error_wherever_it_lies(tmp_path, errors, worst, reverse):
    lines = drive_lines(errors)
    figures = dacsw.drive(write(tmp_path, lines[::-1] if reverse else lines))
    assert figures["settle_lsb"] == pytest.approx(0.3, abs=1e-6)
    assert (figures["worst_code"], figures["worst_cycle"], figures["worst_plate"]) == worst


# the least low and the greatest high on the first extreme line, the last one, and lines of other plates
@pytest.mark.parametrize("extremes, low, high", [
    ({(1, "c1"): (-0.05, 3.03), (0, "lsb"): (-0.04, 3.06)}, -0.05, 3.06),
    ({(1, "c1"): (-0.04, 3.06), (0, "lsb"): (-0.05, 3.03)}, -0.05, 3.06),
    ({(0, "d4"): (-0.05, 3.021), (1, "d3"): (-0.03, 3.07)}, -0.05, 3.07),
    ({(0, "d4"): (-0.03, 3.07), (1, "d3"): (-0.05, 3.021)}, -0.05, 3.07),
])
@pytest.mark.parametrize("reverse", [False, True])
def test_drive_takes_the_extremes_wherever_they_lie(tmp_path, extremes, low, high, reverse):
    lines = drive_lines(extremes=extremes)
    figures = dacsw.drive(write(tmp_path, lines[::-1] if reverse else lines))
    assert figures["plate_low_v"] == pytest.approx(low)
    assert figures["plate_high_v"] == pytest.approx(high)


@pytest.mark.parametrize("error, past", [(0.126, True), (-0.126, True), (0.124, False), (-0.124, False)])
def test_settling_either_side_of_an_eighth(tmp_path, error, past):
    figures = dacsw.drive(write(tmp_path, drive_lines({(1, 3, "d5"): error})))
    assert figures["settle_lsb"] == pytest.approx(abs(error), abs=1e-6)
    assert (figures["settle_lsb"] > 0.125) is past


@pytest.mark.parametrize("change, message", [
    (lambda lines: replace(lines, "error 0 4 d3 ", None), "no error line of code 0 cycle 4 plate d3$"),
    (lambda lines: [line for line in lines if not line.startswith("error")], "no error line of .* and 108 more"),
    (lambda lines: replace(lines, "extreme 1 lsb ", None), "no extreme line of code 1 plate lsb$"),
    (lambda lines: [line for line in lines if not line.startswith("extreme")], "no extreme line of .* and 10 more"),
    (lambda lines: lines + ["error 1 2 d6 3.0 3.0"], "two error lines of code 1 cycle 2 plate d6"),
    (lambda lines: lines + ["extreme 0 d5 -0.01 3.01"], "two extreme lines of code 0 plate d5"),
    (lambda lines: lines + ["error 1 2 d2 3.0 3.0"], "unknown plate d2"),
    (lambda lines: lines + ["extreme 0 vin -0.01 3.01"], "unknown plate vin"),
    (lambda lines: lines + ["error 2 2 d6 3.0 3.0"], "unknown code 2"),
    (lambda lines: lines + ["extreme 0.5 d6 -0.01 3.01"], "unknown code 0.5"),
    (lambda lines: lines + ["error 1 8 d6 3.0 3.0"], "unknown cycle 8"),
    (lambda lines: lines + ["error 1 -1 d6 3.0 3.0"], "unknown cycle -1"),
    (lambda lines: lines + ["error 1 2.5 d6 3.0 3.0"], "unknown cycle 2.5"),
    (lambda lines: replace(lines, "error 1 2 d6 ", "error 1 2 d6 3.0"), "garbled"),
    (lambda lines: replace(lines, "error 1 2 d6 ", "error 1 2 d6 3.0 3.0 V"), "garbled"),
    (lambda lines: replace(lines, "error 1 2 d6 ", "error 1 2 d6 3.0V 3.0"), "not a number"),
    (lambda lines: replace(lines, "error 1 2 d6 ", "error 1 2 d6 nan 3.0"), "not a finite number"),
    (lambda lines: replace(lines, "error 1 2 d6 ", "error one 2 d6 3.0 3.0"), "not a number"),
    (lambda lines: replace(lines, "extreme 1 d6 ", "extreme 1 d6 -0.01"), "garbled"),
    (lambda lines: replace(lines, "extreme 1 d6 ", "extreme 1 d6 3.01 -0.01"), "garbled .* low above its high"),
    (lambda lines: replace(lines, "extreme 1 d6 ", "extreme 1 d6 low 3.01"), "not a number"),
])
def test_faulty_drive_logs_fail_and_name_the_log(tmp_path, change, message):
    path = write(tmp_path, change(drive_lines()))
    with pytest.raises(MeasureError, match=message) as caught:
        dacsw.drive(path)
    assert str(path) in str(caught.value)


def test_track_figures(tmp_path):
    figures = dacsw.track(write(tmp_path, track_lines(c1_down=0.03, c1_up=-0.05, x_down=-0.02, x_up=0.08)))
    assert figures["c1_down_lsb"] == pytest.approx(0.03, abs=1e-6)
    assert figures["c1_up_lsb"] == pytest.approx(0.05, abs=1e-6)
    assert figures["x_down_lsb"] == pytest.approx(0.02, abs=1e-6)
    assert figures["x_up_lsb"] == pytest.approx(0.08, abs=1e-6)
    assert figures["track_lsb"] == pytest.approx(0.08, abs=1e-6)


# the largest distance in each of the four figures, from the first frame to the last
@pytest.mark.parametrize("distances, largest", [
    ((0.3, -0.2, 0.1, -0.05), "c1_down_lsb"),
    ((0.2, -0.3, 0.1, -0.05), "c1_up_lsb"),
    ((0.05, 0.2, -0.3, 0.1), "x_down_lsb"),
    ((-0.1, 0.2, 0.05, -0.3), "x_up_lsb"),
])
@pytest.mark.parametrize("reverse", [False, True])
def test_track_takes_the_largest_distance_wherever_it_lies(tmp_path, distances, largest, reverse):
    lines = track_lines(*distances)
    figures = dacsw.track(write(tmp_path, lines[::-1] if reverse else lines))
    assert figures["track_lsb"] == pytest.approx(0.3, abs=1e-6)
    assert figures[largest] == pytest.approx(0.3, abs=1e-6)


@pytest.mark.parametrize("name", ["c1_down", "c1_up", "x_down", "x_up"])
@pytest.mark.parametrize("distance, past", [(0.126, True), (-0.126, True), (0.124, False), (-0.124, False)])
def test_tracking_either_side_of_an_eighth(tmp_path, name, distance, past):
    figures = dacsw.track(write(tmp_path, track_lines(**{name: distance})))
    assert figures[f"{name}_lsb"] == pytest.approx(abs(distance), abs=1e-6)
    assert figures["track_lsb"] == pytest.approx(abs(distance), abs=1e-6)
    assert (figures["track_lsb"] > 0.125) is past


@pytest.mark.parametrize("change, message", [
    (lambda lines: replace(lines, "track 3 ", None), "no track line of frame 3$"),
    (lambda lines: [line for line in lines if not line.startswith("track")], "no track line of frame 1, frame 2"),
    (lambda lines: lines + [lines[1]], "two track lines of frame 2"),
    (lambda lines: lines + ["track 5 0.1 0.1 1.3"], "unknown frame 5"),
    (lambda lines: lines + ["track 0 0.1 0.1 1.3"], "unknown frame 0"),
    (lambda lines: lines + ["track 1.5 0.1 0.1 1.3"], "unknown frame 1.5"),
    (lambda lines: replace(lines, "track 4 ", "track 4 2.99 2.99"), "garbled"),
    (lambda lines: replace(lines, "track 4 ", "track 4 2.99 2.99 1.29 1.29"), "garbled"),
    (lambda lines: replace(lines, "track 4 ", "track 4 2.99 vin 1.29"), "not a number"),
    (lambda lines: replace(lines, "track 4 ", "track four 2.99 2.99 1.29"), "not a number"),
])
def test_faulty_track_logs_fail_and_name_the_log(tmp_path, change, message):
    path = write(tmp_path, change(track_lines()))
    with pytest.raises(MeasureError, match=message) as caught:
        dacsw.track(path)
    assert str(path) in str(caught.value)


def test_injection_figures(tmp_path):
    figures = dacsw.injection(write(tmp_path, injection_lines(-2.1e-3, -2.7e-3)))
    assert figures["step_low_mv"] == pytest.approx(-2.1, abs=1e-6)
    assert figures["step_high_mv"] == pytest.approx(-2.7, abs=1e-6)
    # 0.6 mV over 11.71875 mV
    assert figures["injection_lsb"] == pytest.approx(0.0512, abs=1e-6)


def test_injection_lines_in_either_order(tmp_path):
    figures = dacsw.injection(write(tmp_path, injection_lines(-2.7e-3, -2.1e-3)[::-1]))
    assert figures["step_low_mv"] == pytest.approx(-2.7, abs=1e-6)
    assert figures["step_high_mv"] == pytest.approx(-2.1, abs=1e-6)
    assert figures["injection_lsb"] == pytest.approx(0.0512, abs=1e-6)


@pytest.mark.parametrize("difference, past", [(0.101, True), (-0.101, True), (0.099, False), (-0.099, False)])
def test_injection_either_side_of_a_tenth(tmp_path, difference, past):
    figures = dacsw.injection(write(tmp_path, injection_lines(-2e-3, -2e-3 + difference * LSB)))
    assert figures["injection_lsb"] == pytest.approx(abs(difference), abs=1e-6)
    assert (figures["injection_lsb"] > 0.1) is past


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:1], "no injection line of 255.5 LSB$"),
    (lambda lines: lines[1:], "no injection line of 0.5 LSB$"),
    (lambda lines: [], "no injection line of 0.5 LSB, 255.5 LSB"),
    (lambda lines: lines + [lines[0]], "two injection lines at 0.5 LSB"),
    (lambda lines: lines + ["injection 128 1.5 1.498"], "unknown level 128"),
    (lambda lines: lines + ["injection 0 0.0 -0.002"], "unknown level 0"),
    (lambda lines: replace(lines, "injection 255.5 ", "injection 255.5 2.99"), "garbled"),
    (lambda lines: replace(lines, "injection 255.5 ", "injection 255.5 2.99 2.988 V"), "garbled"),
    (lambda lines: replace(lines, "injection 255.5 ", "injection 255.5 2.99 2.988V"), "not a number"),
    (lambda lines: replace(lines, "injection 255.5 ", "injection high 2.99 2.988"), "not a number"),
])
def test_faulty_injection_logs_fail_and_name_the_log(tmp_path, change, message):
    path = write(tmp_path, change(injection_lines()))
    with pytest.raises(MeasureError, match=message) as caught:
        dacsw.injection(path)
    assert str(path) in str(caught.value)


# each bench with its lines and a figure of 0.1 LSB when the range is 0 to VREF
BENCH_LINES = {
    "drive": (dacsw.drive, lambda: drive_lines({(0, 6, "d3"): 0.1}), "settle_lsb"),
    "track": (dacsw.track, lambda: track_lines(x_up=0.1), "track_lsb"),
    "injection": (dacsw.injection, lambda: injection_lines(-2e-3, -2e-3 + 0.1 * LSB), "injection_lsb"),
}


@pytest.mark.parametrize("bench", BENCH_LINES)
def test_range_sets_the_lsb_of_every_bench(tmp_path, bench):
    function, lines, figure = BENCH_LINES[bench]
    assert function(write(tmp_path, lines()))[figure] == pytest.approx(0.1, abs=1e-6)
    assert function(write(tmp_path, lines(), span=(0.0, 2 * VREF)))[figure] == pytest.approx(0.05, abs=1e-6)


@pytest.mark.parametrize("bench", BENCH_LINES)
@pytest.mark.parametrize("ranges, message", [
    ([], "no input range"),
    (["range 0"], "garbled"),
    (["range 0 3.0 V"], "garbled"),
    (["range 0 vref"], "not a number"),
    (["range 3.0 0"], "empty input range"),
    (["range 3.0 3.0"], "empty input range"),
    (["range 0 3.0", "range 0 3.0"], "two range lines"),
])
def test_faulty_range_fails_every_bench(tmp_path, bench, ranges, message):
    function, lines, _ = BENCH_LINES[bench]
    path = write_lines(tmp_path, lines() + ranges)
    with pytest.raises(MeasureError, match=message) as caught:
        function(path)
    assert str(path) in str(caught.value)


@pytest.mark.parametrize("bench", BENCH_LINES)
def test_missing_log_fails_every_bench(tmp_path, bench):
    function = BENCH_LINES[bench][0]
    with pytest.raises(MeasureError, match="no such log"):
        function(tmp_path / "absent.log")


@pytest.mark.parametrize("bench", BENCH_LINES)
def test_main_prints_the_figures_of_every_bench(tmp_path, bench, capsys):
    _, lines, figure = BENCH_LINES[bench]
    assert command.main([bench, str(write(tmp_path, lines()))]) == 0
    out = capsys.readouterr().out
    assert f"{figure} = 0.1\n" in out
    for line in out.splitlines():
        name, equals, value = line.split()
        assert equals == "=" and math.isfinite(float(value))


@pytest.mark.parametrize("bench, garble", [
    ("drive", lambda lines: replace(lines, "error 0 5 lsb ", "error 0 5 lsb 1.1")),
    ("track", lambda lines: replace(lines, "track 2 ", "track 2 0.006 0.006")),
    ("injection", lambda lines: replace(lines, "injection 0.5 ", "injection 0.5 0.006")),
])
def test_command_on_a_garbled_bench_log_exits_non_zero(tmp_path, bench, garble):
    path = write(tmp_path, garble(BENCH_LINES[bench][1]()))
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    result = subprocess.run([sys.executable, "-m", "gumsar_sizer.measure", bench, str(path)], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "garbled" in result.stderr
    assert str(path) in result.stderr
