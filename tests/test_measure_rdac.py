import pytest

from gumsar_sizer.measure import MeasureError, rdac
from gumsar_sizer.measure import __main__ as command

VREF = 3.0
STEP = VREF / 8
CURRENT = 7.4e-6


def taps_log(tmp_path, errors=None, currents=None, extra=(), drop=None):
    """Tap lines of an ideal string, with errors in LSB added to the levels of the named codes."""
    errors, currents = errors or {}, currents or {}
    lines = []
    for code in range(8):
        if code == drop:
            continue
        level = (code + errors.get(code, 0.0)) * STEP
        lines.append(f"tap {code} {level:.9g} {currents.get(code, CURRENT):.6g}")
    lines += list(extra) + [f"range 0 {VREF}"]
    path = tmp_path / "run.log"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_ideal_string_has_no_step_error(tmp_path):
    figures = rdac.taps(taps_log(tmp_path))
    assert figures["step_error_lsb"] == pytest.approx(0.0, abs=1e-8)
    assert figures["string_ua"] == pytest.approx(7.4)


@pytest.mark.parametrize("error", [0.049, 0.051])
def test_step_error_near_the_limit(tmp_path, error):
    figures = rdac.taps(taps_log(tmp_path, {4: error, 5: error, 6: error, 7: error}))
    assert figures["step_error_lsb"] == pytest.approx(error, rel=1e-6)
    assert figures["step_error_code"] == 4


def test_largest_step_error_is_picked_in_either_order(tmp_path):
    # a level raised by e lengthens the step below it and shortens the one above
    first = rdac.taps(taps_log(tmp_path, {2: 0.02, 5: -0.03}))
    assert first["step_error_lsb"] == pytest.approx(0.03, rel=1e-6)
    assert first["step_error_code"] == 5
    second = rdac.taps(taps_log(tmp_path, {2: 0.03, 5: -0.02}))
    assert second["step_error_lsb"] == pytest.approx(0.03, rel=1e-6)
    assert second["step_error_code"] == 2


def test_mean_current_of_unequal_codes(tmp_path):
    figures = rdac.taps(taps_log(tmp_path, currents={0: 9e-6, 7: 5e-6}))
    assert figures["string_ua"] == pytest.approx((6 * 7.4 + 9 + 5) / 8)


@pytest.mark.parametrize("case", ["missing", "repeated", "garbled", "unknown", "nan", "no range", "no current"])
def test_bad_tap_logs_fail(tmp_path, case):
    if case == "missing":
        path = taps_log(tmp_path, drop=3)
    elif case == "repeated":
        path = taps_log(tmp_path, extra=["tap 3 1.125 7e-06"])
    elif case == "garbled":
        path = taps_log(tmp_path, extra=["tap 3 1.125"], drop=3)
    elif case == "unknown":
        path = taps_log(tmp_path, extra=["tap 8 3.0 7e-06"])
    elif case == "nan":
        path = taps_log(tmp_path, extra=["tap 3 nan 7e-06"], drop=3)
    elif case == "no current":
        path = taps_log(tmp_path, currents={5: 0.0})
    else:
        path = taps_log(tmp_path)
        path.write_text(path.read_text().replace(f"range 0 {VREF}\n", ""))
    with pytest.raises(MeasureError):
        rdac.taps(path)


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such log"):
        rdac.taps(tmp_path / "run.log")


def settle_log(tmp_path, errors=None, finals=None, extra=(), drop=None):
    """Settle lines whose plate lies errors (in LSB of VIN) from its final level at tdac."""
    errors, finals = errors or {}, finals or {}
    lines = []
    for change in rdac.CHANGES:
        if change == drop:
            continue
        final = change[1] * STEP + finals.get(change, 0.0) * STEP
        plate = final - errors.get(change, 0.0) * VREF / 8
        lines.append(f"settle {change[0]} {change[1]} {plate:.9g} {final:.9g}")
    lines += list(extra) + [f"range 0 {VREF}"]
    path = tmp_path / "run.log"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("error", [0.124, 0.126])
def test_settling_near_the_limit(tmp_path, error):
    figures = rdac.settle(settle_log(tmp_path, {(0, 7): error}))
    assert figures["settle_lsb"] == pytest.approx(error, rel=1e-6)


def test_plate_error_is_eight_lsb_per_volt_over_vref(tmp_path):
    # a plate 46.875 mV short of its level is 1/8 LSB of VIN at a vref of 3 V
    path = tmp_path / "run.log"
    lines = [f"settle {a} {b} {b * STEP:.9g} {b * STEP:.9g}" for a, b in rdac.CHANGES[1:]]
    lines += [f"settle 0 7 {7 * STEP - 0.046875:.9g} {7 * STEP:.9g}", f"range 0 {VREF}"]
    path.write_text("\n".join(lines) + "\n")
    assert rdac.settle(path)["settle_lsb"] == pytest.approx(0.125)


def test_largest_settling_error_is_picked_in_either_order(tmp_path):
    first = rdac.settle(settle_log(tmp_path, {(3, 4): 0.05, (4, 3): -0.08}))
    assert first["settle_lsb"] == pytest.approx(0.08, rel=1e-6)
    second = rdac.settle(settle_log(tmp_path, {(3, 4): 0.08, (4, 3): -0.05}))
    assert second["settle_lsb"] == pytest.approx(0.08, rel=1e-6)


def test_plate_that_does_not_follow_the_tap_fails(tmp_path):
    with pytest.raises(MeasureError, match="does not follow"):
        rdac.settle(settle_log(tmp_path, finals={(7, 0): 0.2}))


@pytest.mark.parametrize("case", ["missing", "repeated", "garbled", "unknown change", "no range"])
def test_bad_settle_logs_fail(tmp_path, case):
    if case == "missing":
        path = settle_log(tmp_path, drop=(3, 4))
    elif case == "repeated":
        path = settle_log(tmp_path, extra=["settle 3 4 1.5 1.5"])
    elif case == "garbled":
        path = settle_log(tmp_path, extra=["settle 3 4 1.5"], drop=(3, 4))
    elif case == "unknown change":
        path = settle_log(tmp_path, extra=["settle 1 2 0.75 0.75"])
    else:
        path = settle_log(tmp_path)
        path.write_text(path.read_text().replace(f"range 0 {VREF}\n", ""))
    with pytest.raises(MeasureError):
        rdac.settle(path)


def test_command_prints_both_benches(tmp_path, capsys):
    assert command.main(["taps", str(taps_log(tmp_path))]) == 0
    assert "string_ua = 7.4\n" in capsys.readouterr().out
    assert command.main(["tapsettle", str(settle_log(tmp_path, {(0, 7): 0.01}))]) == 0
    assert "settle_lsb = 0.01\n" in capsys.readouterr().out


def test_command_fails_on_a_garbled_log(tmp_path, capsys):
    assert command.main(["taps", str(taps_log(tmp_path, extra=["tap 3 x 7e-06"], drop=3))]) == 1
    assert "not a number" in capsys.readouterr().err
