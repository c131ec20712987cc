# XOR of two GDS files, layer by layer over their top cells, flattened:
#   klayout -b -r tests/layout/xor_gds.py -rd first=A.gds -rd second=B.gds
# prints the count of differing polygons on each layer and exits 0 only when every layer is empty,
# 1 when some layer differs and 2 when a file cannot be read
import sys

import pya


def read(path):
    layout = pya.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuntimeError(f"{path}: {len(tops)} top cells, not one")
    return layout, tops[0]


def region(layout, top, layer_info):
    # the region is copied out while the layout is alive; a region of a freed layout reads empty
    index = layout.find_layer(layer_info)
    if index is None:
        return pya.Region()
    found = pya.Region(top.begin_shapes_rec(index))
    found.merge()
    return found


def main(first, second):
    try:
        (one, one_top), (other, other_top) = read(first), read(second)
        if abs(one.dbu - other.dbu) > 1e-12:
            raise RuntimeError(f"database units differ: {one.dbu} and {other.dbu}")
        found = sorted({(info.layer, info.datatype) for layout in (one, other) for info in layout.layer_infos()})
        differing = 0
        for number, datatype in found:
            info = pya.LayerInfo(number, datatype)
            count = (region(one, one_top, info) ^ region(other, other_top, info)).count()
            print(f"{number}/{datatype}: {count}")
            differing += count
    except RuntimeError as error:
        print(f"xor: {error}", file=sys.stderr)
        return 2
    print(f"xor: {len(found)} layers, {differing} differing polygons")
    return 0 if differing == 0 else 1


try:
    arguments = (first, second)  # noqa: F821, set by klayout -rd
except NameError:
    print("xor: give -rd first=A.gds -rd second=B.gds", file=sys.stderr)
    sys.exit(2)
sys.exit(main(*arguments))
