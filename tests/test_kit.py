import json
import math
import os
import shutil
from pathlib import Path

import pytest

from gumsar_sizer import cli, kit, spice

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / kit.LIMITS


@pytest.fixture(scope="module")
def found():
    return kit.Kit()


@pytest.fixture(scope="module")
def corners():
    return kit.corners(LIMITS)


@pytest.fixture(scope="module")
def tables(found, corners, tmp_path_factory):
    return kit.characterise(found, corners, tmp_path_factory.mktemp("kit"), progress=False)


@pytest.fixture
def copy(tmp_path):
    """A copy of the kit's combined models and Magic script under a PDK root of its own, to be damaged."""
    source = Path(os.environ["PDK_ROOT"]) / kit.KIT / "libs.tech"
    target = tmp_path / "pdk" / kit.KIT / "libs.tech"
    shutil.copytree(source / "combined", target / "combined", ignore=shutil.ignore_patterns("corners", "sonos*"))
    (target / "magic").mkdir(parents=True)
    shutil.copy(source / "magic" / f"{kit.KIT}.tcl", target / "magic")
    return tmp_path / "pdk", target / "combined" / "continuous"


def corner_named(corners, name):
    return next(corner for corner in corners if corner.name == name)


# corners

def test_corners_follow_the_limits_file(corners):
    assert [(c.name, c.process, c.vdd, c.temp, c.res, c.cap) for c in corners] == [
        ("tt", "tt", 3.3, 27.0, "typ", "typ"), ("ss_hot", "ss", 3.0, 125.0, "high", "high"),
        ("ff_cold", "ff", 3.6, -40.0, "low", "low")]
    assert dict(corners[0].params) == {"vref": 3.0}


@pytest.mark.parametrize("text, says", [
    ("[[corner]]\nname = 'tt'\nprocess = 'tt'\nvdd = 3.3\n", "lacks or garbles"),
    ("[[corner]\nname = 'tt'\n", "not TOML"),
    ("kind = 'analog'\n", r"no \[\[corner\]\] entries"),
    ("[[corner]]\nname = 'x'\nprocess = 'tt'\nvdd = 3.3\ntemp = 27\nres = 'hot'\ncap = 'high'\n", "not typ, high or low"),
])
def test_a_garbled_limits_file_fails(tmp_path, text, says):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(kit.KitError, match=says):
        kit.corners(path)


def test_a_missing_limits_file_fails(tmp_path):
    with pytest.raises(kit.KitError, match="no such limits file"):
        kit.corners(tmp_path / "none.toml")


def test_passives_of_one_kind_only_are_refused(found):
    with pytest.raises(kit.KitError, match="moves res and cap together"):
        found.section(kit.Corner("odd", "tt", 3.3, 27, res="high", cap="typ"))


# kit not there

def test_a_kit_that_is_not_installed_fails():
    with pytest.raises(kit.KitError, match="kit nokit is not installed"):
        kit.Kit("nokit")


