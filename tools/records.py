"""Runs too long for CI, written into records/*.txt: crossings, mismatch, range, ripple, decisions and the comparator offset."""

import argparse
import datetime
import math
import os
import re
import statistics
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import range_fit  # noqa: E402

MAIN_CONFIG = "signoff/donqs.toml"
RECORDS_CONFIG = "records/records.toml"
LIMITS = ROOT / "signoff" / "donqs.limits.toml"
RUNS = ROOT / "build" / "records"
SIGNOFF = "signoff"

CROSSING_CORNERS = ["ss_cold_hv", "ss_hot_lv", "ff_cold_hv", "ff_hot_lv", "ss_cold_rc_low", "ff_hot_rc_high"]
CROSSING_BENCHES = ["stability", "noise", "amps_tran", "bias_dc", "core_tran", "drivers_tran", "decide", "held"]
MISMATCH_RUNS = [("ss_cold", 24, 0), ("ff_hot", 24, 0), ("tt", 72, 0)]
ROW_SAMPLES = 24
RANGE_CORNERS = ["ss_cold", "ff_hot", "ss_hot_lv", "ff_hot_lv"]
RIPPLE_CORNERS = ["tt", "ss_cold", "ff_hot"]
# each case is one --at of bench/ripple.sp; the first is the reference
RIPPLE_CASES = [("reference", None), ("10 mV at 100 kHz", "ripple_frequency=100k"),
                ("10 mV at 1 MHz", "ripple_frequency=1meg"), ("vcalh +10 mV", "vcalh_step=10m")]
RIPPLE_WINDOWS = 5
VCALH_STEP_MV = 10
VCALH_WINDOW = 3
PATHS = ["ota1", "ota2", "networks", "phases", "bias", "core", "all"]
DECISION_CORNERS = ["tt", "ss_cold", "ff_hot"]
DECISION_SEEDS = 8
# strobe_steps of the threshold search: 0 is ngspice's own step control, 1 the breakpoints at the latch
DECISION_WAYS = [("old", 0), ("new", 1)]
THRESHOLD_FIGURES = ["error_1p5_fc", "error_3p0_fc", "threshold_1p5_fc", "threshold_3p0_fc", "gain_mv_fc", "trials"]
# each run is CORNER:SAMPLES with :schematic for the schematic core; the drawn core is extracted
OFFSET_RUNS = [("tt", 50, "extracted"), ("tt", 50, "schematic"), ("ss_cold", 50, "extracted"), ("ff_hot", 50, "extracted")]
OFFSET_RESOLUTION_MV = 0.02
# the error budget's charge gain, (C1/Cfb)/Cf
BUDGET_GAIN_MV_FC = 12.31

ROW_LINE = re.compile(r"^row (?P<name>[\w.+-]+), (?P<status>[a-z ]+?)(?: on the schematic)?: (?P<rest>.*)$")
STATUSES = ("met", "missed", "measured", "not measured")
NUMBER = r"[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?"
THRESHOLD_LINE = re.compile(rf"^threshold_fc = ({NUMBER})\s*$")
FIGURE_LINE = re.compile(rf"^(\w+) = ({NUMBER})\s*$")
CHARGE_GAIN_LINE = re.compile(rf"^reference: charge gain ({NUMBER}) mV/fC")


class RecordError(RuntimeError):
    pass


# Reading signoff sim's output


@dataclass
class Row:
    name: str
    status: str
    text: str


@dataclass
class Run:
    """One signoff sim of one bench at one corner."""

    bench: str
    corner: str
    returncode: int
    summary: str = ""
    rows: list = field(default_factory=list)
    fault: str = ""


def parse_sim(text, bench, corner, returncode):
    """Summary and row verdicts of signoff sim's output for one bench at one corner."""
    run = Run(bench, corner, returncode)
    prefix = f"{bench} {corner}: "
    summaries = [line[len(prefix):] for line in text.splitlines() if line.startswith(prefix)]
    for line in text.splitlines():
        if line.startswith("row "):
            match = ROW_LINE.match(line)
            if not match or match["status"] not in STATUSES:
                raise RecordError(f"unreadable row line: '{line}'")
            run.rows.append(Row(match["name"], match["status"], match["rest"]))
    if len(summaries) != 1:
        run.fault = f"signoff sim printed {len(summaries)} summary lines for {bench} at {corner}" + (
            f" (exit {returncode}): {last_words(text)}" if not summaries else ""
        )
        return run
    run.summary = summaries[0]
    if returncode not in (0, 1):
        run.fault = f"signoff sim exited with {returncode}: {last_words(text)}"
    elif any(row.status == "not measured" for row in run.rows):
        run.fault = "; ".join(f"{row.name}: {row.text}" for row in run.rows if row.status == "not measured")
    elif returncode == 1 and not any(row.status == "missed" for row in run.rows):
        # a run that broke, with no row to say so; its summary holds the cause
        run.fault = run.summary
    return run


