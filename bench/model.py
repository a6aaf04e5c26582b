"""Model bench: block runs give the channel model's parameters at the corner, and its threshold is held against the transistors'."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import threshold
import timing
from threshold import BenchError, Search, parse_figures, require

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "bench"
MODEL_SOURCES = (ROOT / "rtl" / "sequencer.sv", ROOT / "model" / "donqs_channel.sv", BENCH / "model" / "channel_tb.sv")
PARAMETER_FILE = "model.params"

PARAMETERS = (
    "integrator_gain_mv_per_fc",
    "integrator_tau_ns",
    "integrator_tail_fraction",
    "integrator_tail_tau_ns",
    "integrator_reset_v",
    "integrator_low_v",
    "integrator_high_v",
    "gain8_gain",
    "gain8_tau_ns",
    "gain8_reset_v",
    "gain8_low_v",
    "gain8_high_v",
    "ccal_ff",
    "cal_charge_ff",
    "vpre_v",
    "hold_droop_mv_per_us",
    "comparator_offset_mv",
    "core_hold_gain",
)

SETTING_FC = 3.0
MODEL_RESOLUTION_FC = 0.01
EVENT_DELAY_NS = threshold.EVENT_DELAY * 1e9

# amps deck: S1 opens at 1.0 us, S2 at R = 3.0 us, the event at R + 1.0 us, read just before the sample
AMPS_RESET_READ = 0.95e-6
AMPS_RELEASE = 3.0e-6
AMPS_EVENT = 4.0e-6
AMPS_SAMPLE = AMPS_RELEASE + timing.SAMPLE_TIME - 0.05e-6
AMPS_STEP = 5e-9
AMPS_CINJ = 50e-15
AMPS_RUNS = (("zero", 0.0), ("event", 5.0), ("high", 1000.0), ("low", -1000.0))
# calibration runs: the drivers raise cal at R + cal_time, as in the threshold window, with the
# step of the model row's setting and the 20 fC setting's 0.8 V
# The event runs keep cal low throughout, so that up to its edge a calibration run is the zero run.
# With cal raised before S1 opened, a lone NMOS switch was still pulling Ccal's plate up after the
# release and the zero run drifted 0.09 fC from the calibration runs before their step.
AMPS_CAL_EDGE = AMPS_RELEASE + timing.CAL_TIME
AMPS_CAL_READ = AMPS_SAMPLE
TOP_STEP_V = 0.8
# before the step, a calibration run must follow the zero run to this charge
CAL_BEFORE_FC = 0.02
# a rail is taken only where the output stopped this far short of the linear move, and at least
# RAIL_LEAST_V away from where it started
RAIL_SHORTFALL = 0.8
RAIL_LEAST_V = 0.2

# core deck: R at 1.1 us, then the sequencer's pitch
CORE_R0 = 1.1e-6
CORE_PITCH = timing.PITCH
CORE_PROBE_SPAN_MV = 8.0
CORE_BISECTIONS = 10
# vamp's levels end as the next slot's reset starts, after the switches have opened
CORE_LEVEL_END = timing.LATCH_TIME + 0.1e-6

# the block decks take the sequencer's window times from here
TIMING_PARAMETERS = (f".param pitch={timing.PITCH:.6g} sample_time={timing.SAMPLE_TIME:.6g} "
                     f"latch_time={timing.LATCH_TIME:.6g} cal_time={timing.CAL_TIME:.6g}")

# calibration deck: S1 opens at 1.0 us, cal rises at 1.5 us and C2 would sample sample_time - cal_time later
CAL_EDGE = 1.5e-6
CAL_READ = CAL_EDGE + timing.SAMPLE_TIME - timing.CAL_TIME

# runs without a calibration step put its edge far beyond their end
CAL_NEVER = 1.0

WRDATA_ROW = re.compile(r"^\s*[-+0-9.eE]+(\s+[-+0-9.eE]+)+\s*$")


# Reading ngspice tables


def read_table(text, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, as {name: [values]}."""
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise BenchError("empty table")
    heading = lines[0].split()
    missing = [name for name in ("time", *names) if name not in heading]
    if missing:
        raise BenchError(f"table has no column {', '.join(missing)}")
    columns = {name: [] for name in heading}
    for line in lines[1:]:
        if not WRDATA_ROW.match(line):
            raise BenchError(f"unreadable table row: '{line.strip()}'")
        words = line.split()
        if len(words) != len(heading):
            raise BenchError(f"table row has {len(words)} values for {len(heading)} columns")
        for name, word in zip(heading, words):
            value = float(word)
            if math.isnan(value) or math.isinf(value):
                raise BenchError("a table value is not finite")
            columns[name].append(value)
    if len(columns["time"]) < 2:
        raise BenchError("table has fewer than two rows")
    return columns


