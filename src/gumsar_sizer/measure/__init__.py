import math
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


def number(word, line):
    try:
        value = float(word)
    except ValueError:
        raise MeasureError(f"not a number in '{line.strip()}'") from None
    if not math.isfinite(value):
        raise MeasureError(f"not a finite number in '{line.strip()}'")
    return value


def log_lines(path):
    """The lines of a log that a deck wrote; a missing log fails."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such log")
    return path.read_text(errors="replace").splitlines()


def read_log(path, tag="trial"):
    """The trials a deck echoed as {series: [Trial]}, each series' bisection bounds, and the input range."""
    path = Path(path)
    series, bounds, span = {}, {}, None
    for line in log_lines(path):
        words = line.split()
        if not words:
            continue
        if words[0] == tag:
            if len(words) != 7:
                raise MeasureError(f"{path}: garbled line '{line.strip()}'")
            name, index = words[1], int(number(words[2], line))
            vin, dx, level, supply = (number(word, line) for word in words[3:7])
            if supply <= 0:
                raise MeasureError(f"{path}: supply of {supply} V in '{line.strip()}'")
            trials = series.setdefault(name, [])
            if index != len(trials):
                raise MeasureError(f"{path}: trial {index} of {name} out of order")
            trials.append(Trial(vin, dx, level > supply / 2))
        elif words[0] == "bounds":
            if len(words) != 4:
                raise MeasureError(f"{path}: garbled line '{line.strip()}'")
            bounds[words[1]] = (number(words[2], line), number(words[3], line))
        elif words[0] == "range":
            if len(words) != 3:
                raise MeasureError(f"{path}: garbled line '{line.strip()}'")
            span = (number(words[1], line), number(words[2], line))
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


def expect(log, series, names):
    if sorted(series) != sorted(names):
        raise MeasureError(f"{log}: expected the series {', '.join(names)}, found {', '.join(series)}")


def printed(path, names):
    """The last value that the deck printed as 'name = number' for each name."""
    path = Path(path)
    found = {}
    for line in log_lines(path):
        words = line.split()
        if len(words) == 3 and words[1] == "=" and words[0] in names:
            found[words[0]] = number(words[2], line)
    if missing := [name for name in names if name not in found]:
        raise MeasureError(f"{path}: no value for {', '.join(missing)}")
    return found


def series_flips(log, names):
    """The flip figures of each named series, each against the middle of its bounds, and the LSB in volts;
    a series without a flip fails."""
    series, bounds, span = read_log(log)
    expect(log, series, names)
    lsb = (span[1] - span[0]) / CODES
    found = {name: flip_figures(series[name], bounds[name], lsb, sum(bounds[name]) / 2) for name in series}
    if missing := [name for name in names if not found[name]["flip_found"]]:
        raise MeasureError(f"{log}: no flip in the series {', '.join(missing)}")
    return found, lsb


def reading(path, word, line):
    try:
        return number(word, line)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def fields(path, line, count):
    """The words of a tagged line after its tag; a line with any other number of words is garbled."""
    words = line.split()
    if len(words) != count + 1:
        raise MeasureError(f"{path}: garbled line '{line.strip()}'")
    return words[1:]


def choice(path, word, line, choices, what):
    """The number in word, which must be one of choices."""
    value = reading(path, word, line)
    if value not in choices:
        raise MeasureError(f"{path}: unknown {what} {word} in '{line.strip()}'")
    return choices[choices.index(value)]


def tagged(lines, tag):
    return [line for line in lines if line.split()[:1] == [tag]]


def single(path, lines, tag, count, what):
    """The count numbers of the one line tagged tag that the deck echoed; what names the line when it is missing."""
    found = tagged(lines, tag)
    if not found:
        raise MeasureError(f"{path}: no {what}")
    if len(found) > 1:
        raise MeasureError(f"{path}: two {tag} lines")
    return [reading(path, word, found[0]) for word in fields(path, found[0], count)]


def read_lsb(path, lines):
    """One LSB in volts, from the line 'range LOW HIGH' that the deck echoed once."""
    low, high = single(path, lines, "range", 2, "input range")
    if not low < high:
        raise MeasureError(f"{path}: empty input range from {low:g} to {high:g} V")
    return (high - low) / CODES


def missing_lines(path, what, names):
    if names:
        shown = ", ".join(names[:4]) + (f" and {len(names) - 4} more" if len(names) > 4 else "")
        raise MeasureError(f"{path}: no {what} of {shown}")
