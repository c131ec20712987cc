import math
from collections.abc import Mapping
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from gumsar_sizer import spice
from gumsar_sizer.kit import MIM, RES

# array groups in the order of every capacitance array, with their unit counts
GROUPS = ("c1", "d7", "d6", "d5", "d4", "d3", "lsb")
UNITS = (32, 16, 8, 4, 2, 1, 1)
BITS = ("d7", "d6", "d5", "d4", "d3")
SEGMENTS = 8
CODES = 256
TRANSITION_CODES = np.arange(1, CODES)

# monte carlo counts and seed
SAMPLES = 20
DRAWS = 1000
SEED = 7
POINTS = (1, 50, 99)
CHUNK = 4000

# ngspice mismatch run, drawn apart from sign-off's seeds 1 to 20 and the kit's threshold run
SPICE_ARRAYS = 100
SPICE_SEED = 2001
AC_FREQUENCY = 1e6

# code of the major carry
MAJOR_CODE = 127

IDEAL_TAPS = np.arange(SEGMENTS) / SEGMENTS
BIT_TABLE = np.array([[(code >> 3) >> (len(BITS) - 1 - i) & 1 for i in range(len(BITS))] for code in TRANSITION_CODES],
                     dtype=float)
TAP_INDEX = TRANSITION_CODES % SEGMENTS


class CostError(Exception):
    pass


def mim_sigma(mim, side):
    """Relative standard deviation of one square cap_mim_m3_1 of side um, from the kit's matching data.

    This is the kit's expression alone and does not check the generator's floor, so it is used only to compare with
    figures quoted below the floor. The sizer calls unit_sigma.
    """
    side = float(side)
    if not math.isfinite(side) or side <= 0:
        raise CostError(f"unit side {side} um is not a positive number")
    return mim["matching_pct_um"] / 100 / (side + mim["dw_um"])


def unit_sigma(kit, corner, side):
    """Relative standard deviation of the unit at a corner, refusing a side that Magic's generator would not draw."""
    side = float(side)
    if not math.isfinite(side) or side <= 0:
        raise CostError(f"unit side {side} um is not a positive number")
    floor = kit.floors()[MIM]
    for key in ("wmin", "lmin"):
        if side < floor[key]:
            raise CostError(f"a unit of {side:g} um is below the {floor[key]:g} um floor ({key}) of {MIM}, "
                            f"which Magic's generator would draw at {floor[key]:g} um")
    for key in ("wmax", "lmax"):
        if side > floor[key]:
            raise CostError(f"a unit of {side:g} um is above the {floor[key]:g} um largest side ({key}) of {MIM}")
    return mim_sigma(kit.mim(corner), side)


@dataclass(frozen=True)
class Segment:
    """One res_high_po of the tap string: nominal head and body ohms and the relative sigma of each."""
    head_ohm: float
    body_ohm: float
    head_sigma: float
    body_sigma: float

    @property
    def sigma(self):
        return math.hypot(self.head_ohm * self.head_sigma, self.body_ohm * self.body_sigma) / (self.head_ohm + self.body_ohm)


def segment(kit, corner, w, l):
    """The string segment of w by l um at a corner, refusing a width without a generator or a length below its floor."""
    w, l = float(w), float(l)
    floor = kit.floors()[RES]
    if not any(math.isclose(w, width, rel_tol=0, abs_tol=1e-9) for width in floor["widths"]):
        raise CostError(f"{RES} has no generator of width {w:g} um (widths {', '.join(f'{x:g}' for x in floor['widths'])})")
    if not math.isfinite(l) or l < floor["lmin"]:
        raise CostError(f"a segment of length {l:g} um is below the {floor['lmin']:g} um floor of {RES}")
    parts = kit.resistor_parts(corner, w, l)
    matching = kit.res_high_po(corner)
    return Segment(parts["rhead"], parts["rbody"], matching["head_matching_pct_um"] / 100 / math.sqrt(w),
                   matching["matching_pct_um"] / 100 / math.sqrt(w * l))


def numbers(values, what, length):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise CostError(f"{what} are not numbers") from None
    if values.ndim == 0 or values.shape[-1] != length:
        raise CostError(f"{what} have shape {values.shape}, where the last axis must hold {length}")
    if not np.all(np.isfinite(values)):
        raise CostError(f"{what} hold a value that is not finite")
    return values


