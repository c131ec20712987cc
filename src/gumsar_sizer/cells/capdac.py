from gumsar_sizer import kit
from gumsar_sizer.circuit import Cell
from gumsar_sizer.layout.array import RIM, corner_origin, mim_unit
from gumsar_sizer.layout.footprints import mim_footprint
from gumsar_sizer.layout.plan import Floorplan, Placement, rect
from gumsar_sizer.layout.rules import (CAPM_CLEARANCE, METAL4_GAP, METAL5_HALF, STUB_HALF, VIA1_HALF, VIA1_PAD,
                                       VIA2_HALF, VIA2_PAD, VIA4_HALF, VIA4_PAD, um, units)

PORTS = ("x", "c1", "d7", "d6", "d5", "d4", "d3", "lsb", "vss")

# units of each bottom-plate group, from the charge equations' split array
GROUPS = {"c1": 32, "d7": 16, "d6": 8, "d5": 4, "d4": 2, "d3": 1, "lsb": 1}

# the active units fill a square of SIDE by SIDE, in a ring of dummy units whose plates are both on vss
SIDE = 8
DUMMY = "dummy"

# each unit drops its plate through a via2 beside its capm to a metal2 jog, which meets the metal1 track of its
# group in the channel right of its column; the tracks end on metal2 buses below the ring, one a group
VIA2_CLEARANCE = units(0.15)
SLOT_PITCH = units(0.5)
SLOT_CLEARANCE = units(0.3)
BUS_PITCH = units(0.42)
PORT_HALF = units(0.25)
PORT_STAGGER = units(0.8)
LINK_HALF = units(0.25)
FENCE_HALF = units(0.15)

# the lift's via4 sits just above the last row's top plate, because magic does not stack a via4 on the mim contact
LIFT_GAP = units(0.1)

# a track couples to the top plates where it crosses a gap between rows, more so in the slots nearer the plates;
# this order of the slots gave the least spread of that coupling per unit in magic's extraction at 3 um
SLOT_ORDER = ("c1", "d6", "d7", "d5", "d4", "d3", "lsb")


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


