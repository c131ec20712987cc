from pathlib import Path

import pytest
import yaml

from gumsar_sizer import netlist

ROOT = Path(__file__).resolve().parents[1]
SIZES = "design/sizes.yaml"
KIT = "sky130_fd_pr__"
ALLOWED = {"nfet_g5v0d10v5", "pfet_g5v0d10v5", "cap_mim_m3_1", "res_high_po"}
UNIT = {"w": 1.0, "l": 0.5}


@pytest.fixture
def fresh(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    netlist.write(SIZES, tmp_path)
    return tmp_path


def instances(text):
    return [line.split() for line in text.splitlines() if line and line[0] not in "*."]


def split_card(fields):
    start = next(k for k, token in enumerate(fields) if "=" in token)
    return fields[start - 1], [token.split("=")[0].lower() for token in fields[start:]]


@pytest.mark.parametrize("name", sorted(netlist.CELLS))
def test_committed_netlist_is_current(fresh, name):
    assert (ROOT / "netlist" / f"{name}.spice").read_text() == (fresh / f"{name}.spice").read_text()


def test_first_line_names_generator(fresh):
    first = (fresh / "comparator.spice").read_text().splitlines()[0]
    assert first.startswith("*")
    assert "gumsar_sizer.netlist" in first
    assert SIZES in first


def test_comparator_port_order(fresh):
    text = (fresh / "comparator.spice").read_text()
    subckt = [line.split() for line in text.splitlines() if line.lower().startswith(".subckt")]
    assert subckt == [[".subckt", "comparator", "vdd", "vss", "x", "pre_n", "az1", "az2", "az3", "clr", "lat", "out"]]


def test_only_allowed_kit_devices(fresh):
    cards = instances((fresh / "comparator.spice").read_text())
    assert cards
    for fields in cards:
        model, _ = split_card(fields)
        assert model.startswith(KIT), fields
        assert model.removeprefix(KIT) in ALLOWED, fields


def test_no_multiplier(fresh):
    for fields in instances((fresh / "comparator.spice").read_text()):
        _, parameters = split_card(fields)
        assert "m" not in parameters, fields


# bad sizes files
def test_missing_comparator_section(tmp_path):
    sizes = tmp_path / "sizes.yaml"
    sizes.write_text("capdac:\n  unit_cap_um: 3.0\n")
    with pytest.raises(ValueError, match="comparator"):
        netlist.write(sizes, tmp_path / "out")


def test_missing_sizes_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        netlist.write(tmp_path / "absent.yaml", tmp_path / "out")


def test_garbled_sizes_file(tmp_path):
    sizes = tmp_path / "sizes.yaml"
    sizes.write_text("comparator:\n  bias: {nmos: [w: 4.0\n  stages: -\n")
    with pytest.raises(yaml.YAMLError):
        netlist.write(sizes, tmp_path / "out")
    assert not (tmp_path / "out").exists()


# device checks
@pytest.mark.parametrize("kind, nets", [("nfet", "d g s"), ("pfet", "d g s b b"), ("mim", "top"), ("res", "a b")])
def test_wrong_net_count(kind, nets):
    cell = netlist.Cell("probe", ("a",))
    with pytest.raises(ValueError, match="nets"):
        cell.add("m0", kind, nets, UNIT)
    assert cell.devices == []


def test_duplicate_device_name():
    cell = netlist.Cell("probe", ("a",))
    cell.add("m0", "nfet", "a g vss vss", UNIT)
    with pytest.raises(ValueError, match="twice"):
        cell.add("m0", "pfet", "a g vdd vdd", UNIT)
    assert len(cell.devices) == 1


def test_committed_input_array_equals_a_fresh_one(tmp_path):
    fresh = netlist.write_bench_array(ROOT / "design/sizes.yaml", tmp_path / "input_array.spice")
    assert (ROOT / "benches/input_array.spice").read_text().splitlines()[1:] == fresh.read_text().splitlines()[1:]


def test_input_array_holds_64_units_of_the_sized_side():
    cell = netlist.input_array(netlist.load_sizes(ROOT / "design/sizes.yaml"))
    assert len(cell.devices) == 64
    assert sum(device.pin("bottom") == "c1" for device in cell.devices) == 32
    assert sum(device.pin("bottom") == "d7" for device in cell.devices) == 16
    assert {(device.w, device.l) for device in cell.devices} == {(3.0, 3.0)}


# transistors wider than the layout hint
def test_wide_transistor_is_split_into_equal_pieces_of_the_same_total_width():
    cell = netlist.Cell("probe", ("a",), hints={"widest": 4.0})
    cell.add("m0", "nfet", "a g vss vss", {"w": 12.0, "l": 0.5})
    cell.add("m1", "pfet", "a g vdd vdd", {"w": 4.0, "l": 0.5})
    pieces = [device for device in cell.devices if device.name.startswith("m0")]
    assert [device.name for device in pieces] == ["m0_0", "m0_1", "m0_2"]
    assert {device.w for device in pieces} == {4.0}
    assert sum(device.w for device in pieces) == pytest.approx(12.0)
    assert [device.name for device in cell.devices if device.name.startswith("m1")] == ["m1"]


def test_split_keeps_the_piece_width_on_the_grid():
    cell = netlist.Cell("probe", ("a",), hints={"widest": 4.0})
    cell.add("m0", "nfet", "a g vss vss", {"w": 10.01, "l": 0.5})
    widths = [device.w for device in cell.devices]
    assert len(widths) == 7 and sum(widths) == pytest.approx(10.01)
    assert all(abs(w / netlist.GRID - round(w / netlist.GRID)) < 1e-6 for w in widths)


def test_resistor_and_capacitor_are_never_split():
    cell = netlist.Cell("probe", ("a",), hints={"widest": 1.0})
    cell.add("r0", "res", "a b vss", {"w": 5.73, "l": 20.0})
    cell.add("c0", "mim", "a b", {"w": 8.0, "l": 8.0})
    assert [device.name for device in cell.devices] == ["r0", "c0"]


def sizes_of_repository():
    return netlist.load_sizes(ROOT / SIZES)


def devices_by_name(cell):
    return {device.name: device for device in cell.devices}


def test_a_stage_without_a_line_shares_the_line_of_the_stage_before():
    sizes = sizes_of_repository()
    stages = sizes["comparator"]["stages"]
    assert "line" in stages[1] and "line" not in stages[2]
    found = devices_by_name(netlist.comparator(sizes))
    assert found["ap3"].pin("g") == found["ap2"].pin("g") == "pa2"
    assert found["rp"].pin("g") == "pa2"
    assert "bl3" not in found and "bd3" not in found


def test_a_stage_with_a_line_of_its_own_keeps_it():
    sizes = sizes_of_repository()
    sizes["comparator"]["stages"][2]["line"] = {"w": 2.0, "l": 4.0}
    found = devices_by_name(netlist.comparator(sizes))
    assert found["ap3"].pin("g") == found["rp"].pin("g") == "pa3"
    assert found["bd3"].pin("d") == "pa3"


def test_a_first_stage_without_a_line_is_refused():
    sizes = sizes_of_repository()
    del sizes["comparator"]["stages"][0]["line"]
    with pytest.raises(ValueError, match="line"):
        netlist.comparator(sizes)


def test_the_latch_driver_sinks_r_through_a_mirror_of_nd():
    # an inverter of m in place of the sink drew 13.7 uA at fs with 3.6 V and -40 C, where m rests between the rails
    found = devices_by_name(netlist.comparator(sizes_of_repository()))
    assert found["ds"].pin("g") == "m"
    assert found["dk"].pin("g") == found["dbn"].pin("g") == "nd"
    assert found["ds"].pin("d") == found["dk"].pin("d") == "r"