def capacitances(groups):
    """Group capacitances in the order of GROUPS, from an array or from a mapping of group names."""
    if isinstance(groups, Mapping):
        if missing := [name for name in GROUPS if name not in groups]:
            raise CostError(f"group capacitances lack {', '.join(missing)}")
        if extra := [name for name in groups if name not in GROUPS]:
            raise CostError(f"group capacitances name unknown groups {', '.join(map(str, extra))}")
        try:
            groups = np.stack([np.asarray(groups[name], dtype=float) for name in GROUPS], axis=-1)
        except (TypeError, ValueError):
            raise CostError("group capacitances are not numbers of one shape") from None
    groups = numbers(groups, "group capacitances", len(GROUPS))
    if np.any(groups <= 0):
        raise CostError("group capacitances hold a value that is not positive")
    return groups


def tap_fractions(resistances):
    """Tap fractions t(0) to t(7) of strings of SEGMENTS resistances each, bottom segment first."""
    resistances = numbers(resistances, "segment resistances", SEGMENTS)
    if np.any(resistances <= 0):
        raise CostError("segment resistances hold a value that is not positive")
    below = np.cumsum(resistances, axis=-1) - resistances
    return below / resistances.sum(axis=-1, keepdims=True)


def transitions(groups, taps=None):
    """T(k) in LSB for k = 1 to 255, from group capacitances (any unit) and tap fractions, ideal taps if none."""
    groups = capacitances(groups)
    taps = IDEAL_TAPS if taps is None else numbers(taps, "tap fractions", SEGMENTS)
    if np.any(taps < 0) or np.any(taps > 1):
        raise CostError("tap fractions hold a value outside 0 to 1")
    try:
        np.broadcast_shapes(groups.shape[:-1], taps.shape[:-1])
    except ValueError:
        raise CostError(f"{groups.shape[:-1]} arrays of capacitances do not pair with {taps.shape[:-1]} of taps") from None
    dac = groups[..., 1:6] @ BIT_TABLE.T + groups[..., 6:7] * taps[..., TAP_INDEX]
    return CODES * dac / groups[..., 0:1]


def linearity(levels):
    """DNL and INL (endpoint fit) of codes 1 to 254 from T(1) to T(255) in LSB."""
    levels = numbers(levels, "transitions", CODES - 1)
    step = (levels[..., -1:] - levels[..., :1]) / (CODES - 2)
    if np.any(step <= 0):
        raise CostError("T(255) does not lie above T(1), so the endpoint fit has no step")
    dnl = np.diff(levels, axis=-1) / step - 1
    inl = (levels[..., :-1] - levels[..., :1]) / step - np.arange(CODES - 2)
    return dnl, inl


def worst_code(values):
    """Largest magnitude along the last axis, with its code counted from 1."""
    index = np.argmax(np.abs(values), axis=-1)
    return np.take_along_axis(np.abs(values), index[..., None], axis=-1)[..., 0], index + 1


def figures(levels):
    """Largest |DNL| and |INL| over codes 1 to 254 of each array of transitions, with the codes at which they lie."""
    dnl, inl = linearity(levels)
    dnl_lsb, dnl_code = worst_code(dnl)
    inl_lsb, inl_code = worst_code(inl)
    return {"dnl_lsb": dnl_lsb, "dnl_code": dnl_code, "inl_lsb": inl_lsb, "inl_code": inl_code}


def offset_term(groups):
    """Array term of the offset figure, 256 C16/C1 - 128 in LSB, where C16 is the d7 group."""
    groups = capacitances(groups)
    return CODES * groups[..., 1] / groups[..., 0] - CODES / 2


def sensitivities():
    """Change of e(k) in LSB per relative error of each unit (the groups of GROUPS in order) and of each segment."""
    per_unit = CODES / UNITS[0]
    units = []
    for name, count in zip(GROUPS, UNITS):
        if name == "c1":
            column = -TRANSITION_CODES / count
        elif name == "lsb":
            column = per_unit * IDEAL_TAPS[TAP_INDEX]
        else:
            column = per_unit * BIT_TABLE[:, BITS.index(name)]
        units += [column] * count
    below = np.arange(SEGMENTS)[None, :] < TAP_INDEX[:, None]
    segments = below - IDEAL_TAPS[TAP_INDEX][:, None]
    return np.stack(units, axis=1), segments


