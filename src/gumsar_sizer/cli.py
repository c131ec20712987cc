import argparse
import sys

from gumsar_sizer import __version__, cells, circuit, kit, spice
from gumsar_sizer.sizer import charge, cost


class CommandError(Exception):
    pass


def run_netlist(arguments):
    for path in cells.netlists(arguments.sizes, arguments.out):
        print(path)


def run_layout(arguments):
    floor = cells.build(arguments.name, arguments.sizes, arguments.out)
    print(f"{floor.cell.name}: {floor.width:.2f} x {floor.height:.2f} um, {floor.area:.0f} um2")


def run_derive(arguments):
    print(charge.report(arguments.fraction), end="")


def run_kit(arguments):
    found = kit.Kit(arguments.kit, arguments.pdk_root)
    corners = kit.corners(arguments.limits)
    tables = kit.characterise(found, corners, arguments.cache, progress=not arguments.quiet)
    print(kit.report(found, corners, tables), end="")


def run_mismatch(arguments):
    found = kit.Kit(arguments.kit, arguments.pdk_root)
    corner = next((c for c in kit.corners(arguments.limits) if c.name == arguments.corner), None)
    if corner is None:
        raise CommandError(f"{arguments.limits} has no corner {arguments.corner}")
    folder = arguments.spice if arguments.spice else None
    print(cost.report(found, corner, arguments.unit, *arguments.segment, folder), end="")


def parser():
    top = argparse.ArgumentParser(prog="gumsar-sizer")
    top.add_argument("--version", action="version", version=f"%(prog)s {__version__}")
    commands = top.add_subparsers(dest="command", required=True)

    command = commands.add_parser("netlist", help="write the cell netlists from the sizes")
    command.add_argument("--sizes", default="design/sizes.yaml")
    command.add_argument("--out", default="build/netlist")
    command.set_defaults(run=run_netlist)

    command = commands.add_parser("layout", help="draw one cell and write its GDS")
    command.add_argument("name", choices=list(cells.CELLS))
    command.add_argument("--sizes", default="design/sizes.yaml")
    command.add_argument("--out", default="build")
    command.set_defaults(run=run_layout)

    command = commands.add_parser("derive", help="print the charge equations and the worked example of a conversion")
    command.add_argument("--fraction", type=float, default=0.6, help="input as a fraction of VREF")
    command.set_defaults(run=run_derive)

    command = commands.add_parser("kit", help="read the kit's model files and print its figures at each corner")
    command.add_argument("--kit", default=kit.KIT)
    command.add_argument("--pdk-root", default=None, help="default: $PDK_ROOT")
    command.add_argument("--limits", default=kit.LIMITS, help="the limits file whose corners are used")
    command.add_argument("--cache", default="build/kit", help="folder of the ngspice runs and the cached tables")
    command.add_argument("--quiet", action="store_true", help="no progress lines")
    command.set_defaults(run=run_kit)

    command = commands.add_parser("mismatch", help="print the mismatch model's figures for a unit and a string segment")
    command.add_argument("--unit", type=float, required=True, help="side of the square MIM unit in um")
    command.add_argument("--segment", type=float, nargs=2, metavar=("W", "L"), required=True,
                         help="width and length of a string segment in um")
    command.add_argument("--corner", default="tt")
    command.add_argument("--kit", default=kit.KIT)
    command.add_argument("--pdk-root", default=None, help="default: $PDK_ROOT")
    command.add_argument("--limits", default=kit.LIMITS, help="the limits file whose corners are used")
    command.add_argument("--spice", metavar="FOLDER", help="also run the ngspice mismatch deck in this folder")
    command.set_defaults(run=run_mismatch)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        arguments.run(arguments)
    except (CommandError, circuit.SizesError, charge.ChargeError, cost.CostError, kit.KitError, spice.SpiceError,
            OSError, RuntimeError, ValueError) as error:
        print(f"gumsar-sizer {arguments.command}: {error}", file=sys.stderr)
        return 1
    return 0
