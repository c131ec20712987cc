from pathlib import Path

from gumsar_sizer.measure import (MeasureError, choice, fields, log_lines, missing_lines, read_lsb, reading,
                                  tagged)

TAP_CODES = tuple(range(8))

# one tap step of vref/8 on the one-unit lsb plate is one LSB of VIN, so a plate error of e volts is 8 e / vref LSB
STEP_FRACTION = 8

# the changes of the settling bench, and how far the plate may end from its tap level for the bench to count
CHANGES = ((0, 7), (7, 0), (3, 4), (4, 3))
FINAL_TOLERANCE_LSB = 0.125


def vref_of(path, lines):
    """VREF in volts, from the range line of the input, which runs from 0 to VREF."""
    return read_lsb(path, lines) * 256


def taps(log):
    """Largest error of a step between neighbouring taps against VREF/8 in LSB, with the worst step, and the mean
    current of the string from vref in uA, from the lines 'tap CODE LEVEL CURRENT' of every code once."""
    path = Path(log)
    lines = log_lines(path)
    vref = vref_of(path, lines)
    levels, currents = {}, {}
    for line in tagged(lines, "tap"):
        code, level, current = fields(path, line, 3)
        code = choice(path, code, line, TAP_CODES, "code")
        if code in levels:
            raise MeasureError(f"{path}: two tap lines of code {code}")
        levels[code], currents[code] = reading(path, level, line), reading(path, current, line)
    missing_lines(path, "tap line", [f"code {code}" for code in TAP_CODES if code not in levels])
    if any(current <= 0 for current in currents.values()):
        raise MeasureError(f"{path}: the string draws no current from vref at some code; it is open or reversed")

    step = vref / STEP_FRACTION
    errors = [(levels[code + 1] - levels[code] - step) / step for code in TAP_CODES[:-1]]
    index = max(range(len(errors)), key=lambda k: abs(errors[k]))
    figures = {"step_error_lsb": abs(errors[index]), "step_error_code": index + 1,
               "string_ua": sum(currents.values()) / len(currents) * 1e6}
    for code in TAP_CODES:
        figures[f"level{code}_v"] = levels[code]
    return figures


def settle(log):
    """Largest distance of the lsb plate tdac after each change of the tap from its level long after, in LSB of VIN,
    from the lines 'settle FROM TO PLATE FINAL'; a plate that ends away from its tap level fails."""
    path = Path(log)
    lines = log_lines(path)
    vref = vref_of(path, lines)
    found = {}
    for line in tagged(lines, "settle"):
        start, end, plate, final = fields(path, line, 4)
        change = (choice(path, start, line, TAP_CODES, "code"), choice(path, end, line, TAP_CODES, "code"))
        if change not in CHANGES:
            raise MeasureError(f"{path}: unknown change {change[0]} to {change[1]} in '{line.strip()}'")
        if change in found:
            raise MeasureError(f"{path}: two settle lines of the change {change[0]} to {change[1]}")
        found[change] = (reading(path, plate, line), reading(path, final, line))
    missing_lines(path, "settle line", [f"{a} to {b}" for a, b in CHANGES if (a, b) not in found])

    figures, worst = {}, None
    for (start, end), (plate, final) in found.items():
        away = abs(final - end * vref / STEP_FRACTION) * STEP_FRACTION / vref
        if away > FINAL_TOLERANCE_LSB:
            raise MeasureError(f"{path}: the lsb plate ends {away:.3g} LSB from tap {end} after the change from "
                               f"{start}; it does not follow the tap")
        error = abs(plate - final) * STEP_FRACTION / vref
        figures[f"settle_{start}to{end}_lsb"] = error
        worst = error if worst is None else max(worst, error)
    figures["settle_lsb"] = worst
    return figures
