from pathlib import Path

from gumsar_sizer.measure import (CODES, MeasureError, choice, expect, fields, flip_figures, log_lines, missing_lines,
                                  read_lsb, read_log, reading, tagged)

# series of the moving bench; the still one holds the input level through the opening
STILL = "still"
MOVING = ("up1", "down1", "up2", "down2")


def read_slopes(path):
    """Input slope of each series in V/us, from the lines 'slope NAME VALUE' that the deck echoed, each series once."""
    slopes = {}
    for line in tagged(log_lines(path), "slope"):
        name, value = fields(path, line, 2)
        if name != STILL and name not in MOVING:
            raise MeasureError(f"{path}: slope of the unknown series {name}")
        if name in slopes:
            raise MeasureError(f"{path}: two slopes of {name}")
        slopes[name] = reading(path, value, line)
    if missing := [name for name in (STILL,) + MOVING if name not in slopes]:
        raise MeasureError(f"{path}: no slope of {', '.join(missing)}")
    return slopes


def moving(log):
    """Aperture delay of the sample and what is left of the error of a moving input once the delay is removed.

    Every series is a bisection of the input level at the instant the input switch opens, with the input ramping at
    its own slope (series up1, down1, up2 and down2) or held (series still). The error of a moving series is its flip
    less that of the still one, in volts. One delay through the origin is fitted to the errors against the slopes by
    least squares (aperture_ns), and the largest error left over is moving_lsb. A positive delay means the held
    sample lags the input: it holds the input of an earlier instant, so a rising input must stand higher at the
    opening to flip the comparator."""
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


# plates of the drive bench in the order that worst_plate counts them
PLATES = ("c1", "d7", "d6", "d5", "d4", "d3", "lsb")
DRIVE_CODES = (1, 0)
CYCLES = 8
TRACK_FRAMES = (1, 2, 3, 4)
INJECTION_LEVELS = (0.5, 255.5)


def plate_of(path, word, line):
    if word not in PLATES:
        raise MeasureError(f"{path}: unknown plate {word} in '{line.strip()}'")
    return word


def drive(log):
    """Settling of the plates tdac into each bit cycle, through the trials of code 255 (CODE 1) and of code 0 (CODE 0).

    The deck echoes 'error CODE CYCLE PLATE VALUE TARGET' for every plate at every cycle, and the least and greatest
    level of each plate over each run as 'extreme CODE PLATE LOW HIGH'. settle_lsb is the largest distance of a plate
    from its target, and the line that gave it is named by worst_code, worst_cycle and worst_plate (the index of the
    plate in c1, d7, d6, d5, d4, d3, lsb), so that every printed value stays a number."""
    path = Path(log)
    lines = log_lines(path)
    lsb = read_lsb(path, lines)

    # extremes of each plate
    extremes = {}
    for line in tagged(lines, "extreme"):
        code, plate, low, high = fields(path, line, 4)
        key = (choice(path, code, line, DRIVE_CODES, "code"), plate_of(path, plate, line))
        low, high = reading(path, low, line), reading(path, high, line)
        if key in extremes:
            raise MeasureError(f"{path}: two extreme lines of code {key[0]} plate {key[1]}")
        if low > high:
            raise MeasureError(f"{path}: garbled line '{line.strip()}' with its low above its high")
        extremes[key] = (low, high)
    missing_lines(path, "extreme line", [f"code {code} plate {plate}" for code in DRIVE_CODES for plate in PLATES
                                         if (code, plate) not in extremes])

    # distance from the target at each cycle
    errors = {}
    for line in tagged(lines, "error"):
        code, cycle, plate, value, target = fields(path, line, 5)
        key = (choice(path, code, line, DRIVE_CODES, "code"), choice(path, cycle, line, tuple(range(CYCLES)), "cycle"),
               plate_of(path, plate, line))
        if key in errors:
            raise MeasureError(f"{path}: two error lines of code {key[0]} cycle {key[1]} plate {key[2]}")
        errors[key] = abs(reading(path, value, line) - reading(path, target, line))
    order = [(code, cycle, plate) for code in DRIVE_CODES for cycle in range(CYCLES) for plate in PLATES]
    missing_lines(path, "error line", [f"code {code} cycle {cycle} plate {plate}" for code, cycle, plate in order
                                       if (code, cycle, plate) not in errors])

    worst = max(order, key=errors.get)
    return {"settle_lsb": errors[worst] / lsb,
            "plate_low_v": min(low for low, _ in extremes.values()),
            "plate_high_v": max(high for _, high in extremes.values()),
            "worst_code": worst[0], "worst_cycle": worst[1], "worst_plate": PLATES.index(worst[2])}


def track(log):
    """Tracking of c1 and x just before the input switch opens, in conversions that follow a full-scale step.

    The deck echoes 'track FRAME C1 VIN X' for four conversions. Conversion 1 follows a step of the input from
    255.5 LSB down to 0.5 LSB and conversion 3 one back up, while 2 and 4 each follow a sample of the same input.
    c1 of a stepped conversion is read against vin, and x against x of the conversion after it, which has settled
    from the same input."""
    path = Path(log)
    lines = log_lines(path)
    lsb = read_lsb(path, lines)

    frames = {}
    for line in tagged(lines, "track"):
        frame, plate, vin, top = fields(path, line, 4)
        frame = choice(path, frame, line, TRACK_FRAMES, "frame")
        if frame in frames:
            raise MeasureError(f"{path}: two track lines of frame {frame}")
        frames[frame] = tuple(reading(path, word, line) for word in (plate, vin, top))
    missing_lines(path, "track line", [f"frame {frame}" for frame in TRACK_FRAMES if frame not in frames])

    figures = {"c1_down_lsb": abs(frames[1][0] - frames[1][1]) / lsb,
               "c1_up_lsb": abs(frames[3][0] - frames[3][1]) / lsb,
               "x_down_lsb": abs(frames[1][2] - frames[2][2]) / lsb,
               "x_up_lsb": abs(frames[3][2] - frames[4][2]) / lsb}
    figures["track_lsb"] = max(figures.values())
    return figures


def injection(log):
    """Charge that the input switch injects into c1 as it opens, and how much of it depends on the input.

    The deck echoes 'injection LEVEL BEFORE AFTER' with the input at 0.5 and 255.5 LSB, BEFORE and AFTER being c1
    just before the input switch opens and just before stage 1 is released, while stage 1 still holds x. The part of
    the step that is the same at both levels shifts every code alike, and the difference of the two steps
    (injection_lsb) is the part that depends on the input."""
    path = Path(log)
    lines = log_lines(path)
    lsb = read_lsb(path, lines)

    steps = {}
    for line in tagged(lines, "injection"):
        level, before, after = fields(path, line, 3)
        level = choice(path, level, line, INJECTION_LEVELS, "level")
        if level in steps:
            raise MeasureError(f"{path}: two injection lines at {level:g} LSB")
        steps[level] = reading(path, after, line) - reading(path, before, line)
    missing_lines(path, "injection line", [f"{level:g} LSB" for level in INJECTION_LEVELS if level not in steps])

    low, high = (steps[level] for level in INJECTION_LEVELS)
    return {"step_low_mv": low * 1e3, "step_high_mv": high * 1e3, "injection_lsb": abs(high - low) / lsb}
