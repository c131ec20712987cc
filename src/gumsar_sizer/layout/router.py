from dataclasses import dataclass

from gumsar_sizer.layout.rules import (CAP_GAP, COLUMN_PITCH, FAMILY_GAP, MIM_CLEARANCE, NWELL_GAP, QUIET_TRACKS,
                                       QUIET_TRUNK_GAP, QUIET_WEIGHT, ROW_GAP, SPARE_LEVELS, STUB_CLEAR, TRACK_END,
                                       TRACK_GAP, TRACK_HALF, TRACK_PITCH, TRUNK_PITCH, shift)
from gumsar_sizer.layout.footprints import Pin, hint
from gumsar_sizer.layout.rows import crossings, row_pins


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


def assign_trunks(cell, stacks):
    """Trunk columns of the nets that reach more than one stack, and the shield net, or None where no quiet net
    needs one."""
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
    return trunks, shield
