from gumsar_sizer import kit, layout
from gumsar_sizer.circuit import Cell, SizesError

PORTS = ("vdd", "vss", "x", "pre_n", "az1", "az2", "az3", "clr", "lat", "out")

# groups that share rows, from the bottom of the floorplan up; the widest transistor drawn
# in one piece; the nets that tie the substrate and the n-wells; nets whose charge holds a
# sample and the net that shields them; internal nets labelled for the benches' probes
LAYOUT = {
    "blocks": (("bias", "start-up"), ("preamplifier",), ("latch", "output")),
    "widest": 6.0,
    "substrate": "vss",
    "well": "vdd",
    "quiet": ("x", "i2", "i3"),
    "shield": "vss",
    "probes": ("nb", "pb", "st", "o1", "i2", "o2", "i3", "o3", "vr", "on", "op"),
}


def mim_floor():
    return kit.generator_limits()[kit.MIM]["wmin"], "the kit's least MIM side"


def netlist(sizes):
    size = sizes["comparator"]
    cell = Cell("comparator", PORTS, hints=LAYOUT)
    bias, startup, latch, logic = size["bias"], size["startup"], size["latch"], size["logic"]

    # bias core
    cell.add("bn0", "nfet", "nb nb vss vss", bias["nmos"], "bias")
    for k in range(bias.count("ratio")):
        cell.add(f"bn{k + 1}", "nfet", "pb nb rs vss", bias["nmos"], "bias")
    cell.add("bp0", "pfet", "pb pb vdd vdd", bias["pmos"], "bias")
    cell.add("bp1", "pfet", "nb pb vdd vdd", bias["pmos"], "bias")

    # a stage with a line of its own has its load on it, so that the swing of one stage after an overdrive
    # reaches no other stage through a shared line; a stage without one shares the line of the stage before it
    lines = []
    for k, stage in enumerate(size["stages"], start=1):
        if "line" in stage:
            cell.add(f"bl{k}", "nfet", (f"pa{k}", "nb", "vss", "vss"), bias["nmos"], "bias")
            cell.add(f"bd{k}", "pfet", (f"pa{k}", f"pa{k}", "vdd", "vdd"), stage["line"], "bias")
            lines.append(f"pa{k}")
        elif lines:
            lines.append(lines[-1])
        else:
            raise SizesError(f"{size.source}: comparator.stages[{k - 1}] has no key line (the first stage needs one)")
    segments = bias["resistor"].count("segments")
    taps = ["rs"] + [f"rs{k + 1}" for k in range(segments - 1)] + ["vss"]
    for k in range(segments):
        cell.add(f"br{k}", "res", (taps[k], taps[k + 1], "vss"), bias["resistor"], "bias")

    # start-up
    pullup = startup["pullup"].count("stack")
    chain = ["vdd"] + [f"su{k + 1}" for k in range(pullup - 1)] + ["st"]
    for k in range(pullup):
        cell.add(f"sp{k}", "pfet", (chain[k + 1], "vss", chain[k], "vdd"), startup["pullup"], "start-up")
    cell.add("sn0", "nfet", "st nb vss vss", startup["sense"], "start-up")
    cell.add("sn1", "nfet", "pb st nb vss", startup["kick"], "start-up")

    # preamplifier
    cell.add("pre", "pfet", "x pre_n vdd vdd", size["precharge"], "preamplifier")
    stages = size["stages"]
    for k, stage in enumerate(stages, start=1):
        into = "x" if k == 1 else f"i{k}"
        out = f"o{k}"
        source = f"s{k}" if "shift" in stage else "vss"
        cell.add(f"an{k}", "nfet", (out, into, source, "vss"), stage["nmos"], "preamplifier")
        if "shift" in stage:
            cell.add(f"as{k}", "nfet", (source, source, "vss", "vss"), stage["shift"], "preamplifier")
        # a diode-connected nfet from the output to the stage's source, longer than the input device, so that it
        # carries only a few per cent of the stage current at balance; it adds its gm to the output conductance, and
        # after a trial that drives the output up it takes the whole stage current, which bounds the swing
        if "diode" in stage:
            cell.add(f"ad{k}", "nfet", (out, out, source, "vss"), stage["diode"], "preamplifier")
        cell.add(f"ap{k}", "pfet", (out, lines[k - 1], "vdd", "vdd"), stage["load"], "preamplifier")
        cell.add(f"az{k}", "nfet", (into, f"az{k}", out, "vss"), stage["switch"], "preamplifier")
        if "pswitch" in stage:
            cell.add(f"azp{k}", "pfet", (into, f"az{k}b", out, "vdd"), stage["pswitch"], "preamplifier")

        # a dummy of half the switch's channel, shorted on the input, takes back the charge
        # that the switch leaves there when it opens
        if "dummy" in stage:
            cell.add(f"azd{k}", "nfet", (into, f"az{k}b", into, "vss"), stage["dummy"], "preamplifier")
        if "pswitch" in stage or "dummy" in stage:
            cell.add(f"azi{k}", "nfet", (f"az{k}b", f"az{k}", "vss", "vss"), logic["nmos"], "preamplifier")
            cell.add(f"azj{k}", "pfet", (f"az{k}b", f"az{k}", "vdd", "vdd"), logic["pmos"], "preamplifier")
        if k < len(stages):
            side = stage.number("coupling_um", *mim_floor())
            cell.add(f"cc{k}", "mim", (f"i{k + 1}", out), {"w": side, "l": side}, "preamplifier")
            if "ground_um" in stage:
                side = stage.number("ground_um", *mim_floor())
                cell.add(f"cg{k}", "mim", (f"i{k + 1}", "vss"), {"w": side, "l": side}, "preamplifier")
    last = f"o{len(stages)}"

    # replica of the last stage for the latch driver
    cell.add("rn", "nfet", "vr vr vss vss", size["replica"]["nmos"], "latch")
    cell.add("rp", "pfet", ("vr", lines[-1], "vdd", "vdd"), size["replica"]["load"], "latch")

    # latch driver: mirror-load pair, then a common-source pfet with a current sink and an inverter, so that
    # both latch inputs reach the rails; the pfet is wider than the mirror so that r rests high at balance, and
    # the sink is a mirror of nd rather than an inverter of m, which would draw current whenever m rests between
    # the rails
    driver = size["driver"]
    cell.add("dbp", "pfet", "nd pb vdd vdd", driver["bias"]["pmos"], "latch")
    cell.add("dbn", "nfet", "nd nd vss vss", driver["bias"]["nmos"], "latch")
    side = driver["bias"].number("decoupling_um", *mim_floor())
    cell.add("dbc", "mim", "nd vss", {"w": side, "l": side}, "latch")
    cell.add("dn0", "nfet", ("a1", last, "ta", "vss"), driver["pair"], "latch")
    cell.add("dn1", "nfet", "m vr ta vss", driver["pair"], "latch")
    cell.add("dp0", "pfet", "a1 a1 vdd vdd", driver["mirror"], "latch")
    cell.add("dp1", "pfet", "m a1 vdd vdd", driver["mirror"], "latch")
    cell.add("dt", "nfet", "ta nd vss vss", driver["tail"], "latch")
    cell.add("ds", "pfet", "r m vdd vdd", driver["source"], "latch")
    cell.add("dk", "nfet", "r nd vss vss", driver["sink"], "latch")
    cell.add("eq", "nfet", "rb r vss vss", driver["inverter"]["nmos"], "latch")
    cell.add("er", "pfet", "rb r vdd vdd", driver["inverter"]["pmos"], "latch")

    # strongarm latch
    cell.add("lt", "nfet", "tl lat vss vss", latch["tail"], "latch")
    cell.add("li0", "nfet", "p1 rb tl vss", latch["input"], "latch")
    cell.add("li1", "nfet", "p2 r tl vss", latch["input"], "latch")
    cell.add("ln0", "nfet", "on op p1 vss", latch["nmos"], "latch")
    cell.add("ln1", "nfet", "op on p2 vss", latch["nmos"], "latch")
    cell.add("lp0", "pfet", "on op vdd vdd", latch["pmos"], "latch")
    cell.add("lp1", "pfet", "op on vdd vdd", latch["pmos"], "latch")
    for k, node in enumerate(("on", "op", "p1", "p2")):
        cell.add(f"lr{k}", "pfet", (node, "lat", "vdd", "vdd"), latch["reset"], "latch")

    # set-reset latch of two nand gates
    for k, (own, other, set_in) in enumerate((("out", "outb", "on"), ("outb", "out", "op"))):
        cell.add(f"qp{k}a", "pfet", (own, set_in, "vdd", "vdd"), logic["pmos"], "output")
        cell.add(f"qp{k}b", "pfet", (own, other, "vdd", "vdd"), logic["pmos"], "output")
        cell.add(f"qn{k}a", "nfet", (own, set_in, f"q{k}", "vss"), logic["nmos"], "output")
        cell.add(f"qn{k}b", "nfet", (f"q{k}", other, "vss", "vss"), logic["nmos"], "output")
    return cell


def floorplan(sizes, width=None):
    return layout.floorplan(netlist(sizes), width)