def value_at(columns, name, time):
    """Linear interpolation of a column at a time inside the table."""
    times, values = columns["time"], columns[name]
    if not times[0] <= time <= times[-1]:
        raise BenchError(f"{name} is not in the table at {time:.4g} s")
    for index in range(1, len(times)):
        if times[index] >= time:
            span = times[index] - times[index - 1]
            weight = (time - times[index - 1]) / span if span > 0 else 1.0
            return values[index - 1] + weight * (values[index] - values[index - 1])
    return values[-1]


# Fitting the step responses


def least_squares_2(basis_a, basis_b, values):
    """Coefficients of two basis columns by least squares, with the residual sum of squares."""
    aa = sum(a * a for a in basis_a)
    bb = sum(b * b for b in basis_b)
    ab = sum(a * b for a, b in zip(basis_a, basis_b))
    ay = sum(a * y for a, y in zip(basis_a, values))
    by = sum(b * y for b, y in zip(basis_b, values))
    determinant = aa * bb - ab * ab
    if abs(determinant) < 1e-12 * max(aa * bb, 1e-300):
        return None
    first = (ay * bb - by * ab) / determinant
    second = (by * aa - ay * ab) / determinant
    residual = sum((y - first * a - second * b) ** 2 for a, b, y in zip(basis_a, basis_b, values))
    return first, second, residual


def geometric(low, high, count):
    ratio = (high / low) ** (1.0 / (count - 1))
    return [low * ratio ** index for index in range(count)]


def fit_integrator(times_ns, moves):
    """Gain, fast and tail time constants of a step response, moves in units of the final value per charge.

    The response is fast x (1 - exp(-t/tau)) + tail x (1 - exp(-t/tail_tau)). Returns
    (final value, tail fraction, tau ns, tail tau ns). With no tail to be seen, the fraction is 0.
    """
    if len(times_ns) != len(moves) or len(times_ns) < 10:
        raise BenchError("a step response needs at least 10 points")
    span = times_ns[-1]
    best = None
    for tau in geometric(span / 500, span / 3, 60):
        fast = [1 - math.exp(-t / tau) for t in times_ns]
        single = sum(f * y for f, y in zip(fast, moves)) / sum(f * f for f in fast)
        residual = sum((y - single * f) ** 2 for f, y in zip(fast, moves))
        if best is None or residual < best[0]:
            best = (residual, single, 0.0, tau, 2 * tau)
        for tail_tau in geometric(tau * 2, span * 10, 40):
            tail = [1 - math.exp(-t / tail_tau) for t in times_ns]
            solved = least_squares_2(fast, tail, moves)
            if solved is None:
                continue
            first, second, residual = solved
            total = first + second
            if total == 0 or first / total < 0 or second / total < 0:
                continue
            if residual < best[0]:
                best = (residual, total, second / total, tau, tail_tau)
    residual, total, fraction, tau, tail_tau = best
    if total == 0:
        raise BenchError("the step response does not move")
    return total, fraction, tau, tail_tau


def filtered_step(t, tau, filter_tau):
    """Step response 1 - exp(-t/tau) after a first-order filter."""
    if abs(tau - filter_tau) < 1e-9 * tau:
        return 1 - (1 + t / tau) * math.exp(-t / tau)
    return 1 - (tau * math.exp(-t / tau) - filter_tau * math.exp(-t / filter_tau)) / (tau - filter_tau)


def fit_gain_stage(times_ns, moves, integrator):
    """Gain and time constant of the gain stage, from its output's response to the integrator's step.

    integrator is fit_integrator's result for the same event, in the same units as moves.
    """
    total, fraction, tau, tail_tau = integrator
    if len(times_ns) != len(moves) or len(times_ns) < 10:
        raise BenchError("a step response needs at least 10 points")
    best = None
    for filter_tau in geometric(1.0, times_ns[-1] / 3, 400):
        shape = [total * ((1 - fraction) * filtered_step(t, tau, filter_tau) + fraction * filtered_step(t, tail_tau, filter_tau))
                 for t in times_ns]
        gain = sum(s * y for s, y in zip(shape, moves)) / sum(s * s for s in shape)
        residual = sum((y - gain * s) ** 2 for s, y in zip(shape, moves))
        if best is None or residual < best[0]:
            best = (residual, gain, filter_tau)
    _, gain, filter_tau = best
    return gain, filter_tau