def last_words(text):
    lines = [line for line in text.strip().splitlines() if line.strip()]
    return lines[-1] if lines else "no output"


def typical_only_rows(limits_text):
    """Rows that the specification limits at some corners only, with those corners."""
    table = tomllib.loads(limits_text)
    return {row["name"]: row["corners"] for row in table.get("spec", []) if "corners" in row}


def stretch_rows(limits_text):
    return {row["name"] for row in tomllib.loads(limits_text).get("spec", []) if row.get("stretch")}


def verdict_lines(run, limited, stretch):
    """PASS, FAIL or INFO for each row of a run, or the run's failure."""
    if run.fault:
        return [f"RUN FAILED  {run.fault}"]
    lines = []
    for row in run.rows:
        if row.name in limited and run.corner not in limited[row.name]:
            word = "INFO"
            note = f"  (the specification's limit applies at {', '.join(limited[row.name])} only)"
        elif row.name in stretch:
            word, note = "INFO", "  (stretch row, printed only)"
        elif row.status == "met":
            word, note = "PASS", ""
        elif row.status == "missed":
            word, note = "FAIL", ""
        else:
            word, note = "INFO", "  (no limit)"
        lines.append(f"{word:<5} {row.name}: {row.text}{note}")
    return lines or ["INFO  no row of the specification uses this bench"]


# Mismatch samples


def sample_folder(corner, seed):
    return f"{corner}_sample_{seed}"


def sample_seeds(count, draw=0):
    """The seeds of signoff sim --samples COUNT [--seed DRAW]: 1 to COUNT, or DRAW x 10000 + 1 on."""
    first = draw * 10000 + 1 if draw else 1
    return list(range(first, first + count))


def read_threshold(text):
    """The one threshold_fc a spread run printed."""
    values = [float(match[1]) for match in map(THRESHOLD_LINE.match, text.splitlines()) if match]
    if len(values) != 1:
        raise RecordError(f"{len(values)} lines 'threshold_fc = number', one was expected")
    if math.isnan(values[0]) or math.isinf(values[0]):
        raise RecordError("threshold_fc is not finite")
    return values[0]


def spread(samples):
    """Statistics of {seed: threshold}; samples more than 3 sigma from the mean are named."""
    if len(samples) < 2:
        raise RecordError(f"{len(samples)} samples, a sigma needs at least 2")
    values = list(samples.values())
    mean, sigma = statistics.fmean(values), statistics.stdev(values)
    low = min(samples, key=lambda seed: (samples[seed], seed))
    high = max(samples, key=lambda seed: (samples[seed], -seed))
    outliers = sorted(seed for seed, value in samples.items() if sigma > 0 and abs(value - mean) > 3 * sigma)
    return {"count": len(values), "mean": mean, "sigma": sigma, "min": (low, samples[low]),
            "max": (high, samples[high]), "outliers": outliers}


def spread_lines(label, samples):
    found = spread(samples)
    lines = [
        f"{label}: {found['count']} samples, mean {found['mean']:.4f} fC, sigma {found['sigma']:.4f} fC, "
        f"minimum {found['min'][1]:.4f} fC (seed {found['min'][0]}), maximum {found['max'][1]:.4f} fC (seed {found['max'][0]})"
    ]
    for seed in found["outliers"]:
        distance = (samples[seed] - found["mean"]) / found["sigma"]
        lines.append(f"  seed {seed} is {distance:+.2f} sigma from the mean ({samples[seed]:.4f} fC)")
    if not found["outliers"]:
        lines.append("  no sample is more than 3 sigma from the mean")
    return lines


# Running


def netlists(config_text):
    """Which blocks a configuration simulates from a drawn layout, and which from schematics."""
    config = tomllib.loads(config_text)
    cells = config.get("library", {}).get("cells", [])
    if not cells:
        raise RecordError("the configuration lists no cells")
    default = config["library"].get("parasitics", "c")
    drawn = {}
    for cell in config.get("cell", []):
        if cell.get("layout"):
            drawn[cell["name"]] = cell.get("parasitics", default)
    kinds = {"c": "capacitance only", "rc": "resistance and capacitance"}
    parts = [f"{name} extracted from its layout ({kinds.get(drawn[name], drawn[name])})" for name in cells if name in drawn]
    schematic = [name for name in cells if name not in drawn]
    if schematic:
        parts.append(f"{', '.join(schematic)} from the schematic")
    return "netlists: " + "; ".join(parts)


def header(target, command, config):
    commit = git("rev-parse", "HEAD").strip()
    changed = source_changes(git("status", "--porcelain", "--untracked-files=no"))
    when = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return [
        f"# Generated by make {target} ({command}); rerun the target rather than edit this file.",
        f"date: {when}",
        f"commit: {commit}" + (f" with uncommitted changes to {', '.join(changed)}" if changed else ""),
        netlists((ROOT / config).read_text()),
        "",
    ]


