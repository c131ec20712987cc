import os
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from gumsar_sizer import netlist

# magic internal unit for sky130A (magscale 1 2)
UNIT = 0.005

RESISTOR_GENERATORS = {0.35: "0p35", 0.69: "0p69", 1.41: "1p41", 2.85: "2p85", 5.73: "5p73"}

MAGIC_TIMEOUT = 600

# the least area is sought among floorplans whose sides differ by at most this ratio
MAX_ASPECT = 4


def units(length):
    return int(round(length / UNIT))


def um(value):
    return round(value * UNIT, 3)


# routing rules in magic units
COLUMN_PITCH = units(0.55)
STUB_HALF = units(0.14)
VIA1_HALF = units(0.13)
VIA1_PAD = units(0.16)
VIA2_HALF = units(0.14)
VIA2_PAD = units(0.185)
VIA2_PITCH = units(0.5)
VIA3_HALF = units(0.16)
VIA3_PAD = units(0.225)
MCON_HALF = units(0.085)
TRACK_HALF = units(0.22)
TRACK_PITCH = units(0.74)
TRACK_END = units(0.3)
TRACK_GAP = units(0.9)
TRUNK_PITCH = units(0.6)
ROW_GAP = units(1.0)
FAMILY_GAP = units(1.0)
CAP_GAP = units(1.5)
PAD_HALF = units(0.3)
WIDTH_STEP = units(1.0)
NWELL_GAP = units(2.0)
STUB_CLEAR = units(0.5)

# a net takes the least crowded of the lowest SPARE_LEVELS + 1 free levels
SPARE_LEVELS = 1

# without a shield net, quiet tracks keep this many empty tracks on either side
QUIET_TRACKS = 3
QUIET_WEIGHT = 4
QUIET_TRUNK_GAP = units(4.0)
PLATE_HALF = units(0.15)
MIM_CLEARANCE = units(1.25)

# series chains of long devices are drawn as one array of the kit generator
CHAIN_MIN_LENGTH = 2.0
RES_SPACING = 0.48
POLY_SPACING = 0.21
GATE_PAD = 1.0
RES_PIN_SHIFT = units(0.3)


@dataclass
class Pin:
    net: str
    x: int
    y: int
    style: str
    strip: int = 0


@dataclass
class Footprint:
    device: object
    generator: str
    params: dict
    family: str
    orientation: int
    fixed: tuple
    outline: tuple
    pins: list
    tap: Pin = None
    members: list = field(default_factory=list)
    wires: list = field(default_factory=list)

    @property
    def devices(self):
        return self.members or [self.device]


@dataclass
class Route:
    spans: dict
    levels: dict
    guards: list
    joins: list
    low_lift: int
    high_lift: int
    top: int
    low_pins: list
    high_pins: list


@dataclass
class Placement:
    name: str
    generator: str
    origin: tuple
    orientation: int
    box: tuple
    fixed: tuple
    row: int


@dataclass
class Floorplan:
    cell: object
    placements: dict
    box: tuple
    rows: list = field(default_factory=list)
    shapes: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    devices: list = field(default_factory=list)
    tracks: list = field(default_factory=list)
    trunks: dict = field(default_factory=dict)

    @property
    def width(self):
        return self.box[2] - self.box[0]

    @property
    def height(self):
        return self.box[3] - self.box[1]

    @property
    def area(self):
        return self.width * self.height


def rotate(point):
    x, y = point
    return y, -x


def rotate_box(box):
    x0, y0, x1, y1 = box
    return y0, -x1, y1, -x0


def mos_rules(device):
    if device.kind == "nfet":
        return units(0.275), units(0.325), units(0.40)
    return units(0.32), units(0.475), units(0.38)


def mos_footprint(device, facing="up"):
    hw, hl = units(device.w / 2), units(device.l / 2)
    params = dict(w=device.w, l=device.l, nf=1, m=1)
    poly_contact, well, tap_space = mos_rules(device)
    if device.kind == "nfet":

        # abutted rings leave the n implants of neighbours 0.68 um apart at the kit's
        # 0.38 um, under the 0.7 um of hvntm.2
        params["diff_tap_space"] = 0.40
    ring_x = hl + units(0.29) + tap_space + units(0.145)
    ring_y = hw + poly_contact + units(0.165) + units(0.525)
    fixed = (-ring_x, -ring_y, ring_x, ring_y)
    outline = (-ring_x - well, -ring_y - well, ring_x + well, ring_y + well)
    strip = hl + units(0.145)
    column = max(COLUMN_PITCH, strip)
    gate = hw + poly_contact if facing == "up" else -hw - poly_contact
    pins = [Pin(device.pin("d"), -column, 0, "diff", -strip),
            Pin(device.pin("g"), 0, gate, "gate"),
            Pin(device.pin("s"), column, 0, "diff", strip)]
    tap = Pin(device.pin("b"), -ring_x, 0, "tap")
    family = "nmos" if device.kind == "nfet" else "pmos"
    return Footprint(device, f"sky130_fd_pr__{device.kind}_g5v0d10v5", params, family, 0,
                     fixed, outline, pins, tap)