def deviation(sigma_unit, sigma_segment):
    for value, what in ((sigma_unit, "unit sigma"), (sigma_segment, "segment sigma")):
        if not math.isfinite(value) or value < 0:
            raise CostError(f"{what} {value} is not a number of zero or more")
    units, segments = sensitivities()
    return units * sigma_unit, segments * sigma_segment


def transition_sigma(sigma_unit, sigma_segment=0.0):
    """Linearized standard deviation of e(k) = T(k)/LSB - k in LSB, for k = 1 to 255 (index k - 1)."""
    units, segments = deviation(sigma_unit, sigma_segment)
    return np.sqrt((units ** 2).sum(axis=1) + (segments ** 2).sum(axis=1))


def dnl_sigma(sigma_unit, sigma_segment=0.0):
    """Linearized standard deviation of DNL(k) in LSB, endpoint fit, for k = 1 to 254 (index k - 1).

    DNL(127) is the step from T(127) to T(128), the major carry, and this is the review's figure of about 0.10 LSB
    at code 127 for a 2.00 um unit.
    """
    total = 0
    for rows in deviation(sigma_unit, sigma_segment):
        steps = rows[1:] - rows[:-1] - (rows[-1] - rows[0]) / (CODES - 2)
        total = total + (steps ** 2).sum(axis=1)
    return np.sqrt(total)


def offset_sigma(sigma_unit):
    """Linearized standard deviation of 256 C16/C1 - 128 in LSB: 8 LSB per d7 unit and 4 LSB per c1 unit."""
    per_unit = CODES / UNITS[0]
    c16 = per_unit ** 2 * UNITS[1]
    c1 = (per_unit * UNITS[1] / UNITS[0]) ** 2 * UNITS[0]
    return math.sqrt(c16 + c1) * sigma_unit


def model_figures(sigma_unit, string):
    """The figures that sample_figures reads from draws, from the linearized model."""
    return {"unit_sigma": sigma_unit, "segment_sigma": string.sigma, "offset_sigma_lsb": offset_sigma(sigma_unit),
            "dnl_sigma_lsb": float(dnl_sigma(sigma_unit, string.sigma)[MAJOR_CODE - 1]),
            "transition_sigma_lsb": float(transition_sigma(sigma_unit, string.sigma)[MAJOR_CODE - 1])}