def source_changes(porcelain):
    """Tracked files changed since the commit, other than the records themselves."""
    paths = [line[3:] for line in porcelain.splitlines() if len(line) > 3]
    return [path for path in paths if not (path.startswith("records/") and path.endswith(".txt"))]


def git(*words):
    done = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True, check=False)
    if done.returncode != 0:
        raise RecordError(f"git {' '.join(words)} failed: {done.stderr.strip()}")
    return done.stdout


def simulate(config, bench, corner, out, samples=None, cores=1, draw=0, extra=()):
    command = [SIGNOFF, "sim", config, bench, "--corner", corner, "--out", str(out), "-j", str(cores), *extra]
    if samples:
        command += ["--samples", str(samples)]
    if draw:
        command += ["--seed", str(draw)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, check=False)
    (Path(out).parent / f"{Path(out).name}.out").write_text(done.stdout + done.stderr)
    return done.stdout + done.stderr, done.returncode


def write(path, lines):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    print(f"wrote {path.relative_to(ROOT)}")


def crossings(args):
    limits = LIMITS.read_text()
    limited, stretch = typical_only_rows(limits), stretch_rows(limits)
    corners = tomllib.loads((ROOT / RECORDS_CONFIG).read_text())["corner"]
    described = {corner["name"]: corner for corner in corners}
    jobs = [(bench, corner) for corner in args.corners for bench in args.benches]
    RUNS.mkdir(parents=True, exist_ok=True)

    def one(job):
        bench, corner = job
        out = RUNS / "crossings" / f"{bench}_{corner}"
        text, code = simulate(RECORDS_CONFIG, bench, corner, out)
        try:
            return parse_sim(text, bench, corner, code)
        except RecordError as error:
            return Run(bench, corner, code, fault=str(error))

    with ThreadPoolExecutor(max_workers=args.cores) as pool:
        runs = list(pool.map(one, jobs))
    lines = header("crossings", "tools/records.py crossings", RECORDS_CONFIG)
    lines += [f"benches: {', '.join(args.benches)}", f"corners: {', '.join(args.corners)}", ""]
    failed = 0
    for corner in args.corners:
        entry = described[corner]
        lines.append(f"== {corner}: {entry['process']}, {entry['vdd']} V, {entry['temp']} C, "
                     f"res {entry['res']}, cap {entry['cap']}")
        for run in (run for run in runs if run.corner == corner):
            verdicts = verdict_lines(run, limited, stretch)
            failed += sum(line.startswith(("FAIL", "RUN FAILED")) for line in verdicts)
            lines.append(f"{run.bench}: {run.summary or '(no figures)'}")
            lines += [f"  {line}" for line in verdicts]
        lines.append("")
    lines.append(f"{failed} failures" if failed else "no failures")
    write(ROOT / "records" / "crossings.txt", lines)
    return 1 if failed else 0


def mismatch(args):
    failed = 0
    for corner, count, draw in args.runs:
        name = f"{corner}_draw{draw}" if draw else corner
        lines = header("mismatch", f"tools/records.py mismatch --runs {corner}:{count}" + (f":{draw}" if draw else ""),
                       MAIN_CONFIG)
        lines.append("The threshold is the 3.0 fC search of the spread bench, one sample a seed.")
        lines.append("")
        out = RUNS / "mismatch" / name
        text, code = simulate(MAIN_CONFIG, "spread", corner, out, samples=count, cores=args.cores, draw=draw)
        seeds = sample_seeds(count, draw)
        samples, failures = {}, []
        for seed in seeds:
            log = out / "spec" / "spread" / sample_folder(corner, seed) / "command.log"
            try:
                samples[seed] = read_threshold(log.read_text())
            except (RecordError, OSError) as error:
                failures.append(f"seed {seed}: {error}")
        lines.append(f"== {corner}, seeds {seeds[0]} to {seeds[-1]}, signoff sim exit {code}")
        lines += [f"seed {seed:6d}  {value:.4f} fC" for seed, value in sorted(samples.items())]
        lines += [f"RUN FAILED  {failure}" for failure in failures]
        run_failed = len(failures) + (code not in (0, 1))
        try:
            lines += spread_lines(f"{corner}, all", samples)
            if not draw and count > ROW_SAMPLES:
                lines += spread_lines(f"{corner}, seeds 1 to {ROW_SAMPLES} (the row's samples)",
                                      {seed: value for seed, value in samples.items() if seed <= ROW_SAMPLES})
                lines += spread_lines(f"{corner}, seeds {ROW_SAMPLES + 1} to {count} (the tail)",
                                      {seed: value for seed, value in samples.items() if seed > ROW_SAMPLES})
        except RecordError as error:
            lines.append(f"RUN FAILED  statistics: {error}")
            run_failed += 1
        if failures:
            lines.append(f"  {len(failures)} of {count} samples gave no threshold; the statistics above leave them out")
        lines.append("")
        lines.append(f"{run_failed} failures" if run_failed else "no failures")
        write(ROOT / "records" / f"mismatch_{name}.txt", lines)
        failed += run_failed
    return 1 if failed else 0


