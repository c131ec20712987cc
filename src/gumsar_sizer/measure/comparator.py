import math

from gumsar_sizer.measure import CODES, MeasureError, expect, flip_figures, printed, read_log, series_flips


def offset(log):
    """Full-range bisection at mid-scale, against VREF/2."""
    series, bounds, span = read_log(log)
    expect(log, series, ["mid"])
    lsb = (span[1] - span[0]) / CODES
    return flip_figures(series["mid"], bounds["mid"], lsb, (span[0] + span[1]) / 2)


def time_constant(first, second, third, step):
    """Time constant of an exponential settling sampled at three equally spaced instants."""
    rise, later = second - first, third - second
    if rise == 0 or later / rise <= 0 or later / rise >= 1:
        raise MeasureError(f"samples {first:g}, {second:g}, {third:g} V do not settle exponentially")
    return step / math.log(rise / later)


def release(log):
    """Comparator-only residual at the design's spacing (series design) and at each swept spacing (series sNNN, in ns),
    the open-loop time constants of stages 1 and 2 from small steps of x after their release, sampled probe_ns apart,
    and the least ratio of the design's release spacings (gap1_ns, gap2_ns, as the deck printed them) to the time
    constant of the stage released before each."""
    found = printed(log, [f"stage{k}_{c}" for k in (1, 2) for c in "abc"] + ["gap1_ns", "gap2_ns", "probe_ns"])
    if min(found[name] for name in ("gap1_ns", "gap2_ns", "probe_ns")) <= 0:
        raise MeasureError(f"{log}: a release spacing or the probe spacing is not positive")
    taus = [time_constant(*(found[f"stage{k}_{c}"] for c in "abc"), found["probe_ns"]) for k in (1, 2)]
    gaps = (found["gap1_ns"], found["gap2_ns"])
    series, bounds, span = read_log(log)
    if "design" not in series or not all(name == "design" or name[1:].isdigit() for name in series):
        raise MeasureError(f"{log}: expected the series design and sNNN, found {', '.join(series)}")
    lsb = (span[1] - span[0]) / CODES
    figures = {}
    for name, trials in series.items():
        found = flip_figures(trials, bounds[name], lsb, (span[0] + span[1]) / 2)
        key = "residual_lsb" if name == "design" else f"residual_{name[1:]}ns_lsb"
        figures[key] = found["comp_residual_lsb"]
    figures["tau1_ns"], figures["tau2_ns"] = taus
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
