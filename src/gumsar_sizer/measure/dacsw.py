from pathlib import Path

from gumsar_sizer.measure import CODES, MeasureError, expect, flip_figures, log_lines, number, read_log

# series of the moving bench; the still one holds the input level through the opening
STILL = "still"
MOVING = ("up1", "down1", "up2", "down2")


def read_slopes(path):
    """Input slope of each series in V/us, from the lines 'slope NAME VALUE' that the deck echoed, each series once."""
    slopes = {}
    for line in log_lines(path):
        words = line.split()
        if not words or words[0] != "slope":
            continue
        if len(words) != 3:
            raise MeasureError(f"{path}: garbled line '{line.strip()}'")
        name = words[1]
        if name != STILL and name not in MOVING:
            raise MeasureError(f"{path}: slope of the unknown series {name}")
        if name in slopes:
            raise MeasureError(f"{path}: two slopes of {name}")
        try:
            slopes[name] = number(words[2], line)
        except MeasureError as error:
            raise MeasureError(f"{path}: {error}") from None
    if missing := [name for name in (STILL,) + MOVING if name not in slopes]:
        raise MeasureError(f"{path}: no slope of {', '.join(missing)}")
    return slopes


def moving(log):
    """Aperture delay of the sample and what is left of the error of a moving input once the delay is removed.

    Every series is a bisection of the input level at the instant the input switch opens, with the input ramping at
    its own slope (series up1, down1, up2 and down2) or held (series still). The error of a moving series is its flip
    less that of the still one, in volts. One delay through the origin is fitted to the errors against the slopes by
    least squares (aperture_ns), and the largest error left over is moving_lsb. A positive delay means the held
    sample lags the input, for example through the time constant of the switch in track: it holds the input of an
    earlier instant, so a rising input must stand higher at the opening to flip the comparator."""
    path = Path(log)
    series, bounds, span = read_log(path)
    expect(path, series, (STILL,) + MOVING)
    slopes = read_slopes(path)
    if slopes[STILL] != 0:
        raise MeasureError(f"{path}: the series {STILL} has a slope of {slopes[STILL]:g} V/us")
    if len({slopes[name] for name in MOVING if slopes[name] != 0}) < 2:
        raise MeasureError(f"{path}: fewer than two distinct nonzero slopes in {', '.join(MOVING)}")

    lsb = (span[1] - span[0]) / CODES
    flips, missing = {}, []
    for name in (STILL,) + MOVING:
        try:
            found = flip_figures(series[name], bounds[name], lsb, sum(bounds[name]) / 2)
        except MeasureError as error:
            raise MeasureError(f"{path}: series {name}: {error}") from None
        if not found["flip_found"]:
            missing.append(name)
        flips[name] = found["flip_v"]
    if missing:
        raise MeasureError(f"{path}: no flip in the series {', '.join(missing)}")

    # delay in us, from slopes in V/us and errors in V
    errors = {name: flips[name] - flips[STILL] for name in MOVING}
    delay = sum(slopes[name] * errors[name] for name in MOVING) / sum(slopes[name] ** 2 for name in MOVING)
    left = max(abs(errors[name] - slopes[name] * delay) for name in MOVING)

    figures = {"aperture_ns": delay * 1e3, "moving_lsb": left / lsb}
    for name in MOVING:
        figures[f"error_{name}_lsb"] = errors[name] / lsb
    figures["still_v"] = flips[STILL]
    return figures