def count(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < 1:
        raise CostError(f"{what} must be a whole number of at least 1, not {value!r}")
    return int(value)


def draw_arrays(sigma_unit, arrays, generator):
    """Group capacitances in units of Cu of arrays whose every unit draws its own error."""
    arrays = count(arrays, "arrays")
    units = 1 + sigma_unit * generator.standard_normal((arrays, sum(UNITS)))
    edges = np.cumsum(UNITS)[:-1]
    return np.stack([part.sum(axis=1) for part in np.split(units, edges, axis=1)], axis=1)


def draw_strings(string, strings, generator):
    """Segment resistances in ohms of strings whose every head and body draws its own error, as the kit does."""
    strings = count(strings, "strings")
    heads = string.head_ohm * (1 + string.head_sigma * generator.standard_normal((strings, SEGMENTS)))
    bodies = string.body_ohm * (1 + string.body_sigma * generator.standard_normal((strings, SEGMENTS)))
    return heads + bodies


def sample_figures(groups, resistances):
    """Sample standard deviations of the review's figures over arrays and strings, one string for each array."""
    groups = capacitances(groups)
    resistances = numbers(resistances, "segment resistances", SEGMENTS)
    if groups.ndim != 2 or resistances.shape != (len(groups), SEGMENTS) or len(groups) < 2:
        raise CostError(f"{groups.shape} capacitances and {resistances.shape} resistances are not two or more "
                        f"arrays with a string each")
    levels = transitions(groups, tap_fractions(resistances))
    dnl, _ = linearity(levels)
    relative = groups / np.array(UNITS)
    pooled = np.mean(np.array(UNITS) * relative.var(axis=0, ddof=1))
    return {"unit_sigma": math.sqrt(pooled),
            "segment_sigma": float(np.std(resistances, ddof=1) / np.mean(resistances)),
            "offset_sigma_lsb": float(np.std(offset_term(groups), ddof=1)),
            "dnl_sigma_lsb": float(np.std(dnl[:, MAJOR_CODE - 1], ddof=1)),
            "transition_sigma_lsb": float(np.std(levels[:, MAJOR_CODE - 1] - MAJOR_CODE, ddof=1))}


def worst_of(values, samples=SAMPLES):
    """Largest of each run of samples consecutive values, one for every draw."""
    samples = count(samples, "samples")
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or values.size % samples:
        raise CostError(f"{values.shape} values do not split into draws of {samples} samples")
    if not np.all(np.isfinite(values)):
        raise CostError("values hold a number that is not finite")
    return values.reshape(-1, samples).max(axis=1)


def spread(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise CostError("no values to take points of")
    return {f"p{point}": float(np.percentile(values, point)) for point in POINTS}


def monte_carlo(sigma_unit, string, samples=SAMPLES, draws=DRAWS, seed=SEED):
    """The 1, 50 and 99 % points of the worst of samples samples, over draws draws, of the largest |DNL| and |INL| of
    each sample and of its |256 C16/C1 - 128|."""
    samples, draws = count(samples, "samples"), count(draws, "draws")
    if not math.isfinite(sigma_unit) or sigma_unit < 0:
        raise CostError(f"unit sigma {sigma_unit} is not a number of zero or more")
    generator = np.random.default_rng(seed)
    total = samples * draws
    groups = draw_arrays(sigma_unit, total, generator)
    resistances = draw_strings(string, total, generator)

    # the transitions are built a chunk at a time to bound the memory
    dnl, inl = np.empty(total), np.empty(total)
    for start in range(0, total, CHUNK):
        part = slice(start, start + CHUNK)
        found = figures(transitions(groups[part], tap_fractions(resistances[part])))
        dnl[part], inl[part] = found["dnl_lsb"], found["inl_lsb"]
    offset = np.abs(offset_term(groups))

    return {"samples": samples, "draws": draws, "seed": seed,
            "dnl_lsb": spread(worst_of(dnl, samples)), "inl_lsb": spread(worst_of(inl, samples)),
            "offset_lsb": spread(worst_of(offset, samples))}


def mismatch_cost(kit, corner, side, segment_w, segment_l, samples=SAMPLES, draws=DRAWS, seed=SEED):
    """Mismatch cost of a unit of side um and a string of segment_w by segment_l um segments at a corner."""
    sigma = unit_sigma(kit, corner, side)
    string = segment(kit, corner, segment_w, segment_l)
    return {"side_um": float(side), "unit_sigma": sigma, "segment_sigma": string.sigma,
            "offset_sigma_lsb": offset_sigma(sigma), "transition_sigma_lsb": transition_sigma(sigma, string.sigma),
            "dnl_sigma_lsb": dnl_sigma(sigma, string.sigma), "monte_carlo": monte_carlo(sigma, string, samples, draws, seed)}


def spice_deck(kit, corner, side, segment_w, segment_l, arrays=SPICE_ARRAYS, seed=SPICE_SEED):
    """Arrays of kit MIM units and strings of kit res_high_po segments with mismatch, each group and segment on its
    own AC source with the far plate or end grounded."""
    unit_sigma(kit, corner, side)
    segment(kit, corner, segment_w, segment_l)
    arrays = count(arrays, "arrays")
    lines = [f"* mismatch of {arrays} arrays of {side:g} um units and strings of {segment_w:g} by {segment_l:g} um "
             f"segments at {corner.name}, seed {seed}",
             kit.header(corner, mismatch=True, seed=seed).rstrip()]
    sources = []
    for a in range(arrays):
        for name, units in zip(GROUPS, UNITS):
            plate = f"a{a}_{name}"
            lines += [f"xa{a}_{name}_u{u} 0 {plate} {MIM} w={side:g} l={side:g}" for u in range(units)]
            lines.append(f"v{plate} {plate} 0 dc 0 ac 1")
            sources.append(f"v{plate}")
        for s in range(SEGMENTS):
            end = f"s{a}_r{s}"
            lines.append(f"x{end} {end} 0 0 {RES} w={segment_w:g} l={segment_l:g}")
            lines.append(f"v{end} {end} 0 dc 0 ac 1")
            sources.append(f"v{end}")
    lines += [".control", f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
              f"wrdata currents.txt {' '.join(f'i({source})' for source in sources)}", ".endc", ".end"]
    return "\n".join(lines) + "\n", sources


def spice_draws(kit, corner, side, segment_w, segment_l, folder, arrays=SPICE_ARRAYS, seed=SPICE_SEED):
    """Group capacitances in units of the kit's nominal Cu and segment resistances in ohms from one ngspice run.

    C is |Im(I)|/(2 pi f) of a group's source and R is 1/|Re(I)| of a segment's, since the segment's parasitic
    capacitance to the grounded body carries only imaginary current.
    """
    deck, sources = spice_deck(kit, corner, side, segment_w, segment_l, arrays, seed)
    spice.run(deck, folder)
    rows = spice.table(Path(folder) / "currents.txt", 3 * len(sources))
    if len(rows) != 1:
        raise CostError(f"{folder}: {len(rows)} frequencies where one was asked for")
    columns = np.array(rows[0]).reshape(len(sources), 3)
    if not np.allclose(columns[:, 0], AC_FREQUENCY, rtol=1e-9, atol=0):
        raise CostError(f"{folder}: the data file does not hold a frequency, real and imaginary part for each source")
    columns = columns.reshape(arrays, len(GROUPS) + SEGMENTS, 3)
    nominal = kit.mim_capacitance(corner, side, side)
    groups = np.abs(columns[:, :len(GROUPS), 2]) / (2 * math.pi * AC_FREQUENCY) / nominal
    real = np.abs(columns[:, len(GROUPS):, 1])
    if np.any(real <= 0):
        raise CostError(f"{folder}: a segment carries no real current")
    return groups, 1 / real


FIGURE_NAMES = {"unit_sigma": ("unit sigma", "%", 100), "segment_sigma": ("segment sigma", "%", 100),
                "offset_sigma_lsb": ("sigma of 256 C16/C1 - 128", "LSB", 1),
                "dnl_sigma_lsb": (f"sigma of DNL({MAJOR_CODE})", "LSB", 1),
                "transition_sigma_lsb": (f"sigma of e({MAJOR_CODE})", "LSB", 1)}


def report(kit, corner, side, segment_w, segment_l, folder=None):
    """The model's figures for a unit and a string segment, beside those of an ngspice mismatch run when a folder is
    given, and the spread of the worst of 20 samples."""
    found = mismatch_cost(kit, corner, side, segment_w, segment_l)
    model = model_figures(found["unit_sigma"], segment(kit, corner, segment_w, segment_l))
    simulated = sample_figures(*spice_draws(kit, corner, side, segment_w, segment_l, folder)) if folder else None
    lines = [f"mismatch of a {side:g} um unit and a {segment_w:g} by {segment_l:g} um string segment at {corner.name}", ""]
    if simulated:
        lines += [f"| figure | model | ngspice, {SPICE_ARRAYS} arrays, seed {SPICE_SEED} |", "|---|---|---|"]
    else:
        lines += ["| figure | model |", "|---|---|"]
    for name, (text, unit, scale) in FIGURE_NAMES.items():
        row = f"| {text} ({unit}) | {model[name] * scale:.4f} |"
        lines.append(row + (f" {simulated[name] * scale:.4f} |" if simulated else ""))
    spread = found["monte_carlo"]
    lines += ["", f"worst of {spread['samples']} samples over {spread['draws']} draws, seed {spread['seed']}", "",
              "| figure (LSB) | 1 % | 50 % | 99 % |", "|---|---|---|---|"]
    for name, text in (("dnl_lsb", "largest DNL magnitude"), ("inl_lsb", "largest INL magnitude"),
                       ("offset_lsb", "magnitude of 256 C16/C1 - 128")):
        points = spread[name]
        lines.append(f"| {text} | {points['p1']:.3f} | {points['p50']:.3f} | {points['p99']:.3f} |")
    return "\n".join(lines) + "\n"