def range_record(args):
    lines = header("range", "tools/records.py range", RECORDS_CONFIG)
    lines.append("vint is read 2 us after a charge step into the released integrator (bench/range.sp); the move is")
    lines.append("vint less its level just before the step, and the line is the least-squares fit of the move.")
    lines.append("")
    RUNS.mkdir(parents=True, exist_ok=True)

    def one(corner):
        out = RUNS / "range" / corner
        text, code = simulate(RECORDS_CONFIG, "range", corner, out)
        return corner, text, code, out

    failed = 0
    with ThreadPoolExecutor(max_workers=args.cores) as pool:
        results = list(pool.map(one, args.corners))
    for corner, text, code, out in results:
        lines.append(f"== {corner}, signoff sim exit {code}")
        try:
            run = parse_sim(text, "range", corner, code)
            if run.fault:
                raise RecordError(run.fault)
            points = range_fit.read_points((out / "spec" / "range" / corner / "run.log").read_text())
            figures = range_fit.fit(points)
        except (RecordError, range_fit.RangeError, OSError) as error:
            lines += [f"RUN FAILED  {error}", ""]
            failed += 1
            continue
        slope, intercept = range_fit.line_fit([point[0] for point in points], [point[3] for point in points])
        lines.append(f"{'charge fC':>10} {'vint V':>10} {'before V':>10} {'move mV':>10} {'off line mV':>12}")
        for charge, vint, baseline, move in points:
            lines.append(f"{charge:10.1f} {vint:10.5f} {baseline:10.5f} {move:10.3f} {move - (slope * charge + intercept):12.3f}")
        lines.append(f"gain near zero (within {range_fit.NEAR_ZERO_FC:g} fC): {figures['gain_mv_fc']:.4f} mV/fC")
        lines.append(f"gain of the line over the range: {figures['line_gain_mv_fc']:.4f} mV/fC")
        lines.append(f"worst deviation from the line: {figures['deviation_mv']:.3f} mV, "
                     f"{figures['deviation_fc']:.3f} fC, at {figures['deviation_at_fc']:g} fC")
        lines.append("")
    lines.append(f"{failed} failures" if failed else "no failures")
    write(ROOT / "records" / "range.txt", lines)
    return 1 if failed else 0


# Ripple and supply paths


