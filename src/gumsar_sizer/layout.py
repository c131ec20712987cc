import os
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from gumsar_sizer import netlist

# magic internal unit for sky130A (magscale 1 2)
UNIT = 0.005

PROBES = ("nb", "pb", "st", "o1", "i2", "o2", "i3", "o3", "vr", "on", "op")

RESISTOR_GENERATORS = {0.35: "0p35", 0.69: "0p69", 1.41: "1p41", 2.85: "2p85", 5.73: "5p73"}

MAGIC_TIMEOUT = 600

# the least area is sought among floorplans whose sides differ by at most this ratio
MAX_ASPECT = 4.0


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
VIA3_HALF = units(0.16)
VIA3_PAD = units(0.225)
MCON_HALF = units(0.085)
TRACK_HALF = units(0.22)
TRACK_PITCH = units(0.74)
TRACK_END = units(0.3)
TRACK_GAP = units(0.9)
TRUNK_PITCH = units(0.6)
CHANNEL_MARGIN = units(0.5)
ROW_GAP = units(1.0)
FAMILY_GAP = units(1.0)
CAP_GAP = units(1.5)
PAD_HALF = units(0.3)

# high-impedance nets whose charge holds a sample; their wires keep clear of every other wire
QUIET = ("x", "i2", "i3")
QUIET_TRACKS = 3
QUIET_TRUNK_GAP = units(4.0)
PLATE_HALF = units(0.15)
MIM_CLEARANCE = units(1.25)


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


def mos_footprint(device, facing="up"):
    hw, hl = units(device.w / 2), units(device.l / 2)
    params = {"w": device.w, "l": device.l, "nf": 1, "m": 1}
    if device.kind == "nfet":
        poly_contact, well, tap_space = units(0.275), units(0.325), units(0.40)

        # abutted rings leave the n implants of neighbours 0.68 um apart at the kit's
        # 0.38 um, under the 0.7 um of hvntm.2
        params["diff_tap_space"] = 0.40
    else:
        poly_contact, well, tap_space = units(0.32), units(0.475), units(0.38)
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


def resistor_footprint(device, facing="up"):
    suffix = RESISTOR_GENERATORS.get(round(device.w, 2))
    if suffix is None:
        raise ValueError(f"{device.name}: res_high_po has no generator for w={device.w:g}")
    body = units((device.l - 0.16) / 2)
    ring_x = units(device.w / 2 + 0.565)
    ring_y = body + units(2.725)
    well = units(0.265)
    contact = body + units(1.08)

    # drawn along x so that the row height stays that of the transistors
    fixed = rotate_box((-ring_x, -ring_y, ring_x, ring_y))
    outline = rotate_box((-ring_x - well, -ring_y - well, ring_x + well, ring_y + well))
    pins = [Pin(device.pin("a"), *rotate((0, contact)), "res"),
            Pin(device.pin("b"), *rotate((0, -contact)), "res")]
    tap = Pin(device.pin("body"), *rotate((-ring_x, 0)), "tap")
    params = {"w": device.w, "l": device.l, "nx": 1, "m": 1}
    return Footprint(device, f"sky130_fd_pr__res_high_po_{suffix}", params, "res", 90,
                     fixed, outline, pins, tap)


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


def footprints(cell, facing="up"):
    found = []
    for device in cell.devices:
        if device.kind in ("nfet", "res") and device.nets[-1] != "vss":
            raise ValueError(f"{device.name}: only vss may tap the substrate")
        if device.kind == "pfet" and device.pin("b") != "vdd":
            raise ValueError(f"{device.name}: every n-well is tied to vdd")
        found.append(FOOTPRINTS[device.kind](device, facing))
    return found


def shift(box, dx, dy):
    return box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy


def fill_rows(prints, width, facing):
    rows, row, right, last = [], [], 0, None
    for fp in prints:
        if not row:
            x = -fp.outline[0]
        elif fp.family == last.family and fp.family != "cap":
            x = shift(last.fixed, *row[-1][1])[2] - fp.fixed[0]
        else:
            gap = CAP_GAP if "cap" in (fp.family, last.family) else FAMILY_GAP
            x = right + gap - fp.outline[0]
        if row and x + fp.outline[2] > width:
            rows.append(row)
            row, x = [], -fp.outline[0]

        # rings line up along the edge that faces the channel
        edge = fp.outline if fp.family == "cap" else fp.fixed
        y = -edge[3] if facing == "up" else -edge[1]
        row.append((fp, (x, y)))
        right = x + fp.outline[2] if len(row) == 1 else max(right, x + fp.outline[2])
        last = fp
    if row:
        rows.append(row)
    return rows


