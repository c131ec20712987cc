import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

# a hung simulator fails its run instead of holding up the caller for ever
RUN_TIMEOUT = 900

SPICEINIT = ("set num_threads=1", "set ng_nomodcheck", "set ngbehavior=hsa", "set numdgt=10")

ERROR = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|no such command|"
                   r"unable to open|undefined parameter|too (few|many) parameters|could not find|unknown subckt", re.I)
VALUE = re.compile(r"^\s*([A-Za-z_@][\w.\[\]@:]*)\s*=\s*(\S+)\s*$")


class SpiceError(Exception):
    pass


def check_simulator():
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on the PATH")


def run(deck, folder, name="run"):
    """Run one deck in its own folder with one thread; returns the log text, and fails on any error line."""
    check_simulator()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    path = folder / f"{name}.sp"
    path.write_text(deck if deck.endswith("\n") else deck + "\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder.resolve()), OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment, capture_output=True,
                              text=True, timeout=RUN_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{path}: ngspice did not finish within {RUN_TIMEOUT} s") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line.strip() for line in log.splitlines() if ERROR.search(line)]
    if done.returncode != 0 or errors:
        reason = errors[0] if errors else f"exit code {done.returncode}"
        raise SpiceError(f"{path}: ngspice failed ({reason[:160]})")
    return log


def values(log, names):
    """The last value printed as 'name = number' for each of names; a missing or non-finite value fails."""
    names = [name.lower() for name in names]
    wanted = set(names)
    found = {}
    for line in log.splitlines():
        match = VALUE.match(line)
        if match and match[1].lower() in wanted:
            try:
                number = float(match[2])
            except ValueError:
                raise SpiceError(f"not a number in '{line.strip()}'") from None
            if not math.isfinite(number):
                raise SpiceError(f"not a finite number in '{line.strip()}'")
            found[match[1].lower()] = number
    if missing := [name for name in names if name not in found]:
        more = f" and {len(missing) - 3} more" if len(missing) > 3 else ""
        raise SpiceError(f"no value printed for {', '.join(missing[:3])}{more}")
    return found


def table(path, columns):
    """Rows of a wrdata file as lists of floats; every row must hold exactly columns numbers."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: no such data file")
    rows = []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) != columns:
            raise SpiceError(f"{path}: {len(words)} columns where {columns} were written in '{line.strip()[:80]}'")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise SpiceError(f"{path}: not a number in '{line.strip()[:80]}'") from None
        if not all(map(math.isfinite, row)):
            raise SpiceError(f"{path}: not a finite number in '{line.strip()[:80]}'")
        rows.append(row)
    if not rows:
        raise SpiceError(f"{path}: no rows")
    return rows


def workers():
    return max(1, len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else os.cpu_count() or 1)


def run_all(jobs, executor=None, label="ngspice", progress=True):
    """Call each job (a function of no arguments) on the executor, in order of the results; shows progress on stderr.

    Every job runs to its end before the first failure is raised, so that no run is left behind in the background.
    """
    jobs = list(jobs)
    own = executor is None
    executor = executor or ThreadPoolExecutor(max_workers=min(workers(), max(1, len(jobs))))
    try:
        futures = [executor.submit(job) for job in jobs]
        results, failure = [], None
        for count, future in enumerate(futures, start=1):
            try:
                results.append(future.result())
            except Exception as error:
                failure = failure or error
                results.append(None)
            if progress and len(jobs) > 1:
                print(f"{label}: {count} of {len(jobs)} runs done", file=sys.stderr, flush=True)
    finally:
        if own:
            executor.shutdown(wait=True)
    if failure:
        raise failure
    return results
