from pathlib import Path

from gumsar_sizer import layout
from gumsar_sizer.cells import capdac, comparator, dacsw, rdac
from gumsar_sizer.circuit import load_sizes

# every cell that the tool writes, in the order of the netlists
CELLS = {"comparator": comparator, "capdac": capdac, "dacsw": dacsw, "rdac": rdac}


def netlists(sizes_path="design/sizes.yaml", folder="netlist", names=None):
    sizes = load_sizes(sizes_path)
    cells = [CELLS[name].netlist(sizes) for name in names or CELLS]
    written = []
    for cell in cells:
        path = Path(folder) / f"{cell.name}.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(cell.spice(Path(sizes_path).as_posix()))
        written.append(path)
    return written


def build(name, sizes_path="design/sizes.yaml", out="build"):
    """Draw one cell from the sizes: its Magic script in OUT/layout and its GDS in OUT/gds."""
    if name not in CELLS:
        raise ValueError(f"no layout generator for cell {name}")
    floor = CELLS[name].floorplan(load_sizes(sizes_path))
    script = Path(out) / "layout" / f"{name}.tcl"
    gds = Path(out) / "gds" / f"{name}.gds"
    layout.write_tcl(floor, script, gds, Path(sizes_path).as_posix())
    layout.run(script, gds)
    return floor
