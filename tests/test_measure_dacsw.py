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
