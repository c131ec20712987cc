import math

import pytest

from gumsar_sizer import measure
from gumsar_sizer.measure import __main__ as command
from gumsar_sizer.measure import comparator as bench

VREF = 3.0
LSB = VREF / 256
SLOPE = -0.43


def bisection_log(threshold, steps=14, low=0.0, high=VREF, series="mid", x_zero=None, supply=3.3, bounds=False):
    """A log as the benches echo it, for a comparator that flips at threshold and an X that returns at x_zero."""
    x_zero = threshold if x_zero is None else x_zero
    lines = [f"bounds {series} {low} {high}"] if bounds else []
    for k in range(steps):
        middle = (low + high) / 2
        above = middle > threshold
        lines.append(f"trial {series} {k} {middle:.10g} {SLOPE * (middle - x_zero):.6g} {supply if above else 0.0} {supply}")
        if above:
            high = middle
        else:
            low = middle
    return lines


def write(tmp_path, lines, span=(0.0, VREF)):
    path = tmp_path / "run.log"
    path.write_text("\n".join(lines + [f"range {span[0]} {span[1]}"]) + "\n")
    return path


def plate_lines(ratio=0.5, share=0.45):
    """Steps of X as the offset deck echoes them: c1 falls from VREF/2 and d7 rises by VREF, with W(d7)/W(C1) = ratio."""
    return [f"step c1 {-share * VREF / 2:.9g} {-VREF / 2:.9g}", f"step d7 {share * ratio * VREF:.9g} {VREF:.9g}"]


def write_offset(tmp_path, lines, ratio=0.5, steps=None):
    return write(tmp_path, lines + (plate_lines(ratio) if steps is None else steps))


def test_offset_finds_the_flip(tmp_path):
    figures = bench.offset(write_offset(tmp_path, bisection_log(1.5 + 0.2 * LSB)))
    assert figures["flip_found"] == 1
    assert figures["residual_lsb"] == pytest.approx(0.2, abs=0.01)
    assert figures["comp_residual_lsb"] == pytest.approx(0.2, abs=0.01)
    assert figures["x_return_lsb"] == pytest.approx(0.0, abs=0.01)
    assert figures["weight_ratio"] == pytest.approx(0.5)


def test_offset_below_mid_scale_reads_positive(tmp_path):
    figures = bench.offset(write_offset(tmp_path, bisection_log(1.5 - 0.3 * LSB)))
    assert figures["residual_lsb"] == pytest.approx(0.3, abs=0.01)
    assert figures["comp_signed_lsb"] == pytest.approx(-0.3, abs=0.01)


@pytest.mark.parametrize("x_zero, returned", [(0.4, 0.1), (0.6, 0.1)])
def test_x_return_residual_is_kept_apart(tmp_path, x_zero, returned):
    log = bisection_log(1.5 + 0.5 * LSB, x_zero=1.5 + x_zero * LSB)
    figures = bench.offset(write_offset(tmp_path, log))
    assert figures["residual_lsb"] == pytest.approx(0.5, abs=0.01)
    assert figures["comp_residual_lsb"] == pytest.approx(0.5, abs=0.01)
    assert figures["x_return_lsb"] == pytest.approx(returned, abs=0.01)


# W(d7)/W(C1) of 0.5 + 0.4/256 puts the ideal flip 0.4 LSB above VREF/2, and 0.5 + 0.7/256 puts it 0.7 LSB above
@pytest.mark.parametrize("ratio, signed", [(0.5 + 0.4 / 256, 0.1), (0.5 + 0.7 / 256, -0.2), (0.5 - 0.3 / 256, 0.8)])
def test_comparator_residual_against_the_measured_weights(tmp_path, ratio, signed):
    figures = bench.offset(write_offset(tmp_path, bisection_log(1.5 + 0.5 * LSB, steps=22), ratio))
    assert figures["weight_ratio"] == pytest.approx(ratio, rel=1e-8)
    assert figures["residual_lsb"] == pytest.approx(0.5, abs=0.001)
    assert figures["comp_signed_lsb"] == pytest.approx(signed, abs=0.001)
    assert figures["comp_residual_lsb"] == pytest.approx(abs(signed), abs=0.001)


def test_comparator_residual_from_the_low_end_of_the_range(tmp_path):
    log = bisection_log(1.0 + 0.5 * LSB + VREF / 2, steps=22, low=1.0, high=1.0 + VREF)
    figures = bench.offset(write(tmp_path, log + plate_lines(0.5 + 0.4 / 256), span=(1.0, 1.0 + VREF)))
    assert figures["comp_signed_lsb"] == pytest.approx(0.1, abs=0.001)


