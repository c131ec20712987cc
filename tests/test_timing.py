import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "comparator"
SWITCH_BENCHES = ROOT / "benches" / "dacsw"
SCALE = {"n": 1e-9, "u": 1e-6}
# the decks that test the comparator's bit trial and release, which must run at the converter's timing
TRIAL_BENCHES = ("hold", "memory", "offset", "overdrive", "release", "xrange")


def params(text):
    found = {}
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)=(\{[^}]*\}|\S+)", line[len(".param"):]):
                found[name] = value
    return found


def number(value):
    match = re.fullmatch(r"([0-9.]+)([nu]?)", value)
    if not match:
        raise ValueError(f"not a plain number: {value}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


@pytest.fixture(scope="module")
def timing():
    return params((BENCHES / "timing.inc").read_text())


def test_a_conversion_takes_the_time_of_125_ks(timing):
    # the Timing section closes the timing at 125 kS/s, so a conversion of nsample + 8 cycles takes 8 us
    assert number(timing["tconvert"]) == pytest.approx(8e-6)


@pytest.mark.parametrize("deck", [BENCHES / f"{bench}.sp" for bench in TRIAL_BENCHES]
                         + sorted(SWITCH_BENCHES.glob("*.sp")), ids=lambda path: path.stem)
def test_each_trial_bench_divides_the_conversion_into_its_cycles(deck):
    found = params(deck.read_text())
    assert found["tcycle"].replace(" ", "") == "{tconvert/(nsample+8)}"


def test_the_releases_lie_inside_the_sample_phase(timing):
    cycle = number(timing["tconvert"]) / (int(timing["nsample"]) + 8)
    first_release = int(timing["nsample"]) * cycle - number(timing["tgap"]) - number(timing["gap2"]) - number(timing["gap1"])
    assert number(timing["tgap"]) > 0
    # stage 1 is closed after the precharge and stays closed for at least one bit cycle before its release
    assert first_release - number(timing["taz"]) >= cycle
    assert number(timing["taz"]) > number(timing["tpre"])


def test_the_input_switch_opens_first(timing):
    # the input switch opens gap0 before stage 1 is released, and x has had at least a bit cycle to settle by then
    cycle = number(timing["tconvert"]) / (int(timing["nsample"]) + 8)
    first_release = int(timing["nsample"]) * cycle - number(timing["tgap"]) - number(timing["gap2"]) - number(timing["gap1"])
    assert timing["trel0"].replace(" ", "") == "{trel1-gap0}"
    assert number(timing["gap0"]) > 0
    assert first_release - number(timing["gap0"]) - number(timing["taz"]) >= cycle


def test_the_latch_falls_inside_the_cycle(timing):
    assert timing["tlatch"].replace(" ", "") == "{tcycle-tresolve}"
    assert number(timing["wlat"]) < number(timing["tresolve"])


def test_the_plates_settle_before_the_latch(timing):
    cycle = number(timing["tconvert"]) / (int(timing["nsample"]) + 8)
    assert number(timing["tdac"]) < cycle - number(timing["tresolve"])


def test_a_literal_cycle_is_refused():
    with pytest.raises(ValueError):
        number("{tcycle-tresolve}")
