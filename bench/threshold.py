"""Threshold search on the whole channel, for the threshold and spread benches.

Each trial is a short master period judged in data window 1. The first two
trials give the analog crossing from V(Cs) - V(C2); the comparator's own
offset is then bracketed by decisions and bisected to RESOLUTION_FC. The
step on vcall that sets each threshold comes from the corner's Ccal, read
from a lone copy of the device in an AC run.

Each decision runs with breakpoints packed around its latch edge (STROBE_*).
SIGNOFF_STROBE_STEPS=0 (--at strobe_steps=0) leaves them out, as the bench
ran before, for the decisions record.
"""

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from ccal import CcalError, lone_copy
from timing import DATA_WINDOWS, HIT_TIME, LATCH_TIME, PITCH, R0

ROOT = Path(__file__).resolve().parent.parent
RESOLUTION_FC = 0.05
GAIN_STEP_FC = 0.5
MAX_TRIALS = 12

EVENT_DELAY = 1.0e-6

# Breakpoints from STROBE_START to STROBE_END after the clock edge that raises latch, every
# STROBE_STEP. With ngspice's own step control the StrongARM's flip point moved by up to
# 0.9 mV; with these it stays within 0.012 mV of a reltol 1e-5 run at every corner. The
# latch driver crosses vdd/2 about 1.7 ns after the clock edge at tt.
STROBE_START = 0.5e-9
STROBE_END = 4.5e-9
STROBE_STEP = 0.03e-9
CELL_FILES = ("integrator.spice", "gain8.spice", "core.spice", "bias.spice", "drivers.spice")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z_0-9]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")


class BenchError(RuntimeError):
    pass


