import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "crossings"


@pytest.fixture(scope="module")
def table():
    spec = importlib.util.spec_from_file_location("crossings_table", ROOT / "runs" / "crossings_table.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_rows_and_misses(table, capsys):
    table.main([str(CASES / "good" / "log")])
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "| Row | Limit | good |"
    assert "| comparator_residual_corners | at most 0.1 | 0.104 (missed) |" in lines
    assert "| comparator_spacing | at least 5 | 6.44 |" in lines
    assert "| offset_corners | at most 0.25 | 0.102 |" in lines


def test_rows_of_a_condition_are_left_out(table, capsys):
    table.main([str(CASES / "good" / "log")])
    out = capsys.readouterr().out
    assert "comparator_offset_ff_hot" not in out
    assert "comparator_current_ff_hot_3v6" not in out
    assert "dacsw_injection_sf_cold" not in out
    assert "dacsw_moving_ss_cold" not in out
    assert "| dacsw_injection | at most 0.1 | 0.0247 |" in out


def test_a_log_without_verdicts_fails(table):
    with pytest.raises(SystemExit):
        table.main([str(CASES / "empty" / "log")])


def test_a_missing_log_fails(table):
    with pytest.raises(FileNotFoundError):
        table.main([str(CASES / "missing" / "log")])
