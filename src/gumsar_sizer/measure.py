import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

CODES = 256
LINEAR_SPAN_LSB = 16


class MeasureError(Exception):
    pass


@dataclass
class Trial:
    vin: float
    dx: float
    decision: bool


def _number(word, line):
    try:
        value = float(word)
    except ValueError:
        raise MeasureError(f"not a number in '{line.strip()}'") from None
    if not math.isfinite(value):
        raise MeasureError(f"not a finite number in '{line.strip()}'")
    return value


def read_log(path, tag="trial"):
    """The trials a deck echoed as {series: [Trial]}, each series' bisection bounds, and the input range."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such log")
    series, bounds, span = {}, {}, None
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == tag:
            if len(words) != 7:
                raise MeasureError(f"{path}: garbled line '{line.strip()}'")
            name, index = words[1], int(_number(words[2], line))
            vin, dx, level, supply = (_number(word, line) for word in words[3:7])
            if supply <= 0:
                raise MeasureError(f"{path}: supply of {supply} V in '{line.strip()}'")
            trials = series.setdefault(name, [])
            if index != len(trials):
                raise MeasureError(f"{path}: trial {index} of {name} out of order")
            trials.append(Trial(vin, dx, level > supply / 2))
        elif words[0] == "bounds":
            if len(words) != 4:
                raise MeasureError(f"{path}: garbled line '{line.strip()}'")
            bounds[words[1]] = (_number(words[2], line), _number(words[3], line))
        elif words[0] == "range":
            if len(words) != 3:
                raise MeasureError(f"{path}: garbled line '{line.strip()}'")
            span = (_number(words[1], line), _number(words[2], line))
    if not series:
        raise MeasureError(f"{path}: no {tag} lines")
    if span is None or not span[0] < span[1]:
        raise MeasureError(f"{path}: no input range")
    for name in series:
        low, high = bounds.setdefault(name, span)
        if not span[0] <= low < high <= span[1]:
            raise MeasureError(f"{path}: bounds of {name} lie outside the input range")
    return series, bounds, span


def bisect(trials, low, high):
    """Replay a bisection: each decision of 1 (input above the threshold) moves the upper bound down."""
    for trial in trials:
        middle = (low + high) / 2
        if abs(trial.vin - middle) > 1e-5 * max(1.0, abs(middle)):
            raise MeasureError(f"trial at {trial.vin} V does not follow the bisection (expected {middle} V)")
        if trial.decision:
            high = middle
        else:
            low = middle
    return low, high


def x_return(trials, near, lsb):
    """Input at which X returns to its level just after the release, from a line through the trials near the flip."""
    chosen = [trial for trial in trials if abs(trial.vin - near) <= LINEAR_SPAN_LSB * lsb]
    if len(chosen) < 2 or len({trial.vin for trial in chosen}) < 2:
        raise MeasureError("too few trials near the flip to find where X returns")
    count = len(chosen)
    mean_v = sum(trial.vin for trial in chosen) / count
    mean_x = sum(trial.dx for trial in chosen) / count
    slope = sum((trial.vin - mean_v) * (trial.dx - mean_x) for trial in chosen)
    slope /= sum((trial.vin - mean_v) ** 2 for trial in chosen)
    if slope >= 0:
        raise MeasureError(f"X rises with the input ({slope:g} V/V); the array is wired the wrong way round")
    return mean_v - mean_x / slope


def flip_figures(trials, bounds, lsb, ideal):
    """Flip input, its distance from the ideal flip and the comparator-only residual, in LSB."""
    low, high = bounds
    if len({trial.decision for trial in trials}) < 2:
        end = high if trials[-1].decision is False else low
        distance = abs(end - ideal) / lsb
        return {"flip_v": end, "residual_lsb": distance, "comp_residual_lsb": distance,
                "comp_signed_lsb": distance, "flip_found": 0}
    bottom, top = bisect(trials, low, high)
    flip = (bottom + top) / 2
    returned = x_return(trials, flip, lsb)
    return {"flip_v": flip, "residual_lsb": abs(flip - ideal) / lsb, "comp_residual_lsb": abs(flip - returned) / lsb,
            "comp_signed_lsb": (flip - returned) / lsb, "flip_found": 1}


def _expect(log, series, names):
    if sorted(series) != sorted(names):
        raise MeasureError(f"{log}: expected the series {', '.join(names)}, found {', '.join(series)}")


def offset(log):
    """Full-range bisection at mid-scale, against VREF/2."""
    series, bounds, span = read_log(log)
    _expect(log, series, ["mid"])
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


def series_flips(log, names):
    """The flip figures of each named series, each against the middle of its bounds, and the LSB in volts;
    a series without a flip fails."""
    series, bounds, span = read_log(log)
    _expect(log, series, names)
    lsb = (span[1] - span[0]) / CODES
    found = {name: flip_figures(series[name], bounds[name], lsb, sum(bounds[name]) / 2) for name in series}
    if missing := [name for name in names if not found[name]["flip_found"]]:
        raise MeasureError(f"{log}: no flip in the series {', '.join(missing)}")
    return found, lsb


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


def printed(path, names):
    """The last value that the deck printed as 'name = number' for each name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such log")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and words[0] in names:
            found[words[0]] = _number(words[2], line)
    if missing := [name for name in names if name not in found]:
        raise MeasureError(f"{path}: no value for {', '.join(missing)}")
    return found


def startup(log):
    """Least supply current after the fast ramp, the slow ramp and the start from the bias held off."""
    found = printed(log, ("fast_ua", "slow_ua", "held_ua"))
    return {"supply_ua": min(found.values())}


BENCHES = {"offset": offset, "release": release, "overdrive": overdrive, "memory": memory, "startup": startup}


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if not argv or argv[0] not in BENCHES:
        print(f"usage: python3 -m gumsar_sizer.measure {{{'|'.join(BENCHES)}}} [LOG]", file=sys.stderr)
        return 2
    log = argv[1] if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        figures = BENCHES[argv[0]](log)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