def read_figures(text, names):
    """The figures that a deck echoed as "name = number", one of each name asked for."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match and match[1] in names:
            if match[1] in found:
                raise RecordError(f"{match[1]} was printed twice")
            found[match[1]] = float(match[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise RecordError(f"no figure {', '.join(missing)}")
    for name, value in found.items():
        if math.isnan(value) or math.isinf(value):
            raise RecordError(f"{name} is not finite")
    return found


def differences(text):
    """V(Cs) - V(C2) at the latch of data windows 1 to 5, mV."""
    names = [f"difference_{window}_mv" for window in range(1, RIPPLE_WINDOWS + 1)]
    figures = read_figures(text, names)
    return [figures[name] for name in names]


def charge_gain(reference):
    """mV/fC from the reference run: 4.0 fC in window 2 against 3.0 fC in window 1."""
    gain = reference[1] - reference[0]
    if gain <= 0:
        raise RecordError(f"charge gain of {gain:.4g} mV/fC in the reference run")
    return gain


def threshold_shifts(reference, disturbed):
    """Threshold shift of each window against the same window of the reference run, fC."""
    if len(reference) != len(disturbed):
        raise RecordError(f"{len(disturbed)} windows against {len(reference)} in the reference")
    gain = charge_gain(reference)
    return [-(moved - kept) / gain for kept, moved in zip(reference, disturbed)]


def worst_shift(shifts):
    """The window (from 1) with the largest shift in size, and that shift; the first on a tie."""
    if not shifts:
        raise RecordError("no windows")
    window = max(range(len(shifts)), key=lambda index: (abs(shifts[index]), -index))
    return window + 1, shifts[window]


def run_log(out, pattern="spec/*/*/run.log"):
    """The run.log of the one run under OUT that PATTERN matches."""
    logs = sorted(Path(out).glob(pattern))
    if len(logs) != 1:
        raise RecordError(f"{len(logs)} run logs under {out}, one was expected")
    return logs[0].read_text()


def ripple(args):
    lines = header("ripple", "tools/records.py ripple", RECORDS_CONFIG)
    lines.append("bench/ripple.sp runs one master period with 3.0 fC at R + 1.0 us in data windows 1 and 3 to 5")
    lines.append("and 4.0 fC in window 2. A shift is the threshold change of a window against the same window")
    lines.append("of the reference run, in fC, with the reference run's charge gain. The vcalh case steps vcalh")
    lines.append(f"by {VCALH_STEP_MV} mV at R + 2.0 us of window {VCALH_WINDOW} and leaves it there. The supply paths are")
    lines.append("bench/block/supply_paths.sp, fC at the threshold per mV of one block's supply at 20 kHz.")
    lines.append("")
    RUNS.mkdir(parents=True, exist_ok=True)
    jobs = [(corner, label, at) for corner in args.corners for label, at in RIPPLE_CASES]
    jobs += [(corner, "paths", None) for corner in args.corners]

    def one(job):
        corner, label, at = job
        bench = "supply_paths" if label == "paths" else "ripple"
        name = f"{bench}_{corner}" + (f"_{at.replace('=', '_')}" if at else "")
        out = RUNS / "ripple" / name
        command = [SIGNOFF, "sim", RECORDS_CONFIG, bench, "--corner", corner, "--out", str(out), "-j", "1"]
        if at:
            command += ["--at", at]
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, check=False)
        (out.parent / f"{name}.out").write_text(done.stdout + done.stderr)
        if done.returncode not in (0, 1):
            return job, None, f"signoff sim exited with {done.returncode}: {last_words(done.stdout + done.stderr)}"
        try:
            return job, run_log(out), ""
        except (RecordError, OSError) as error:
            return job, None, f"{error}: {last_words(done.stdout + done.stderr)}"

    with ThreadPoolExecutor(max_workers=args.cores) as pool:
        results = {job[:2]: (text, fault) for job, text, fault in pool.map(one, jobs)}
    failed = 0
    for corner in args.corners:
        lines.append(f"== {corner}")
        text, fault = results[(corner, "reference")]
        try:
            if fault:
                raise RecordError(fault)
            reference = differences(text)
            held = read_figures(text, ["ccal_ff", "vmid_held_droop_uv", "vhold_droop_uv"])
            ccal_ff = held["ccal_ff"]
            lines.append(f"reference: charge gain {charge_gain(reference):.3f} mV/fC, Ccal {ccal_ff:.2f} fF")
            lines.append(f"reference: from the threshold window's sample to window {RIPPLE_WINDOWS}'s, vmid_held moved "
                         f"{held['vmid_held_droop_uv']:+.2f} uV and vhold {held['vhold_droop_uv']:+.2f} uV")
        except RecordError as error:
            lines.append(f"RUN FAILED  reference: {error}")
            failed += 1
            reference = None
        for label, _ in RIPPLE_CASES[1:]:
            text, fault = results[(corner, label)]
            try:
                if fault:
                    raise RecordError(fault)
                if reference is None:
                    raise RecordError("no reference run to compare with")
                shifts = threshold_shifts(reference, differences(text))
            except RecordError as error:
                lines.append(f"RUN FAILED  {label}: {error}")
                failed += 1
                continue
            listed = ", ".join(f"{shift:+.4f}" for shift in shifts)
            if label.startswith("vcalh"):
                moved = shifts[VCALH_WINDOW - 1]
                expected = ccal_ff * VCALH_STEP_MV * 1e-3
                lines.append(f"{label}: shifts in windows 1 to {RIPPLE_WINDOWS} {listed} fC; window {VCALH_WINDOW} moved "
                             f"{abs(moved) / VCALH_STEP_MV:.4f} fC per mV against Ccal x step = {expected:.4f} fC")
            else:
                window, shift = worst_shift(shifts)
                lines.append(f"{label}: shifts in windows 1 to {RIPPLE_WINDOWS} {listed} fC; worst {shift:+.4f} fC in window {window}")
        text, fault = results[(corner, "paths")]
        try:
            if fault:
                raise RecordError(fault)
            paths = read_figures(text, [f"fc_per_mv_{path}" for path in PATHS])
            lines.append("supply paths, fC per mV: " + ", ".join(f"{path} {paths[f'fc_per_mv_{path}']:.5f}" for path in PATHS))
        except RecordError as error:
            lines.append(f"RUN FAILED  supply paths: {error}")
            failed += 1
        lines.append("")
    lines.append(f"{failed} failures" if failed else "no failures")
    write(ROOT / "records" / "ripple.txt", lines)
    return 1 if failed else 0


# Decisions with the old and the new step control


def timed(command):
    """Output, exit code and CPU seconds (user and system, with every process it waited for) of a command."""
    with subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True) as process:
        output = process.stdout.read()
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    return output, process.returncode, usage.ru_utime + usage.ru_stime


def command_log(out, bench, pattern):
    """The command.log of the one run of BENCH under OUT whose folder matches PATTERN (a glob, or a
    compiled regular expression that must match a whole folder name)."""
    if isinstance(pattern, str):
        logs = sorted(Path(out).glob(f"spec/{bench}/{pattern}/command.log"))
    else:
        logs = sorted(log for log in Path(out).glob(f"spec/{bench}/*/command.log") if pattern.fullmatch(log.parent.name))
    if len(logs) != 1:
        raise RecordError(f"{len(logs)} command logs of {bench} matching {pattern} under {out}, one was expected")
    return logs[0].read_text()


def seed_folder(seed):
    """The run folder of one seed, wherever signoff puts the --at part of its name."""
    return re.compile(rf"(?:.*_)?sample_{seed}(?:_.*)?")


def difference_line(label, old, new, digits=4):
    return f"{label}: old {old:+.{digits}f}, new {new:+.{digits}f}, new - old {new - old:+.{digits}f}"


def decisions(args):
    lines = header("decisions", "tools/records.py decisions", MAIN_CONFIG)
    lines.append("Each case runs twice: old with ngspice's own step control at the latch (--at strobe_steps=0),")
    lines.append("new with breakpoints every 0.03 ns from 0.5 to 4.5 ns after each judged latch's clock edge")
    lines.append("(--at strobe_steps=1). The threshold bench searches to 0.05 fC, so a difference below that")
    lines.append("is within one step of the search. CPU is user and system time of the signoff sim run.")
    lines.append("")
    RUNS.mkdir(parents=True, exist_ok=True)
    jobs = [("threshold", corner, way, steps) for corner in args.corners for way, steps in DECISION_WAYS]
    jobs += [("spread", "tt", way, steps) for way, steps in DECISION_WAYS] if args.seeds else []

    def one(job):
        bench, corner, way, steps = job
        out = RUNS / "decisions" / f"{bench}_{corner}_{way}"
        command = [SIGNOFF, "sim", MAIN_CONFIG, bench, "--corner", corner, "--out", str(out), "--at", f"strobe_steps={steps}"]
        if bench == "spread":
            command += ["--samples", str(args.seeds), "-j", str(args.cores)]
        else:
            command += ["-j", "1"]
        text, code, cpu = timed(command)
        (out.parent / f"{out.name}.out").write_text(text)
        return job, out, code, cpu, text

    # the spread runs take the cores themselves, so they run one after the other, after the rest
    with ThreadPoolExecutor(max_workers=args.cores) as pool:
        results = {job[:3]: result for job, *result in pool.map(one, [job for job in jobs if job[0] == "threshold"])}
    for job in (job for job in jobs if job[0] == "spread"):
        _, *result = one(job)
        results[job[:3]] = result

    failed = 0
    lines.append("== threshold bench (fC, and CPU seconds)")
    for corner in args.corners:
        found = {}
        for way, _ in DECISION_WAYS:
            out, code, cpu, text = results[("threshold", corner, way)]
            try:
                if code not in (0, 1):
                    raise RecordError(f"signoff sim exited with {code}: {last_words(text)}")
                found[way] = (read_figures(command_log(out, "threshold", f"{corner}*"), THRESHOLD_FIGURES), cpu)
            except (RecordError, OSError) as error:
                lines.append(f"RUN FAILED  threshold at {corner}, {way}: {error}")
                failed += 1
        if len(found) < len(DECISION_WAYS):
            continue
        (old, old_cpu), (new, new_cpu) = found["old"], found["new"]
        for name in ("error_1p5_fc", "error_3p0_fc"):
            lines.append(difference_line(f"{corner} {name}", old[name], new[name]))
        lines.append(f"{corner} trials: old {old['trials']:.0f}, new {new['trials']:.0f}; charge gain {old['gain_mv_fc']:.3f} "
                     f"and {new['gain_mv_fc']:.3f} mV/fC; CPU old {old_cpu:.0f} s, new {new_cpu:.0f} s")
    lines.append("")

    if args.seeds:
        seeds = sample_seeds(args.seeds)
        lines.append(f"== spread bench at tt, seeds {seeds[0]} to {seeds[-1]} (fC)")
        thresholds = {}
        for way, _ in DECISION_WAYS:
            out, code, cpu, text = results[("spread", "tt", way)]
            thresholds[way] = {}
            lines.append(f"{way}: signoff sim exit {code}, CPU {cpu:.0f} s for {args.seeds} samples")
            for seed in seeds:
                try:
                    thresholds[way][seed] = read_threshold(command_log(out, "spread", seed_folder(seed)))
                except (RecordError, OSError) as error:
                    lines.append(f"RUN FAILED  spread seed {seed}, {way}: {error}")
                    failed += 1
        moves = []
        for seed in seeds:
            if all(seed in thresholds[way] for way, _ in DECISION_WAYS):
                old, new = thresholds["old"][seed], thresholds["new"][seed]
                moves.append(new - old)
                lines.append(difference_line(f"seed {seed}", old, new))
        if moves:
            lines.append(f"mean of new - old {statistics.fmean(moves):+.4f} fC, largest in size "
                         f"{max(moves, key=abs):+.4f} fC, over {len(moves)} seeds")
        lines.append("")
    lines.append(f"{failed} failures" if failed else "no failures")
    write(ROOT / "records" / "decisions.txt", lines)
    return 1 if failed else 0


# Comparator offset


def sigma_interval(sigma, count, confidence=0.95):
    """Confidence interval of a sample sigma from COUNT normal samples, chi-square by Wilson and Hilferty."""
    if count < 3:
        raise RecordError(f"{count} samples, an interval needs at least 3")
    freedom = count - 1
    normal = statistics.NormalDist()

    def chi_square(probability):
        z = normal.inv_cdf(probability)
        return freedom * (1 - 2 / (9 * freedom) + z * math.sqrt(2 / (9 * freedom))) ** 3

    tail = (1 - confidence) / 2
    return sigma * math.sqrt(freedom / chi_square(1 - tail)), sigma * math.sqrt(freedom / chi_square(tail))


def read_flip_point(text):
    """Flip point of one core_tran search in vamp's terms and at the preamplifier's inputs (Cs - C2), mV.

    The bracket must be within OFFSET_RESOLUTION_MV, and the held share of a sampled difference
    near one.
    """
    figures = read_figures(text, ["probe_ends", "offset_mv", "offset_bracket_mv", "offset_held_mv", "hold_gain"])
    if figures["probe_ends"] != 10:
        raise RecordError(f"the search's ends decided {figures['probe_ends']:g}, 10 was expected")
    if not 0 < figures["offset_bracket_mv"] <= OFFSET_RESOLUTION_MV:
        raise RecordError(f"bracket of {figures['offset_bracket_mv']:g} mV, at most {OFFSET_RESOLUTION_MV:g} mV was expected")
    if not 0.5 < figures["hold_gain"] < 1.5:
        raise RecordError(f"Cs - C2 held {figures['hold_gain']:g} of the sampled difference")
    return figures["offset_mv"], figures["offset_held_mv"]


def charge_gains(text):
    """mV/fC at each corner from the ripple record's reference runs."""
    gains, corner = {}, None
    for line in text.splitlines():
        if line.startswith("== "):
            corner = line[3:].split(",")[0].strip()
        match = CHARGE_GAIN_LINE.match(line)
        if match and corner:
            gains[corner] = float(match[1])
    return gains


