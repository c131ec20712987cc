import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
XOR = ROOT / "tests" / "layout" / "xor_gds.py"
BOXES = ROOT / "tests" / "cases" / "layout" / "boxes_gds.py"

pytestmark = pytest.mark.skipif(shutil.which("klayout") is None, reason="klayout is not installed")


def gds(path, boxes):
    subprocess.run(["klayout", "-b", "-r", str(BOXES), "-rd", f"out={path}", "-rd", f"boxes={boxes}"],
                   check=True, capture_output=True)
    return path


def xor(first, second):
    return subprocess.run(["klayout", "-b", "-r", str(XOR), "-rd", f"first={first}", "-rd", f"second={second}"],
                          capture_output=True, text=True)


def test_equal_layouts_give_an_empty_xor(tmp_path):
    one = gds(tmp_path / "one.gds", "68,0,0,100,100;69,0,0,50,50")
    # the same area drawn as two boxes is the same layout
    other = gds(tmp_path / "other.gds", "68,0,0,100,50;68,0,50,100,100;69,0,0,50,50")
    result = xor(one, other)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "0 differing polygons" in result.stdout


@pytest.mark.parametrize("order", [0, 1])
def test_a_box_one_grid_step_longer_differs_in_either_order(tmp_path, order):
    files = [gds(tmp_path / "one.gds", "68,0,0,100,100"), gds(tmp_path / "other.gds", "68,0,0,101,100")]
    result = xor(*files[::-1] if order else files)
    assert result.returncode == 1
    assert "68/20: 1" in result.stdout


def test_a_layer_on_one_side_only_differs(tmp_path):
    result = xor(gds(tmp_path / "one.gds", "68,0,0,100,100"), gds(tmp_path / "other.gds", "68,0,0,100,100;70,0,0,5,5"))
    assert result.returncode == 1
    assert "70/20: 1" in result.stdout


def test_missing_file_fails(tmp_path):
    result = xor(gds(tmp_path / "one.gds", "68,0,0,100,100"), tmp_path / "absent.gds")
    assert result.returncode == 2


def test_garbled_file_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a gds file")
    assert xor(gds(tmp_path / "one.gds", "68,0,0,100,100"), garbled).returncode == 2