def row_pins(row):
    pins, previous = [], None
    for fp, (dx, dy) in row:
        if fp.tap is not None and (previous is None or previous.family != fp.family):
            pins.append(Pin(fp.tap.net, fp.tap.x + dx, fp.tap.y + dy, fp.tap.style))
        for pin in fp.pins:
            pins.append(Pin(pin.net, pin.x + dx, pin.y + dy, pin.style, pin.strip + dx))
        previous = fp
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


def assign_tracks(spans, below):
    tracks, pending, count = {}, sorted(spans, key=lambda net: (spans[net], net)), 0
    while pending:
        end = None
        for net in list(pending):
            if any(tracks.get(other, count) >= count for other in below.get(net, ())):
                continue
            left, right = spans[net]
            if end is not None and (net in QUIET or any(tracks.get(other) == count for other in QUIET)):
                continue
            if end is None or left - end >= TRACK_GAP:
                tracks[net] = count
                end = right
                pending.remove(net)
        count += 1
        if count > len(spans):
            raise RuntimeError(f"no order of tracks for {sorted(pending)}")

    # empty tracks on either side of a quiet net
    quiet = {tracks[net] for net in QUIET if net in tracks}
    index, shifted = 0, {}
    for k in range(count):
        index += QUIET_TRACKS if k in quiet and k > 0 else 0
        shifted[k] = index
        index += 1 + (QUIET_TRACKS if k in quiet and k < count - 1 else 0)
    return {net: shifted[k] for net, k in tracks.items()}, index