def floorplan(sizes):
    cell = netlist(sizes)
    grid = arrangement()
    prints = {device.name: mim_footprint(device) for device in cell.devices}
    first = next(iter(prints.values()))
    sample = mim_unit(first, corner_origin(first, (0, 0)))

    # channel slots, counted from the corner of the column's plate
    via_x = RIM + sample.w + VIA2_CLEARANCE + VIA2_HALF
    columns = {}
    for (column, row), group in grid.items():
        if group != DUMMY:
            columns.setdefault(column, set()).add(group)
    slots = {column: sorted(found, key=SLOT_ORDER.index) for column, found in columns.items()}
    deepest = max(len(found) for found in slots.values())
    last_slot = via_x + SLOT_PITCH * deepest

    # pitches keep every plate CAPM_CLEARANCE from the capm of its neighbours
    plate = sample.plate
    pitch_x = max(plate[2] + CAPM_CLEARANCE - RIM, last_slot + VIA1_HALF + SLOT_CLEARANCE - RIM)
    pitch_y = plate[3] + CAPM_CLEARANCE - RIM

    floor = Floorplan(cell, {}, None)

    def draw(net, layer, x0, y0, x1, y1):
        rect(floor, layer, x0, y0, x1, y1)
        floor.wiring.append((net, layer, floor.shapes[-1][1:]))

    # units in rows from the bottom, names dealt out in the same order
    spots = {}
    for spot in sorted(grid, key=lambda spot: (spot[1], spot[0])):
        spots.setdefault(grid[spot], []).append(spot)
    units_at = {}
    for device in cell.devices:
        spot = spots[device.group].pop(0)
        fp = prints[device.name]
        origin = corner_origin(fp, (spot[0] * pitch_x, spot[1] * pitch_y))
        floor.devices.append((fp, origin))
        fixed = tuple(um(v) for v in mim_unit(fp, origin).plate)
        floor.placements[device.name] = Placement(device.name, fp.generator, (um(origin[0]), um(origin[1])),
                                                  fp.orientation, fixed, fixed, spot[1])
        units_at[spot] = (device, mim_unit(fp, origin))
    last = SIDE + 1

    # bottom plates down to the tracks
    middle = plate[3] // 2
    tops = {}
    for (column, row), (device, unit) in sorted(units_at.items()):
        if device.group == DUMMY:
            continue
        net = device.pin("bottom")
        x, y = unit.corner[0] + via_x, unit.corner[1] + middle
        slot = unit.corner[0] + via_x + SLOT_PITCH * (slots[column].index(net) + 1)
        draw(net, "via2", x - VIA2_HALF, y - VIA2_HALF, x + VIA2_HALF, y + VIA2_HALF)
        draw(net, "metal2", x - VIA2_PAD, y - STUB_HALF, slot + VIA1_PAD, y + STUB_HALF)
        draw(net, "via1", slot - VIA1_HALF, y - VIA1_HALF, slot + VIA1_HALF, y + VIA1_HALF)
        tops[net, slot] = max(tops.get((net, slot), y), y)

    # buses below the ring, each with a port pad at the left edge
    bus_y = {}
    for k, net in enumerate(SLOT_ORDER):
        y = bus_y[net] = -(CAPM_CLEARANCE - RIM) - PORT_HALF - k * BUS_PITCH
        pad = PORT_HALF + (k % 2) * PORT_STAGGER
        ends = [slot for (name, slot) in tops if name == net]
        draw(net, "metal2", pad - VIA2_PAD, y - STUB_HALF, max(ends) + VIA1_PAD, y + STUB_HALF)
        draw(net, "via2", pad - VIA2_HALF, y - VIA2_HALF, pad + VIA2_HALF, y + VIA2_HALF)
        draw(net, "metal3", pad - PORT_HALF, y - PORT_HALF, pad + PORT_HALF, y + PORT_HALF)
        floor.labels.append((net, True, (pad - 20, y - 20, pad + 20, y + 20), "metal3"))
    for (net, slot), top in sorted(tops.items()):
        bottom = bus_y[net]
        draw(net, "metal1", slot - VIA1_HALF, bottom - VIA1_PAD, slot + VIA1_HALF, top + VIA1_PAD)
        draw(net, "via1", slot - VIA1_HALF, bottom - VIA1_HALF, slot + VIA1_HALF, bottom + VIA1_HALF)

    # top plates: a metal4 strap over each column, lifted to metal5 above the last row and joined by a metal4
    # bar above the ring; the strap is as wide as the via4 so that the lift draws no metal4 of its own
    first_row, last_row = units_at[1, 0][1], units_at[1, last][1]
    low = first_row.top[3] + METAL4_GAP
    lift = units_at[1, SIDE][1].top[3] + LIFT_GAP
    bar = last_row.tail[3] + METAL4_GAP
    centres = [units_at[column, 1][1].centre[0] for column in range(1, SIDE + 1)]
    for x in centres:
        draw("x", "metal4", x - VIA4_HALF, low, x + VIA4_HALF, lift + 2 * VIA4_HALF)
        for y in (lift, bar):
            draw("x", "via4", x - VIA4_HALF, y, x + VIA4_HALF, y + 2 * VIA4_HALF)
        draw("x", "metal5", x - METAL5_HALF, lift - VIA4_PAD, x + METAL5_HALF, bar + 2 * VIA4_HALF + VIA4_PAD)
    draw("x", "metal4", centres[0] - VIA4_HALF, bar, centres[-1] + VIA4_HALF, bar + 2 * VIA4_HALF)
    x, y = (centres[0] + centres[1]) // 2, bar + VIA4_HALF
    floor.labels.append(("x", True, (x - 20, y - 20, x + 20, y + 20), "metal4"))

    # dummies: top plate to tail in each, the ring joined by metal4 along its rows and columns
    for device, unit in units_at.values():
        if device.group == DUMMY:
            y = unit.corner[1] + middle
            draw("vss", "metal4", unit.top[0], y - LINK_HALF, unit.tail[2], y + LINK_HALF)
    for row in (0, last):
        left, right = units_at[0, row][1], units_at[last, row][1]
        y = left.corner[1] + middle
        draw("vss", "metal4", left.top[0], y - LINK_HALF, right.tail[2], y + LINK_HALF)
    for column in (0, last):
        low, high = units_at[column, 0][1], units_at[column, last][1]
        x = low.centre[0]
        draw("vss", "metal4", x - VIA4_HALF, low.top[1], x + VIA4_HALF, high.top[3])

    # a vss fence in every gap between columns, so that each tail faces vss and not the top plate of the next
    # column; without it the units beside the right column of dummies lost 0.14 fF each
    for column in range(last):
        x = (units_at[column, 0][1].tail[2] + units_at[column + 1, 0][1].top[0]) // 2
        draw("vss", "metal4", x - FENCE_HALF, units_at[column, 0][1].tail[1], x + FENCE_HALF,
             units_at[column, last][1].tail[3])
    x, y = units_at[0, 0][1].centre[0], units_at[0, 0][1].corner[1] + middle
    floor.labels.append(("vss", True, (x - 20, y - 20, x + 20, y + 20), "metal4"))

    boxes = [unit.plate for device, unit in units_at.values()] + [shape[1:] for shape in floor.shapes]
    floor.box = tuple(um(v) for v in (min(b[0] for b in boxes), min(b[1] for b in boxes),
                                      max(b[2] for b in boxes), max(b[3] for b in boxes)))
    return floor
