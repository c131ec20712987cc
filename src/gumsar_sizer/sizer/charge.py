import math
import numbers
from dataclasses import dataclass
from fractions import Fraction
from functools import lru_cache

import sympy as sp

CAPACITOR_BITS = 5
RESISTOR_BITS = 3
MOST_BITS = 12

VIN, VREF, VAZ, U0, VX, VTAP = sp.symbols("VIN VREF VAZ U0 VX Vtap", real=True)
CU, CP, R, GAIN = sp.symbols("Cu Cp R A", positive=True)

# symbols of the printed form only
C1, C3, CTOT = sp.symbols("C1 C3 Ctot")


class ChargeError(ValueError):
    pass


@dataclass(frozen=True)
class Derivation:
    capacitor_bits: int
    resistor_bits: int
    bits: tuple
    groups: dict
    drawn: dict
    taps: tuple
    tap: sp.Expr
    sampled: sp.Expr
    residue: sp.Expr
    decision: sp.Expr
    total: sp.Expr
    level: sp.Expr
    weights: dict
    form: sp.Expr
    decision_form: sp.Expr

    @property
    def names(self):
        return tuple(str(bit) for bit in self.bits)

    @property
    def codes(self):
        return 2 ** len(self.bits)

    def drawn_total(self):
        """Ctot in units of Cu without parasitic capacitance."""
        return sp.nsimplify(self.total.subs(self.drawn).subs(CP, 0) / CU)

    def residue_scale(self):
        """Residue with Cp over the residue without it, for the drawn array."""
        slope = sp.diff(self.residue, VIN).subs(self.drawn)
        return sp.cancel(slope / slope.subs(CP, 0))


@dataclass(frozen=True)
class Trial:
    bit: str
    level: Fraction
    decision: int


@dataclass(frozen=True)
class Area:
    capacitors: int
    ratio: int
    total: int


def count(value, what, least):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise ChargeError(f"{what} must be a whole number, not {value!r}")
    if value < least:
        raise ChargeError(f"{what} must be at least {least}, not {value}")
    return int(value)


def derive(capacitor_bits=CAPACITOR_BITS, resistor_bits=RESISTOR_BITS):
    """Charge balance at X of the split array, from which every figure of this module follows.

    The comparator and its offset follow part a, the binary section part b and the resistor string part c of
    "CMOS Successive-Approximation A/D Converter" (Electronic Circuits and Systems, exercise series 4).
    """
    capacitor_bits = count(capacitor_bits, "capacitor bits", 1)
    resistor_bits = count(resistor_bits, "resistor bits", 0)
    if capacitor_bits + resistor_bits > MOST_BITS:
        raise ChargeError(f"{capacitor_bits + resistor_bits} bits in all, more than {MOST_BITS}")
    return derivation(capacitor_bits, resistor_bits)