@pytest.mark.parametrize("steps, message", [
    (["step c1 -0.675 -1.5"], "no step of d7"),
    (["step d7 0.675 3.0"], "no step of c1"),
    ([], "no step of c1, d7"),
    (plate_lines() + ["step d7 0.675 3.0"], "two steps of d7"),
    (["step c1 -0.675 -1.5", "step c1 -0.675 -1.5", "step d7 0.675 3.0"], "two steps of c1"),
    (["step c1 -0.675", "step d7 0.675 3.0"], "garbled"),
    (["step c1 -0.675 -1.5 V", "step d7 0.675 3.0"], "garbled"),
    (plate_lines() + ["step d6 0.3375 3.0"], "garbled"),
    (["step c1 -0.675 low", "step d7 0.675 3.0"], "not a number"),
    (["step c1 -0.675 -1.5", "step d7 0.675 0"], "the plate d7 did not move"),
    (["step c1 0 0", "step d7 0.675 3.0"], "the plate c1 did not move"),
    (["step c1 0.675 -1.5", "step d7 0.675 3.0"], "against the plate c1"),
    (["step c1 -0.675 -1.5", "step d7 -0.675 3.0"], "against the plate d7"),
    (["step c1 -0.675 -1.5", "step d7 0 3.0"], "against the plate d7"),
])
def test_faulty_plate_steps_fail(tmp_path, steps, message):
    with pytest.raises(measure.MeasureError, match=message):
        bench.offset(write_offset(tmp_path, bisection_log(1.5), steps=steps))


@pytest.mark.parametrize("threshold, end", [(-1.0, 0.0), (4.0, VREF)])
def test_no_flip_gives_the_distance_to_the_range_end(tmp_path, threshold, end):
    figures = bench.offset(write_offset(tmp_path, bisection_log(threshold)))
    assert figures["flip_found"] == 0
    assert figures["flip_v"] == end
    assert figures["residual_lsb"] == pytest.approx(128)
    assert figures["comp_residual_lsb"] == pytest.approx(128)


@pytest.mark.parametrize("threshold, distance", [(-1.0, 153.6), (4.0, 102.4)])
def test_no_flip_is_measured_from_the_ideal_of_the_weights(tmp_path, threshold, distance):
    figures = bench.offset(write_offset(tmp_path, bisection_log(threshold), 0.6))
    assert figures["flip_found"] == 0
    assert figures["residual_lsb"] == pytest.approx(128)
    assert figures["comp_residual_lsb"] == pytest.approx(distance)


def test_decision_level_just_either_side_of_half_supply(tmp_path):
    lines = bisection_log(1.5 + 0.2 * LSB)
    first = lines[0].split()
    first[5] = str(1.65 - 1e-3)
    below = bench.offset(write_offset(tmp_path, [" ".join(first)] + lines[1:]))
    assert below["flip_found"] == 1
    first[5] = str(1.65 + 1e-3)
    with pytest.raises(measure.MeasureError, match="does not follow the bisection"):
        bench.offset(write_offset(tmp_path, [" ".join(first)] + lines[1:]))


def test_trial_just_off_the_bisection_fails(tmp_path):
    lines = bisection_log(1.5 + 0.2 * LSB)
    words = lines[3].split()
    inside = float(words[3]) + 1e-6
    words[3] = f"{inside:.10g}"
    bench.offset(write_offset(tmp_path, lines[:3] + [" ".join(words)] + lines[4:]))
    words[3] = f"{inside + 1e-4:.10g}"
    with pytest.raises(measure.MeasureError, match="does not follow the bisection"):
        bench.offset(write_offset(tmp_path, lines[:3] + [" ".join(words)] + lines[4:]))


def test_x_return_uses_trials_just_inside_the_linear_span(tmp_path):
    near = measure.Trial(1.5 + 15.9 * LSB, SLOPE * 15.9 * LSB, True)
    far = measure.Trial(1.5 + 16.1 * LSB, 1.0, True)
    centre = measure.Trial(1.5, 0.0, False)
    assert measure.x_return([near, centre, far], 1.5, LSB) == pytest.approx(1.5, abs=1e-9)
    with pytest.raises(measure.MeasureError, match="too few trials"):
        measure.x_return([far, measure.Trial(1.5 - 16.1 * LSB, 0.0, False), centre], 1.5, LSB)


