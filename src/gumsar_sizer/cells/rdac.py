from gumsar_sizer import kit, layout
from gumsar_sizer.circuit import Cell, SizesError
from gumsar_sizer.layout import Footprint, Pin
from gumsar_sizer.layout.footprints import resistor_array
from gumsar_sizer.layout.rules import RES_RING_MARGIN, STUB_HALF, VIA1_HALF, VIA1_PAD

PORTS = ("vdd", "vss", "vref", "d2", "d1", "d0", "tap")
SEGMENTS = 8
SELECTS = ("d0", "d1", "d2")
DUMMY = "dummy"

LAYOUT = {
    "blocks": (("string", "tree", "select"),),
    "substrate": "vss",
    "well": "vdd",
}


def taps():
    """The nodes of the string from vss to vref; tap k lies at k/8 of vref."""
    return ["vss"] + [f"t{k}" for k in range(1, SEGMENTS)] + ["vref"]


def bars(sizes):
    size = sizes["rdac"]["segment"]
    count = size.count("bars")
    if count % 2:
        raise SizesError(f"{size.source}: rdac.segment.bars must be even, so that every tap lies at the same end "
                         f"of the bars ({count})")
    generators = kit.generator_limits()[kit.RES]["generators"]
    width = size.number("w")
    if round(width, 2) not in generators:
        raise SizesError(f"{size.source}: rdac.segment.w = {width:g} is none of the kit's res_high_po widths "
                         f"({', '.join(f'{w:g}' for w in generators)})")
    return count, {"w": width, "l": size.number("l", kit.generator_limits()[kit.RES]["lmin"], "the kit's least length")}


def inverter(cell, name, into, out, size, group):
    cell.add(f"{name}n", "nfet", (out, into, "vss", "vss"), size["nmos"], group)
    cell.add(f"{name}p", "pfet", (out, into, "vdd", "vdd"), size["pmos"], group)


def netlist(sizes):
    size = sizes["rdac"]
    count, bar = bars(sizes)
    cell = Cell("rdac", PORTS, hints=dict(LAYOUT))

    # the string: each segment is COUNT bars in series, so that both of its ends lie at the top of the array;
    # a shorted bar on vss at either end keeps the outer segments' surroundings like the inner ones'
    nodes = taps()
    order = [f"{DUMMY}0"]
    cell.add(f"{DUMMY}0", "res", ("vss", "vss", "vss"), bar, "string")
    for segment in range(SEGMENTS):
        chain = [nodes[segment]] + [f"s{segment}j{k}" for k in range(1, count)] + [nodes[segment + 1]]
        for k in range(count):
            name = f"r{segment}b{k}"
            cell.add(name, "res", (chain[k], chain[k + 1], "vss"), bar, "string")
            order.append(name)
    cell.add(f"{DUMMY}1", "res", ("vss", "vss", "vss"), bar, "string")
    order.append(f"{DUMMY}1")

    # selects and their complements
    for k, select in enumerate(SELECTS):
        inverter(cell, f"i{k}", select, f"{select}b", size["logic"], "select")

    # tree of transmission gates: d0 picks between neighbouring taps, d1 and d2 between the picks
    inputs = nodes[:SEGMENTS]
    for level, select in enumerate(SELECTS):
        outputs = [f"m{level}_{k}" for k in range(len(inputs) // 2)] if len(inputs) > 2 else ["tap"]
        for k, node in enumerate(inputs):
            on, off = (select, f"{select}b") if k % 2 else (f"{select}b", select)
            cell.add(f"g{level}{k}n", "nfet", (node, on, outputs[k // 2], "vss"), size["switch"]["nmos"], "tree")
            cell.add(f"g{level}{k}p", "pfet", (node, off, outputs[k // 2], "vdd"), size["switch"]["pmos"], "tree")
        inputs = outputs

    members = {device.name: device for device in cell.devices}
    chain = [members[name] for name in order]
    cell.hints["arrays"] = ((tuple(order), lambda facing: string_footprint(chain, count, nodes[1:-1])),)
    return cell


def string_footprint(chain, count, exposed):
    """The string as one row of the kit's resistor array, bars upright, with every tap on a link at the top.

    Bars of a segment are joined alternately at the bottom and the top; neighbouring segments meet on a metal1
    link at the top, which carries the tap's pin. Each dummy is shorted by a metal2 strap over its bar."""
    first = chain[0]
    generator = kit.generator_limits()[kit.RES]["generators"][round(first.w, 2)]
    total = len(chain)
    xs, contact, ring_x, ring_y = resistor_array(first.w, first.l, total)
    pitch = xs[1] - xs[0]

    wires, pins = [], []

    # metal1 runs past every via1 along the bars, because the contacts' own metal1 is narrower than the cut
    def link(k, y):
        wires.append(("metal1", xs[k] - VIA1_HALF, y - VIA1_PAD, xs[k + 1] + VIA1_HALF, y + VIA1_PAD))

    def pad(k, y):
        wires.append(("metal1", xs[k] - VIA1_HALF, y - VIA1_PAD, xs[k] + VIA1_HALF, y + VIA1_PAD))

    # bar k runs from its top net (a) down to its bottom net (b) on even positions within a segment
    ends = []
    for k, device in enumerate(chain):
        if device.pin("a") == device.pin("b"):
            ends.append((device.pin("a"), device.pin("a")))
        else:
            inner = (k - 1) % count
            ends.append((device.pin("a"), device.pin("b")) if inner % 2 == 0 else (device.pin("b"), device.pin("a")))
    for k in range(total - 1):
        (top, bottom), (next_top, next_bottom) = ends[k], ends[k + 1]
        if bottom == next_bottom and chain[k].pin("a") != chain[k].pin("b"):
            link(k, -contact)
        elif top == next_top:
            link(k, contact)
            if top in exposed:
                pins.append(Pin(top, (xs[k] + xs[k + 1]) // 2, contact, "res"))

    # ends of the string on their own bars, dummies strapped to themselves
    for k, device in enumerate(chain):
        top = ends[k][0]
        if device.pin("a") == device.pin("b"):
            wires.append(("metal2", xs[k] - STUB_HALF, -contact - VIA1_PAD, xs[k] + STUB_HALF, contact + VIA1_PAD))
            for y in (-contact, contact):
                pad(k, y)
                wires.append(("via1", xs[k] - VIA1_HALF, y - VIA1_HALF, xs[k] + VIA1_HALF, y + VIA1_HALF))
            if k == total - 1:
                pins.append(Pin(top, xs[k], contact, "res"))
        elif top in ("vss", "vref") and not any(pin.net == top and abs(pin.x - xs[k]) < pitch for pin in pins):
            pad(k, contact)
            pins.append(Pin(top, xs[k], contact, "res"))

    fixed = (-ring_x, -ring_y, ring_x, ring_y)
    outline = (-ring_x - RES_RING_MARGIN, -ring_y - RES_RING_MARGIN, ring_x + RES_RING_MARGIN,
               ring_y + RES_RING_MARGIN)
    tap = Pin(first.pin("body"), xs[0], ring_y, "tap")
    params = dict(w=first.w, l=first.l, nx=total, m=1)
    return Footprint(first, generator, params, "res", 0, fixed, outline, pins, tap, list(chain), wires)


def floorplan(sizes, width=None):
    return layout.floorplan(netlist(sizes), width)
