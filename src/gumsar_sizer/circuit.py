import math
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from gumsar_sizer.kit.devices import GRID, MODELS


class SizesError(ValueError):
    pass


class Section(dict):
    """A mapping of the sizes file that names the file and its own key path in every error."""

    def __init__(self, values, source, where):
        super().__init__({key: wrap(value, source, f"{where}.{key}" if where else str(key))
                          for key, value in values.items()})
        self.source, self.where = source, where

    def __getitem__(self, key):
        if key not in self:
            name = f"{self.where}.{key}" if self.where else str(key)
            raise SizesError(f"{self.source}: no key {name}")
        return super().__getitem__(key)

    def number(self, key, least=None, what=""):
        value = self[key]
        name = f"{self.where}.{key}" if self.where else str(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SizesError(f"{self.source}: {name} is not a number ({value!r})")
        if least is not None and value < least:
            raise SizesError(f"{self.source}: {name} = {value:g} lies below {what or 'its least value'} of {least:g}")
        return float(value)

    def count(self, key, least=1):
        value = self[key]
        name = f"{self.where}.{key}" if self.where else str(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < least:
            raise SizesError(f"{self.source}: {name} is not a whole number of at least {least} ({value!r})")
        return value

    def size(self, key=None):
        """The w and l of a device, from the section itself or from its entry key."""
        section = self if key is None else self[key]
        if not isinstance(section, Section):
            raise SizesError(f"{self.source}: {section_name(self, key)} is not a mapping of w and l")
        return {"w": section.number("w"), "l": section.number("l")}


class Items(list):
    def __init__(self, values, source, where):
        super().__init__(wrap(value, source, f"{where}[{k}]") for k, value in enumerate(values))
        self.source, self.where = source, where


def section_name(section, key):
    return section.where if key is None else (f"{section.where}.{key}" if section.where else str(key))


def wrap(value, source, where):
    if isinstance(value, dict):
        return Section(value, source, where)
    if isinstance(value, list):
        return Items(value, source, where)
    return value


def load_sizes(path, sections=()):
    """The sizes file as a Section; a missing file, a YAML error or a missing section is a SizesError of one line."""
    path = Path(path)
    source = path.as_posix()
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SizesError(f"{source}: no such sizes file") from None
    except OSError as error:
        raise SizesError(f"{source}: {error.strerror}") from None
    try:
        values = yaml.safe_load(text)
    except yaml.YAMLError as error:
        mark = getattr(error, "problem_mark", None)
        where = f" at line {mark.line + 1}" if mark is not None else ""
        problem = getattr(error, "problem", None) or str(error).splitlines()[0]
        raise SizesError(f"{source}: not YAML{where} ({problem})") from None
    if not isinstance(values, dict):
        raise SizesError(f"{source}: not a mapping of cell sections")
    sizes = Section(values, source, "")
    for name in sections:
        if not isinstance(sizes[name], Section):
            raise SizesError(f"{source}: {name} is not a mapping")
    return sizes


@dataclass
class Device:
    name: str
    kind: str
    nets: tuple
    w: float
    l: float
    group: str = ""

    @property
    def model(self):
        return MODELS[self.kind][0]

    def pin(self, role):
        return self.nets[MODELS[self.kind][1].index(role)]

    def card(self):
        return f"x{self.name} {' '.join(self.nets)} {self.model} w={self.w:g} l={self.l:g}"


@dataclass
class Instance:
    name: str
    cell: object
    nets: tuple
    group: str = ""

    def card(self):
        return f"x{self.name} {' '.join(self.nets)} {self.cell.name}"


@dataclass
class Cell:
    name: str
    ports: tuple
    devices: list = field(default_factory=list)
    hints: dict = field(default_factory=dict)
    instances: list = field(default_factory=list)

    def add(self, name, kind, nets, size, group=""):
        if isinstance(nets, str):
            nets = tuple(nets.split())
        if len(nets) != len(MODELS[kind][1]):
            raise ValueError(f"{name}: {kind} takes {len(MODELS[kind][1])} nets, not {len(nets)}")
        self.unique(name)
        if isinstance(size, Section):
            size = size.size()
        w, l = float(size["w"]), float(size["l"])
        pieces = self.pieces(kind, w)
        if pieces == 1:
            self.devices.append(Device(name, kind, nets, w, l, group))
            return
        for k in range(pieces):
            self.devices.append(Device(f"{name}_{k}", kind, nets, round(w / pieces, 3), l, group))

    def place(self, name, cell, nets, group=""):
        """An instance of a subcell, one X line; a repeated subcell is repeated as instances, never multiplied."""
        if isinstance(nets, str):
            nets = tuple(nets.split())
        if len(nets) != len(cell.ports):
            raise ValueError(f"{name}: {cell.name} takes {len(cell.ports)} nets, not {len(nets)}")
        if cell.name == self.name:
            raise ValueError(f"{self.name}: a cell cannot hold itself")
        self.unique(name)
        self.instances.append(Instance(name, cell, tuple(nets), group))

    def unique(self, name):
        if any(item.name == name for item in self.devices + self.instances):
            raise ValueError(f"{self.name}: device {name} is defined twice")

    def pieces(self, kind, w):
        # a transistor wider than the hint is drawn as equal pieces in parallel; the count is the
        # least one whose piece width lies on the 5 nm grid, so that the total width is kept exactly
        widest = self.hints.get("widest")
        if kind not in ("nfet", "pfet") or not widest or w <= widest:
            return 1
        least = math.ceil(w / widest - 1e-9)
        for count in range(least, 4 * least + 1):
            grid = w / count / GRID
            if abs(grid - round(grid)) < 1e-6:
                return count
        raise ValueError(f"{self.name}: no split of w={w:g} into pieces of at most {widest:g} on the grid")

    def nets(self):
        found = dict.fromkeys(self.ports)
        for item in self.devices + self.instances:
            found.update(dict.fromkeys(item.nets))
        return list(found)

    def subcells(self):
        """Every cell below this one, each once, lowest first."""
        found = {}
        for instance in self.instances:
            for cell in instance.cell.subcells() + [instance.cell]:
                found.setdefault(cell.name, cell)
        return list(found.values())

    def spice(self, source):
        lines = [f"* generated by gumsar-sizer netlist from {source}; edit the sizes, not this file"]
        for cell in self.subcells():
            lines += cell.body()
        lines += self.body() + [""]
        return "\n".join(lines)

    def body(self):
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        group = None
        for item in self.instances + self.devices:
            if item.group != group:
                group = item.group
                lines.append(f"* {group}")
            lines.append(item.card())
        return lines + [".ends"]