def mos_chain_footprint(chain, facing="up"):
    # the kit stacks the devices in one ring; their ends are joined by metal1 jumpers on
    # alternate sides and their gates by a metal1 spine down the middle, so the gate
    # contacts are cut short to keep clear of the jumpers
    device, count = chain[0], len(chain)
    fp = mos_footprint(device, facing)
    hw, hl = units(device.w / 2), units(device.l / 2)
    poly_contact, well, tap_space = mos_rules(device)
    pitch = 2 * hw + 2 * (poly_contact + units(0.165)) + units(POLY_SPACING)
    ring_x = fp.fixed[2]
    ring_y = fp.fixed[3] + (count - 1) * pitch // 2
    ys = [(2 * k - count + 1) * pitch // 2 for k in range(count)]
    strip = hl + units(0.145)
    sides = [strip if k % 2 == 0 else -strip for k in range(count - 1)]
    wires = [("metal1", side - VIA1_HALF, ys[k], side + VIA1_HALF, ys[k + 1])
             for k, side in enumerate(sides)]
    wires.append(("metal1", -VIA1_HALF, ys[0] - hw - poly_contact, VIA1_HALF, ys[-1] + hw + poly_contact))
    first, last = chain_ends(chain, ("d", "s"))
    end = -sides[-1]
    inward = end + (COLUMN_PITCH if end < 0 else -COLUMN_PITCH) if end == -strip else end
    gate = ys[-1] + hw + poly_contact if facing == "up" else ys[0] - hw - poly_contact
    pins = [Pin(first, -strip, ys[0], "diff", -strip),
            Pin(device.pin("g"), 0, gate, "gate"),
            Pin(last, inward, ys[-1], "diff", end)]
    params = dict(fp.params, m=count, viagate=round(min(100.0, 100 * GATE_PAD / (device.l - 0.16)), 2))
    fixed = (-ring_x, -ring_y, ring_x, ring_y)
    outline = (-ring_x - well, -ring_y - well, ring_x + well, ring_y + well)
    return Footprint(device, fp.generator, params, fp.family, 0, fixed, outline, pins,
                     fp.tap, list(chain), wires)


def chain_ends(chain, roles):
    # the nets at the two free ends of a chain, in the order of the chain
    inner = set(chain[0].pin(role) for role in roles) & set(chain[1].pin(role) for role in roles)
    first = next(chain[0].pin(role) for role in roles if chain[0].pin(role) not in inner)
    inner = set(chain[-1].pin(role) for role in roles) & set(chain[-2].pin(role) for role in roles)
    last = next(chain[-1].pin(role) for role in roles if chain[-1].pin(role) not in inner)
    return first, last


def resistor_footprint(device, facing="up", chain=None):
    suffix = RESISTOR_GENERATORS.get(round(device.w, 2))
    if suffix is None:
        raise ValueError(f"{device.name}: res_high_po has no generator for w={device.w:g}")
    chain = chain or [device]
    count = len(chain)
    pitch = units(device.w + RES_SPACING)
    body = units((device.l - 0.16) / 2)
    ring_x = units(device.w / 2 + 0.565) + (count - 1) * pitch // 2
    ring_y = body + units(2.725)
    well = units(0.265)
    contact = body + units(1.08)
    xs = [(2 * k - count + 1) * pitch // 2 for k in range(count)]

    # a chain runs up and down the kit's row of bars, joined at alternate ends in metal1;
    # two free ends at the same end of the bars are tapped apart so that their stubs
    # take columns of their own
    ends = [contact if k % 2 == 0 else -contact for k in range(count - 1)]
    wires = [("metal1", xs[k] - VIA1_HALF, end - VIA1_HALF, xs[k + 1] + VIA1_HALF, end + VIA1_HALF)
             for k, end in enumerate(ends)]
    if count == 1:
        first, last = device.pin("a"), device.pin("b")
        taps = [(xs[0], contact), (xs[0], -contact)]
    else:
        first, last = chain_ends(chain, ("a", "b"))
        end = -ends[-1]
        shift = RES_PIN_SHIFT if end == -contact else 0
        taps = [(xs[0], -contact + shift), (xs[-1], end - shift)]

    # drawn along x so that the row height stays that of the transistors
    fixed = rotate_box((-ring_x, -ring_y, ring_x, ring_y))
    outline = rotate_box((-ring_x - well, -ring_y - well, ring_x + well, ring_y + well))
    pins = [Pin(first, *rotate(taps[0]), "res"), Pin(last, *rotate(taps[1]), "res")]
    tap = Pin(device.pin("body"), *rotate((-ring_x, 0)), "tap")
    wires = [(layer, *rotate_box((x0, y0, x1, y1))) for layer, x0, y0, x1, y1 in wires]
    params = dict(w=device.w, l=device.l, nx=count, m=1)
    return Footprint(device, f"sky130_fd_pr__res_high_po_{suffix}", params, "res", 90,
                     fixed, outline, pins, tap, list(chain) if count > 1 else [], wires)


def mim_footprint(device, facing="up"):
    if device.w < 2.0 or device.l < 2.0:
        raise ValueError(f"{device.name}: the mim generator raises sides below 2.00 um")
    half_x = units(device.w / 2 + 0.93)
    half_y = units(device.l / 2 + 0.2)
    fixed = (-half_x, -half_y, half_x, half_y)

    # the tracks are metal3, which must keep 1.2 um from the bottom plate
    outline = (-half_x, -half_y - MIM_CLEARANCE, half_x, half_y + MIM_CLEARANCE)
    pins = [Pin(device.pin("top"), units(-0.73), units(device.l / 2 - 0.2), "top"),
            Pin(device.pin("bottom"), units(device.w / 2 - 0.11), 0, "plate")]
    params = {"w": device.w, "l": device.l}
    return Footprint(device, "sky130_fd_pr__cap_mim_m3_1", params, "cap", 0,
                     fixed, outline, pins)


FOOTPRINTS = {"nfet": mos_footprint, "pfet": mos_footprint, "res": resistor_footprint,
              "mim": mim_footprint}


def chains(cell):
    # devices of one group, kind and size in series through nets that no other pin, port or
    # hint uses; a transistor chain must also share its gate and be long enough for the spine
    ends = {"nfet": ("d", "s"), "pfet": ("d", "s"), "res": ("a", "b")}
    uses = {}
    for device in cell.devices:
        for net in device.nets:
            uses[net] = uses.get(net, 0) + 1
    named = set(cell.ports) | set(hint(cell, "probes")) | set(hint(cell, "quiet"))

    def key(device):
        if device.kind not in ends or (device.kind != "res" and device.l < CHAIN_MIN_LENGTH):
            return None
        roles = netlist.MODELS[device.kind][1]
        rest = tuple(device.pin(role) for role in roles if role not in ends[device.kind])
        return device.group, device.kind, device.w, device.l, rest

    touching = {}
    for device in cell.devices:
        if key(device) is not None:
            for role in ends[device.kind]:
                touching.setdefault(device.pin(role), []).append(device)
    links = {}
    for net, found in touching.items():
        if (len(found) == 2 and uses[net] == 2 and net not in named
                and found[0] is not found[1] and key(found[0]) == key(found[1])):
            for one, other in (found, found[::-1]):
                links.setdefault(one.name, []).append(other)

    found, seen = [], set()
    for device in cell.devices:
        if device.name in seen or len(links.get(device.name, ())) != 1:
            continue
        chain = [device]
        while True:
            following = [other for other in links.get(chain[-1].name, ()) if other not in chain]
            if not following:
                break
            chain.append(following[0])
        seen.update(member.name for member in chain)
        found.append(chain)
    return found


def footprints(cell, facing="up"):
    # the substrate and every n-well are each tied to one net, named by the cell or else
    # taken from its first device of that kind
    substrate = hint(cell, "substrate", None)
    well = hint(cell, "well", None)
    for device in cell.devices:
        if device.kind in ("nfet", "res"):
            substrate = substrate or device.nets[-1]
            if device.nets[-1] != substrate:
                raise ValueError(f"{device.name}: only {substrate} may tap the substrate")
        if device.kind == "pfet":
            well = well or device.pin("b")
            if device.pin("b") != well:
                raise ValueError(f"{device.name}: every n-well is tied to {well}")

    # a chain is placed where its first device stands in the list
    leading = {chain[0].name: chain for chain in chains(cell)}
    inside = {member.name for chain in leading.values() for member in chain}
    found = []
    for device in cell.devices:
        chain = leading.get(device.name)
        if chain and device.kind == "res":
            found.append(resistor_footprint(device, facing, chain))
        elif chain:
            found.append(mos_chain_footprint(chain, facing))
        elif device.name not in inside:
            found.append(FOOTPRINTS[device.kind](device, facing))
    return found


def shift(box, dx, dy):
    return box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy


def hint(cell, key, default=()):
    return getattr(cell, "hints", {}).get(key, default)


def blocks(cell):
    order = [tuple(block) for block in hint(cell, "blocks")]
    named = {group for block in order for group in block}
    for device in cell.devices:
        if device.group not in named:
            named.add(device.group)
            order.append((device.group,))
    return order


def next_x(row, fp):
    last, (x, _) = row[-1]
    if fp.family == last.family and fp.family != "cap":
        return x + last.fixed[2] - fp.fixed[0]
    right = max(dx + other.outline[2] for other, (dx, _) in row)
    gap = CAP_GAP if "cap" in (fp.family, last.family) else FAMILY_GAP
    return right + gap - fp.outline[0]


def fill_rows(prints, width, facing):
    rows = []
    for fp in prints:

        # rings line up along the edge that faces the channel
        edge = fp.outline if fp.family == "cap" else fp.fixed
        y = -edge[3] if facing == "up" else -edge[1]
        for row in rows:
            x = next_x(row, fp)
            if x + fp.outline[2] <= width:
                row.append((fp, (x, y)))
                break
        else:
            rows.append([(fp, (-fp.outline[0], y))])
    return rows


def align(high, low, supplies, width):
    # each device of the upper row moves over the lower pins of its own nets; a device
    # that would leave a gap under NWELL_GAP abuts its neighbour instead
    anchors = {}
    for fp, (dx, dy) in low:
        for pin in fp.pins:
            anchors.setdefault(pin.net, []).append(pin.x + dx)
    wanted, previous = [], 0
    for fp, (dx, dy) in high:
        xs = [x for pin in fp.pins if pin.net not in supplies for x in anchors.get(pin.net, ())]
        previous = sum(xs) / len(xs) if xs else previous
        wanted.append(previous)
    order = sorted(range(len(high)), key=lambda k: (wanted[k], k))

    tail, limits = 0, {}
    for k in reversed(order):
        fp = high[k][0]
        if tail == 0:
            limits[k] = width - fp.outline[2]
            tail = fp.outline[2] - fp.fixed[0]
        else:
            limits[k] = width - tail - fp.fixed[2]
            tail += fp.fixed[2] - fp.fixed[0]

    row = []
    for k in order:
        fp, (_, y) = high[k]
        centre = int(round(min(wanted[k], limits[k])))
        if not row:
            x = max(centre, -fp.outline[0])
        else:
            last, (lx, _) = row[-1]
            abut = lx + last.fixed[2] - fp.fixed[0]
            apart = lx + last.outline[2] + NWELL_GAP - fp.outline[0]
            if centre <= abut or centre - abut < apart - centre:
                x = abut
            else:
                x = max(centre, apart)
        row.append((fp, (x, y)))
    return row


def well_fills(row, lift):
    # abutted n-wells of unequal height leave notches under the n-well spacing, so every
    # run of abutted pfets gets one n-well over the outline of the whole run
    runs, previous = [], None
    for fp, (dx, dy) in row:
        if fp.family != "pmos":
            previous = None
            continue
        box = shift(fp.outline, dx, dy + lift)
        if previous is not None and previous == fp.fixed[0] + dx:
            runs[-1].append(box)
        else:
            runs.append([box])
        previous = fp.fixed[2] + dx
    return [(min(b[0] for b in run), min(b[1] for b in run), max(b[2] for b in run), max(b[3] for b in run))
            for run in runs if len(run) > 1]


def row_pins(row):
    pins, previous = [], None
    for fp, (dx, dy) in row:
        joined = (previous is not None and previous[0].family == fp.family
                  and previous[1] == fp.fixed[0] + dx)
        if fp.tap is not None and not joined:
            pins.append(Pin(fp.tap.net, fp.tap.x + dx, fp.tap.y + dy, fp.tap.style))
        for pin in fp.pins:
            pins.append(Pin(pin.net, pin.x + dx, pin.y + dy, pin.style, pin.strip + dx))
        previous = (fp, fp.fixed[2] + dx)
    return pins


def crossings(lower, upper):
    # a stub rising from below and one falling from above in the same column need
    # the lower net's track under the upper net's track
    below, joins = {}, []
    for low in lower:
        for high in upper:
            if abs(low.x - high.x) >= COLUMN_PITCH or "top" in (low.style, high.style):
                continue
            if low.net == high.net:
                joins.append((low.net, min(low.x, high.x), max(low.x, high.x)))
            else:
                below.setdefault(high.net, set()).add(low.net)
    return below, joins


def acyclic(below):
    state = {}

    def visit(net):
        if state.get(net) == 1:
            return False
        if state.get(net) == 2:
            return True
        state[net] = 1
        if not all(visit(other) for other in below.get(net, ())):
            return False
        state[net] = 2
        return True

    return all(visit(net) for net in list(below))


def keepouts(rows):
    # metal3 keeps MIM_CLEARANCE from every bottom plate, across the row as well as along it
    boxes = []
    for row, lift in rows:
        for fp, (dx, dy) in row or ():
            if fp.family == "cap":
                x0, y0, x1, y1 = shift(fp.outline, dx, dy + lift)
                boxes.append((x0 - MIM_CLEARANCE, y0, x1 + MIM_CLEARANCE, y1))
    return boxes


def column_pairs(lower, upper):
    pairs = []
    for low in lower:
        for high in upper:
            if abs(low.x - high.x) < COLUMN_PITCH and "top" not in (low.style, high.style):
                pairs.append((low.net, low.y, high.net, high.y))
    return pairs


def assign_levels(spans, pairs, blocked, bottom, top, quiet, shield, trunks):
    count = max(0, (top - bottom - 2 * TRACK_HALF) // TRACK_PITCH + 1)
    lowest, highest, after = {}, {}, {}
    for low, low_y, high, high_y in pairs:

        # stubs of one net that share a column meet at a track between their pins
        if low == high:
            highest[low] = min(highest.get(low, high_y), high_y)
            lowest[low] = max(lowest.get(low, low_y), low_y)
            continue
        highest[low] = min(highest.get(low, high_y), high_y - STUB_CLEAR)
        lowest[high] = max(lowest.get(high, low_y), low_y + STUB_CLEAR)
        after.setdefault(high, set()).add(low)

    def level(k):
        return bottom + TRACK_HALF + k * TRACK_PITCH

    taken = {}

    def free(k, left, right, net):
        if not 0 <= k < count:
            return False
        y = level(k)
        for x0, y0, x1, y1 in blocked:
            if left - TRACK_END < x1 and x0 < right + TRACK_END and y - TRACK_HALF < y1 and y0 < y + TRACK_HALF:
                return False
        for other_left, other_right, other in taken.get(k, ()):
            if (other != net or net is None) and left < other_right + TRACK_GAP and other_left < right + TRACK_GAP:
                return False
        return True

    # quiet nets first, then long nets, each under every net that must pass above it
    waiting = {net: {other for other in after.get(net, ()) if other in spans} for net in spans}
    levels, guards = {}, []
    while waiting:
        ready = [net for net, need in waiting.items() if not need - set(levels)]
        if not ready:
            return None
        net = min(ready, key=lambda name: (name not in quiet, spans[name][0] - spans[name][1], name))
        del waiting[net]
        left, right = spans[net]
        first = max([levels[other] + 1 for other in after.get(net, ()) if other in levels] + [0])
        choices = []
        for k in range(first, count):
            y = level(k)
            if y > highest.get(net, y) or len(choices) > SPARE_LEVELS:
                break
            if y < lowest.get(net, y) or not free(k, left, right, net):
                continue
            sides = []
            if net in quiet and shield is not None:
                wide = (min(left, trunks[shield]), max(right, trunks[shield]))
                sides = [(k - 1, wide, shield), (k + 1, wide, shield)]
            elif net in quiet:
                sides = [(k + step, (left, right), None) for step in range(-QUIET_TRACKS, QUIET_TRACKS + 1) if step]
            if all(free(j, *wide, owner) for j, wide, owner in sides):
                crowd = sum(1 for j in (k - 1, k + 1) for other_left, other_right, other in taken.get(j, ())
                            if other != net and left < other_right and other_left < right)
                choices.append((crowd, k, sides))
        if not choices:
            return None

        # the lowest of the next few levels that has the fewest neighbours along the net
        crowd, k, sides = min(choices, key=lambda choice: choice[:2])
        for j, wide, owner in sides:
            taken.setdefault(j, []).append((*wide, owner))
            if owner is not None:
                guards.append((level(j), *wide))
        taken.setdefault(k, []).append((left, right, net))
        levels[net] = k
    return {net: level(k) for net, k in levels.items()}, guards, count


def route_stack(low, high, trunks, quiet, shield):
    # tracks run over both rows and the gap between them, clear of the capacitors
    low_pins = row_pins(low) if low else []
    high_pins = row_pins(high) if high else []
    low_bottom = min(dy + fp.outline[1] for fp, (dx, dy) in low) if low else 0
    low_top = max(dy + fp.outline[3] for fp, (dx, dy) in low) - low_bottom if low else 0
    high_bottom = min(dy + fp.outline[1] for fp, (dx, dy) in high) if high else 0
    high_top = max(dy + fp.outline[3] for fp, (dx, dy) in high) - high_bottom if high else 0
    capped = any(fp.family == "cap" for row in (low, high) if row for fp, _ in row)
    if low and high:
        gap = CAP_GAP if capped else FAMILY_GAP
    else:
        # an upper row alone may follow the n-well of the stack below
        gap = NWELL_GAP - ROW_GAP if high else 0

    spans = {}
    for pin in low_pins + high_pins:
        left, right = spans.get(pin.net, (pin.x, pin.x))
        spans[pin.net] = (min(left, pin.x), max(right, pin.x))
    for net in spans:
        if net in trunks:
            spans[net] = (min(trunks[net], spans[net][0]), max(trunks[net], spans[net][1]))
    below, joins = crossings(low_pins, high_pins)

    for attempt in range(4 * len(spans) + 4):
        high_lift = low_top + gap - high_bottom
        lifted_low = [Pin(p.net, p.x, p.y - low_bottom, p.style, p.strip) for p in low_pins]
        lifted_high = [Pin(p.net, p.x, p.y + high_lift, p.style, p.strip) for p in high_pins]
        top = low_top + gap + high_top
        blocked = keepouts([(low, -low_bottom), (high, high_lift)])
        found = assign_levels(spans, column_pairs(lifted_low, lifted_high), blocked, 0, top,
                              quiet, shield, trunks)
        if found:
            levels, guards, count = found
            return Route(spans, levels, guards, joins, -low_bottom, high_lift, top, lifted_low, lifted_high)
        gap += TRACK_PITCH
    raise RuntimeError(f"no order of tracks for {sorted(spans)}")


def mirror(row, width):
    return [(fp, (width - x, y)) for fp, (x, y) in reversed(row)]


def centres(rows, supplies):
    found = {}
    for row in rows:
        for pin in row_pins(row):
            if pin.net not in supplies:
                found.setdefault(pin.net, []).append(pin.x)
    return {net: sum(xs) / len(xs) for net, xs in found.items()}


def stack_rows(cell, width, share):
    lower = [fp for fp in footprints(cell, "up") if fp.family != "pmos"]
    upper = [fp for fp in footprints(cell, "down") if fp.family == "pmos"]
    supplies = {fp.tap.net for fp in lower + upper if fp.tap is not None}

    # every block gets rows of its own, drawn in whichever direction brings its nets
    # closer to the same nets in the blocks below
    stacks, placed = [], {}
    for block in blocks(cell):
        lower_rows = fill_rows([fp for fp in lower if fp.device.group in block], width, "up")
        upper_rows = fill_rows([fp for fp in upper if fp.device.group in block], width, "down")
        here = centres(lower_rows + upper_rows, supplies)
        flipped = {net: width - x for net, x in here.items()}
        common = [net for net in here if net in placed]
        if (sum(abs(flipped[net] - placed[net]) for net in common)
                < sum(abs(here[net] - placed[net]) for net in common)):
            lower_rows = [mirror(row, width) for row in lower_rows]
            upper_rows = [mirror(row, width) for row in upper_rows]
            here = flipped
        for net, x in here.items():
            placed.setdefault(net, x)

        # a lower row and an upper row share the tracks between them where the columns
        # allow an order of tracks, otherwise each gets tracks of its own
        for k in range(max(len(lower_rows), len(upper_rows))):
            low = lower_rows[k] if k < len(lower_rows) else None
            high = upper_rows[k] if k < len(upper_rows) else None
            if not (low and high):
                stacks.append((low, high))
                continue
            for trial in (align(high, low, supplies, width), high):
                below, _ = crossings(row_pins(low), row_pins(trial))
                if share and acyclic(below):
                    stacks.append((low, trial))
                    break
            else:
                stacks += [(low, None), (None, high)]
    return stacks


def place_trunks(nets, channels, origin, step, quiet, shield=None):
    # a quiet trunk sits outside the shield's own trunk, so that its only near neighbour is the
    # shield; without the shield on its side it keeps QUIET_TRUNK_GAP from the other trunks
    calm = [name for name in quiet if name in nets]
    guard = shield if calm and shield in nets else None
    trunks, reach = {}, []
    for net in sorted(nets, key=lambda name: (min(channels[name]), -max(channels[name]), name)):
        if net in quiet or net == guard:
            continue
        for k, top in enumerate(reach):
            if min(channels[net]) > top:
                break
        else:
            k = len(reach)
            reach.append(0)
        reach[k] = max(channels[net])
        trunks[net] = origin + step * (k + 1)
    edge = origin + step * len(reach)
    if guard is not None:
        edge += step
        trunks[guard] = edge
        edge += step - QUIET_TRUNK_GAP * (1 if step > 0 else -1)
    for net in calm:
        edge += QUIET_TRUNK_GAP * (1 if step > 0 else -1)
        trunks[net] = edge
    return trunks


def plan(cell, width, share=True):
    stacks = stack_rows(cell, width, share)
    quiet = tuple(hint(cell, "quiet"))
    shield = hint(cell, "shield", None)
    right_edge = max(dx + fp.outline[2] for low, high in stacks for row in (low, high) if row
                     for fp, (dx, dy) in row)

    # nets that reach more than one stack ride a trunk on the nearer side
    channels, reach = {}, {}
    for index, (low, high) in enumerate(stacks):
        for pin in (row_pins(low) if low else []) + (row_pins(high) if high else []):
            channels.setdefault(pin.net, set()).add(index)
            left, right = reach.get((index, pin.net), (pin.x, pin.x))
            reach[index, pin.net] = (min(left, pin.x), max(right, pin.x))
    guarded = shield is not None and any(net in channels for net in quiet)
    if guarded:
        channels.setdefault(shield, set()).update(range(len(stacks)))
    else:
        shield = None
    shared = [net for net in cell.nets() if len(channels.get(net, ())) > 1 or net == shield]

    # a track through a stack that holds quiet nets counts QUIET_WEIGHT times its length,
    # so that trunks keep long tracks out of the amplifier
    calm = {index for index in range(len(stacks)) if any((index, net) in reach for net in quiet)}
    west, east = [], []
    for net in shared:
        to_left = to_right = 0
        for index in sorted(channels[net]):
            if (index, net) in reach:
                left, right = reach[index, net]
                weight = QUIET_WEIGHT if index in calm else 1
                to_left += weight * right
                to_right += weight * (right_edge - left)
        (east if to_right < to_left else west).append(net)
    trunks = place_trunks(west, channels, 0, -TRUNK_PITCH, quiet, shield)
    trunks.update(place_trunks(east, channels, right_edge, TRUNK_PITCH, quiet, shield))

    routes = [route_stack(low, high, trunks, quiet, shield) for low, high in stacks]

    # stacks from the bottom up
    floor = Floorplan(cell, {}, None)
    y, track_y, shields, pins = 0, {}, [], []

    def put(row, index, lift):
        for fp, (dx, dy) in row or ():
            origin = (dx, dy + lift)
            for device in fp.devices:
                floor.placements[device.name] = Placement(
                    device.name, fp.generator, (um(origin[0]), um(origin[1])), fp.orientation,
                    tuple(um(v) for v in shift(fp.outline, *origin)),
                    tuple(um(v) for v in shift(fp.fixed, *origin)), index)
            floor.devices.append((fp, origin))
            for layer, *box in fp.wires:
                floor.shapes.append((layer, *shift(box, *origin)))
        floor.shapes.extend(("nwell", *box) for box in well_fills(row or (), lift))

    for index, ((low, high), route) in enumerate(zip(stacks, routes)):
        put(low, index, y + route.low_lift)
        put(high, index, y + route.high_lift)
        for pin in route.low_pins + route.high_pins:
            pins.append((index, Pin(pin.net, pin.x, pin.y + y, pin.style, pin.strip)))
        for net, level in route.levels.items():
            track_y[index, net] = y + level
        for level, left, right in route.guards:
            shields.append((index, y + level, left, right))
        floor.rows.append((um(y), um(y + route.top), len(route.levels)))
        y += route.top + ROW_GAP

    shapes = floor.shapes

    def rect(layer, x0, y0, x1, y1):
        shapes.append((layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    cuts = {}
    for index, pin in pins:
        ty = track_y[index, pin.net]
        x, py = pin.x, pin.y
        if pin.style == "top":
            rect("metal4", x - PLATE_HALF, py - PLATE_HALF, x + PLATE_HALF, ty)
            rect("metal4", x - VIA3_PAD, ty - VIA3_PAD, x + VIA3_PAD, ty + VIA3_PAD)
            rect("via3", x - VIA3_HALF, ty - VIA3_HALF, x + VIA3_HALF, ty + VIA3_HALF)
            continue

        # a stub covers both of its cuts by their pads, also where the track passes the pin
        if pin.style == "plate":
            rect("via2", x - VIA2_HALF, py - VIA2_HALF, x + VIA2_HALF, py + VIA2_HALF)
            rect("metal2", x - STUB_HALF, min(py, ty) - VIA2_PAD, x + STUB_HALF, max(py, ty) + VIA2_PAD)
        else:
            if pin.style == "diff":
                rect("metal1", min(pin.strip, x) - VIA1_HALF, py - VIA1_HALF,
                     max(pin.strip, x) + VIA1_HALF, py + VIA1_HALF)
                rect("metal1", x - VIA1_HALF, py - VIA1_PAD, x + VIA1_HALF, py + VIA1_PAD)
            elif pin.style in ("gate", "res"):
                rect("metal1", x - VIA1_PAD, py - VIA1_HALF, x + VIA1_PAD, py + VIA1_HALF)
            else:
                rect("mcon", x - MCON_HALF, py - MCON_HALF, x + MCON_HALF, py + MCON_HALF)
                rect("metal1", x - VIA1_PAD, py - VIA1_PAD, x + VIA1_PAD, py + VIA1_PAD)
            rect("via1", x - VIA1_HALF, py - VIA1_HALF, x + VIA1_HALF, py + VIA1_HALF)
            rect("metal2", x - STUB_HALF, min(py - VIA1_PAD, ty - VIA2_PAD),
                 x + STUB_HALF, max(py + VIA1_PAD, ty + VIA2_PAD))

        # stubs of one net closer than a via pitch are joined in metal2 and share one cut
        if all(abs(x - other) >= VIA2_PITCH for other in cuts.get((index, pin.net), ())):
            cuts.setdefault((index, pin.net), []).append(x)
            rect("via2", x - VIA2_HALF, ty - VIA2_HALF, x + VIA2_HALF, ty + VIA2_HALF)
    for index, route in enumerate(routes):
        for net, left, right in route.joins:
            ty = track_y[index, net]
            rect("metal2", left - STUB_HALF, ty - VIA2_PAD, right + STUB_HALF, ty + VIA2_PAD)

    for (index, net), ty in track_y.items():
        left, right = routes[index].spans[net]
        rect("metal3", left - TRACK_END, ty - TRACK_HALF, right + TRACK_END, ty + TRACK_HALF)
        floor.tracks.append((index, net, um(ty), um(left - TRACK_END), um(right + TRACK_END)))

    # shields are tracks of their own net on either side of a quiet track, tied at its trunk
    for index, ty, left, right in shields:
        rect("metal3", left - TRACK_END, ty - TRACK_HALF, right + TRACK_END, ty + TRACK_HALF)
        floor.tracks.append((index, shield, um(ty), um(left - TRACK_END), um(right + TRACK_END)))

    for net, x in trunks.items():
        heights = sorted({ty for (index, name), ty in track_y.items() if name == net}
                         | {ty for index, ty, left, right in shields if net == shield})
        rect("metal2", x - STUB_HALF, heights[0] - VIA2_PAD, x + STUB_HALF, heights[-1] + VIA2_PAD)
        for ty in heights:
            rect("via2", x - VIA2_HALF, ty - VIA2_HALF, x + VIA2_HALF, ty + VIA2_HALF)
        floor.trunks[net] = um(x)

    # labels sit on the first track of each named net
    unused = []
    probes = [net for net in hint(cell, "probes") if net not in cell.ports]
    for net in list(cell.ports) + probes:
        found = [(index, pin.x) for index, pin in pins if pin.net == net]
        if not found:
            if net in cell.ports:
                unused.append(net)
            continue
        index, x = found[0]
        ty = track_y[index, net]
        floor.labels.append((net, net in cell.ports, (x - 20, ty - 20, x + 20, ty + 20)))

    # a port that no device uses still gets a pad of its own, below the cell, so that it can be extracted
    for k, net in enumerate(unused):
        x, y = units(2.0) * k, -units(0.65)
        rect("metal3", x - PAD_HALF, y - PAD_HALF, x + PAD_HALF, y + PAD_HALF)
        floor.labels.append((net, True, (x - 20, y - 20, x + 20, y + 20)))

    boxes = [shift(fp.outline, *origin) for fp, origin in floor.devices]
    boxes += [shape[1:] for shape in shapes]
    floor.box = tuple(um(v) for v in (min(b[0] for b in boxes), min(b[1] for b in boxes),
                                      max(b[2] for b in boxes), max(b[3] for b in boxes)))
    return floor


def signal_trunks(cell, floor):
    """Number of nets on trunks other than the substrate, well and shield nets."""
    supplies = {hint(cell, "substrate", None), hint(cell, "well", None), hint(cell, "shield", None)}
    return sum(1 for net in floor.trunks if net not in supplies)


def floorplan(cell, width=None):
    if width is not None:
        return plan(cell, units(width))
    prints = footprints(cell)
    widest = max(fp.outline[2] - fp.outline[0] for fp in prints)
    total = sum(fp.outline[2] - fp.outline[0] for fp in prints)
    best = None
    for trial in range(widest, min(total, MAX_ASPECT * widest) + 1, WIDTH_STEP):
        for share in (True, False):
            candidate = plan(cell, trial, share)
            aspect = max(candidate.width, candidate.height) / min(candidate.width, candidate.height)

            # a quiet net on a trunk gains the trunk and its shields, tens of fF at this size,
            # so a floorplan that keeps each quiet net within one stack is taken first; then the one with
            # the fewest signal nets on trunks, because a trunk runs beside the tracks of every stack it
            # passes (a narrow comparator with eighteen such trunks coupled o2 onto o1)
            spread = sum(1 for net in hint(cell, "quiet") if net in candidate.trunks)
            score = (aspect > MAX_ASPECT, spread, signal_trunks(cell, candidate), round(candidate.area, 3), aspect)
            if best is None or score < best[0]:
                best = (score, candidate)
    return best[1]


def tcl_number(value):
    return f"{value:g}"


def write_tcl(cell, path, gds=None, source="design/sizes.yaml", floor=None):
    path = Path(path)
    gds = Path(gds) if gds else path.parent.parent / "gds" / f"{cell.name}.gds"
    floor = floor or floorplan(cell)
    lines = [f"# generated by gumsar_sizer.layout from {source}; edit the sizes, not this file",
             "drc off",
             "units internal",
             "snap internal",
             f"cellname create {cell.name}_parts",
             f"load {cell.name}_parts",
             "",
             "proc place {generator name orientation x y args} {",
             "    box values $x $y $x $y",
             "    magic::gencell sky130::$generator $name {*}$args",
             "    if {$orientation != 0} {",
             "        set def [instance list celldef $name]",
             "        select cell $name",
             "        delete",
             "        box values $x $y $x $y",
             "        getcell $def $orientation",
             "        identify $name",
             "    }",
             "}",
             "",
             "proc rect {layer x0 y0 x1 y1} {",
             "    box values $x0 $y0 $x1 $y1",
             "    paint $layer",
             "}",
             ""]
    for fp, origin in floor.devices:
        corner = shift(fp.fixed, *origin)
        parameters = " ".join(f"{key} {tcl_number(value)}" for key, value in fp.params.items())
        lines.append(f"place {fp.generator} {fp.device.name} {fp.orientation} "
                     f"{corner[0]} {corner[1]} {parameters}")
    lines.append("")
    lines.append(f"load {cell.name}_parts")
    for layer, x0, y0, x1, y1 in floor.shapes:
        lines.append(f"rect {layer} {x0} {y0} {x1} {y1}")
    lines.append("")
    for net, port, (x0, y0, x1, y1) in floor.labels:
        lines.append(f"box values {x0} {y0} {x1} {y1}")
        lines.append(f"label {net} c metal3")
        if port:
            lines.append(f"port make {cell.ports.index(net) + 1}")

    # the devices are flattened so that contact cuts and implants of abutted guard
    # rings are generated once over their union, not cell by cell
    lines += ["",
              f"flatten {cell.name}",
              f"load {cell.name}",
              "select top cell",
              f"gds write {os.path.relpath(gds, path.parent)}",
              "quit -noprompt",
              ""]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return floor


def build(name, sizes_path="design/sizes.yaml", out="build"):
    if name not in netlist.CELLS:
        raise ValueError(f"no layout generator for cell {name}")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise RuntimeError("PDK_ROOT is not set")
    rcfile = Path(pdk) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rcfile.is_file():
        raise RuntimeError(f"{rcfile} does not exist")

    cell = netlist.CELLS[name](netlist.load_sizes(sizes_path))
    script = Path(out) / "layout" / f"{name}.tcl"
    gds = Path(out) / "gds" / f"{name}.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    gds.unlink(missing_ok=True)
    floor = write_tcl(cell, script, gds, Path(sizes_path).as_posix())

    log = script.with_suffix(".log")
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), script.name]
    try:
        result = subprocess.run(command, cwd=script.parent, stdin=subprocess.DEVNULL,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                timeout=MAGIC_TIMEOUT)
    except subprocess.TimeoutExpired as error:
        log.write_text(error.stdout or "")
        raise RuntimeError(f"magic did not finish {script} within {MAGIC_TIMEOUT} s; see {log}")
    log.write_text(result.stdout)
    if result.returncode != 0:
        raise RuntimeError(f"magic exited with {result.returncode} on {script}; see {log}")
    if not gds.is_file() or gds.stat().st_size == 0:
        tail = "\n".join(result.stdout.splitlines()[-15:])
        raise RuntimeError(f"magic wrote no {gds}; the end of {log} reads:\n{tail}")
    return floor


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (1, 2, 3):
        print("usage: python3 -m gumsar_sizer.layout NAME [SIZES] [OUT]", file=sys.stderr)
        return 2
    floor = build(*argv)
    print(f"{floor.cell.name}: {floor.width:.2f} x {floor.height:.2f} um, {floor.area:.0f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
