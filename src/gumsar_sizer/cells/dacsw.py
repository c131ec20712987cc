from gumsar_sizer import layout
from gumsar_sizer.circuit import Cell

BITS = (7, 6, 5, 4, 3)
PORTS = ("vdd", "vss", "vref", "vin", "tap", "smp", "conv") + tuple(f"b{bit}" for bit in BITS) \
    + ("c1",) + tuple(f"d{bit}" for bit in BITS) + ("lsb",)

# c1 holds the sample from the opening of the input switch until conv, so it is kept off the trunks and shielded
LAYOUT = {
    "blocks": (("input", "lsb"), ("drivers",)),
    "widest": 6.0,
    "substrate": "vss",
    "well": "vdd",
    "quiet": ("c1",),
    "shield": "vss",
    "probes": ("smpb", "convb") + tuple(f"n{bit}" for bit in BITS),
}


def inverter(cell, name, into, out, size, group):
    cell.add(f"{name}n", "nfet", (out, into, "vss", "vss"), size["nmos"], group)
    cell.add(f"{name}p", "pfet", (out, into, "vdd", "vdd"), size["pmos"], group)


def netlist(sizes):
    size = sizes["dacsw"]
    cell = Cell("dacsw", PORTS, hints=LAYOUT)
    logic, switch = size["logic"], size["input"]

    # input switch of c1: a transmission gate from vin while smp is high, and an nfet to vss from conv on;
    # the pfet's well is vdd, which lies at or above every level of vin
    inverter(cell, "is", "smp", "smpb", logic, "input")
    cell.add("in", "nfet", "vin smp c1 vss", switch["nmos"], "input")
    cell.add("ip", "pfet", "vin smpb c1 vdd", switch["pmos"], "input")

    # dummies of half the channel on c1, driven in antiphase, take back the charge that the gate leaves on c1
    if "dummy" in switch:
        cell.add("idn", "nfet", "c1 smpb c1 vss", switch["dummy"]["nmos"], "input")
        cell.add("idp", "pfet", "c1 smp c1 vdd", switch["dummy"]["pmos"], "input")

    # c1 floats from the opening of the input switch to conv, so the nfet to vss is a stack of two, which leaks
    # less at 125 C than a single device of the same width
    ground = size["ground"]
    chain = ["c1"] + [f"ig{k + 1}" for k in range(ground.count("stack") - 1)] + ["vss"]
    for k in range(len(chain) - 1):
        cell.add(f"ig{k}", "nfet", (chain[k], "conv", chain[k + 1], "vss"), ground, "input")

    # lsb plate on vss while sampling and on the tap of the resistor string during the trials
    inverter(cell, "ls", "conv", "convb", logic, "lsb")
    cell.add("ln", "nfet", "tap conv lsb vss", size["tap"]["nmos"], "lsb")
    cell.add("lp", "pfet", "tap convb lsb vdd", size["tap"]["pmos"], "lsb")
    cell.add("lg", "nfet", "lsb convb vss vss", size["tap"]["ground"], "lsb")

    # each plate follows its bit through an inverter on vdd and a driver between vref and vss; a bit at vdd
    # holds the driver's pfet gate above vref, which turns it further off
    for bit in BITS:
        inverter(cell, f"b{bit}", f"b{bit}", f"n{bit}", logic, "drivers")
        driver = size["drivers"][f"d{bit}"]
        cell.add(f"d{bit}n", "nfet", (f"d{bit}", f"n{bit}", "vss", "vss"), driver["nmos"], "drivers")
        cell.add(f"d{bit}p", "pfet", (f"d{bit}", f"n{bit}", "vref", "vdd"), driver["pmos"], "drivers")
    return cell


def floorplan(sizes, width=None):
    return layout.floorplan(netlist(sizes), width)
