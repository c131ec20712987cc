import json
import math
from dataclasses import dataclass, field
from pathlib import Path

from gumsar_sizer import spice
from gumsar_sizer.kit.models import DEVICES, KitError

# operating-point tables: channel lengths, the width of every device, the gate step and the drain at half the supply
TABLE_LENGTHS = (0.5, 1.0, 2.0, 4.0)
TABLE_WIDTH = 10.0
TABLE_STEP = 0.05
TABLE_OUTPUTS = ("id", "gm", "gds", "cgg", "vth")

# threshold mismatch: a fixed-seed run of identical devices at each (w, l), drawn apart from sign-off's seeds 1 to 20
MISMATCH_GEOMETRIES = ((1.0, 0.5), (4.0, 0.5), (1.0, 2.0), (4.0, 2.0), (8.0, 4.0))
MISMATCH_COUNT = 60
MISMATCH_SEED = 1001


def op_deck(kit, corner, device):
    """A dc sweep of the gate of one device per table length, every output of the model saved against it."""
    model = DEVICES[device]
    lines = [f"* operating points of {device} at {corner.name}", kit.header(corner)]
    if device == "nfet":
        lines += ["vd d 0 {vdd/2}", "vg g 0 0"]
        sweep = f"dc vg 0 {corner.vdd:g} {TABLE_STEP:g}"
        bulk, source = "0", "0"
    else:
        lines += ["vs s 0 {vdd}", "vd d 0 {vdd/2}", "vg g 0 {vdd}"]
        sweep = f"dc vg {corner.vdd:g} 0 {-TABLE_STEP:g}"
        bulk, source = "s", "s"
    probes = []
    for k, length in enumerate(TABLE_LENGTHS):
        lines.append(f"xm{k} d g {source} {bulk} {model} w={TABLE_WIDTH:g} l={length:g}")
        probes += [f"@m.xm{k}.m{model}[{output}]" for output in TABLE_OUTPUTS]
    lines += [".control", f"save v(g) {' '.join(probes)}", sweep, f"wrdata table.txt {' '.join(probes)}", ".endc", ".end"]
    return "\n".join(lines) + "\n", len(probes)


@dataclass
class Table:
    device: str
    corner: str
    width: float
    lengths: tuple
    vgs: list
    columns: dict = field(default_factory=dict)


def op_table(kit, corner, device, folder):
    deck, count = op_deck(kit, corner, device)
    spice.run(deck, folder)
    rows = spice.table(Path(folder) / "table.txt", 2 * count)
    steps = round(corner.vdd / TABLE_STEP) + 1
    if len(rows) != steps:
        raise KitError(f"{folder}: {len(rows)} points in the sweep where {steps} were asked for")
    gate = [row[0] for row in rows]
    vgs = [value if device == "nfet" else corner.vdd - value for value in gate]
    columns = {output: [] for output in TABLE_OUTPUTS}
    for k in range(len(TABLE_LENGTHS)):
        for j, output in enumerate(TABLE_OUTPUTS):
            column = 2 * (k * len(TABLE_OUTPUTS) + j) + 1
            values = [abs(row[column]) for row in rows]
            columns[output].append(values)
    table = Table(device, corner.name, TABLE_WIDTH, TABLE_LENGTHS, vgs, columns)
    if device == "pfet":
        order = sorted(range(len(vgs)), key=vgs.__getitem__)
        table.vgs = [vgs[k] for k in order]
        for output in TABLE_OUTPUTS:
            table.columns[output] = [[values[k] for k in order] for values in table.columns[output]]
    return table


def mismatch_deck(kit, corner, device):
    """MISMATCH_COUNT devices of each geometry, biased alike, for the threshold of every one at its operating point."""
    model = DEVICES[device]
    lines = [f"* threshold mismatch of {device} at {corner.name}, seed {MISMATCH_SEED}",
             kit.header(corner, mismatch=True, seed=MISMATCH_SEED)]
    if device == "nfet":
        lines += ["vd d 0 {vdd/2}", "vg g 0 {vdd/2}"]
        source = "0"
    else:
        lines += ["vs s 0 {vdd}", "vd d 0 {vdd/2}", "vg g 0 {vdd/2}"]
        source = "s"
    names = []
    for j, (w, l) in enumerate(MISMATCH_GEOMETRIES):
        for k in range(MISMATCH_COUNT):
            lines.append(f"xg{j}n{k} d g {source} {source} {model} w={w:g} l={l:g}")
            names.append(f"g{j}n{k}")
    lines += [".control", "op"]
    lines += [f"print @m.x{name}.m{model}[vth]" for name in names]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


