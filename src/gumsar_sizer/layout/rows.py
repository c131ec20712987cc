from gumsar_sizer.layout.rules import CAP_GAP, COLUMN_PITCH, FAMILY_GAP, NWELL_GAP, shift
from gumsar_sizer.layout.footprints import Pin, footprints, hint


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
