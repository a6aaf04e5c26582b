import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "bench"))

import timing  # noqa: E402
from timing import TimingError  # noqa: E402


def test_known_timing():
    found = timing.read(CASES / "stimulus_timing.spice")
    assert found.clock_period == pytest.approx(50e-9)
    assert found.pitch == pytest.approx(67 * 50e-9)
    assert found.sample_time == pytest.approx(2.25e-6)
    assert found.latch_time == pytest.approx(2.30e-6)
    assert found.hit_time == pytest.approx(2.425e-6)
    assert found.cal_time == pytest.approx(1.25e-6)
    assert found.master_clocks == 12 + 4 * 67
    # the first rising edge after the release, two synchroniser clocks, then setup and reset clocks
    assert found.first_release(180e-9) == pytest.approx(200e-9 + 34 * 50e-9)
    assert found.first_release(210e-9) == pytest.approx(250e-9 + 34 * 50e-9)


def test_stimulus_gives_the_decks_times():
    assert timing.R0 == pytest.approx(3.45e-6)
    assert timing.TIMING.first_release(10e-6) == pytest.approx(13.25e-6)
    assert timing.MASTER_PERIOD == pytest.approx(timing.TIMING.master_clocks * 100e-9)


def test_stimulus_matches_the_sequencer_reset_values():
    text = (ROOT / "rtl" / "sequencer.sv").read_text()

    def reset_value(name):
        return int(re.search(rf"RESET_{name}\s*=\s*8'd(\d+);", text).group(1))

    found = timing.TIMING
    assert found.windows == reset_value("WINDOWS")
    assert found.sample_clocks == reset_value("SAMPLE")
    assert found.cal_step_clocks == reset_value("CAL_STEP")
    assert found.reset_clocks == reset_value("RESET_LEN")
    assert found.setup_clocks == int(re.search(r"parameter int SETUP\s*=\s*(\d+)", text).group(1))


@pytest.mark.parametrize("case, message", [
    ("stimulus_timing_garbled.spice", "not a number"),
    ("stimulus_timing_twice.spice", "given twice"),
    ("stimulus_timing_missing.spice", "no value for windows"),
    ("no_such_stimulus.spice", "missing"),
])
def test_bad_stimulus_fails(case, message):
    with pytest.raises(TimingError, match=message):
        timing.read(CASES / case)


def test_spice_numbers():
    assert timing.spice_number("100n") == pytest.approx(1e-7)
    assert timing.spice_number("1.5u") == pytest.approx(1.5e-6)
    assert timing.spice_number("12") == 12
    with pytest.raises(TimingError):
        timing.spice_number("12x")
