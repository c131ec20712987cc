from dataclasses import dataclass, field

from gumsar_sizer import kit
from gumsar_sizer.kit.devices import MODELS
from gumsar_sizer.layout.rules import (CHAIN_MIN_LENGTH, COLUMN_PITCH, GATE_PAD, MIM_CLEARANCE, POLY_SPACING,
                                       RES_PIN_SHIFT, RES_RING_MARGIN, RES_SPACING, VIA1_HALF, rotate, rotate_box, shift, units)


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


def hint(cell, key, default=()):
    return getattr(cell, "hints", {}).get(key, default)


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


def resistor_array(w, l, count):
    """Where the kit's generator puts count res_high_po bars of w by l side by side, in magic units from the centre:
    the x of each bar, the y of the contacts at its ends (both signs) and the half sides of the guard ring."""
    pitch = units(w + RES_SPACING)
    body = units((l - 0.16) / 2)
    xs = [(2 * k - count + 1) * pitch // 2 for k in range(count)]
    return xs, body + units(1.08), units(w / 2 + 0.565) + (count - 1) * pitch // 2, body + units(2.725)


def resistor_footprint(device, facing="up", chain=None):
    generator = kit.generator_limits()[kit.RES]["generators"].get(round(device.w, 2))
    if generator is None:
        raise ValueError(f"{device.name}: res_high_po has no generator for w={device.w:g}")
    chain = chain or [device]
    count = len(chain)
    xs, contact, ring_x, ring_y = resistor_array(device.w, device.l, count)
    well = RES_RING_MARGIN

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
    return Footprint(device, generator, params, "res", 90,
                     fixed, outline, pins, tap, list(chain) if count > 1 else [], wires)


def mim_footprint(device, facing="up"):
    floor = kit.generator_limits()[kit.MIM]["wmin"]
    if device.w < floor or device.l < floor:
        raise ValueError(f"{device.name}: the mim generator raises sides below {floor:.2f} um")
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
        roles = MODELS[device.kind][1]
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

    # an array that the cell draws itself, and a chain, are placed where their first device stands in the list
    arrays = {names[0]: build for names, build in hint(cell, "arrays")}
    inside = {name for names, build in hint(cell, "arrays") for name in names}
    leading = {chain[0].name: chain for chain in chains(cell) if not inside & {member.name for member in chain}}
    inside |= {member.name for chain in leading.values() for member in chain}
    found = []
    for device in cell.devices:
        chain = leading.get(device.name)
        if device.name in arrays:
            found.append(arrays[device.name](facing))
        elif chain and device.kind == "res":
            found.append(resistor_footprint(device, facing, chain))
        elif chain:
            found.append(mos_chain_footprint(chain, facing))
        elif device.name not in inside:
            found.append(FOOTPRINTS[device.kind](device, facing))
    return found
