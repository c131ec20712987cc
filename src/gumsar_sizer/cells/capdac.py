from gumsar_sizer import kit
from gumsar_sizer.circuit import Cell

PORTS = ("x", "c1", "d7", "d6", "d5", "d4", "d3", "lsb", "vss")

# units of each bottom-plate group, from the charge equations' split array
GROUPS = {"c1": 32, "d7": 16, "d6": 8, "d5": 4, "d4": 2, "d3": 1, "lsb": 1}

# the active units fill a square of SIDE by SIDE, in a ring of dummy units whose plates are both on vss
SIDE = 8
DUMMY = "dummy"


def unit(sizes):
    floor = kit.generator_limits()[kit.MIM]["wmin"]
    return sizes["capdac"].number("unit_um", floor, "the kit's least MIM side")


def arrangement():
    """The plate group of every unit as {(column, row): group}, columns and rows counted from the dummy ring's corner.

    Units go in pairs that mirror each other through the centre of the array, so that every group has its centroid
    at the centre; the pairs are dealt out from the centre outwards by the largest remainder of each group's share,
    so that every group spreads over all distances from the centre alike. d3 and the LSB capacitor, one unit each,
    share the pair that the dealing gives them."""
    pairs = []
    for column in range(SIDE):
        for row in range(SIDE):
            mirror = (SIDE - 1 - column, SIDE - 1 - row)
            if (column, row) < mirror:
                pairs.append(((column, row), mirror))
    centre = (SIDE - 1) / 2
    pairs.sort(key=lambda pair: ((pair[0][0] - centre) ** 2 + (pair[0][1] - centre) ** 2, pair[0]))
    shares = {group: count // 2 for group, count in GROUPS.items() if count > 1}
    shares["d3+lsb"] = 1
    total = sum(shares.values())
    dealt = dict.fromkeys(shares, 0)
    grid = {}
    for k, (one, other) in enumerate(pairs, start=1):
        group = max(shares, key=lambda name: (shares[name] * k / total - dealt[name], shares[name]))
        dealt[group] += 1
        if group == "d3+lsb":
            grid[one], grid[other] = "d3", "lsb"
        else:
            grid[one] = grid[other] = group
    placed = {(column + 1, row + 1): group for (column, row), group in grid.items()}
    for column in range(SIDE + 2):
        for row in range(SIDE + 2):
            placed.setdefault((column, row), DUMMY)
    return placed


def netlist(sizes):
    side = unit(sizes)
    cell = Cell("capdac", PORTS)
    for plate, count in GROUPS.items():
        for k in range(count):
            cell.add(f"{plate}_{k}", "mim", ("x", plate), {"w": side, "l": side}, plate)
    dummies = sum(1 for group in arrangement().values() if group == DUMMY)
    for k in range(dummies):
        cell.add(f"{DUMMY}_{k}", "mim", ("vss", "vss"), {"w": side, "l": side}, DUMMY)
    return cell