def threshold_mismatch(kit, corner, device, folder):
    """Standard deviation of the threshold at each geometry, in mV, and the Pelgrom coefficient fitted to them."""
    deck, names = mismatch_deck(kit, corner, device)
    log = spice.run(deck, folder)
    model = DEVICES[device]
    printed = spice.values(log, [f"@m.x{name}.m{model}[vth]" for name in names])
    sigmas = []
    for j, (w, l) in enumerate(MISMATCH_GEOMETRIES):
        values = [printed[f"@m.xg{j}n{k}.m{model}[vth]"] for k in range(MISMATCH_COUNT)]
        mean = sum(values) / len(values)
        sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
        sigmas.append({"w": w, "l": l, "sigma_mv": sigma * 1e3})
    coefficient = math.sqrt(sum(entry["sigma_mv"] ** 2 * entry["w"] * entry["l"] for entry in sigmas) / len(sigmas))
    return {"geometries": sigmas, "avt_mv_um": coefficient, "count": MISMATCH_COUNT, "seed": MISMATCH_SEED}


def characterise(kit, corners_used, folder="build/kit", executor=None, progress=True):
    """Operating-point tables at every corner and threshold mismatch at the typical one, cached by the kit's files and
    the decks."""
    corners_used = list(corners_used)
    if not corners_used:
        raise KitError("no corners to characterise")
    typical = next((corner for corner in corners_used if corner.process == "tt"), corners_used[0])
    folder = Path(folder)
    decks = [op_deck(kit, corner, device)[0] for corner in corners_used for device in DEVICES]
    decks += [mismatch_deck(kit, typical, device)[0] for device in DEVICES]
    cache = folder / f"{kit.name}-{kit.fingerprint(corners_used, decks)}.json"
    if cache.is_file():
        try:
            return json.loads(cache.read_text())
        except json.JSONDecodeError:
            cache.unlink()
    jobs, keys = [], []
    for corner in corners_used:
        for device in DEVICES:
            run = folder / "runs" / f"op_{device}_{corner.name}"
            jobs.append(lambda corner=corner, device=device, run=run: op_table(kit, corner, device, run))
            keys.append(("op", device, corner.name))
    for device in DEVICES:
        run = folder / "runs" / f"mismatch_{device}_{typical.name}"
        jobs.append(lambda device=device, run=run: threshold_mismatch(kit, typical, device, run))
        keys.append(("mismatch", device, typical.name))
    results = spice.run_all(jobs, executor, label="kit", progress=progress)
    found = {"kit": kit.name, "corners": [corner.name for corner in corners_used], "op": {}, "mismatch": {}}
    for (kind, device, corner), result in zip(keys, results):
        if kind == "op":
            found["op"].setdefault(device, {})[corner] = {"width": result.width, "lengths": list(result.lengths),
                                                          "vgs": result.vgs, "columns": result.columns}
        else:
            found["mismatch"][device] = dict(result, corner=corner)
    folder.mkdir(parents=True, exist_ok=True)
    partial = cache.with_suffix(".part")
    partial.write_text(json.dumps(found))
    partial.replace(cache)
    return found


def interpolate(xs, ys, x):
    if not xs[0] <= x <= xs[-1]:
        raise KitError(f"{x:g} V lies outside the swept range {xs[0]:g} V to {xs[-1]:g} V")
    for k in range(1, len(xs)):
        if xs[k] >= x:
            share = (x - xs[k - 1]) / (xs[k] - xs[k - 1])
            return ys[k - 1] + share * (ys[k] - ys[k - 1])
    return ys[-1]


