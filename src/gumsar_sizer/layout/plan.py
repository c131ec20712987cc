from dataclasses import dataclass, field

from gumsar_sizer.layout.rules import (MCON_HALF, PAD_HALF, PLATE_HALF, ROW_GAP, STUB_HALF, TRACK_END, TRACK_HALF,
                                       VIA1_HALF, VIA1_PAD, VIA2_HALF, VIA2_PAD, VIA2_PITCH, VIA3_HALF, VIA3_PAD,
                                       WIDTH_STEP, shift, um, units)
from gumsar_sizer.layout.footprints import Pin, footprints, hint
from gumsar_sizer.layout.rows import stack_rows, well_fills
from gumsar_sizer.layout.router import assign_trunks, route_stack


# the least area is sought among floorplans whose sides differ by at most this ratio
MAX_ASPECT = 4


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
    wiring: list = field(default_factory=list)

    @property
    def width(self):
        return self.box[2] - self.box[0]

    @property
    def height(self):
        return self.box[3] - self.box[1]

    @property
    def area(self):
        return self.width * self.height


def plan(cell, width, share=True):
    stacks = stack_rows(cell, width, share)
    trunks, shield = assign_trunks(cell, stacks)
    quiet = tuple(hint(cell, "quiet"))
    routes = [route_stack(low, high, trunks, quiet, shield) for low, high in stacks]
    floor = Floorplan(cell, {}, None)
    pins, track_y, shields = place_stacks(floor, stacks, routes)
    draw_stubs(floor, pins, track_y, routes)
    draw_tracks(floor, routes, track_y, shields, shield)
    draw_trunks(floor, trunks, track_y, shields, shield)
    draw_labels(floor, cell, pins, track_y)
    boxes = [shift(fp.outline, *origin) for fp, origin in floor.devices]
    boxes += [shape[1:] for shape in floor.shapes]
    floor.box = tuple(um(v) for v in (min(b[0] for b in boxes), min(b[1] for b in boxes),
                                      max(b[2] for b in boxes), max(b[3] for b in boxes)))
    return floor


def place_stacks(floor, stacks, routes):
    """Devices and n-well fills of every stack from the bottom up; the pins, track heights and shields in place."""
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
    return pins, track_y, shields


def rect(floor, layer, x0, y0, x1, y1):
    floor.shapes.append((layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def draw_stubs(floor, pins, track_y, routes):
    cuts = {}
    for index, pin in pins:
        ty = track_y[index, pin.net]
        x, py = pin.x, pin.y
        if pin.style == "top":
            rect(floor, "metal4", x - PLATE_HALF, py - PLATE_HALF, x + PLATE_HALF, ty)
            rect(floor, "metal4", x - VIA3_PAD, ty - VIA3_PAD, x + VIA3_PAD, ty + VIA3_PAD)
            rect(floor, "via3", x - VIA3_HALF, ty - VIA3_HALF, x + VIA3_HALF, ty + VIA3_HALF)
            continue

        # a stub covers both of its cuts by their pads, also where the track passes the pin
        if pin.style == "plate":
            rect(floor, "via2", x - VIA2_HALF, py - VIA2_HALF, x + VIA2_HALF, py + VIA2_HALF)
            rect(floor, "metal2", x - STUB_HALF, min(py, ty) - VIA2_PAD, x + STUB_HALF, max(py, ty) + VIA2_PAD)
        else:
            if pin.style == "diff":
                rect(floor, "metal1", min(pin.strip, x) - VIA1_HALF, py - VIA1_HALF,
                     max(pin.strip, x) + VIA1_HALF, py + VIA1_HALF)
                rect(floor, "metal1", x - VIA1_HALF, py - VIA1_PAD, x + VIA1_HALF, py + VIA1_PAD)
            elif pin.style in ("gate", "res"):
                rect(floor, "metal1", x - VIA1_PAD, py - VIA1_HALF, x + VIA1_PAD, py + VIA1_HALF)
            else:
                rect(floor, "mcon", x - MCON_HALF, py - MCON_HALF, x + MCON_HALF, py + MCON_HALF)
                rect(floor, "metal1", x - VIA1_PAD, py - VIA1_PAD, x + VIA1_PAD, py + VIA1_PAD)
            rect(floor, "via1", x - VIA1_HALF, py - VIA1_HALF, x + VIA1_HALF, py + VIA1_HALF)
            rect(floor, "metal2", x - STUB_HALF, min(py - VIA1_PAD, ty - VIA2_PAD),
                 x + STUB_HALF, max(py + VIA1_PAD, ty + VIA2_PAD))

        # stubs of one net closer than a via pitch are joined in metal2 and share one cut
        if all(abs(x - other) >= VIA2_PITCH for other in cuts.get((index, pin.net), ())):
            cuts.setdefault((index, pin.net), []).append(x)
            rect(floor, "via2", x - VIA2_HALF, ty - VIA2_HALF, x + VIA2_HALF, ty + VIA2_HALF)
    for index, route in enumerate(routes):
        for net, left, right in route.joins:
            ty = track_y[index, net]
            rect(floor, "metal2", left - STUB_HALF, ty - VIA2_PAD, right + STUB_HALF, ty + VIA2_PAD)


def draw_tracks(floor, routes, track_y, shields, shield):
    for (index, net), ty in track_y.items():
        left, right = routes[index].spans[net]
        rect(floor, "metal3", left - TRACK_END, ty - TRACK_HALF, right + TRACK_END, ty + TRACK_HALF)
        floor.tracks.append((index, net, um(ty), um(left - TRACK_END), um(right + TRACK_END)))

    # shields are tracks of their own net on either side of a quiet track, tied at its trunk
    for index, ty, left, right in shields:
        rect(floor, "metal3", left - TRACK_END, ty - TRACK_HALF, right + TRACK_END, ty + TRACK_HALF)
        floor.tracks.append((index, shield, um(ty), um(left - TRACK_END), um(right + TRACK_END)))


def draw_trunks(floor, trunks, track_y, shields, shield):
    for net, x in trunks.items():
        heights = sorted({ty for (index, name), ty in track_y.items() if name == net}
                         | {ty for index, ty, left, right in shields if net == shield})
        rect(floor, "metal2", x - STUB_HALF, heights[0] - VIA2_PAD, x + STUB_HALF, heights[-1] + VIA2_PAD)
        for ty in heights:
            rect(floor, "via2", x - VIA2_HALF, ty - VIA2_HALF, x + VIA2_HALF, ty + VIA2_HALF)
        floor.trunks[net] = um(x)


def draw_labels(floor, cell, pins, track_y):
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
        rect(floor, "metal3", x - PAD_HALF, y - PAD_HALF, x + PAD_HALF, y + PAD_HALF)
        floor.labels.append((net, True, (x - 20, y - 20, x + 20, y + 20)))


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