def test_the_command_names_the_missing_kit_and_prints_nothing_else(capsys):
    assert cli.main(["kit", "--kit", "nokit", "--quiet"]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "kit nokit is not installed" in output.err


def test_no_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.Kit()


# figures read from the model files

def test_mim_figures_at_each_corner(found, corners):
    figures = {corner.name: found.mim(corner) for corner in corners}
    assert figures["tt"]["ca_ff_um2"] == pytest.approx(2.0, rel=0.05)
    assert figures["tt"]["dw_um"] == pytest.approx(0.15, abs=0.01)
    assert figures["tt"]["matching_pct_um"] == pytest.approx(0.47, rel=0.02)
    assert figures["ss_hot"]["ca_ff_um2"] > figures["tt"]["ca_ff_um2"] > figures["ff_cold"]["ca_ff_um2"]


def test_res_high_po_figures_at_each_corner(found, corners):
    figures = {corner.name: found.res_high_po(corner) for corner in corners}
    assert figures["tt"]["sheet_ohm"] == pytest.approx(325, rel=0.02)
    assert figures["tt"]["matching_pct_um"] == pytest.approx(2.06, rel=0.02)
    assert figures["ss_hot"]["sheet_ohm"] > figures["tt"]["sheet_ohm"] > figures["ff_cold"]["sheet_ohm"]


def test_generator_floors(found):
    floors = found.floors()
    assert floors[kit.MIM]["wmin"] == floors[kit.MIM]["lmin"] == 2.0
    assert floors[kit.NFET] == {"wmin": 0.42, "lmin": 0.5}
    assert 0.35 in floors[kit.RES]["widths"]


def test_vt_matching_of_the_model_files(found, corners):
    assert found.vt_matching(corners[0], "nfet") == pytest.approx(8.2)
    assert found.vt_matching(corners[0], "pfet") == pytest.approx(12.0)


@pytest.mark.parametrize("name", ["tt", "ss_hot", "ff_cold"])
def test_passive_values_equal_ngspice(found, corners, tmp_path, name):
    corner = corner_named(corners, name)
    sizes = [(2.0, 2.0), (3.0, 3.0), (5.0, 2.5)]
    segments = [(0.35, 10.0), (0.35, 36.0), (1.41, 20.0)]
    lines = [f"* passives at {name}", found.header(corner)]
    for k, (w, l) in enumerate(sizes):
        lines += [f"vc{k} c{k} 0 dc 0 ac 1", f"xc{k} c{k} 0 {kit.MIM} w={w:g} l={l:g}"]
    for k, (w, l) in enumerate(segments):
        lines += [f"vr{k} r{k} 0 1", f"xr{k} r{k} 0 0 {kit.RES} w={w:g} l={l:g}"]
    lines += [".control", "op"] + [f"print -1/i(vr{k})" for k in range(len(segments))]
    lines += [f"let ohm{k} = -1/i(vr{k})" for k in range(len(segments))] + [f"print ohm{k}" for k in range(len(segments))]
    lines += ["ac lin 1 1e6 1e6"] + [f"let farad{k} = abs(imag(i(vc{k})))/(2*pi*1e6)" for k in range(len(sizes))]
    lines += [f"print farad{k}" for k in range(len(sizes))] + [".endc", ".end"]
    log = spice.run("\n".join(lines), tmp_path)
    values = spice.values(log, [f"ohm{k}" for k in range(len(segments))] + [f"farad{k}" for k in range(len(sizes))])
    for k, (w, l) in enumerate(sizes):
        assert found.mim_capacitance(corner, w, l) == pytest.approx(values[f"farad{k}"], rel=1e-6)
    for k, (w, l) in enumerate(segments):
        assert found.resistance(corner, w, l) == pytest.approx(values[f"ohm{k}"], rel=1e-6)


# expressions

@pytest.mark.parametrize("text, value", [
    ("{1.0+corner_factor*0.125} + process_mc_factor*mc_pr_switch*gauss(0,0.025,1)", 1.125),
    ("'2u*3'", 6e-6), ("1meg/4", 2.5e5), ("sqrt(4)*max(1,2)", 4.0), ("2^3", 8.0), ("-0.5e-3k", -0.5),
    ("agauss(0.2,1.0,1)", 0.2),
])
def test_expressions(text, value):
    scope = kit.Scope()
    for name, number in (("corner_factor", 1), ("process_mc_factor", 1), ("mc_pr_switch", 0)):
        scope.set(name, number)
    assert scope.evaluate(text) == pytest.approx(value)


@pytest.mark.parametrize("text, says", [
    ("2*", "cannot read"), ("unknown_name*2", "not defined"), ("open('x')", "unexpected term"),
    ("1/0", "cannot be evaluated"), ("a.b", "unexpected term"),
])
def test_garbled_expressions_fail(text, says):
    with pytest.raises(kit.KitError, match=says):
        kit.Scope().evaluate(text)


def test_a_parameter_defined_through_itself_fails():
    scope = kit.Scope()
    scope.define("a", "b+1", "here")
    scope.define("b", "a*2", "here")
    with pytest.raises(kit.KitError, match="through itself"):
        scope.value("a")


@pytest.mark.parametrize("text, pairs", [
    (" a = 1 b = {2*(c = 3)}", [("a", "1"), ("b", "{2*(c = 3)}")]),
    ("w=1 l = {w+0.1}", [("w", "1"), ("l", "{w+0.1}")]),
])
def test_assignments_split_at_the_top_level(text, pairs):
    assert kit.assignments(text, "here") == pairs


@pytest.mark.parametrize("text", ["junk a = 1", "a =", "just words"])
def test_garbled_assignments_fail(text):
    with pytest.raises(kit.KitError):
        kit.assignments(text, "here")


def test_tcl_lists():
    assert kit.tcl_list("w 0.35 compatible {a b} c {x {y}}", "here") == ["w", "0.35", "compatible", "a b", "c", "x {y}"]
    with pytest.raises(kit.KitError, match="unbalanced"):
        kit.tcl_list("w {0.35", "here")


# damaged copies of the kit

def test_the_copy_reads_as_the_kit(copy, corners):
    root, _ = copy
    assert kit.Kit(root=root).mim(corners[0]) == kit.Kit().mim(corners[0])


@pytest.mark.parametrize("stem, old, new, says, figure", [
    ("parameters_cap_nom.spice", ".param sw_cap_mim_ca = {2e-15+corner_factor*0.0}",
     ".param sw_cap_mim_ca = {2e-15+corner_factor*}", "parameters_cap_nom.spice:.*cannot read", "mim"),
    ("models_capacitors.spice", f".ends {kit.MIM}\n", "", "has no .ends", "unit"),
    ("models_global.spice", "sw_mm_cmim", "sw_mm_renamed", "sw_mm_cmim is not defined", "mim"),
    ("models_resistors.spice", "rbody rb r1 rbody_model", "rbody rb r1 no_model", "is not a sheet resistor", "segment"),
])
def test_a_damaged_model_file_names_the_fault(copy, corners, stem, old, new, says, figure):
    root, models = copy
    path = models / stem
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    damaged = kit.Kit(root=root)
    reads = {"mim": lambda: damaged.mim(corners[0]), "unit": lambda: damaged.mim_capacitance(corners[0], 3, 3),
             "segment": lambda: damaged.resistance(corners[0], 0.35, 10)}
    with pytest.raises(kit.KitError, match=says):
        reads[figure]()


def test_a_missing_model_file_fails(copy, corners):
    root, models = copy
    (models / "models_capacitors.spice").unlink()
    with pytest.raises(kit.KitError, match="models_capacitors.spice, which is missing"):
        kit.Kit(root=root).mim_capacitance(corners[0], 3, 3)


def test_binary_junk_in_a_model_file_fails(copy, corners):
    root, models = copy
    (models / "parameters_res_nom.spice").write_bytes(b"\xff\xfe\x00garbage")
    with pytest.raises(kit.KitError, match="cannot be read"):
        kit.Kit(root=root).res_high_po(corners[0])


def test_a_missing_magic_script_fails(copy):
    root, _ = copy
    (root / kit.KIT / "libs.tech" / "magic" / f"{kit.KIT}.tcl").unlink()
    with pytest.raises(kit.KitError, match="has no libs.tech/magic"):
        kit.Kit(root=root)


def test_a_generator_without_defaults_fails(copy):
    root, _ = copy
    path = root / kit.KIT / "libs.tech" / "magic" / f"{kit.KIT}.tcl"
    path.write_text(path.read_text().replace(f"proc sky130::{kit.MIM}_defaults", "proc sky130::gone_defaults"))
    with pytest.raises(kit.KitError, match=f"no generator defaults for {kit.MIM}"):
        kit.Kit(root=root).floors()


# operating-point tables and threshold mismatch from ngspice

def test_tables_cover_every_corner_device_and_length(tables, corners):
    for device in kit.DEVICES:
        for corner in corners:
            table = tables["op"][device][corner.name]
            assert table["lengths"] == list(kit.TABLE_LENGTHS)
            assert len(table["vgs"]) == round(corner.vdd / kit.TABLE_STEP) + 1
            assert table["vgs"] == sorted(table["vgs"])
            assert table["vgs"][0] == pytest.approx(0, abs=1e-9)
            for output in kit.TABLE_OUTPUTS:
                assert len(table["columns"][output]) == len(kit.TABLE_LENGTHS)


@pytest.mark.parametrize("device", ["nfet", "pfet"])
def test_gm_equals_the_slope_of_the_current(tables, device):
    # a second reading of the same sweep: gm of the model against the finite difference of its drain current
    table = tables["op"][device]["tt"]
    for index in range(len(table["lengths"])):
        current, gm = table["columns"]["id"][index], table["columns"]["gm"][index]
        for k in range(len(table["vgs"]) // 2, len(table["vgs"]) - 1):
            slope = (current[k + 1] - current[k - 1]) / (table["vgs"][k + 1] - table["vgs"][k - 1])
            assert gm[k] == pytest.approx(slope, rel=0.05)


@pytest.mark.parametrize("device", ["nfet", "pfet"])
def test_threshold_of_a_long_device_against_the_square_law(tables, device):
    # hand calculation: sqrt(ID) of a long device in saturation is linear in VGS and meets zero near VT
    table = tables["op"][device]["tt"]
    index = table["lengths"].index(4.0)
    vt = table["columns"]["vth"][index][len(table["vgs"]) // 2]
    points = [(v, math.sqrt(i)) for v, i in zip(table["vgs"], table["columns"]["id"][index]) if vt + 0.4 <= v <= vt + 0.8]
    (v1, r1), (v2, r2) = points[0], points[-1]
    extrapolated = v1 - r1 * (v2 - v1) / (r2 - r1)
    assert extrapolated == pytest.approx(vt, abs=0.15)


@pytest.mark.parametrize("device", ["nfet", "pfet"])
def test_cgg_equals_the_gate_current_of_an_ac_run(found, corners, tables, tmp_path, device):
    corner = corners[0]
    table = tables["op"][device]["tt"]
    model = kit.DEVICES[device]
    index = table["lengths"].index(1.0)
    k = table["vgs"].index(min(table["vgs"], key=lambda v: abs(v - 1.5)))
    vgs = table["vgs"][k]
    if device == "nfet":
        bias = ["vd d 0 {vdd/2}", f"vg g 0 dc {vgs:g} ac 1", f"xm d g 0 0 {model} w={kit.TABLE_WIDTH:g} l=1"]
    else:
        bias = ["vs s 0 {vdd}", "vd d 0 {vdd/2}", f"vg g 0 dc {corner.vdd - vgs:g} ac 1",
                f"xm d g s s {model} w={kit.TABLE_WIDTH:g} l=1"]
    deck = "\n".join([f"* gate capacitance of {device}", found.header(corner), *bias, ".control", "ac lin 1 1e5 1e5",
                      "let cgg = abs(imag(i(vg)))/(2*pi*1e5)", "print cgg", ".endc", ".end"])
    measured = spice.values(spice.run(deck, tmp_path), ["cgg"])["cgg"]
    assert table["columns"]["cgg"][index][k] == pytest.approx(measured, rel=0.02)


def test_gds_equals_the_slope_of_a_drain_sweep(found, corners, tables, tmp_path):
    corner = corners[0]
    table = tables["op"]["nfet"]["tt"]
    index = table["lengths"].index(1.0)
    k = table["vgs"].index(min(table["vgs"], key=lambda v: abs(v - 1.5)))
    step = 0.01
    deck = "\n".join([
        "* output conductance of nfet", found.header(corner), "vd d 0 {vdd/2}", f"vg g 0 {table['vgs'][k]:g}",
        f"xm d g 0 0 {kit.NFET} w={kit.TABLE_WIDTH:g} l=1", ".control",
        f"dc vd {corner.vdd / 2 - step:g} {corner.vdd / 2 + step:g} {step:g}", "let low = -i(vd)[0]",
        "let high = -i(vd)[2]", f"let gds = (high - low)/{2 * step:g}", "print gds", ".endc", ".end"])
    measured = spice.values(spice.run(deck, tmp_path), ["gds"])["gds"]
    assert table["columns"]["gds"][index][k] == pytest.approx(measured, rel=0.03)


@pytest.mark.parametrize("device", ["nfet", "pfet"])
def test_fitted_threshold_mismatch_matches_the_kit(found, corners, tables, device):
    fitted = tables["mismatch"][device]
    assert fitted["avt_mv_um"] == pytest.approx(found.vt_matching(corners[0], device), rel=0.15)
    sigmas = [entry["sigma_mv"] for entry in fitted["geometries"]]
    assert sigmas[0] > sigmas[1] and sigmas[0] > sigmas[2] and sigmas[3] > sigmas[4]


def test_the_tables_are_cached(found, corners, tmp_path, monkeypatch):
    first = kit.characterise(found, corners, tmp_path, progress=False)
    monkeypatch.setattr(spice, "run", lambda *args, **kwargs: pytest.fail("the cache was not used"))
    assert kit.characterise(found, corners, tmp_path, progress=False) == first


def test_a_changed_model_file_misses_the_cache(copy, corners):
    root, models = copy
    before = kit.Kit(root=root).fingerprint(corners)
    path = models / "parameters_fet_tt.spice"
    path.write_text(path.read_text() + "\n* changed\n")
    assert kit.Kit(root=root).fingerprint(corners) != before


def test_a_changed_sweep_misses_the_cache(found, corners, tmp_path, monkeypatch):
    kit.characterise(found, corners, tmp_path, progress=False)
    monkeypatch.setattr("gumsar_sizer.kit.tables.TABLE_LENGTHS", (0.5, 1.0))
    changed = kit.characterise(found, corners, tmp_path, progress=False)
    assert changed["op"]["nfet"]["tt"]["lengths"] == [0.5, 1.0]
    assert len(list(tmp_path.glob("*.json"))) == 2


def test_no_corners_fails(found, tmp_path):
    with pytest.raises(kit.KitError, match="no corners"):
        kit.characterise(found, [], tmp_path, progress=False)


def test_a_garbled_cache_is_run_again(found, corners, tmp_path):
    first = kit.characterise(found, corners, tmp_path, progress=False)
    cache = next(tmp_path.glob("*.json"))
    cache.write_text("{not json")
    assert kit.characterise(found, corners, tmp_path, progress=False) == first
    assert json.loads(cache.read_text()) == first


def test_a_failed_run_leaves_no_cache(found, corners, tmp_path, monkeypatch):
    def broken(kit_, corner, device, folder):
        if corner.name == "ss_hot":
            raise spice.SpiceError("ngspice failed (made to fail)")
        return original(kit_, corner, device, folder)

    original = kit.op_table
    monkeypatch.setattr("gumsar_sizer.kit.tables.op_table", broken)
    with pytest.raises(spice.SpiceError, match="made to fail"):
        kit.characterise(found, corners, tmp_path, progress=False)
    assert not list(tmp_path.glob("*.json")) and not list(tmp_path.glob("*.part"))


def test_a_short_sweep_fails(found, corners, tmp_path, monkeypatch):
    monkeypatch.setattr("gumsar_sizer.kit.tables.TABLE_STEP", 0.1)
    deck, count = kit.op_deck(found, corners[0], "nfet")
    monkeypatch.setattr("gumsar_sizer.kit.tables.op_deck", lambda *args: (deck, count))
    monkeypatch.setattr("gumsar_sizer.kit.tables.TABLE_STEP", 0.05)
    with pytest.raises(kit.KitError, match="points in the sweep"):
        kit.op_table(found, corners[0], "nfet", tmp_path)


# the printed figures

def test_operating_point_reads_the_table(tables):
    table = tables["op"]["nfet"]["tt"]
    point = kit.operating_point(table, 2.0, 0.2)
    assert 0.5 < point["vt"] < 1.1
    assert 5 < point["gm_id"] < 15
    assert point["gain"] > 100
    with pytest.raises(kit.KitError, match="outside the swept range"):
        kit.operating_point(table, 2.0, 5.0)


@pytest.mark.parametrize("xs, ys, x, y", [([0, 1, 2], [0, 10, 30], 1.5, 20), ([0, 1, 2], [30, 10, 0], 0.5, 20),
                                          ([0, 1], [5, 7], 0, 5), ([0, 1], [5, 7], 1, 7)])
def test_interpolate(xs, ys, x, y):
    assert kit.interpolate(xs, ys, x) == pytest.approx(y)


def test_interpolate_outside_fails():
    with pytest.raises(kit.KitError):
        kit.interpolate([0, 1], [0, 1], 1.01)


def test_the_report_has_every_corner(found, corners, tables):
    text = kit.report(found, corners, tables)
    for corner in corners:
        assert f"| {corner.name} |" in text
    assert "cap_mim_m3_1 | wmin 2.0, lmin 2.0" in text
    assert "seed 1001" in text


def test_the_command_prints_the_figures(tmp_path, capsys):
    assert cli.main(["kit", "--quiet", "--cache", str(tmp_path), "--limits", str(LIMITS)]) == 0
    output = capsys.readouterr()
    assert "| ss_hot |" in output.out and output.err == ""


def test_the_command_shows_progress(tmp_path, capsys):
    assert cli.main(["kit", "--cache", str(tmp_path), "--limits", str(LIMITS)]) == 0
    assert "kit: 8 of 8 runs done" in capsys.readouterr().err


def test_the_command_names_a_garbled_limits_file(tmp_path, capsys):
    path = tmp_path / "limits.toml"
    path.write_text("[[corner]\n")
    assert cli.main(["kit", "--quiet", "--cache", str(tmp_path), "--limits", str(path)]) == 1
    output = capsys.readouterr()
    assert output.out == "" and "not TOML" in output.err
