import functools
import re

from gumsar_sizer.kit.models import KIT, MIM, NFET, PFET, RES, KitError, ModelFiles


class Kit(ModelFiles):
    """The kit's model files, and the defaults of the device generators in its Magic script."""

    def generator(self, device):
        """The default parameters of Magic's device generator for a device, as the kit's Tcl returns them."""
        text = self.magic.read_text(errors="replace")
        match = re.search(rf"proc sky130::{re.escape(device)}_defaults \{{\}} \{{\s*return \{{(.*?)\}}\s*\}}",
                          text, re.S)
        if not match:
            raise KitError(f"{self.magic}: no generator defaults for {device}")
        words = tcl_list(match[1], str(self.magic))
        if len(words) % 2:
            raise KitError(f"{self.magic}: the defaults of {device} are not key and value pairs")
        return dict(zip(words[::2], words[1::2]))

    def floors(self):
        """Least and greatest sides that Magic's generators draw for the design's devices, in um."""
        found = {}
        for device in (MIM, NFET, PFET):
            defaults = self.generator(device)
            found[device] = {key: number(defaults, key, device, self.magic) for key in ("wmin", "lmin")}
            if device == MIM:
                found[device].update({key: number(defaults, key, device, self.magic) for key in ("wmax", "lmax")})
        generators = {}
        text = self.magic.read_text(errors="replace")
        for stem in sorted(set(re.findall(rf"proc sky130::({RES}_\w+)_defaults", text))):
            generators[number(self.generator(stem), "w", stem, self.magic)] = stem
        if not generators:
            raise KitError(f"{self.magic}: no generator for {RES}")
        found[RES] = {"widths": sorted(generators), "generators": dict(sorted(generators.items())),
                      "lmin": number(self.generator(f"{RES}_0p35"), "lmin", RES, self.magic)}
        return found


@functools.cache
def generator_limits(name=KIT, root=None):
    """Kit.floors() of one kit, read once per process for the layout writers."""
    return Kit(name, root).floors()


def tcl_list(text, where):
    words, depth, current = [], 0, ""
    for character in text.replace("\\\n", " "):
        if character == "{":
            depth += 1
            if depth == 1:
                continue
        elif character == "}":
            depth -= 1
            if depth < 0:
                raise KitError(f"{where}: unbalanced braces in a generator's defaults")
            if depth == 0:
                words.append(current)
                current = ""
                continue
        if depth == 0 and character.isspace():
            if current:
                words.append(current)
                current = ""
        else:
            current += character
    if depth:
        raise KitError(f"{where}: unbalanced braces in a generator's defaults")
    if current:
        words.append(current)
    return words


def number(table, key, device, where):
    try:
        return float(table[key])
    except (KeyError, ValueError):
        raise KitError(f"{where}: the generator of {device} gives no number for {key}") from None

