"""Sequencer timing at its reset values, read from the .param lines of bench/stimulus.spice."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

STIMULUS = Path(__file__).resolve().parent / "stimulus.spice"
NAMES = ("clock_period", "setup_clocks", "reset_clocks", "sample_clocks", "cal_step_clocks", "windows")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
NUMBER = re.compile(r"^([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([fpnumk]?)$")
# the benches release rst_n here; the clock rises at 50 ns + k x clock_period
RESET_RELEASE = 200e-9
FIRST_EDGE = 50e-9
# clocks of the sequencer's reset synchroniser between the first edge with rst_n high and the period
SYNCHRONISER_CLOCKS = 2


class TimingError(RuntimeError):
    pass


def spice_number(text):
    """A plain SPICE number with an optional scale letter (100n, 12, 1.5u)."""
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise TimingError(f"'{text}' is not a number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


@dataclass(frozen=True)
class Timing:
    clock_period: float
    setup_clocks: int
    reset_clocks: int
    sample_clocks: int
    cal_step_clocks: int
    windows: int

    @property
    def slot_clocks(self):
        return self.reset_clocks + self.sample_clocks + 2

    @property
    def pitch(self):
        return self.slot_clocks * self.clock_period

    @property
    def sample_time(self):
        return self.sample_clocks * self.clock_period

    @property
    def latch_time(self):
        return self.sample_time + self.clock_period

    @property
    def hit_time(self):
        return self.sample_time + 3.5 * self.clock_period

    @property
    def cal_time(self):
        return self.cal_step_clocks * self.clock_period

    @property
    def master_clocks(self):
        return self.setup_clocks + (self.windows + 1) * self.slot_clocks

    @property
    def master_period(self):
        return self.master_clocks * self.clock_period

    def first_release(self, reset_release=RESET_RELEASE):
        """R of the threshold window, as the deck's r0 parameter computes it."""
        edges = math.ceil((reset_release - FIRST_EDGE) / self.clock_period - 1e-9)
        clocks = SYNCHRONISER_CLOCKS + self.setup_clocks + self.reset_clocks
        return FIRST_EDGE + edges * self.clock_period + clocks * self.clock_period


def parse(text):
    """The timing from the text of a stimulus file; every name must be given exactly once."""
    found = {}
    for line in text.splitlines():
        if not line.lower().startswith(".param"):
            continue
        for name, value in re.findall(r"(\w+)\s*=\s*([^\s{}]+)(?=\s|$)", line[len(".param"):]):
            if name in NAMES:
                if name in found:
                    raise TimingError(f"{name} is given twice")
                found[name] = spice_number(value)
    missing = [name for name in NAMES if name not in found]
    if missing:
        raise TimingError(f"no value for {', '.join(missing)}")
    counts = {}
    for name in NAMES[1:]:
        if found[name] != int(found[name]) or found[name] < 1:
            raise TimingError(f"{name} = {found[name]:g} is not a whole number of clocks")
        counts[name] = int(found[name])
    if found["clock_period"] <= 0:
        raise TimingError("clock_period is not positive")
    return Timing(clock_period=found["clock_period"], **counts)


def read(path=STIMULUS):
    path = Path(path)
    if not path.is_file():
        raise TimingError(f"{path} is missing")
    return parse(path.read_text())


TIMING = read()
R0 = TIMING.first_release()
PITCH = TIMING.pitch
SAMPLE_TIME = TIMING.sample_time
LATCH_TIME = TIMING.latch_time
HIT_TIME = TIMING.hit_time
CAL_TIME = TIMING.cal_time
DATA_WINDOWS = TIMING.windows
MASTER_PERIOD = TIMING.master_period