def test_x_rising_with_the_input_fails(tmp_path):
    lines = bisection_log(1.5)
    flipped = []
    for line in lines:
        words = line.split()
        words[4] = str(-float(words[4]))
        flipped.append(" ".join(words))
    with pytest.raises(measure.MeasureError, match="wrong way round"):
        bench.offset(write_offset(tmp_path, flipped))


@pytest.mark.parametrize("text, message", [
    ("", "no trial lines"),
    ("trial mid 0 1.5 0.0 3.3\nrange 0 3", "garbled"),
    ("trial mid 0 1.5 zero 3.3 3.3\nrange 0 3", "not a number"),
    ("trial mid 0 1.5 nan 3.3 3.3\nrange 0 3", "not a finite number"),
    ("trial mid 1 1.5 0.0 3.3 3.3\nrange 0 3", "out of order"),
    ("trial mid 0 1.5 0.0 3.3 3.3", "no input range"),
    ("trial mid 0 1.5 0.0 3.3 0\nrange 0 3", "supply"),
    ("trial other 0 1.5 0.0 3.3 3.3\nrange 0 3", "expected the series mid"),
])
def test_garbled_offset_logs_fail(tmp_path, text, message):
    path = tmp_path / "run.log"
    path.write_text(text + "\n")
    with pytest.raises(measure.MeasureError, match=message):
        bench.offset(path)


def test_missing_log_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such log"):
        bench.offset(tmp_path / "absent.log")
    assert command.main(["offset", str(tmp_path / "absent.log")]) == 1


def test_unknown_bench_is_refused():
    assert command.main(["nobench"]) == 2


def test_main_prints_figures(tmp_path, capsys):
    assert command.main(["offset", str(write_offset(tmp_path, bisection_log(1.5 + 0.2 * LSB)))]) == 0
    out = capsys.readouterr().out
    assert "residual_lsb = " in out
    assert "x_return_lsb = " in out


def settling(name, tau, step=60.0, swing=0.04):
    return [f"{name}_{c} = {0.8 + swing * (1 - math.exp(-(k * step + 20) / tau)):.9g}" for k, c in enumerate("abc")]


def release_log(design, sweep, tau1=40.0, tau2=30.0, gaps=(400, 600, 450), probe=60.0, tau0=20.0):
    lines = settling("stage0", tau0, probe) + settling("stage1", tau1, probe) + settling("stage2", tau2, probe)
    lines += [f"gap{k}_ns = {gap:g}" for k, gap in enumerate(gaps)] + [f"probe_ns = {probe:g}"]
    for name, offset_lsb in [("design", design)] + [(f"s{spacing}", value) for spacing, value in sweep.items()]:
        lines += bisection_log(1.5 + offset_lsb * LSB, steps=11, low=1.5 - 8 * LSB, high=1.5 + 8 * LSB,
                               series=name, x_zero=1.5, bounds=True)
    return lines


def test_release_reports_design_and_sweep(tmp_path):
    figures = bench.release(write(tmp_path, release_log(0.02, {100: 0.05, 1: 0.3})))
    assert figures["residual_lsb"] == pytest.approx(0.02, abs=0.01)
    assert figures["residual_100ns_lsb"] == pytest.approx(0.05, abs=0.01)
    assert figures["residual_1ns_lsb"] == pytest.approx(0.3, abs=0.01)


@pytest.mark.parametrize("tau1, tau2, ratio", [(40.0, 30.0, 15.0), (150.0, 30.0, 4.0), (40.0, 112.5, 4.0)])
def test_release_spacing_ratio_takes_the_least(tmp_path, tau1, tau2, ratio):
    figures = bench.release(write(tmp_path, release_log(0.02, {100: 0.05}, tau1, tau2)))
    assert figures["tau0_ns"] == pytest.approx(20.0, rel=1e-3)
    assert figures["tau1_ns"] == pytest.approx(tau1, rel=1e-3)
    assert figures["tau2_ns"] == pytest.approx(tau2, rel=1e-3)
    assert figures["spacing_ratio"] == pytest.approx(ratio, rel=1e-3)