def plan(cell, width, share=True):
    lower = [fp for fp in footprints(cell, "up") if fp.family != "pmos"]
    upper = [fp for fp in footprints(cell, "down") if fp.family == "pmos"]
    lower_rows, upper_rows = fill_rows(lower, width, "up"), fill_rows(upper, width, "down")

    # a lower row and an upper row share the channel between them where the
    # columns allow an order of tracks, otherwise each gets a channel of its own
    stacks = []
    for k in range(max(len(lower_rows), len(upper_rows))):
        low = lower_rows[k] if k < len(lower_rows) else None
        high = upper_rows[k] if k < len(upper_rows) else None
        if low and high:
            below, _ = crossings(row_pins(low), row_pins(high))
            if not share or not acyclic(below):
                stacks += [(low, None), (None, high)]
                continue
        stacks.append((low, high))

    stack_pins = []
    for low, high in stacks:
        stack_pins.append((row_pins(low) if low else [], row_pins(high) if high else []))

    # nets that reach more than one channel ride a trunk on the left
    channels = {}
    for index, (low, high) in enumerate(stack_pins):
        for pin in low + high:
            channels.setdefault(pin.net, set()).add(index)
    shared = [net for net in cell.nets() if len(channels.get(net, ())) > 1]
    trunks, reach = {}, []
    for net in sorted(shared, key=lambda name: (min(channels[name]), -max(channels[name]))):
        if net in QUIET:
            continue
        for k, top in enumerate(reach):
            if min(channels[net]) > top:
                break
        else:
            k = len(reach)
            reach.append(0)
        reach[k] = max(channels[net])
        trunks[net] = -TRUNK_PITCH * (k + 1)
    left = -TRUNK_PITCH * len(reach)
    for net in [name for name in QUIET if name in shared]:
        left -= QUIET_TRUNK_GAP
        trunks[net] = left

    # tracks of each channel
    channel_tracks = []
    for index, (low, high) in enumerate(stack_pins):
        spans = {}
        for pin in low + high:
            left, right = spans.get(pin.net, (pin.x, pin.x))
            spans[pin.net] = (min(left, pin.x), max(right, pin.x))
        for net in spans:
            if net in trunks:
                spans[net] = (trunks[net], spans[net][1])
        below, joins = crossings(low, high)
        tracks, count = assign_tracks(spans, below)
        channel_tracks.append((spans, tracks, count, joins))

    # stack rows and channels
    floor = Floorplan(cell, {}, None)
    y, track_y = 0, {}

    def put(row, pins, index, lift):
        for fp, (dx, dy) in row:
            origin = (dx, dy + lift)
            floor.placements[fp.device.name] = Placement(
                fp.device.name, fp.generator, (um(origin[0]), um(origin[1])), fp.orientation,
                tuple(um(v) for v in shift(fp.outline, *origin)),
                tuple(um(v) for v in shift(fp.fixed, *origin)), index)
            floor.devices.append((fp, origin))
        for pin in pins:
            pin.y += lift

    for index, (low, high) in enumerate(stacks):
        start = y
        if low:
            lift = y - min(dy + fp.outline[1] for fp, (dx, dy) in low)
            put(low, stack_pins[index][0], index, lift)
            y = max(dy + fp.outline[3] for fp, (dx, dy) in low) + lift
        spans, tracks, count, joins = channel_tracks[index]
        base = y + CHANNEL_MARGIN + TRACK_HALF
        for net, k in tracks.items():
            track_y[index, net] = base + k * TRACK_PITCH
        if count:
            y = base + (count - 1) * TRACK_PITCH + TRACK_HALF + CHANNEL_MARGIN
        if high:
            lift = y - min(dy + fp.outline[1] for fp, (dx, dy) in high)
            put(high, stack_pins[index][1], index, lift)
            y = max(dy + fp.outline[3] for fp, (dx, dy) in high) + lift + ROW_GAP
        floor.rows.append((um(start), um(y), count))

    shapes = floor.shapes

    def rect(layer, x0, y0, x1, y1):
        shapes.append((layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    for index, (low, high) in enumerate(stack_pins):
        for pin in low + high:
            ty = track_y[index, pin.net]
            x, py = pin.x, pin.y
            pad = VIA2_PAD if ty > py else -VIA2_PAD
            if pin.style == "top":
                rect("metal4", x - PLATE_HALF, py - PLATE_HALF, x + PLATE_HALF, ty)
                rect("metal4", x - VIA3_PAD, ty - VIA3_PAD, x + VIA3_PAD, ty + VIA3_PAD)
                rect("via3", x - VIA3_HALF, ty - VIA3_HALF, x + VIA3_HALF, ty + VIA3_HALF)
                continue
            if pin.style == "plate":
                rect("via2", x - VIA2_HALF, py - VIA2_HALF, x + VIA2_HALF, py + VIA2_HALF)
                rect("metal2", x - STUB_HALF, py - pad, x + STUB_HALF, ty + pad)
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
                rect("metal2", x - STUB_HALF, py - (VIA1_PAD if ty > py else -VIA1_PAD),
                     x + STUB_HALF, ty + pad)
            rect("via2", x - VIA2_HALF, ty - VIA2_HALF, x + VIA2_HALF, ty + VIA2_HALF)
        for net, left, right in channel_tracks[index][3]:
            ty = track_y[index, net]
            rect("metal2", left - STUB_HALF, ty - VIA2_PAD, right + STUB_HALF, ty + VIA2_PAD)

    for (index, net), ty in track_y.items():
        left, right = channel_tracks[index][0][net]
        rect("metal3", left - TRACK_END, ty - TRACK_HALF, right + TRACK_END, ty + TRACK_HALF)

    for net, x in trunks.items():
        heights = [ty for (index, name), ty in track_y.items() if name == net]
        rect("metal2", x - STUB_HALF, min(heights) - VIA2_PAD, x + STUB_HALF, max(heights) + VIA2_PAD)
        for ty in heights:
            rect("via2", x - VIA2_HALF, ty - VIA2_HALF, x + VIA2_HALF, ty + VIA2_HALF)

    # labels sit on the first track of each named net
    unused = []
    for net in list(cell.ports) + [net for net in PROBES if net not in cell.ports]:
        found = [(index, pin.x) for index, (low, high) in enumerate(stack_pins)
                 for pin in low + high if pin.net == net]
        if not found:
            if net in cell.ports:
                unused.append(net)
            continue
        index, x = found[0]
        ty = track_y[index, net]
        floor.labels.append((net, net in cell.ports, (x - 20, ty - 20, x + 20, ty + 20)))

    # a port that no device uses still gets a pad of its own, below the cell, so that it can be extracted
    for k, net in enumerate(unused):
        x, y = units(2.0) * k, -units(2.0)
        rect("metal3", x - PAD_HALF, y - PAD_HALF, x + PAD_HALF, y + PAD_HALF)
        floor.labels.append((net, True, (x - 20, y - 20, x + 20, y + 20)))

    boxes = [shift(fp.outline, *origin) for fp, origin in floor.devices]
    boxes += [shape[1:] for shape in shapes]
    floor.box = tuple(um(v) for v in (min(b[0] for b in boxes), min(b[1] for b in boxes),
                                      max(b[2] for b in boxes), max(b[3] for b in boxes)))
    return floor


def floorplan(cell, width=None):
    if width is not None:
        return plan(cell, units(width))
    prints = footprints(cell)
    widest = max(fp.outline[2] - fp.outline[0] for fp in prints)
    total = sum(fp.outline[2] - fp.outline[0] for fp in prints)
    best = None
    for k in range(41):
        for share in (True, False):
            trial = widest + (total - widest) * k // 40
            candidate = plan(cell, trial, share)
            aspect = max(candidate.width, candidate.height) / min(candidate.width, candidate.height)
            score = (aspect > MAX_ASPECT, round(candidate.area, 3), aspect)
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