def operating_point(table, length, overdrive):
    """gm/ID, intrinsic gain and Cgg per um of width of a cached table at |VGS| = VT + overdrive."""
    index = table["lengths"].index(length)
    columns = {output: table["columns"][output][index] for output in TABLE_OUTPUTS}
    vgs = table["vgs"]
    vt = interpolate(vgs, columns["vth"], vgs[-1] / 2)
    at = vt + overdrive
    current = interpolate(vgs, columns["id"], at)
    gm = interpolate(vgs, columns["gm"], at)
    gds = interpolate(vgs, columns["gds"], at)
    if current <= 0 or gds <= 0:
        raise KitError(f"no current or output conductance at {at:g} V in the table of length {length:g} um")
    return {"vt": vt, "vgs": at, "gm_id": gm / current, "gain": gm / gds,
            "cgg_ff_um": interpolate(vgs, columns["cgg"], at) * 1e15 / table["width"],
            "id_ua_um": current * 1e6 / table["width"]}


REPORT_OVERDRIVE = 0.2
REPORT_UNIT = 3.0
REPORT_SEGMENT = (0.35, 36.0)


def report(kit, corners_used, tables):
    lines = [f"kit {kit.name} under {kit.root.parent}", ""]

    lines += ["passives", "",
              f"| corner | MIM fF/um2 | MIM dw um | unit of {REPORT_UNIT:g} um fF | res_high_po ohm/sq | head ohm um | "
              f"segment of {REPORT_SEGMENT[0]:g} by {REPORT_SEGMENT[1]:g} um kohm |",
              "|---|---|---|---|---|---|---|"]
    for corner in corners_used:
        mim, res = kit.mim(corner), kit.res_high_po(corner)
        unit = kit.mim_capacitance(corner, REPORT_UNIT, REPORT_UNIT) * 1e15
        segment = kit.resistance(corner, *REPORT_SEGMENT) / 1e3
        lines.append(f"| {corner.name} | {mim['ca_ff_um2']:.3f} | {mim['dw_um']:.3f} | {unit:.2f} | "
                     f"{res['sheet_ohm']:.1f} | {res['head_ohm_um']:.1f} | {segment:.2f} |")

    typical = corners_used[0]
    mim, res = kit.mim(typical), kit.res_high_po(typical)
    lines += ["", "matching", "",
              "| device | coefficient | from |", "|---|---|---|",
              f"| cap_mim_m3_1 | {mim['matching_pct_um']:.3f} %um on sqrt((w+dw)(l+dw)) | model file |",
              f"| res_high_po body | {res['matching_pct_um']:.3f} %um on sqrt(w l) | model file |",
              f"| res_high_po head | {res['head_matching_pct_um']:.3f} %um on sqrt(w) | model file |"]
    for device in DEVICES:
        fitted = tables["mismatch"][device]
        lines.append(f"| {device}_g5v0d10v5 VT | {kit.vt_matching(typical, device):.2f} mV um | model file |")
        lines.append(f"| {device}_g5v0d10v5 VT | {fitted['avt_mv_um']:.2f} mV um | ngspice, {fitted['count']} devices "
                     f"at each of {len(fitted['geometries'])} sizes, seed {fitted['seed']} |")

    lines += ["", "generator floors (Magic)", "", "| device | floor |", "|---|---|"]
    for device, floor in kit.floors().items():
        text = ", ".join(f"{key} {value}" if key != "widths" else "widths " + " ".join(f"{w:g}" for w in value)
                         for key, value in floor.items())
        lines.append(f"| {device} | {text} um |")

    lines += ["", f"transistors at |VDS| = VDD/2 and |VGS| = VT + {REPORT_OVERDRIVE:g} V, {TABLE_WIDTH:g} um wide", "",
              "| device | corner | L um | VT V | gm/ID 1/V | gm/gds | Cgg fF/um | ID uA/um |", "|---|---|---|---|---|---|---|---|"]
    for device in DEVICES:
        for corner in corners_used:
            table = tables["op"][device][corner.name]
            for length in table["lengths"]:
                point = operating_point(table, length, REPORT_OVERDRIVE)
                lines.append(f"| {device} | {corner.name} | {length:g} | {point['vt']:.3f} | {point['gm_id']:.2f} | "
                             f"{point['gain']:.1f} | {point['cgg_ff_um']:.3f} | {point['id_ua_um']:.3f} |")
    return "\n".join(lines) + "\n"
