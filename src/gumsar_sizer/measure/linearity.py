from pathlib import Path

from gumsar_sizer.measure import (CODES, MeasureError, choice, fields, log_lines, missing_lines, read_lsb, reading,
                                  single, tagged)

# the bits d7 to d3 drive binary plates; d2 to d0 set the string tap of the one-unit lsb plate
BITS = (7, 6, 5, 4, 3)
TAP_STEPS = 8
UNITS_AT_X = 64

# codes of the linearity bench: zero, every tap code and each binary plate alone
RESIDUE_CODES = tuple(range(TAP_STEPS)) + tuple(1 << bit for bit in sorted(BITS))
FULL_CODES = tuple(range(1, CODES))

VIN_TOLERANCE_LSB = 1e-3


def transitions(start, weights, taps):
    """T(1) to T(255) in LSB from T(0), the weight of each bit 3 to 7 as {bit: LSB} and the tap parts P(1) to P(7),
    since the charge at balance is linear in the bits."""
    parts = [0.0, *taps]
    return [start + sum(weights[bit] for bit in BITS if (code >> bit) & 1) + parts[code % TAP_STEPS]
            for code in FULL_CODES]


def endpoint(levels):
    """DNL and INL in LSB of codes 1 to n - 1 from the transitions T(1) to T(n), against the line through T(1) and
    T(n); a transfer without span fails. A transition below the one before it is a DNL under -1, which a figure
    shows and which fails the dnl row, so it is not an error of the measurement."""
    if len(levels) < 2:
        raise MeasureError(f"{len(levels)} transitions, too few for an endpoint fit")
    step = (levels[-1] - levels[0]) / (len(levels) - 1)
    if step <= 0:
        raise MeasureError("the last transition does not lie above the first, so the endpoint fit has no step")
    dnl = [(high - low) / step - 1 for low, high in zip(levels, levels[1:])]
    inl = [(level - levels[0]) / step - index for index, level in enumerate(levels[:-1])]
    return dnl, inl


def worst(values):
    """Largest magnitude of values counted from code 1, with its code; the lowest code on a tie."""
    index = max(range(len(values)), key=lambda index: abs(values[index]))
    return abs(values[index]), index + 1


def figures(levels):
    dnl, inl = endpoint(levels)
    dnl_lsb, dnl_code = worst(dnl)
    inl_lsb, inl_code = worst(inl)
    return {"dnl_lsb": dnl_lsb, "inl_lsb": inl_lsb, "dnl_code": dnl_code, "inl_code": inl_code}


def compare(reconstructed, measured):
    """Largest difference in LSB between the INL of two transition lists, each against its own endpoint fit."""
    if len(reconstructed) != len(measured):
        raise MeasureError(f"{len(reconstructed)} reconstructed transitions against {len(measured)} measured")
    return max(abs(first - second) for first, second in zip(endpoint(reconstructed)[1], endpoint(measured)[1]))


def residue_per_lsb(path, lines):
    """Step of X in volts for one tap step, from the line 'tapspan STEPS DX' that the deck echoed once."""
    steps, step = single(path, lines, "tapspan", 2, "tapspan line")
    if steps != int(steps) or not 1 <= steps < TAP_STEPS:
        raise MeasureError(f"{path}: tapspan of {steps:g} steps, where the tap moves through 1 to {TAP_STEPS - 1}")
    if step <= 0:
        raise MeasureError(f"{path}: X moved by {step:g} V as the tap rose; the bench is wired the wrong way round")
    return step / steps


def read_transitions(log, codes):
    """T(k) in LSB of each of codes as {code: T}, from the lines 'residue CODE VIN DX' with every code once, with the
    residue per LSB and the LSB, both in volts."""
    path = Path(log)
    lines = log_lines(path)
    lsb = read_lsb(path, lines)
    per_lsb = residue_per_lsb(path, lines)

    levels = {}
    for line in tagged(lines, "residue"):
        code, vin, dx = fields(path, line, 3)
        code = choice(path, code, line, codes, "code")
        if code in levels:
            raise MeasureError(f"{path}: two residue lines of code {code}")
        vin, dx = reading(path, vin, line), reading(path, dx, line)
        if abs(vin - code * lsb) > VIN_TOLERANCE_LSB * lsb:
            raise MeasureError(f"{path}: code {code} sampled {vin:.9g} V, not {code * lsb:.9g} V")
        levels[code] = vin / lsb + dx / per_lsb
    missing_lines(path, "residue line", [f"code {code}" for code in codes if code not in levels])
    return levels, per_lsb, lsb


def parts(levels):
    """T(0), the weight of each bit as {bit: LSB} and the tap parts P(1) to P(7), from T of the residue codes."""
    start = levels[0]
    weights = {bit: levels[1 << bit] - start for bit in BITS}
    taps = [levels[code] - start for code in range(1, TAP_STEPS)]
    return start, weights, taps


def linearity(log):
    """DNL and INL of the whole transfer, rebuilt from the transitions of the residue codes, with the residue per
    LSB as measured and as drawn and the error of every weight and tap step in LSB."""
    path = Path(log)
    levels, per_lsb, lsb = read_transitions(path, RESIDUE_CODES)
    start, weights, taps = parts(levels)
    try:
        found = figures(transitions(start, weights, taps))
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None

    found["lsb_residue_mv"] = per_lsb * 1e3
    found["lsb_drawn_mv"] = lsb * CODES / TAP_STEPS / UNITS_AT_X * 1e3
    for bit in BITS:
        found[f"err_d{bit}_lsb"] = weights[bit] - (1 << bit)
    for code, (below, tap) in enumerate(zip([0.0, *taps], taps), 1):
        found[f"err_tap{code}_lsb"] = tap - below - 1
    return found


def transfer(log):
    """DNL and INL of the transfer from the transitions of every code 1 to 255, each measured on its own."""
    path = Path(log)
    levels, per_lsb, _ = read_transitions(path, FULL_CODES)
    try:
        found = figures([levels[code] for code in FULL_CODES])
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    found["lsb_residue_mv"] = per_lsb * 1e3
    return found