@pytest.mark.parametrize("taus, gaps", [
    ((20.0, 40.0, 30.0), (100, 600, 450)),
    ((20.0, 40.0, 30.0), (400, 200, 450)),
    ((20.0, 40.0, 30.0), (400, 600, 150)),
    ((80.0, 40.0, 30.0), (400, 640, 540)),
    ((20.0, 120.0, 30.0), (300, 600, 540)),
    ((20.0, 40.0, 90.0), (300, 640, 450)),
])
def test_release_spacing_ratio_is_the_least_of_three(tmp_path, taus, gaps):
    figures = bench.release(write(tmp_path, release_log(0.02, {}, taus[1], taus[2], gaps, tau0=taus[0])))
    assert figures["tau0_ns"] == pytest.approx(taus[0], rel=1e-3)
    assert figures["spacing_ratio"] == pytest.approx(5.0, rel=1e-3)


@pytest.mark.parametrize("gaps, ratio", [((600, 1000, 850), 25.0), ((600, 850, 1000), 21.25),
                                         ((600, 1000, 300), 10.0), ((300, 1000, 850), 15.0)])
def test_release_spacing_ratio_uses_the_printed_spacings(tmp_path, gaps, ratio):
    figures = bench.release(write(tmp_path, release_log(0.02, {}, 40.0, 30.0, gaps)))
    assert figures["spacing_ratio"] == pytest.approx(ratio, rel=1e-3)


def test_release_time_constant_uses_the_printed_probe_spacing(tmp_path):
    figures = bench.release(write(tmp_path, release_log(0.02, {}, 40.0, 30.0, probe=25.0)))
    assert figures["tau0_ns"] == pytest.approx(20.0, rel=1e-3)
    assert figures["tau1_ns"] == pytest.approx(40.0, rel=1e-3)
    assert figures["tau2_ns"] == pytest.approx(30.0, rel=1e-3)


@pytest.mark.parametrize("name", ["gap0_ns", "gap1_ns", "gap2_ns", "probe_ns"])
def test_release_without_a_spacing_fails(tmp_path, name):
    lines = [line for line in release_log(0.02, {}) if not line.startswith(name)]
    with pytest.raises(measure.MeasureError):
        bench.release(write(tmp_path, lines))


@pytest.mark.parametrize("name", ["gap0_ns", "gap1_ns", "gap2_ns", "probe_ns"])
def test_release_with_a_spacing_of_zero_fails(tmp_path, name):
    lines = [f"{name} = 0" if line.startswith(name) else line for line in release_log(0.02, {})]
    with pytest.raises(measure.MeasureError):
        bench.release(write(tmp_path, lines))


def test_release_spacing_ratio_just_either_side_of_five(tmp_path):
    below = bench.release(write(tmp_path, release_log(0.02, {}, 120.2, 30.0)))["spacing_ratio"]
    above = bench.release(write(tmp_path, release_log(0.02, {}, 119.8, 30.0)))["spacing_ratio"]
    assert below < 5 < above


@pytest.mark.parametrize("stage", ["stage0", "stage1", "stage2"])
@pytest.mark.parametrize("values", [(0.8, 0.8, 0.8), (0.8, 0.82, 0.85), (0.8, 0.82, 0.81)])
def test_release_stage_that_does_not_settle_fails(tmp_path, stage, values):
    lines = [line for line in release_log(0.02, {}) if not line.startswith(f"{stage}_")]
    lines += [f"{stage}_{c} = {value}" for c, value in zip("abc", values)]
    with pytest.raises(measure.MeasureError):
        bench.release(write(tmp_path, lines))


@pytest.mark.parametrize("name", ["stage0_a", "stage2_c"])
def test_release_without_stage_samples_fails(tmp_path, name):
    lines = [line for line in release_log(0.02, {}) if not line.startswith(name)]
    with pytest.raises(measure.MeasureError, match=f"no value for {name}"):
        bench.release(write(tmp_path, lines))


def test_release_without_design_series_fails(tmp_path):
    lines = [line for line in release_log(0.02, {100: 0.05}) if " design " not in line]
    with pytest.raises(measure.MeasureError, match="expected the series design"):
        bench.release(write(tmp_path, lines))


def test_bounds_outside_the_range_fail(tmp_path):
    lines = [line for line in release_log(0.02, {}) if not line.startswith(("trial", "bounds", "range"))]
    lines += bisection_log(1.5, steps=11, low=-0.1, high=0.5, series="design", bounds=True)
    with pytest.raises(measure.MeasureError, match="outside the input range"):
        bench.release(write(tmp_path, lines))


def overdrive_log(high, low, mid=0.03):
    lines = bisection_log((128 + mid) * LSB, steps=9, low=126 * LSB, high=130 * LSB, series="mid",
                          x_zero=128 * LSB, bounds=True)
    lines += bisection_log((192 + mid + high) * LSB, steps=9, low=190 * LSB, high=194 * LSB, series="high",
                           x_zero=192 * LSB, bounds=True)
    return lines + bisection_log((64 + mid + low) * LSB, steps=9, low=62 * LSB, high=66 * LSB, series="low",
                                 x_zero=64 * LSB, bounds=True)


