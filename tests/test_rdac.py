import copy

import pytest
import yaml

from gumsar_sizer.cells import rdac
from gumsar_sizer.circuit import Section, SizesError
from gumsar_sizer.layout.footprints import footprints
from gumsar_sizer.layout.rules import COLUMN_PITCH

BASE = yaml.safe_load(open("design/sizes.yaml"))


def sizes(**segment):
    values = copy.deepcopy(BASE)
    values["rdac"]["segment"].update(segment)
    return Section(values, "sizes.yaml", "")


def string_of(cell):
    return next(fp for fp in footprints(cell) if fp.family == "res")


@pytest.mark.parametrize("count", [2, 4, 6])
def test_string_has_eight_equal_segments_between_vss_and_vref(count):
    cell = rdac.netlist(sizes(bars=count))
    bars = [device for device in cell.devices if device.kind == "res"]
    assert len(bars) == 8 * count + 2
    assert len({(device.w, device.l) for device in bars}) == 1

    # walk the string from vss, one segment of count bars at a time
    active = [device for device in bars if device.pin("a") != device.pin("b")]
    node, reached = "vss", []
    for segment in range(8):
        for device in active[segment * count:(segment + 1) * count]:
            assert device.pin("a") == node
            node = device.pin("b")
        reached.append(node)
    assert reached == [f"t{k}" for k in range(1, 8)] + ["vref"]


@pytest.mark.parametrize("count", [2, 6])
def test_every_tap_has_a_pin_of_its_own_column(count):
    fp = string_of(rdac.netlist(sizes(bars=count)))
    nets = [pin.net for pin in fp.pins]
    assert sorted(set(nets) - {"vss"}) == sorted([f"t{k}" for k in range(1, 8)] + ["vref"])
    assert not any(net.startswith("s") for net in nets)
    xs = sorted(pin.x for pin in fp.pins + [fp.tap])
    assert all(b - a >= COLUMN_PITCH for a, b in zip(xs, xs[1:]))
    assert {pin.y for pin in fp.pins} == {max(pin.y for pin in fp.pins)}


def test_tree_selects_each_tap_by_its_code():
    cell = rdac.netlist(sizes())
    for code in range(8):
        levels = {"d2": code >> 2 & 1, "d1": code >> 1 & 1, "d0": code & 1}
        levels.update({f"{name}b": 1 - value for name, value in list(levels.items())})
        on = [device for device in cell.devices if device.group == "tree"
              and levels[device.pin("g")] == (1 if device.kind == "nfet" else 0)]
        node = "tap"
        while node not in rdac.taps():
            found = {device.pin("d") for device in on if device.pin("s") == node}
            assert len(found) == 1
            node = found.pop()
        assert node == rdac.taps()[code]


def test_odd_bar_count_fails():
    with pytest.raises(SizesError, match="even"):
        rdac.netlist(sizes(bars=3))


def test_width_off_the_kit_fails():
    with pytest.raises(SizesError, match="res_high_po widths"):
        rdac.netlist(sizes(w=0.5))