def offset_lines(label, samples, held, channel_gain):
    """Statistics of the flip points in vamp's terms, in fC at the budget's gain, and of the same
    points at the preamplifier's inputs, in fC at the channel's gain (which is Cs - C2 per fC)."""
    found = spread(samples)
    low, high = sigma_interval(found["sigma"], found["count"])
    error = found["sigma"] / math.sqrt(found["count"])
    at_inputs = spread(held)
    held_low, held_high = sigma_interval(at_inputs["sigma"], at_inputs["count"])
    lines = [
        f"{label}: {found['count']} samples, mean {found['mean']:+.4f} mV (standard error {error:.4f} mV), "
        f"sigma {found['sigma']:.4f} mV, 95% interval {low:.4f} to {high:.4f} mV",
        f"  minimum {found['min'][1]:+.4f} mV (seed {found['min'][0]}), maximum {found['max'][1]:+.4f} mV (seed {found['max'][0]})",
        f"  sigma {found['sigma'] / BUDGET_GAIN_MV_FC:.4f} fC at the budget's {BUDGET_GAIN_MV_FC:g} mV/fC "
        f"({low / BUDGET_GAIN_MV_FC:.4f} to {high / BUDGET_GAIN_MV_FC:.4f} fC)",
        f"  at the preamplifier's inputs: mean {at_inputs['mean']:+.4f} mV, sigma {at_inputs['sigma']:.4f} mV, "
        f"95% interval {held_low:.4f} to {held_high:.4f} mV",
    ]
    if channel_gain:
        lines.append(f"  sigma {at_inputs['sigma'] / channel_gain:.4f} fC at the channel's {channel_gain:.3f} mV/fC "
                     f"({held_low / channel_gain:.4f} to {held_high / channel_gain:.4f} fC)")
    for seed in found["outliers"]:
        lines.append(f"  seed {seed} is {(samples[seed] - found['mean']) / found['sigma']:+.2f} sigma from the mean")
    if not found["outliers"]:
        lines.append("  no sample is more than 3 sigma from the mean")
    return lines