@pytest.mark.parametrize("high, low", [(0.05, -0.01), (-0.01, 0.05), (-0.05, 0.01)])
def test_overdrive_takes_the_worse_shift_in_either_order(tmp_path, high, low):
    figures = bench.overdrive(write(tmp_path, overdrive_log(high, low)))
    assert figures["residual_lsb"] == pytest.approx(0.05, abs=0.008)
    assert figures["high_lsb"] == pytest.approx(abs(high), abs=0.008)
    assert figures["low_lsb"] == pytest.approx(abs(low), abs=0.008)
    assert figures["mid_lsb"] == pytest.approx(0.03, abs=0.008)


def test_overdrive_needs_every_series(tmp_path):
    lines = [line for line in overdrive_log(0.01, 0.02) if " low " not in line]
    with pytest.raises(measure.MeasureError, match="expected the series mid, high, low"):
        bench.overdrive(write(tmp_path, lines))


def test_overdrive_without_a_flip_fails(tmp_path):
    lines = [line for line in overdrive_log(0.01, 0.02) if " high " not in line]
    lines += bisection_log(200 * LSB, steps=9, low=190 * LSB, high=194 * LSB, series="high", bounds=True)
    with pytest.raises(measure.MeasureError, match="no flip in the series high"):
        bench.overdrive(write(tmp_path, lines))


@pytest.mark.parametrize("values, least", [((4.0, 4.5, 0.1), 0.1), ((0.1, 4.5, 4.0), 0.1), ((4.5, 0.1, 4.0), 0.1)])
def test_startup_takes_the_least_current(tmp_path, values, least):
    path = tmp_path / "run.log"
    path.write_text("".join(f"{name} = {value}\n" for name, value in zip(("fast_ua", "slow_ua", "held_ua"), values)))
    assert bench.startup(path)["supply_ua"] == least


@pytest.mark.parametrize("text", ["fast_ua = 4.0\nslow_ua = 4.1\n", "fast_ua = 4.0\nslow_ua = 4.1\nheld_ua = fail\n"])
def test_startup_missing_or_garbled_value_fails(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        bench.startup(path)


def memory_log(zero, one):
    lines = bisection_log((128 + zero) * LSB, steps=11, low=120 * LSB, high=136 * LSB, series="zero",
                          x_zero=128 * LSB, bounds=True)
    return lines + bisection_log((128 + one) * LSB, steps=11, low=120 * LSB, high=136 * LSB, series="one",
                                 x_zero=128 * LSB, bounds=True)


@pytest.mark.parametrize("zero, one", [(0.02, 0.10), (0.10, 0.02), (-0.04, 0.04)])
def test_memory_is_the_shift_between_previous_decisions(tmp_path, zero, one):
    figures = bench.memory(write(tmp_path, memory_log(zero, one)))
    assert figures["shift_lsb"] == pytest.approx(abs(one - zero), abs=0.01)
    assert figures["signed_shift_lsb"] == pytest.approx(one - zero, abs=0.01)


@pytest.mark.parametrize("one, passes", [(0.05, True), (0.08, False)])
def test_memory_around_its_limit(tmp_path, one, passes):
    figures = bench.memory(write(tmp_path, memory_log(0.0, one)))
    assert (figures["shift_lsb"] <= 0.0625) is passes


def test_memory_needs_both_series(tmp_path):
    lines = [line for line in memory_log(0.0, 0.05) if " one " not in line]
    with pytest.raises(measure.MeasureError, match="expected the series zero, one"):
        bench.memory(write(tmp_path, lines))


def test_memory_without_a_flip_fails(tmp_path):
    lines = [line for line in memory_log(0.0, 0.05) if " one " not in line]
    lines += bisection_log(200 * LSB, steps=11, low=120 * LSB, high=136 * LSB, series="one", bounds=True)
    with pytest.raises(measure.MeasureError, match="no flip in the series one"):
        bench.memory(write(tmp_path, lines))


def test_memory_garbled_line_fails(tmp_path):
    lines = memory_log(0.0, 0.05)
    lines[3] = lines[3].rsplit(" ", 1)[0] + " volts"
    with pytest.raises(measure.MeasureError):
        bench.memory(write(tmp_path, lines))