def parse_figures(text):
    """Name = number lines of an ngspice log, as floats."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def require(figures, names, what):
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"{what}: no value for {', '.join(missing)}")
    values = [figures[name] for name in names]
    if any(math.isnan(value) or math.isinf(value) for value in values):
        raise BenchError(f"{what}: a value is not finite")
    return values


def charge_gain(q_a, dv_a, q_b, dv_b):
    """V per fC from two trials at different charges."""
    if q_a == q_b:
        raise BenchError("charge gain needs two different charges")
    gain = (dv_b - dv_a) / (q_b - q_a)
    if gain <= 0:
        raise BenchError(f"charge gain {gain * 1e3:.3f} mV/fC is not positive")
    return gain


@dataclass
class Trial:
    charge_fc: float
    hit: bool
    difference_v: float


@dataclass
class Search:
    """Decision bracket around an analog estimate, then bisection."""

    estimate_fc: float
    resolution_fc: float = RESOLUTION_FC
    trials: list = field(default_factory=list)

    def add(self, trial):
        self.trials.append(trial)
        low, high = self.bracket()
        if low is not None and high is not None and low >= high:
            raise BenchError(f"decisions are not monotonic: miss at {low:.4f} fC, hit at {high:.4f} fC")

    def bracket(self):
        misses = [t.charge_fc for t in self.trials if not t.hit]
        hits = [t.charge_fc for t in self.trials if t.hit]
        return (max(misses) if misses else None, min(hits) if hits else None)

    def done(self):
        low, high = self.bracket()
        return low is not None and high is not None and high - low <= self.resolution_fc * 1.0001

    def threshold(self):
        if not self.done():
            raise BenchError("the threshold is not bracketed")
        low, high = self.bracket()
        return 0.5 * (low + high)

    def next_charge(self):
        low, high = self.bracket()
        half = 0.5 * self.resolution_fc
        below, above = self.estimate_fc - half, self.estimate_fc + half
        if low is None and high is None:
            return below
        if high is None:
            misses = sum(1 for t in self.trials if not t.hit)
            return max(above, low + self.resolution_fc * 2 ** (misses - 1))
        if low is None:
            hits = sum(1 for t in self.trials if t.hit)
            return min(below, high - self.resolution_fc * 2 ** (hits - 1))
        for candidate in (below, above):
            if low < candidate < high and not self._tried(candidate):
                return candidate
        return 0.5 * (low + high)

    def _tried(self, charge):
        return any(abs(t.charge_fc - charge) < 1e-9 for t in self.trials)


class Channel:
    """Writes and runs whole-channel decks with the sign-off header and netlist."""

    def __init__(self, workdir, header, netlist, strobe_steps=True):
        self.workdir = Path(workdir)
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.strobe_steps = strobe_steps
        self.count = 0
        self.ccal = None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"missing {path}")
        for built in (ROOT / "build" / "cosim" / "sequencer.vvp", ROOT / "build" / "bench" / "ccal.spice"):
            if not built.is_file():
                raise BenchError(f"missing {built}: run make first")
        self.workdir.mkdir(parents=True, exist_ok=True)
        (self.workdir / ".spiceinit").write_text(
            "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
        )
        self.channel = self._channel_body()

    def _channel_body(self):
        lines = []
        for line in (ROOT / "ip" / "channel.spice").read_text().splitlines():
            words = line.split()
            if words and words[0].lower() == ".include":
                target = words[1].strip("\"'")
                if Path(target).name in CELL_FILES:
                    continue
                line = f".include {(ROOT / 'ip' / target).resolve()}"
            lines.append(line.replace("$ROOT", str(ROOT)))
        return "\n".join(lines)

    def run(self, name, body, control):
        self.count += 1
        deck = self.workdir / f"{name}.sp"
        deck.write_text(
            f"* Donqs {name}\n.include {self.header}\n.include {self.netlist}\n{self.channel}\n"
            f".include {ROOT / 'bench' / 'sensor.spice'}\n{body}\n.control\n{control}\n.endc\n.end\n"
        )
        result = subprocess.run(
            ["ngspice", "-b", deck.name], cwd=self.workdir, capture_output=True, text=True, check=False
        )
        log = result.stdout + result.stderr
        (self.workdir / f"{name}.log").write_text(log)
        if result.returncode != 0 or re.search(r"^\s*Error", log, re.MULTILINE):
            raise BenchError(f"{name}: ngspice failed, see {self.workdir / (name + '.log')}")
        return parse_figures(log)


def strobe_steps_from(environment):
    """Whether decisions get their breakpoints, from SIGNOFF_STROBE_STEPS (1 when unset)."""
    word = environment.get("SIGNOFF_STROBE_STEPS", "1")
    try:
        value = float(word)
    except ValueError as error:
        raise BenchError(f"strobe_steps '{word}' is not 0 or 1") from error
    if value not in (0.0, 1.0):
        raise BenchError(f"strobe_steps {word} is not 0 or 1")
    return value == 1.0


def strobe_source(windows):
    """A source that only sets breakpoints around the latch edge of each judged data window."""
    count = round((STROBE_END - STROBE_START) / STROBE_STEP)
    points = ["0 0"]
    for window in sorted(windows):
        edge = R0 + window * PITCH + LATCH_TIME
        points += [f"{edge + STROBE_START + index * STROBE_STEP:.12g} {(index % 2) * 1e-3:g}" for index in range(count + 1)]
    return "Vstrobe strobe 0 pwl(" + " ".join(points) + ")"


def stimulus(cal_step, events):
    """Bench drive and a chain of event steps [(time, charge)]."""
    text = [
        f".param cal_step={cal_step:.6g} reset_release=200n supply_start=1 supply_ramp=1u cinj=50f"
        " vcall_move=0 vcall_move_time=100u",
        f".include {ROOT / 'bench' / 'stimulus.spice'}",
    ]
    nodes = ["vq"] + [f"q{index}" for index in range(1, len(events))] + ["0"]
    for index, (time, charge) in enumerate(events):
        text.append(
            f"Vevent{index} {nodes[index]} {nodes[index + 1]} pwl(0 0 {time:.6g} 0 {time + 1e-9:.6g} {charge / 50e-15:.6g})"
        )
    if not events:
        text.append("Vevent0 vq 0 0")
    text.append("Xsensor in 0 vq sensor cinj={cinj}")
    return "\n".join(text)


def window_control(windows, stop):
    """Measures of V(Cs) - V(C2) at the latch and the registered decision, per data window."""
    lines = ["save v(xdut.xcore.c2) v(xdut.xcore.cs) v(hit) v(valid) v(vdd)", f"tran 2n {stop:.6g} 0 20n"]
    lines.append("let vhalf = 0.5 * v(vdd)[0]")
    for window in windows:
        r = R0 + window * PITCH
        lines += [
            f"meas tran c2_{window} find v(xdut.xcore.c2) at={r + LATCH_TIME:.6g}",
            f"meas tran cs_{window} find v(xdut.xcore.cs) at={r + LATCH_TIME:.6g}",
            f"meas tran hit_{window} find v(hit) at={r + HIT_TIME:.6g}",
            f"meas tran valid_{window} find v(valid) at={r + HIT_TIME:.6g}",
            f"let difference_{window} = cs_{window} - c2_{window}",
            f"let decision_{window} = (hit_{window} gt vhalf) - (valid_{window} lt vhalf) * 10",
            f'echo "difference_{window} = $&difference_{window}"',
            f'echo "decision_{window} = $&decision_{window}"',
        ]
    return "\n".join(lines)


def cal_step(setting_fc, ccal):
    """Step across Ccal, in volts, that sets setting_fc at the corner."""
    if ccal is None or not ccal > 0:
        raise BenchError(f"Ccal of {ccal} F is not positive")
    return setting_fc * 1e-15 / ccal


def trial(channel, setting_fc, charge_fc, tag):
    """One short master period; the event sits in data window 1."""
    events = [(R0 + PITCH + EVENT_DELAY, charge_fc * 1e-15)]
    body = stimulus(cal_step(setting_fc, channel.ccal), events)
    if channel.strobe_steps:
        body += "\n" + strobe_source([1])
    figures = channel.run(tag, body, window_control([1], R0 + PITCH + HIT_TIME + 0.1e-6))
    difference, decision = require(figures, ["difference_1", "decision_1"], tag)
    if decision < 0:
        raise BenchError(f"{tag}: valid was not high when the decision was read")
    return Trial(charge_fc, decision > 0.5, difference)


def search_threshold(channel, setting_fc, gain=None, label="s"):
    """Threshold of data window 1, in fC, with the charge gain in V/fC."""
    first = trial(channel, setting_fc, setting_fc, f"{label}_gain_a")
    if gain is None:
        second = trial(channel, setting_fc, setting_fc + GAIN_STEP_FC, f"{label}_gain_b")
        gain = charge_gain(first.charge_fc, first.difference_v, second.charge_fc, second.difference_v)
        trials = [first, second]
    else:
        trials = [first]
    search = Search(estimate_fc=setting_fc - first.difference_v / gain)
    for item in trials:
        search.add(item)
    while not search.done():
        if len(search.trials) >= MAX_TRIALS:
            raise BenchError(f"setting {setting_fc} fC: no bracket after {MAX_TRIALS} trials")
        charge = search.next_charge()
        search.add(trial(channel, setting_fc, charge, f"{label}_{len(search.trials)}"))
    return search.threshold(), gain, search


def droop_shift(channel, setting_fc, charge_fc, gain):
    """Threshold shift from data window 1 to the last, from one full master period."""
    events = [(R0 + window * PITCH + EVENT_DELAY, charge_fc * 1e-15) for window in (1, DATA_WINDOWS)]
    body = stimulus(cal_step(setting_fc, channel.ccal), events)
    figures = channel.run("droop", body, window_control([1, DATA_WINDOWS], R0 + DATA_WINDOWS * PITCH + HIT_TIME + 0.1e-6))
    first, last = require(figures, ["difference_1", f"difference_{DATA_WINDOWS}"], "droop")
    return (first - last) / gain


def worse(first, second):
    """The error of larger magnitude; the first on a tie."""
    return first if abs(first) >= abs(second) else second


def ccal_at_corner(channel, integrator_text):
    """Ccal read from a lone copy of the integrator's instances in an AC run, in farads."""
    try:
        subcircuit = lone_copy(integrator_text)
    except CcalError as error:
        raise BenchError(str(error)) from error
    body = f"{subcircuit}Vac top 0 dc 0 ac 1\nXlone top 0 ccal_lone\n"
    control = 'ac lin 1 1e6 1e6\nlet ccal_ff = abs(i(Vac)) / (2 * pi * 1e6) * 1e15\necho "ccal_ff = $&ccal_ff"'
    figures = channel.run("ccal", body, control)
    (value,) = require(figures, ["ccal_ff"], "ccal")
    if not value > 0:
        raise BenchError(f"ccal: {value} fF is not positive")
    return value * 1e-15


