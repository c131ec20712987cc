from dataclasses import dataclass

from gumsar_sizer.layout.rules import shift, units


# offsets of the kit's mim generator from the corner of the bottom plate; the plate runs on past the
# capm to a column of via3 that lifts it to a metal4 strip of its own
RIM = units(0.2)
TOP_INSET = units(0.195)
CONTACT_INSET = units(0.2)
TAIL = units(1.66)
TAIL_METAL = (units(1.16), units(1.64))
TAIL_OVERHANG = units(0.14)


@dataclass(frozen=True)
class MimUnit:
    """The boxes that the generator draws for one MIM unit, in magic units, from the lower left corner of its plate."""
    corner: tuple
    w: int
    l: int

    def at(self, box):
        return shift(box, *self.corner)

    @property
    def plate(self):
        return self.at((0, 0, RIM + self.w + TAIL, 2 * RIM + self.l))

    @property
    def capm(self):
        return self.at((RIM, RIM, RIM + self.w, RIM + self.l))

    @property
    def contact(self):
        return self.at((RIM + CONTACT_INSET, RIM + CONTACT_INSET, RIM + self.w - CONTACT_INSET,
                        RIM + self.l - CONTACT_INSET))

    @property
    def top(self):
        return self.at((RIM + TOP_INSET, RIM + TOP_INSET, RIM + self.w - TOP_INSET, RIM + self.l - TOP_INSET))

    @property
    def tail(self):
        right = RIM + self.w
        return self.at((right + TAIL_METAL[0], RIM - TAIL_OVERHANG, right + TAIL_METAL[1],
                        RIM + self.l + TAIL_OVERHANG))

    @property
    def centre(self):
        x0, y0, x1, y1 = self.capm
        return (x0 + x1) // 2, (y0 + y1) // 2


def mim_unit(fp, origin):
    x0, y0, x1, y1 = shift(fp.fixed, *origin)
    return MimUnit((x0, y0), units(fp.params["w"]), units(fp.params["l"]))


def corner_origin(fp, corner):
    """The origin that puts the lower left corner of a footprint's fixed box at corner."""
    return corner[0] - fp.fixed[0], corner[1] - fp.fixed[1]