def offset(args):
    runs = " ".join(f"{corner}:{count}" + (":schematic" if netlist == "schematic" else "") for corner, count, netlist in args.runs)
    lines = header("comparator-offset", f"tools/records.py offset --runs {runs}", RECORDS_CONFIG)
    lines.append("The flip point is core_tran's search in data window 1 (bench/block/core_tran.sp, search_only=1):")
    lines.append("vamp's level there less its level in the threshold window at which the decision changes,")
    lines.append(f"bisected to a bracket of at most {OFFSET_RESOLUTION_MV:g} mV, one sample a seed. The same point at the")
    lines.append("preamplifier's inputs is Cs - C2 as the latch rises, the mean of the bracket's two sides. The channel's")
    lines.append("charge gain at each corner is Cs - C2 per fC in the reference run of records/ripple.txt.")
    lines.append("")
    gains = charge_gains((ROOT / "records" / "ripple.txt").read_text())
    failed = 0
    for corner, count, netlist in args.runs:
        out = RUNS / "offset" / f"{corner}_{netlist}"
        extra = ["--at", "search_only=1"] + (["--schematic"] if netlist == "schematic" else [])
        text, code = simulate(RECORDS_CONFIG, "core_tran", corner, out, samples=count, cores=args.cores, extra=extra)
        seeds = sample_seeds(count)
        samples, held, failures = {}, {}, []
        for seed in seeds:
            try:
                samples[seed], held[seed] = read_flip_point(run_log(out, f"spec/core_tran/*_sample_{seed}/run.log"))
            except (RecordError, OSError) as error:
                failures.append(f"seed {seed}: {error}")
        lines.append(f"== {corner}, {netlist} core, seeds {seeds[0]} to {seeds[-1]}, signoff sim exit {code}")
        lines.append(f"{'seed':>11}  {'vamp mV':>8}  {'inputs mV':>9}")
        lines += [f"seed {seed:6d}  {value:+8.4f}  {held[seed]:+9.4f}" for seed, value in sorted(samples.items())]
        lines += [f"RUN FAILED  {failure}" for failure in failures]
        run_failed = len(failures) + (code not in (0, 1))
        try:
            lines += offset_lines(f"{corner}, {netlist}", samples, held, gains.get(corner))
            if corner not in gains:
                lines.append(f"  no charge gain for {corner} in records/ripple.txt")
        except RecordError as error:
            lines.append(f"RUN FAILED  statistics: {error}")
            run_failed += 1
        lines.append("")
        failed += run_failed
    lines.append(f"{failed} failures" if failed else "no failures")
    write(ROOT / "records" / "comparator_offset.txt", lines)
    return 1 if failed else 0


