# magic internal unit for sky130A (magscale 1 2)
UNIT = 0.005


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

# metal3 that does not enclose a capm keeps this far from it (magic's capm.11)
CAPM_CLEARANCE = units(1.34)

# metal4 wider than 3 um, such as the top plate of a unit above 3.4 um, needs 0.4 um around it
METAL4_GAP = units(0.4)
VIA4_HALF = units(0.59)
VIA4_PAD = units(0.12)
METAL5_HALF = units(0.8)

# series chains of long devices are drawn as one array of the kit generator
CHAIN_MIN_LENGTH = 2.0
RES_SPACING = 0.48
RES_RING_MARGIN = units(0.265)
POLY_SPACING = 0.21
GATE_PAD = 1.0
RES_PIN_SHIFT = units(0.3)


def shift(box, dx, dy):
    return box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy


def rotate(point):
    x, y = point
    return y, -x


def rotate_box(box):
    x0, y0, x1, y1 = box
    return y0, -x1, y1, -x0