def rail(move, expected, what):
    """A clipped level: the move must go the linear one's way and fall well short of it."""
    if move * expected <= 0:
        raise BenchError(f"{what}: moved {move * 1e3:.1f} mV against the expected {expected * 1e3:.1f} mV")
    if abs(move) < RAIL_LEAST_V:
        raise BenchError(f"{what}: moved only {move * 1e3:.1f} mV")
    if abs(move) > RAIL_SHORTFALL * abs(expected):
        raise BenchError(f"{what}: moved {move * 1e3:.1f} mV of {expected * 1e3:.1f} mV, no rail reached")


# Runs


def deck(channel, name, fragment, control, parameters=""):
    text = (
        f"* Donqs model block run {name}\n.include {channel.header}\n.include {channel.netlist}\n"
        f".include {BENCH / 'sensor.spice'}\n{TIMING_PARAMETERS}\n{parameters}\n.include {fragment}\n"
        f".control\n{control}\n.endc\n.end\n"
    )
    path = channel.workdir / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=channel.workdir, capture_output=True, text=True, check=False)
    log = result.stdout + result.stderr
    (channel.workdir / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*Error", log, re.MULTILINE):
        raise BenchError(f"{name}: ngspice failed, see {channel.workdir / (name + '.log')}")
    return log


def step_run(label, vectors, charge, cal_step, cal_edge, event, stop):
    """Control lines of one transient with its calibration step and event, written to a table."""
    step = charge * 1e-15 / AMPS_CINJ
    return [
        f"alterparam cal_step = {cal_step:.9g}",
        f"alterparam cal_edge = {cal_edge:.9g}",
        "reset",
        f"save {vectors}",
        f"alter @Vq[pwl] = [ 0 0 {event:.6g} 0 {event + 1e-9:.6g} {step:.6g} ]",
        f"tran {AMPS_STEP:.3g} {stop:.6g} 0 {AMPS_STEP:.3g}",
        f"linearize {vectors}",
        f"wrdata {label}.txt {vectors}",
        "destroy all",
    ]


def amps_run(channel, cal_steps):
    """Integrator, gain stage and calibration parameters from bench/model/amps.sp.

    cal_steps is {label: volts across Ccal} for the calibration runs.
    """
    vectors = "v(vint) v(vamp) v(vpre)"
    control = ["set wr_singlescale", "set wr_vecnames", "option numdgt=10"]
    for label, charge in AMPS_RUNS:
        control += step_run(f"amps_{label}", vectors, charge, 0.0, CAL_NEVER, AMPS_EVENT, AMPS_SAMPLE + 0.05e-6)
    for label, cal_step in cal_steps.items():
        control += step_run(f"amps_{label}", vectors, 0.0, cal_step, AMPS_CAL_EDGE, AMPS_EVENT, AMPS_SAMPLE + 0.05e-6)
    deck(channel, "amps", BENCH / "model" / "amps.sp", "\n".join(control))
    labels = [label for label, _ in AMPS_RUNS] + list(cal_steps)
    tables = {label: read_table((channel.workdir / f"amps_{label}.txt").read_text(), ["v(vint)", "v(vamp)", "v(vpre)"])
              for label in labels}
    return amps_parameters(tables, dict(AMPS_RUNS), cal_steps)


def delivered_charge(zero, event, calibration, event_charge, event_time, cal_edge, read_time):
    """Charge that a calibration step put into the integrator by read_time, in fC.

    vint's move from the zero run is compared with the event run's move the same time after
    its own edge, so the integrator's settling drops out.
    """
    before = cal_edge - 0.01e-6
    matching = event_time + read_time - cal_edge
    event_move = value_at(zero, "v(vint)", matching) - value_at(event, "v(vint)", matching)
    if event_move * event_charge <= 0:
        raise BenchError(f"the {event_charge:g} fC event moved vint {event_move * 1e3:.3f} mV the wrong way")
    per_fc = event_move / event_charge
    drift = (value_at(zero, "v(vint)", before) - value_at(calibration, "v(vint)", before)) / per_fc
    if abs(drift) > CAL_BEFORE_FC:
        raise BenchError(f"the calibration run stood {drift:.4f} fC from the zero run before its step")
    return (value_at(zero, "v(vint)", read_time) - value_at(calibration, "v(vint)", read_time)) / per_fc


def charge_per_volt(points):
    """Least-squares slope through zero of [(step V, charge fC)], in fC/V."""
    if not points or any(step == 0 for step, _ in points):
        raise BenchError("the calibration fit needs steps other than zero")
    return sum(step * charge for step, charge in points) / sum(step * step for step, _ in points)


def amps_parameters(tables, charges, cal_steps):
    """Model parameters from the zero, event, high, low and calibration runs of the amps deck."""
    zero, event = tables["zero"], tables["event"]
    charge = charges["event"]
    times, int_moves, amp_moves = [], [], []
    time = AMPS_EVENT + AMPS_STEP
    while time <= AMPS_SAMPLE + 1e-12:
        times.append((time - AMPS_EVENT) * 1e9)
        int_moves.append((value_at(zero, "v(vint)", time) - value_at(event, "v(vint)", time)) * 1e3 / charge)
        amp_moves.append((value_at(event, "v(vamp)", time) - value_at(zero, "v(vamp)", time)) * 1e3 / charge)
        time += AMPS_STEP
    integrator = fit_integrator(times, int_moves)
    gain_mv_fc, fraction, tau, tail_tau = integrator
    if gain_mv_fc <= 0:
        raise BenchError(f"integrator gain {gain_mv_fc:.4g} mV/fC is not positive")
    gain8, gain8_tau = fit_gain_stage(times, amp_moves, integrator)
    if gain8 <= 0:
        raise BenchError(f"gain stage gain {gain8:.4g} is not positive")

    parameters = {
        "integrator_gain_mv_per_fc": gain_mv_fc,
        "integrator_tau_ns": tau,
        "integrator_tail_fraction": fraction,
        "integrator_tail_tau_ns": tail_tau,
        "integrator_reset_v": value_at(zero, "v(vint)", AMPS_RESET_READ),
        "gain8_gain": gain8,
        "gain8_tau_ns": gain8_tau,
        "gain8_reset_v": value_at(zero, "v(vamp)", AMPS_RELEASE - 0.05e-6),
        "vpre_v": value_at(zero, "v(vpre)", AMPS_RELEASE - 0.05e-6),
    }

    # rails: a large positive packet drives vint down and vamp up, a negative one the other way
    for label, vint_name, vamp_name in (("high", "integrator_low_v", "gain8_high_v"), ("low", "integrator_high_v", "gain8_low_v")):
        table, moved = tables[label], charges[label]
        vint = value_at(table, "v(vint)", AMPS_SAMPLE)
        vamp = value_at(table, "v(vamp)", AMPS_SAMPLE)
        base_vint = value_at(zero, "v(vint)", AMPS_SAMPLE)
        base_vamp = value_at(zero, "v(vamp)", AMPS_SAMPLE)
        rail(vint - base_vint, -gain_mv_fc * moved * 1e-3, f"vint after {moved:g} fC")
        rail(vamp - base_vamp, gain_mv_fc * gain8 * moved * 1e-3, f"vamp after {moved:g} fC")
        parameters[vint_name] = vint
        parameters[vamp_name] = vamp

    # calibration: the charge each step delivered by the sample, and its slope against the step
    delivered = {label: delivered_charge(zero, event, tables[label], charge, AMPS_EVENT, AMPS_CAL_EDGE, AMPS_CAL_READ)
                 for label in cal_steps}
    parameters["cal_charge_ff"] = charge_per_volt([(cal_steps[label], delivered[label]) for label in cal_steps])
    return parameters, delivered


def core_run(channel, amp_reset):
    """Comparator offset, C2's hold droop and the held share of a sampled difference, from bench/model/core.sp.

    vamp rests at amp_reset, the gain stage's reset level, and the bias block gives vpre and the current.

    The offset is the sampled difference (vamp in the data window less vamp in the threshold window)
    at the flip point. The held share is less than one because the preamplifier's input
    capacitance couples part of every Cs step into the floating C2.
    """
    latch = [CORE_R0 + window * CORE_PITCH + timing.LATCH_TIME + 0.05e-6 for window in (1, timing.DATA_WINDOWS)]
    read = CORE_R0 + CORE_PITCH + timing.HIT_TIME
    def probe_at(level):
        return (f"alter @Vprobe[pwl] = [ 0 0 {CORE_R0 + CORE_PITCH + 1.0e-6:.6g} 0 {CORE_R0 + CORE_PITCH + 1.001e-6:.6g} {level} "
                f"{CORE_R0 + CORE_PITCH + CORE_LEVEL_END:.6g} {level} {CORE_R0 + CORE_PITCH + CORE_LEVEL_END + 1e-9:.6g} 0 ]")

    # the deck puts time points every 20 ps or less around window 1's strobe, so elsewhere the runs may take 20 ns
    def decide(into):
        return "\n".join([f"tran 1n {read + 0.05e-6:.6g} 0 20n", f"meas tran decision find v(dec) at={read:.6g}",
                          f"meas tran cs_held find v(xcore.cs) at={latch[0]:.6g}",
                          f"meas tran c2_held find v(xcore.c2) at={latch[0]:.6g}",
                          "let held = cs_held - c2_held", f'set held_{into} = "$&held"',
                          f"let bit = decision gt $half", f'set {into} = "$&bit"'])

    # ngspice's let vectors belong to the plot of the last run, so the search keeps its state in set variables
    control = f"""save v(dec) v(xcore.c2) v(xcore.cs) v(vdd)
tran 1n {latch[1] + 0.1e-6:.6g} 0 20n
let half = 0.5 * v(vdd)[0]
set half = "$&half"
meas tran c2_first find v(xcore.c2) at={latch[0]:.6g}
meas tran c2_last find v(xcore.c2) at={latch[1]:.6g}
let droop_mv_per_us = (c2_last - c2_first) * 1e3 / {(latch[1] - latch[0]) * 1e6:.6g}
echo "droop_mv_per_us = $&droop_mv_per_us"
set low = -{CORE_PROBE_SPAN_MV * 1e-3:g}
set high = {CORE_PROBE_SPAN_MV * 1e-3:g}
{probe_at("$low")}
{decide("bit_low")}
{probe_at("$high")}
{decide("bit_high")}
let ends = $bit_low + 10 * $bit_high
echo "probe_ends = $&ends"
let hold_gain = ($held_bit_high - $held_bit_low) / (2 * {CORE_PROBE_SPAN_MV * 1e-3:g})
echo "hold_gain = $&hold_gain"
if $bit_low = 0 and $bit_high = 1
  repeat {CORE_BISECTIONS}
    let middle = ($low + $high) / 2
    set middle = "$&middle"
    {probe_at("$middle")}
    {decide("bit")}
    if $bit = 1
      set high = $middle
    else
      set low = $middle
    end
  end
  let offset_mv = ($low + $high) / 2 * 1e3
  echo "offset_mv = $&offset_mv"
end"""
    figures = parse_figures(deck(channel, "core", BENCH / "model" / "core.sp", control, f".param amp_reset={amp_reset:.9g}"))
    droop, ends, hold_gain = require(figures, ["droop_mv_per_us", "probe_ends", "hold_gain"], "core")
    if ends != 10:
        raise BenchError(f"core: the flip point is not within plus and minus {CORE_PROBE_SPAN_MV:g} mV")
    if not 0.5 < hold_gain < 1.5:
        raise BenchError(f"core: Cs - C2 held {hold_gain:.4g} of the sampled difference")
    (offset,) = require(figures, ["offset_mv"], "core")
    return {"hold_droop_mv_per_us": droop, "comparator_offset_mv": offset, "core_hold_gain": hold_gain}


def block_parameters(channel):
    """Every model parameter at the corner from the block runs, with each calibration step's delivered charge in fC."""
    ccal = threshold.ccal_at_corner(channel, (ROOT / "ip" / "integrator.spice").read_text())
    channel.ccal = ccal
    cal_steps = {"cal_setting": threshold.cal_step(SETTING_FC, ccal), "cal_top": TOP_STEP_V}
    parameters = {"ccal_ff": ccal * 1e15}
    amps, delivered = amps_run(channel, cal_steps)
    parameters.update(amps)
    parameters.update(core_run(channel, parameters["gain8_reset_v"]))
    check_parameters(parameters)
    return parameters, delivered


def calibration_charge(channel):
    """Charge that the 20 fC setting's step delivers by the sample, and Ccal x step, both in fC."""
    ccal = threshold.ccal_at_corner(channel, (ROOT / "ip" / "integrator.spice").read_text())
    channel.ccal = ccal
    target = ccal * TOP_STEP_V * 1e15
    stop = CAL_READ + 0.05e-6
    control = ["set wr_singlescale", "set wr_vecnames", "option numdgt=10"]
    control += step_run("cal_zero", "v(vint)", 0.0, TOP_STEP_V, CAL_NEVER, CAL_EDGE, stop)
    control += step_run("cal_event", "v(vint)", target, TOP_STEP_V, CAL_NEVER, CAL_EDGE, stop)
    control += step_run("cal_step", "v(vint)", 0.0, TOP_STEP_V, CAL_EDGE, CAL_EDGE, stop)
    deck(channel, "calibration", BENCH / "model" / "calibration.sp", "\n".join(control))
    tables = {label: read_table((channel.workdir / f"cal_{label}.txt").read_text(), ["v(vint)"])
              for label in ("zero", "event", "step")}
    delivered = delivered_charge(tables["zero"], tables["event"], tables["step"], target, CAL_EDGE, CAL_EDGE, CAL_READ)
    return delivered, target


def check_parameters(parameters):
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise BenchError(f"no value for {', '.join(missing)}")
    for name in PARAMETERS:
        value = parameters[name]
        if not isinstance(value, (int, float)) or math.isnan(value) or math.isinf(value):
            raise BenchError(f"parameter {name} is not a number: {value!r}")


def write_parameters(path, parameters):
    check_parameters(parameters)
    lines = ["# Model parameters from the block runs of bench/model.py at this corner"]
    lines += [f"{name} = {parameters[name]:.9g}" for name in PARAMETERS]
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """name = number lines of a parameter file; every parameter must be there."""
    parameters = {}
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split()
        if len(words) != 3 or words[1] != "=":
            raise BenchError(f"unreadable parameter line: '{line}'")
        try:
            parameters[words[0]] = float(words[2])
        except ValueError as error:
            raise BenchError(f"parameter {words[0]} is not a number: '{words[2]}'") from error
    check_parameters(parameters)
    return parameters


# The model


class Model:
    """The compiled channel model in a run folder, one vvp run a trial."""

    def __init__(self, workdir, parameter_file):
        self.workdir = Path(workdir)
        self.parameter_file = Path(parameter_file)
        self.count = 0
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise BenchError(f"{tool} is not installed")
        for source in MODEL_SOURCES:
            if not source.is_file():
                raise BenchError(f"missing {source}")
        self.image = self.workdir / "channel.vvp"
        built = subprocess.run(["iverilog", "-g2012", "-s", "channel_tb", "-o", str(self.image), *map(str, MODEL_SOURCES)],
                               capture_output=True, text=True, check=False)
        (self.workdir / "model_build.log").write_text(built.stdout + built.stderr)
        if built.returncode != 0 or not self.image.is_file():
            raise BenchError(f"the model does not compile: {(built.stdout + built.stderr).strip()[:400]}")

    def run(self, tag, cal_step_v, events, periods=1, extra=()):
        """Decisions of a run: {(period, window): (difference mV, hit)}."""
        self.count += 1
        event_file = self.workdir / f"{tag}.events"
        event_file.write_text("".join(events))
        command = ["vvp", "-n", str(self.image), f"+model_parameters={self.parameter_file}",
                   f"+cal_step_v={cal_step_v:.9g}", f"+events={event_file}", f"+periods={periods}", *extra]
        done = subprocess.run(command, cwd=self.workdir, capture_output=True, text=True, check=False)
        log = done.stdout + done.stderr
        (self.workdir / f"{tag}.log").write_text(log)
        if done.returncode != 0 or "FATAL" in log or "model done" not in log:
            raise BenchError(f"{tag}: the model run failed: {log.strip()[-400:]}")
        return read_decisions(log)


DECISION = re.compile(
    r"^decision period (\d+) window (\d+) release_ns ([-+0-9.eE]+) strobe_ns ([-+0-9.eE]+) "
    r"difference_mv ([-+0-9.eE]+|nan|-?inf) hit (\S+)$"
)


def read_decisions(log):
    """{(period, window): (difference mV, hit)} from the model testbench's decision lines."""
    decisions = {}
    for line in log.splitlines():
        if not line.startswith("decision"):
            continue
        match = DECISION.match(line.strip())
        if not match:
            raise BenchError(f"unreadable decision line: '{line.strip()}'")
        if match[6] not in ("0", "1"):
            raise BenchError(f"hit is {match[6]} in '{line.strip()}'")
        difference = float(match[5])
        if math.isnan(difference) or math.isinf(difference):
            raise BenchError(f"difference is not finite in '{line.strip()}'")
        decisions[(int(match[1]), int(match[2]))] = (difference, match[6] == "1")
    if not decisions:
        raise BenchError("the model made no decision")
    return decisions


def model_trial(model, cal_step_v, charge_fc, tag):
    """One master period of the model with the event in data window 1."""
    decisions = model.run(tag, cal_step_v, [f"window 0 1 {EVENT_DELAY_NS:.6g} {charge_fc:.9g}\n"])
    if (0, 1) not in decisions:
        raise BenchError(f"{tag}: no decision in data window 1")
    difference, hit = decisions[(0, 1)]
    return threshold.Trial(charge_fc, hit, difference * 1e-3)


def model_threshold(model, setting_fc, cal_step_v, label="m"):
    """The model's threshold in data window 1, searched as the transistor bench does, to a finer step."""
    first = model_trial(model, cal_step_v, setting_fc, f"{label}_gain_a")
    second = model_trial(model, cal_step_v, setting_fc + threshold.GAIN_STEP_FC, f"{label}_gain_b")
    gain = threshold.charge_gain(first.charge_fc, first.difference_v, second.charge_fc, second.difference_v)
    search = Search(estimate_fc=setting_fc - first.difference_v / gain, resolution_fc=MODEL_RESOLUTION_FC)
    search.add(first)
    search.add(second)
    while not search.done():
        if len(search.trials) >= 3 * threshold.MAX_TRIALS:
            raise BenchError(f"model at {setting_fc} fC: no bracket after {len(search.trials)} trials")
        charge = search.next_charge()
        search.add(model_trial(model, cal_step_v, charge, f"{label}_{len(search.trials)}"))
    return search.threshold(), gain


def main(argv):
    mode = argv[1] if len(argv) > 1 else "compare"
    if len(argv) > 2 or mode not in ("compare", "parameters", "calibration"):
        raise SystemExit("usage: model.py [compare|parameters|calibration]")
    # figures are printed only once every run has succeeded
    figures = []
    try:
        workdir = Path(os.environ["SIGNOFF_DIR"])
        channel = threshold.Channel(workdir, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                    strobe_steps=threshold.strobe_steps_from(os.environ))
        if mode == "calibration":
            delivered, target = calibration_charge(channel)
            figures += [("ccal_ff", channel.ccal * 1e15), ("step_v", TOP_STEP_V), ("target_fc", target),
                        ("delivered_fc", delivered), ("error_fc", delivered - target)]
        else:
            parameters, delivered = block_parameters(channel)
            parameter_file = workdir / PARAMETER_FILE
            write_parameters(parameter_file, parameters)
            figures += [(name, parameters[name]) for name in PARAMETERS]
            figures += [(f"{label}_fc", charge) for label, charge in delivered.items()]
        if mode == "compare":
            model = Model(workdir, parameter_file)
            cal_step_v = threshold.cal_step(SETTING_FC, channel.ccal)
            model_fc, model_gain = model_threshold(model, SETTING_FC, cal_step_v)
            transistor_fc, transistor_gain, _ = threshold.search_threshold(channel, SETTING_FC, label="s3p0")
            figures += [("model_gain_mv_fc", model_gain * 1e3), ("model_trials", model.count),
                        ("model_threshold_fc", model_fc), ("transistor_gain_mv_fc", transistor_gain * 1e3),
                        ("transistor_trials", channel.count), ("transistor_threshold_fc", transistor_fc),
                        ("threshold_diff_fc", abs(model_fc - transistor_fc))]
        for name, value in figures:
            if not isinstance(value, (int, float)) or math.isnan(value) or math.isinf(value):
                raise BenchError(f"{name} is not a number: {value!r}")
    except (BenchError, KeyError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