def main(argv):
    parser = argparse.ArgumentParser(prog="records.py")
    parser.add_argument("-j", dest="cores", type=int, default=2, help="cores to use")
    targets = parser.add_subparsers(dest="target", required=True)
    crossing = targets.add_parser("crossings")
    crossing.add_argument("--corners", nargs="+", default=CROSSING_CORNERS, choices=CROSSING_CORNERS)
    crossing.add_argument("--benches", nargs="+", default=CROSSING_BENCHES, choices=CROSSING_BENCHES)
    spread_parser = targets.add_parser("mismatch")
    spread_parser.add_argument("--runs", nargs="+", type=corner_count, default=MISMATCH_RUNS,
                               help="CORNER:SAMPLES[:DRAW], for example tt:72, or tt:24:1 for seeds 10001 to 10024")
    ranged = targets.add_parser("range")
    ranged.add_argument("--corners", nargs="+", default=RANGE_CORNERS)
    rippled = targets.add_parser("ripple")
    rippled.add_argument("--corners", nargs="+", default=RIPPLE_CORNERS)
    decided = targets.add_parser("decisions")
    decided.add_argument("--corners", nargs="+", default=DECISION_CORNERS)
    decided.add_argument("--seeds", type=int, default=DECISION_SEEDS, help="spread seeds at tt, 0 for none")
    offsets = targets.add_parser("offset")
    offsets.add_argument("--runs", nargs="+", type=offset_run, default=OFFSET_RUNS,
                         help="CORNER:SAMPLES[:schematic], for example tt:50 or tt:50:schematic")
    args = parser.parse_args(argv[1:])
    try:
        return {"crossings": crossings, "mismatch": mismatch, "range": range_record, "ripple": ripple,
                "decisions": decisions, "offset": offset}[args.target](args)
    except (RecordError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1


def corner_count(word):
    words = word.split(":")
    if len(words) not in (2, 3) or not words[0] or not all(part.isdigit() for part in words[1:]) or int(words[1]) < 2:
        raise argparse.ArgumentTypeError(f"'{word}' is not CORNER:SAMPLES[:DRAW] with 2 or more samples")
    return words[0], int(words[1]), int(words[2]) if len(words) == 3 else 0


def offset_run(word):
    words = word.split(":")
    if (len(words) not in (2, 3) or not words[0] or not words[1].isdigit() or int(words[1]) < 3
            or (len(words) == 3 and words[2] != "schematic")):
        raise argparse.ArgumentTypeError(f"'{word}' is not CORNER:SAMPLES[:schematic] with 3 or more samples")
    return words[0], int(words[1]), "schematic" if len(words) == 3 else "extracted"


if __name__ == "__main__":
    sys.exit(main(sys.argv))
