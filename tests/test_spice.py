import threading
from concurrent.futures import ThreadPoolExecutor

import pytest

from gumsar_sizer import spice

DIVIDER = """* divider
v1 a 0 2
r1 a b 1k
r2 b 0 3k
.control
op
let half = v(b)
print half
.endc
.end
"""


def test_a_deck_runs_in_its_own_folder(tmp_path):
    log = spice.run(DIVIDER, tmp_path / "one")
    assert spice.values(log, ["half"]) == {"half": pytest.approx(1.5)}
    assert "num_threads=1" in (tmp_path / "one" / ".spiceinit").read_text()
    assert (tmp_path / "one" / "run.log").is_file()


def test_an_error_in_the_deck_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="ngspice failed"):
        spice.run(DIVIDER.replace("r2 b 0 3k", "x2 b 0 nosuchcell"), tmp_path)


def test_a_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="not on the PATH"):
        spice.run(DIVIDER, tmp_path)


@pytest.mark.parametrize("log, says", [
    ("other = 1\n", "no value printed for half"),
    ("half = abc\n", "not a number"),
    ("half = nan\n", "not a finite number"),
])
def test_values_fail_on_missing_or_garbled_lines(log, says):
    with pytest.raises(spice.SpiceError, match=says):
        spice.values(log, ["half"])


def test_values_take_the_last_of_each_name():
    assert spice.values("half = 1\nhalf = 2\n", ["half"]) == {"half": 2.0}


@pytest.mark.parametrize("text, says", [
    ("1 2\n3\n", "1 columns where 2"), ("1 x\n", "not a number"), ("", "no rows"), ("1 inf\n", "not a finite"),
])
def test_garbled_tables_fail(tmp_path, text, says):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(spice.SpiceError, match=says):
        spice.table(path, 2)


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="no such data file"):
        spice.table(tmp_path / "none.txt", 2)


def test_every_job_ends_before_the_first_failure_is_raised():
    finished = []
    lock = threading.Lock()

    def job(k):
        def run():
            with lock:
                finished.append(k)
            if k == 1:
                raise spice.SpiceError(f"job {k} failed")
            return k
        return run

    with pytest.raises(spice.SpiceError, match="job 1 failed"):
        spice.run_all([job(k) for k in range(4)], progress=False)
    assert sorted(finished) == [0, 1, 2, 3]


def test_results_keep_the_order_of_the_jobs():
    assert spice.run_all([lambda k=k: k * k for k in range(5)], progress=False) == [0, 1, 4, 9, 16]


def test_progress_is_shown_on_stderr(capsys):
    spice.run_all([lambda: 1, lambda: 2], label="test")
    assert "test: 2 of 2 runs done" in capsys.readouterr().err


def test_values_match_names_in_any_case():
    assert spice.values("Half = 1\n", ["HALF"]) == {"half": 1.0}


def test_every_job_ends_before_a_failure_of_any_kind_is_raised():
    finished = []

    def failing():
        raise KeyError("lost")

    def later():
        finished.append(True)
        return 1

    with ThreadPoolExecutor(max_workers=1) as executor:
        with pytest.raises(KeyError, match="lost"):
            spice.run_all([failing, later], executor, progress=False)
        assert finished == [True]
