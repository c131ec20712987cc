import math
from pathlib import Path

from gumsar_sizer.measure import (CODES, MeasureError, expect, flip_figures, log_lines, number, printed, read_log,
                                  series_flips)

# plates stepped by the offset bench; c1 falls at the first trial and d7 rises after it
PLATES = ("c1", "d7")


def plate_steps(log):
    """Step of X over the step of each plate, from the lines 'step PLATE DX DPLATE' that the deck echoed."""
    path = Path(log)
    found = {}
    for line in log_lines(path):
        words = line.split()
        if not words or words[0] != "step":
            continue
        if len(words) != 4 or words[1] not in PLATES:
            raise MeasureError(f"{path}: garbled line '{line.strip()}'")
        if words[1] in found:
            raise MeasureError(f"{path}: two steps of {words[1]}")
        dx, dplate = number(words[2], line), number(words[3], line)
        if dplate == 0:
            raise MeasureError(f"{path}: the plate {words[1]} did not move")
        if dx / dplate <= 0:
            raise MeasureError(f"{path}: X moved against the plate {words[1]}; the array is wired the wrong way round")
        found[words[1]] = dx / dplate
    if missing := [plate for plate in PLATES if plate not in found]:
        raise MeasureError(f"{path}: no step of {', '.join(missing)}")
    return found


def offset(log):
    """Full-range bisection at mid-scale: the flip against VREF/2 (the offset figure) and against VREF W(d7)/W(C1),
    both weights from plate steps on the same netlist (the comparator-only residual); the input at which X returns
    to its level after the release is kept as x_return_lsb."""
    series, bounds, span = read_log(log)
    expect(log, series, ["mid"])
    vref = span[1] - span[0]
    lsb = vref / CODES
    figures = flip_figures(series["mid"], bounds["mid"], lsb, (span[0] + span[1]) / 2)
    steps = plate_steps(log)
    ratio = steps["d7"] / steps["c1"]
    ideal = span[0] + vref * ratio
    figures["x_return_lsb"] = figures["comp_residual_lsb"]
    figures["weight_ratio"] = ratio
    signed = (figures["flip_v"] - ideal) / lsb
    figures["comp_residual_lsb"] = abs(signed)
    figures["comp_signed_lsb"] = signed if figures["flip_found"] else abs(signed)
    return figures


def time_constant(first, second, third, step):
    """Time constant of an exponential settling sampled at three equally spaced instants."""
    rise, later = second - first, third - second
    if rise == 0 or later / rise <= 0 or later / rise >= 1:
        raise MeasureError(f"samples {first:g}, {second:g}, {third:g} V do not settle exponentially")
    return step / math.log(rise / later)


def release(log):
    """Comparator-only residual at the design's spacing (series design) and at each swept spacing (series sNNN, in ns),
    the time constant of stage 1 in unity feedback after the input switch opens (stage 0) and the open-loop ones of
    stages 1 and 2 after their release, each from steps of x sampled probe_ns apart, and the least ratio of the
    design's spacings (gap0_ns, gap1_ns, gap2_ns, as the deck printed them) to the time constant before each."""
    spacings = ("gap0_ns", "gap1_ns", "gap2_ns", "probe_ns")
    found = printed(log, [f"stage{k}_{c}" for k in (0, 1, 2) for c in "abc"] + list(spacings))
    if min(found[name] for name in spacings) <= 0:
        raise MeasureError(f"{log}: a release spacing or the probe spacing is not positive")
    taus = [time_constant(*(found[f"stage{k}_{c}"] for c in "abc"), found["probe_ns"]) for k in (0, 1, 2)]
    gaps = (found["gap0_ns"], found["gap1_ns"], found["gap2_ns"])
    series, bounds, span = read_log(log)
    if "design" not in series or not all(name == "design" or name[1:].isdigit() for name in series):
        raise MeasureError(f"{log}: expected the series design and sNNN, found {', '.join(series)}")
    lsb = (span[1] - span[0]) / CODES
    figures = {}
    for name, trials in series.items():
        found = flip_figures(trials, bounds[name], lsb, (span[0] + span[1]) / 2)
        key = "residual_lsb" if name == "design" else f"residual_{name[1:]}ns_lsb"
        figures[key] = found["comp_residual_lsb"]
    figures["tau0_ns"], figures["tau1_ns"], figures["tau2_ns"] = taus
    figures["spacing_ratio"] = min(gap / tau for gap, tau in zip(gaps, taus))
    return figures


def overdrive(log):
    """Shift of the comparator-only residual of the d6 trial after a d7 trial far to the other side (series high and
    low), against that of a d7 trial with no overdrive before it (series mid); the worse of both senses."""
    found, lsb = series_flips(log, ["mid", "high", "low"])
    base = found["mid"]["comp_signed_lsb"]
    shifts = {name: abs(found[name]["comp_signed_lsb"] - base) for name in ("high", "low")}
    return {"mid_lsb": base, "high_lsb": shifts["high"], "low_lsb": shifts["low"], "residual_lsb": max(shifts.values())}


def memory(log):
    """Shift of the flip input at mid-scale between a previous decision of 0 (series zero) and of 1 (series one)."""
    found, lsb = series_flips(log, ["zero", "one"])
    shift = (found["one"]["flip_v"] - found["zero"]["flip_v"]) / lsb
    return {"zero_lsb": found["zero"]["comp_signed_lsb"], "one_lsb": found["one"]["comp_signed_lsb"],
            "shift_lsb": abs(shift), "signed_shift_lsb": shift}


def startup(log):
    """Least supply current after the fast ramp, the slow ramp and the start from the bias held off."""
    found = printed(log, ("fast_ua", "slow_ua", "held_ua"))
    return {"supply_ua": min(found.values())}
