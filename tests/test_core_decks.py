import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECKS = [ROOT / "bench" / "core.sp", ROOT / "bench" / "block" / "core_tran.sp", ROOT / "bench" / "model" / "core.sp"]
PAIR = re.compile(r"^x(\w+) \1_i \1 \1_b \w+ \w+ drivers_pair (.*)$", re.IGNORECASE)
TIMING_NAMES = ("clock_period", "pitch", "latch_time", "cal_time")


def pairs(text):
    """{phase: parameters} of every drivers_pair instance whose input is PHASE_i."""
    found = {}
    for line in text.splitlines():
        match = PAIR.match(line.strip())
        if match:
            found[match[1].lower()] = match[2].split()
    return found


def test_pair_pattern_reads_a_line():
    assert pairs("xsthr sthr_i sthr sthr_b vdd vss drivers_pair wnx=0.5 wpx=1") == {"sthr": ["wnx=0.5", "wpx=1"]}
    assert pairs("xsthr ssig_i sthr sthr_b vdd vss drivers_pair wnx=0.5") == {}


@pytest.mark.parametrize("deck", DECKS, ids=lambda path: str(path.relative_to(ROOT)))
def test_decks_drive_each_phase_with_the_drivers_own_pair(deck):
    drivers = pairs((ROOT / "ip" / "drivers.spice").read_text())
    used = pairs(deck.read_text())
    assert set(used) == {"pre2", "pres", "sthr", "ssig", "sdum", "latch"}
    for phase, parameters in used.items():
        assert parameters == drivers[phase], phase
    assert not re.search(r"^b\w+_b", deck.read_text(), re.MULTILINE | re.IGNORECASE)


def test_core_tran_timing_is_the_stimulus_copy():
    def timing_lines(text):
        return [line.strip() for line in text.splitlines()
                if line.lower().startswith(".param") and any(f"{name}=" in line for name in TIMING_NAMES)]

    stimulus = timing_lines((ROOT / "bench" / "stimulus.spice").read_text())
    assert len(stimulus) == 4
    assert timing_lines((ROOT / "bench" / "block" / "core_tran.sp").read_text()) == stimulus
