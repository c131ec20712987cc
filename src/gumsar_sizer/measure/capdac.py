import os
import re
from pathlib import Path

from gumsar_sizer.measure import MeasureError, log_lines, number, printed

# bottom-plate groups of the array with their nominal units; C1 is the reference of every weight. The counts are
# those of the binary array and are kept apart from the generator's own table, so that a generator that draws the
# wrong counts (the planted swap of d7 and d6) is measured against the right ones
GROUPS = {"c1": 32, "d7": 16, "d6": 8, "d5": 4, "d4": 2, "d3": 1, "lsb": 1}
REFERENCE = "c1"

# one unit is 8 LSB of VIN, since C1 of 32 units samples the input range of 256 LSB
LSB_PER_UNIT = 8
SUM_TOLERANCE = 1e-4


def weights_from_steps(steps, vref):
    """Weights of the groups (32 times each step of X over the step of C1), their errors in LSB of VIN, the largest
    error over the groups other than C1, and the capacitance at X beside the array as a fraction of the array."""
    if missing := [group for group in GROUPS if group not in steps]:
        raise MeasureError(f"no step of X for {', '.join(missing)}")
    if vref <= 0:
        raise MeasureError(f"vref of {vref:g} V is not positive")
    if any(steps[group] <= 0 for group in GROUPS):
        low = ", ".join(group for group in GROUPS if steps[group] <= 0)
        raise MeasureError(f"X did not rise when {low} rose; the array or the bench is wired the wrong way round")
    # a passive array cannot move X by more than vref in all; the tolerance covers the printed digits
    total = sum(steps[group] for group in GROUPS)
    if total > vref * (1 + SUM_TOLERANCE):
        raise MeasureError(f"the steps of X add up to {total:g} V, more than vref of {vref:g} V")
    figures, worst = {}, None
    for group, units in GROUPS.items():
        weight = GROUPS[REFERENCE] * steps[group] / steps[REFERENCE]
        figures[f"w_{group}"] = weight
        if group == REFERENCE:
            continue
        error = (weight - units) * LSB_PER_UNIT
        figures[f"err_{group}_lsb"] = error
        if worst is None or abs(error) > worst:
            worst = abs(error)
    figures["error_lsb"] = worst
    # the steps add up to vref times the driven capacitance over all the capacitance at X
    figures["parasitic_fraction"] = vref / total - 1
    return figures


def read_steps(log):
    """The steps of X that the deck echoed as 'step GROUP VOLTS', each group once, and vref printed as 'vref = V'."""
    path = Path(log)
    steps = {}
    for line in log_lines(path):
        words = line.split()
        if not words or words[0] != "step":
            continue
        if len(words) != 3 or words[1] not in GROUPS:
            raise MeasureError(f"{path}: garbled line '{line.strip()}'")
        if words[1] in steps:
            raise MeasureError(f"{path}: two steps of {words[1]}")
        steps[words[1]] = number(words[2], line)
    return steps, printed(path, ["vref"])["vref"]


SCALES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9,
          "t": 1e12}
SPICE_NUMBER = re.compile(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[afpnumkgt])?[a-z]*")


def value(word):
    """A SPICE number with its scale suffix and any unit letters after it, as an extractor writes capacitors."""
    match = SPICE_NUMBER.fullmatch(word.lower())
    if not match:
        raise ValueError(word)
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def coupling(netlist, cell="capdac", top="x"):
    """Capacitance in fF of the capacitors other than the kit's MIM devices between TOP and each bottom-plate net in
    the subcircuit CELL of a netlist; a missing subcircuit or an unreadable capacitor fails."""
    path = Path(netlist)
    if not path.is_file():
        raise MeasureError(f"{path}: no such netlist")
    lines, inside, found = [], False, False
    for raw in path.read_text(errors="replace").splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    totals = {group: 0.0 for group in GROUPS}
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell
            found = found or inside
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside or not head.startswith("c"):
            continue
        if len(words) < 4:
            raise MeasureError(f"{path}: garbled capacitor '{line.strip()}'")
        nets = {words[1].lower(), words[2].lower()}
        try:
            farads = value(words[3].split("=")[-1])
        except ValueError:
            raise MeasureError(f"{path}: garbled capacitor '{line.strip()}'") from None
        for group in GROUPS:
            if nets == {top, group}:
                totals[group] += farads * 1e15
    if not found:
        raise MeasureError(f"{path}: no subcircuit {cell}")
    return totals


def weights(log):
    """Figures of the weights bench; with the run's netlist of cells beside the log, also the extracted coupling of
    each bottom-plate net into X, in fF."""
    steps, vref = read_steps(log)
    figures = weights_from_steps(steps, vref)
    folder = Path(os.environ.get("SIGNOFF_DIR", Path(log).parent))
    cells = folder / "cells.spice"
    if not cells.is_file():
        raise MeasureError(f"{cells}: no netlist of the cells beside the run")
    for group, femto in coupling(cells).items():
        figures[f"coupling_{group}_ff"] = femto
    return figures