@lru_cache(maxsize=None)
def derivation(capacitor_bits, resistor_bits):
    width = capacitor_bits + resistor_bits
    bits = tuple(sp.Symbol(f"d{i}") for i in reversed(range(width)))
    binary = [f"d{i}" for i in reversed(range(resistor_bits, width))]

    # array: binary capacitors 2^k Cu down to Cu, one more Cu on the tap, and C1 as large as all of them
    groups = {"c1": sp.Symbol("C1"), **{name: sp.Symbol(f"C{name}") for name in binary}, "lsb": sp.Symbol("Clsb")}
    drawn = {groups[name]: 2 ** (int(name[1:]) - resistor_bits) * CU for name in binary}
    drawn[groups["lsb"]] = CU
    drawn[groups["c1"]] = sum(drawn.values())

    # string of equal segments from VREF to VSS, tap j above j of them
    segments = 2 ** resistor_bits
    above = sp.Symbol("j", integer=True, nonnegative=True)
    level_above = sp.cancel(VREF * (above * R) / (segments * R))
    if sp.diff(level_above, above, 2) != 0:
        raise ChargeError("the string taps are not evenly spaced")
    taps = tuple(level_above.subs(above, j) for j in range(segments))
    tap = sp.expand(level_above.subs(above, sum(2 ** i * sp.Symbol(f"d{i}") for i in range(resistor_bits))))

    # sampling: amplifier with offset U0 in unity feedback holds X
    output = sp.solve(sp.Eq(VX, GAIN * (VAZ + U0 - VX)), VX, simplify=False)[0]
    sampled = sp.limit(output, GAIN, sp.oo)

    # conversion: X floats, charge on X is kept
    before = {groups["c1"]: VIN, **{groups[name]: 0 for name in binary}, groups["lsb"]: 0}
    after = {groups["c1"]: 0, **{groups[name]: VREF * sp.Symbol(name) for name in binary}, groups["lsb"]: VTAP}
    charge_before = sum(c * (sampled - v) for c, v in before.items()) + CP * sampled
    charge_after = sum(c * (VX - v) for c, v in after.items()) + CP * VX
    solved = sp.solve(sp.Eq(charge_before, charge_after), VX, simplify=False)
    if len(solved) != 1:
        raise ChargeError(f"charge balance at X has {len(solved)} solutions")
    residue = sp.cancel(solved[0] - sampled)
    decision = sp.cancel(sampled - solved[0])

    total = sp.cancel(-groups["c1"] / sp.diff(residue, VIN))
    switched = sum(groups[name] * sp.Symbol(name) for name in binary)
    form = (-VIN * C1 + VREF * C3 + VTAP * CU) / CTOT
    decision_form = (VIN * C1 - VREF * C3 - VTAP * CU) / CTOT
    names = {C1: groups["c1"], C3: switched, CU: groups["lsb"], CTOT: total}
    for printed, derived in ((form, residue), (decision_form, decision)):
        if sp.cancel(printed.subs(names) - derived) != 0:
            raise ChargeError(f"the charge balance does not reduce to {printed}")

    levels = sp.solve(residue, VIN, simplify=False)
    if len(levels) != 1:
        raise ChargeError(f"the residue has {len(levels)} zeros in VIN")
    level = sp.cancel(levels[0])

    ideal = sp.expand(level.subs(drawn).subs(VTAP, tap))
    weights = {str(bit): sp.nsimplify(sp.diff(ideal, bit) / VREF) for bit in bits}
    if any(not weight.is_Rational for weight in weights.values()):
        raise ChargeError("a bit weight depends on more than VREF")
    if sp.expand(ideal - VREF * sum(weights[str(bit)] * bit for bit in bits)) != 0:
        raise ChargeError("the test level is not linear in the bits")

    return Derivation(capacitor_bits, resistor_bits, bits, groups, drawn, taps, tap, sampled, residue, decision,
                      total, level, weights, form, decision_form)


def area(capacitor_bits, resistor_bits):
    """Count of capacitors, Cmax/Cmin and Ctot/Cmin of the array that derive builds for these bits."""
    found = derive(capacitor_bits, resistor_bits)
    units = [sp.nsimplify(value / CU) for value in found.drawn.values()]
    least = min(units)
    return Area(len(units), int(max(units) / least), int(found.drawn_total() / least))


def fraction_of(value, what):
    if isinstance(value, bool) or not isinstance(value, (numbers.Rational, float)):
        raise ChargeError(f"{what} must be a number, not {value!r}")
    if isinstance(value, float) and not math.isfinite(value):
        raise ChargeError(f"{what} must be finite, not {value}")
    return Fraction(value)