def main(argv):
    if len(argv) != 2 or argv[1] not in ("threshold", "spread"):
        raise SystemExit("usage: threshold.py threshold|spread")
    try:
        workdir = os.environ["SIGNOFF_DIR"]
        channel = Channel(workdir, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                          strobe_steps=strobe_steps_from(os.environ))
        ccal = ccal_at_corner(channel, (ROOT / "ip" / "integrator.spice").read_text())
        channel.ccal = ccal
        if argv[1] == "spread":
            threshold, gain, _ = search_threshold(channel, 3.0, label="s3p0")
            print(f"ccal_ff = {ccal * 1e15:.5g}")
            print(f"gain_mv_fc = {gain * 1e3:.5g}")
            print(f"trials = {channel.count}")
            print(f"threshold_fc = {threshold:.5g}")
            return 0
        threshold_3p0, gain, _ = search_threshold(channel, 3.0, label="s3p0")
        threshold_1p5, _, _ = search_threshold(channel, 1.5, gain=gain, label="s1p5")
        shift = droop_shift(channel, 3.0, threshold_3p0, gain)
        errors = {}
        for name, setting, threshold in (("1p5", 1.5, threshold_1p5), ("3p0", 3.0, threshold_3p0)):
            target = ccal * cal_step(setting, ccal) * 1e15
            window1, last = threshold - target, threshold + shift - target
            errors[name] = worse(window1, last)
            print(f"threshold_{name}_fc = {threshold:.5g}")
            print(f"target_{name}_fc = {target:.5g}")
        print(f"ccal_ff = {ccal * 1e15:.5g}")
        print(f"gain_mv_fc = {gain * 1e3:.5g}")
        print(f"droop_fc = {shift:.5g}")
        print(f"trials = {channel.count}")
        print(f"error_1p5_fc = {errors['1p5']:.5g}")
        print(f"error_3p0_fc = {errors['3p0']:.5g}")
        return 0
    except (BenchError, KeyError, OSError) as error:
        print(f"threshold bench: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
