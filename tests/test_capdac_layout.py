import os
import shutil
from itertools import combinations
from pathlib import Path

import pytest

from gumsar_sizer import cells
from gumsar_sizer.cells import capdac
from gumsar_sizer.circuit import SizesError, load_sizes
from gumsar_sizer.layout.array import mim_unit
from gumsar_sizer.layout.rules import units


def overlap(a, b):
    box = (max(a[0], b[0]), max(a[1], b[1]), min(a[2], b[2]), min(a[3], b[3]))
    return box if box[0] < box[2] and box[1] < box[3] else None


def subtract(box, cover):
    """The parts of a box that no box of cover overlaps, as a list of boxes."""
    left = [box]
    for other in cover:
        pieces = []
        for piece in left:
            common = overlap(piece, other)
            if common is None:
                pieces.append(piece)
                continue
            x0, y0, x1, y1 = piece
            cx0, cy0, cx1, cy1 = common
            pieces += [part for part in ((x0, y0, x1, cy0), (x0, cy1, x1, y1),
                                         (x0, cy0, cx0, cy1), (cx1, cy0, x1, cy1))
                       if part[0] < part[2] and part[1] < part[3]]
        left = pieces
    return left


ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "design" / "sizes.yaml"


def sizes_with(unit=None):
    sizes = load_sizes(SIZES)
    if unit is not None:
        sizes["capdac"]["unit_um"] = unit
    return sizes


def drawn_units(floor):
    return {fp.device.name: (fp.device, mim_unit(fp, origin)) for fp, origin in floor.devices}


def active(floor):
    return [(device, unit) for device, unit in drawn_units(floor).values() if device.group != capdac.DUMMY]


def x_metal(floor):
    found = [box for net, layer, box in floor.wiring if net == "x" and layer in ("metal4", "metal5")]
    return found + [unit.top for device, unit in active(floor)]


def centre(boxes):
    return (sum(box[0] + box[2] for box in boxes) / (2 * len(boxes)),
            sum(box[1] + box[3] for box in boxes) / (2 * len(boxes)))


@pytest.fixture(scope="module")
def floor():
    return capdac.floorplan(sizes_with())


def test_every_device_is_placed_once(floor):
    names = [device.name for device in capdac.netlist(sizes_with()).devices]
    assert sorted(floor.placements) == sorted(names)
    assert sorted(fp.device.name for fp, origin in floor.devices) == sorted(names)


def test_units_do_not_overlap(floor):
    plates = [(name, unit.plate) for name, (device, unit) in drawn_units(floor).items()]
    for (one, a), (other, b) in combinations(plates, 2):
        assert overlap(a, b) is None, (one, other)


def test_units_follow_the_arrangement(floor):
    grid = capdac.arrangement()
    xs = sorted({unit.corner[0] for device, unit in drawn_units(floor).values()})
    ys = sorted({unit.corner[1] for device, unit in drawn_units(floor).values()})
    for device, unit in drawn_units(floor).values():
        assert grid[xs.index(unit.corner[0]), ys.index(unit.corner[1])] == device.group


def test_groups_share_the_centre_of_the_array(floor):
    middle = centre([unit.capm for device, unit in drawn_units(floor).values()])
    for group, count in capdac.GROUPS.items():
        found = [unit.capm for device, unit in active(floor) if device.group == group]
        if count % 2 == 0:
            assert centre(found) == pytest.approx(middle)
    pair = centre([unit.capm for device, unit in active(floor) if device.group in ("d3", "lsb")])
    assert pair == pytest.approx(middle)


def test_box_holds_every_shape_and_unit(floor):
    x0, y0, x1, y1 = (units(value) for value in floor.box)
    boxes = [shape[1:] for shape in floor.shapes] + [unit.plate for device, unit in drawn_units(floor).values()]
    assert all(x0 <= b[0] and y0 <= b[1] and b[2] <= x1 and b[3] <= y1 for b in boxes)
    assert min(b[0] for b in boxes) == x0 and max(b[3] for b in boxes) == y1


def test_floorplan_is_deterministic(floor):
    again = capdac.floorplan(sizes_with())
    assert (again.box, again.placements, again.shapes, again.labels) == (
        floor.box, floor.placements, floor.shapes, floor.labels)


def test_every_port_is_labelled_on_its_own_metal(floor):
    assert sorted(net for net, port, box, layer in floor.labels if port) == sorted(capdac.PORTS)
    for net, port, box, layer in floor.labels:
        assert layer in ("metal3", "metal4")
        assert any(name == net and drawn == layer and overlap(box, shape) == box
                   for name, drawn, shape in floor.wiring), net


def test_bottom_wiring_under_x_is_shielded_by_vss_metal3(floor):
    shields = [box for net, layer, box in floor.wiring if net == "vss" and layer == "metal3"]
    tops = x_metal(floor)
    for net, layer, box in floor.wiring:
        if net in capdac.GROUPS and layer in ("metal1", "metal2", "metal3"):
            for top in tops:
                common = overlap(box, top)
                assert common is None or not subtract(common, shields), (net, layer, box)


def test_every_active_unit_sees_the_same_x_metal4(floor):
    seen = set()
    for device, unit in active(floor):
        x0, y0 = unit.corner
        shapes = [overlap(unit.plate, box) for net, layer, box in floor.wiring if net == "x" and layer == "metal4"]
        seen.add(tuple(sorted((b[0] - x0, b[1] - y0, b[2] - x0, b[3] - y0) for b in shapes if b)))
    assert len(seen) == 1


def test_slots_cover_every_group():
    assert sorted(capdac.SLOT_ORDER) == sorted(capdac.GROUPS)


def test_unit_below_the_kit_floor_is_refused():
    with pytest.raises(SizesError) as error:
        capdac.floorplan(sizes_with(1.99))
    message = str(error.value)
    assert "sizes.yaml" in message and "capdac.unit_um" in message and len(message.splitlines()) == 1


def test_area_grows_with_the_unit(floor):
    small, large = capdac.floorplan(sizes_with(2.0)), capdac.floorplan(sizes_with(4.0))
    assert small.area < floor.area < large.area
    for plan in (small, large):
        assert sorted(plan.placements) == sorted(floor.placements)


@pytest.mark.skipif(shutil.which("magic") is None or not os.environ.get("PDK_ROOT"),
                    reason="magic or the sky130A PDK is not installed")
def test_build_writes_gds(tmp_path):
    floor = cells.build("capdac", SIZES, tmp_path)
    assert (tmp_path / "gds" / "capdac.gds").stat().st_size > 0
    script = (tmp_path / "layout" / "capdac.tcl").read_text()
    assert script.count("place sky130_fd_pr__cap_mim_m3_1 ") == len(floor.placements)
    assert " nx " not in script and " m " not in script