def real(value, what, least=None, most=None):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ChargeError(f"{what} must be a number, not {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ChargeError(f"{what} must be finite, not {value}")
    if least is not None and value < least:
        raise ChargeError(f"{what} of {value:g} is below {least:g}")
    if most is not None and value > most:
        raise ChargeError(f"{what} of {value:g} is above {most:g}")
    return value


def code_bits(code, found):
    code = count(code, "code", 0)
    if code >= found.codes:
        raise ChargeError(f"code {code} is outside 0 to {found.codes - 1}")
    return {bit: (code >> (len(found.bits) - 1 - k)) & 1 for k, bit in enumerate(found.bits)}


def capacitances_of(capacitances, found):
    """Group capacitances as symbol values; the drawn ones in units of Cu when none are given."""
    if capacitances is None:
        return {symbol: float(found.drawn[symbol] / CU) for symbol in found.groups.values()}
    if not isinstance(capacitances, dict):
        raise ChargeError(f"capacitances must map {', '.join(found.groups)} to values, not {capacitances!r}")
    if missing := [name for name in found.groups if name not in capacitances]:
        raise ChargeError(f"no capacitance for {', '.join(missing)}")
    if extra := [name for name in capacitances if name not in found.groups]:
        raise ChargeError(f"capacitance for unknown group {', '.join(map(str, extra))}")
    values = {}
    for name, symbol in found.groups.items():
        values[symbol] = real(capacitances[name], f"capacitance {name}", least=0.0)
        if values[symbol] == 0:
            raise ChargeError(f"capacitance {name} is zero")
    return values


def taps_of(taps, found):
    if taps is None:
        return [float(tap / VREF) for tap in found.taps]
    if isinstance(taps, (str, bytes, dict)) or not hasattr(taps, "__len__"):
        raise ChargeError(f"taps must be a sequence of {len(found.taps)} fractions of VREF, not {taps!r}")
    if len(taps) != len(found.taps):
        raise ChargeError(f"{len(taps)} taps where the string has {len(found.taps)}")
    return [real(tap, f"tap {j}") for j, tap in enumerate(taps)]


def tap_index(bits, found):
    return sum(2 ** i * bits[sp.Symbol(f"d{i}")] for i in range(found.resistor_bits))


@lru_cache(maxsize=None)
def evaluators(capacitor_bits, resistor_bits):
    """The test level and the residue of a derivation as plain functions of numbers."""
    found = derivation(capacitor_bits, resistor_bits)
    arguments = (VIN, VREF, CP, VTAP, *found.groups.values(), *found.bits)
    return sp.lambdify(arguments, found.level, "math"), sp.lambdify(arguments, found.residue, "math")


def evaluate(which, code, vin, vref, capacitances, cp, taps):
    found = derive()
    bits = code_bits(code, found)
    vref = real(vref, "vref", least=0.0)
    if vref == 0:
        raise ChargeError("vref is zero")
    values = capacitances_of(capacitances, found)
    levels = taps_of(taps, found)
    tap = levels[tap_index(bits, found)] * vref
    function = evaluators(found.capacitor_bits, found.resistor_bits)[which]
    return float(function(vin, vref, cp, tap, *values.values(), *bits.values()))


def transition(code, capacitances=None, taps=None, vref=1.0):
    """T(k), the input at which the comparator flips with the DAC at code k, in units of vref.

    capacitances maps c1, d7 to d3 and lsb to measured or drawn values in any one unit, taps gives the eight tap
    levels as fractions of VREF; either defaults to the derived array.
    """
    return evaluate(0, code, 0.0, vref, capacitances, 0.0, taps)


def residue(vin, code, vref, capacitances=None, cp=0.0, taps=None):
    """V(X) - V(AZ) in V after sampling vin and applying code; cp in the unit of the capacitances (Cu if drawn)."""
    vref = real(vref, "vref", least=0.0)
    vin = real(vin, "vin", least=0.0, most=vref)
    cp = real(cp, "cp", least=0.0)
    return evaluate(1, code, vin, vref, capacitances, cp, taps)


def level(code, found=None):
    """Exact test level of a code as a fraction of VREF, from the derived weights."""
    found = found or derive()
    bits = code_bits(code, found)
    return sum((Fraction(int(found.weights[str(bit)].p), int(found.weights[str(bit)].q)) * value
                for bit, value in bits.items()), Fraction(0))


def trials(fraction):
    """Successive approximation of VIN = fraction VREF, one trial a bit, most significant first."""
    found = derive()
    vin = fraction_of(fraction, "VIN/VREF")
    if not 0 <= vin <= 1:
        raise ChargeError(f"VIN of {float(vin):g} VREF is outside 0 to VREF")
    done, code = [], 0
    for k, bit in enumerate(found.names):
        trial = code | 1 << (len(found.names) - 1 - k)
        test = level(trial, found)

        # a tie keeps the bit, so that an input exactly on a transition reads floor(VIN/LSB)
        decision = int(vin >= test)
        if decision:
            code = trial
        done.append(Trial(bit, test, decision))
    return done


def code(fraction):
    found = derive()
    value = 0
    for k, trial in enumerate(trials(fraction)):
        value |= trial.decision << (len(found.names) - 1 - k)
    return value


def compare(measured, derived, tolerance):
    """Worst deviation of measured values from derived ones, as (name, deviation); fails beyond tolerance."""
    tolerance = real(tolerance, "tolerance", least=0.0)
    if tolerance == 0:
        raise ChargeError("tolerance is zero")
    if not measured or not derived:
        raise ChargeError("nothing to compare")
    if missing := [name for name in derived if name not in measured]:
        raise ChargeError(f"no measured value for {', '.join(map(str, missing))}")
    if extra := [name for name in measured if name not in derived]:
        raise ChargeError(f"no derived value for {', '.join(map(str, extra))}")
    worst = None
    for name in derived:
        deviation = abs(real(measured[name], f"measured {name}") - real(derived[name], f"derived {name}"))
        if worst is None or deviation > worst[1]:
            worst = (name, deviation)
    if worst[1] > tolerance:
        raise ChargeError(f"{worst[0]}: measured {float(measured[worst[0]]):.6g} where {float(derived[worst[0]]):.6g} "
                          f"is derived, {worst[1]:.3g} apart against a tolerance of {tolerance:.3g}")
    return worst


def terms(coefficients):
    """A readable sum such as 'd7/2 + d6/4' or '16Cu d7 + Cu d3', leaving out empty terms."""
    return " + ".join(text for text in coefficients if text)


def weight_text(name, weight):
    weight = sp.nsimplify(weight)
    if weight == 0:
        return ""
    if weight.p == 1:
        return f"{name}/{weight.q}" if weight.q != 1 else name
    return f"{weight.p}{name}/{weight.q}" if weight.q != 1 else f"{weight.p}{name}"


def units_text(units, unit="Cu"):
    return unit if units == 1 else f"{units}{unit}"


def report(fraction=0.6):
    """Equations of the split array and the successive approximation of VIN = fraction VREF, as text."""
    found = derive()
    done = trials(fraction)
    value = code(fraction)
    binary = [name for name in found.groups if name.startswith("d")]
    units = {name: sp.nsimplify(found.drawn[found.groups[name]] / CU) for name in found.groups}
    resistor = [str(bit) for bit in found.bits[found.capacitor_bits:]]
    split = area(found.capacitor_bits, found.resistor_bits)
    whole = area(found.capacitor_bits + found.resistor_bits, 0)
    total = found.drawn_total()
    if sp.expand(found.total.subs(found.drawn) - total * CU - CP) != 0:
        raise ChargeError(f"Ctot is {found.total.subs(found.drawn)}, not {total}Cu + Cp")
    levels = terms(weight_text(name, found.weights[name]) for name in found.names)
    string = terms(weight_text(name, sp.diff(found.tap, sp.Symbol(name)) / VREF) for name in resistor)
    offset = [str(symbol) for symbol in (U0, VAZ) if symbol not in found.decision.free_symbols]
    parasitic = "independent of Cp" if CP not in found.level.free_symbols else "moved by Cp"

    lines = ["Charge balance at X",
             f"  V(X) - V(AZ) = {sp.sstr(found.form)}",
             f"  C1 = {units_text(units['c1'])}",
             f"  C3 = {terms(f'{units_text(units[name])} {name}' for name in binary)}",
             f"  LSB capacitor {units_text(units['lsb'])} on the string tap",
             f"  Vtap = VREF ({string})" if string else "  Vtap = 0",
             f"  Ctot = {units_text(total)} + Cp",
             "Comparison (part a)",
             f"  e = V(AZ) + U0 - V(X) = {sp.sstr(found.decision_form)}, the bit is kept when e >= 0",
             f"  {' and '.join(offset)} do not appear" if offset else "  the offset enters the decision",
             "Test level (parts b and c)",
             f"  VREF ({levels}), {parasitic}",
             "Area (part c)",
             f"  {found.capacitor_bits} capacitor and {found.resistor_bits} resistor bits: {split.capacitors} capacitors, "
             f"Cmax/Cmin = {split.ratio}, Ctot = {split.total}Cu",
             f"  {found.capacitor_bits + found.resistor_bits} capacitor bits: {whole.capacitors} capacitors, "
             f"Cmax/Cmin = {whole.ratio}, Ctot = {whole.total}Cu",
             "",
             f"Successive approximation of VIN = {float(fraction):g} VREF",
             f"{'trial':>5}  {'bit':<3}  {'test level/VREF':<15}  {'VIN >= level':<12}  {'code so far':<11}"]
    so_far = 0
    for k, trial in enumerate(done, start=1):
        if trial.decision:
            so_far |= 1 << (len(done) - k)
        answer = "yes" if trial.decision else "no"
        lines.append(f"{k:>5}  {trial.bit:<3}  {float(trial.level):<15.10g}  {answer:<12}  "
                     f"{so_far:0{len(done)}b}")
    lines.append(f"code {value} ({value:0{len(done)}b})")
    return "\n".join(lines) + "\n"
