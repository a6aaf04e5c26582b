"""Records on the channel model: transfer, range, packet train and noise, written into records/model_*.txt."""

import argparse
import math
import random
import re
import sys
from bisect import bisect_left, bisect_right
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "bench"))

import model  # noqa: E402
import timing  # noqa: E402
import records  # noqa: E402
from records import RecordError  # noqa: E402
from threshold import BenchError  # noqa: E402

RECORDS_CONFIG = records.RECORDS_CONFIG
MAIN_CONFIG = records.MAIN_CONFIG
RUNS = ROOT / "build" / "records" / "model"
CORNERS = ["tt", "ss_cold", "ff_hot"]

CCAL_DESIGN_FF = 25.0
TRANSFER_SETTINGS_FC = [1.5, 2.0, 3.0, 5.0, 7.5, 10.0, 15.0, 20.0]

# range: S1 opens at 1.25 us in the model testbench, so the step comes 1.0 us later, as in bench/range.sp
RANGE_STEP_NS = 2250.0
RANGE_READ_NS = 4250.0
RANGE_CORNERS = ["ss_cold", "ff_hot"]

TRAIN_RATES_HZ = [1e3, 1e4, 1e5]
TRAIN_PERIODS = 1700
TRAIN_SEED = 2026
TRAIN_SETTING_FC = 3.0
TRAIN_NEAR_FC = 1.0
TRAIN_FAR_FC = (0.1, 100.0)
TRAIN_MARGIN_FC = 0.2
ACCEPTED_NS = 3000.0
SAMPLE_NS = 4500.0

NOISE_OFFSET_FC = 0.5
NOISE_PERIODS = 500
NOISE_SEED = 7

NUMBER = r"[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?"
RELEASE = re.compile(rf"^release period (\d+) window (\d+) release_ns ({NUMBER})$")
PROBE = re.compile(rf"^probe time_ns ({NUMBER}) vint_v ({NUMBER}) vamp_v ({NUMBER})$")
ENC = re.compile(rf"(?:^|[ ,])enc_fc=({NUMBER})(?:,|$)")


# Parameters and the model at a corner


def corner_model(corner, folder):
    """The compiled model with the parameters of the block runs at the corner."""
    out = folder / f"parameters_{corner}"
    text, code = records.simulate(RECORDS_CONFIG, "model_parameters", corner, out)
    run = records.parse_sim(text, "model_parameters", corner, code)
    if run.fault:
        raise RecordError(f"block runs at {corner}: {run.fault}")
    parameter_file = out / "spec" / "model_parameters" / corner / model.PARAMETER_FILE
    try:
        parameters = model.read_parameters(parameter_file)
        work = folder / f"model_{corner}"
        work.mkdir(parents=True, exist_ok=True)
        return model.Model(work, parameter_file), parameters
    except (BenchError, OSError) as error:
        raise RecordError(f"model at {corner}: {error}") from error


def prepare(corner, folder):
    """(parameters, None) from the block runs at the corner, or (None, the failure)."""
    try:
        _, parameters = corner_model(corner, folder)
        return parameters, None
    except RecordError as error:
        return None, str(error)


def parameter_lines(corner, parameters):
    return [f"  {name} = {parameters[name]:.6g}" for name in model.PARAMETERS]


def read_releases(log):
    """{(period, window): release ns} from the model testbench's release lines."""
    releases = {}
    for line in log.splitlines():
        if line.startswith("release"):
            match = RELEASE.match(line.strip())
            if not match:
                raise RecordError(f"unreadable release line: '{line.strip()}'")
            releases[(int(match[1]), int(match[2]))] = float(match[3])
    if not releases:
        raise RecordError("the model released no window")
    return releases


def read_probes(log):
    """[(time ns, vint V, vamp V)] from the model testbench's probe lines."""
    probes = []
    for line in log.splitlines():
        if line.startswith("probe"):
            match = PROBE.match(line.strip())
            if not match:
                raise RecordError(f"unreadable probe line: '{line.strip()}'")
            probes.append(tuple(float(value) for value in match.groups()))
    return probes


# Transfer


def transfer(args):
    RUNS.mkdir(parents=True, exist_ok=True)
    lines = records.header("model-transfer", "tools/model_records.py transfer", RECORDS_CONFIG)
    lines += [
        "The model's threshold in data window 1 (event at R + 1.0 us), searched to 0.01 fC, at each setting.",
        f"The step is the setting over the design's {CCAL_DESIGN_FF:g} fF, so the target is the corner's Ccal times the step.",
        "The model's calibration charge is cal_charge_ff (in the parameters) times the step, fitted from the block",
        "runs' steps through the integrator's switches; the error is the threshold against Ccal x step.",
        "Figures come from the model, with its parameters from the block runs of bench/model.py at the corner.",
        "",
    ]

    def one(corner):
        try:
            channel, parameters = corner_model(corner, RUNS / "transfer")
            rows = []
            for setting in args.settings:
                step = setting / CCAL_DESIGN_FF
                target = parameters["ccal_ff"] * step
                found, _ = model.model_threshold(channel, target, step, label=f"t{setting:g}".replace(".", "p"))
                rows.append((setting, step, target, found))
            return corner, parameters, rows, None
        except (RecordError, BenchError, OSError) as error:
            return corner, None, None, str(error)

    failed = 0
    with ThreadPoolExecutor(max_workers=args.cores) as pool:
        results = list(pool.map(one, args.corners))
    for corner, parameters, rows, fault in results:
        lines.append(f"== {corner}")
        if fault:
            lines += [f"RUN FAILED  {fault}", ""]
            failed += 1
            continue
        lines.append("parameters:")
        lines += parameter_lines(corner, parameters)
        lines.append(f"{'setting fC':>11} {'step V':>9} {'Ccal x step fC':>15} {'threshold fC':>13} {'error fC':>9} {'error %':>8}")
        for setting, step, target, found in rows:
            lines.append(f"{setting:11.2f} {step:9.4f} {target:15.4f} {found:13.4f} {found - target:+9.4f} "
                         f"{100 * (found - target) / target:+8.2f}")
        lines.append("")
    lines.append(f"{failed} failures" if failed else "no failures")
    records.write(ROOT / "records" / "model_transfer.txt", lines)
    return 1 if failed else 0


# Range


def read_range_record(text):
    """{corner: [(charge fC, move mV)]} from the transistor range record."""
    found, corner = {}, None
    row = re.compile(rf"^\s*({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s*$")
    for line in text.splitlines():
        if line.startswith("== "):
            corner = line[3:].split(",")[0].strip()
            found[corner] = []
        elif line.startswith("RUN FAILED") and corner:
            found.pop(corner, None)
            corner = None
        elif corner and row.match(line):
            match = row.match(line)
            found[corner].append((float(match[1]), float(match[4])))
    for name, points in found.items():
        if len(points) < 5:
            raise RecordError(f"range record: {len(points)} points at {name}")
    if not found:
        raise RecordError("range record: no corner")
    return found


def range_record(args):
    RUNS.mkdir(parents=True, exist_ok=True)
    lines = records.header("model-range", "tools/model_records.py range", RECORDS_CONFIG)
    lines += [
        "vint's move 2 us after a charge step, from the transistor range record (records/range.txt, the integrator",
        "alone) against the model with its parameters from the block runs at the same corner (no leakage).",
        "",
    ]
    try:
        transistor = read_range_record((ROOT / "records" / "range.txt").read_text())
    except (RecordError, OSError) as error:
        lines += [f"RUN FAILED  {error}", "", "1 failures"]
        records.write(ROOT / "records" / "model_range.txt", lines)
        return 1

    def one(corner):
        try:
            if corner not in transistor:
                raise RecordError(f"records/range.txt has no run at {corner}")
            channel, parameters = corner_model(corner, RUNS / "range")
            points = transistor[corner]
            moves = []
            for index, (charge, _) in enumerate(points):
                events = [f"probe {RANGE_STEP_NS - 50:.1f}\n", f"at {RANGE_STEP_NS:.1f} {charge:.9g}\n",
                          f"probe {RANGE_READ_NS:.1f}\n"]
                channel.run(f"range_{index}", 0.0, events, extra=["+leakage_na=0"])
                probes = read_probes((channel.workdir / f"range_{index}.log").read_text())
                if len(probes) != 2:
                    raise RecordError(f"range at {charge:g} fC: {len(probes)} probe lines, 2 were expected")
                moves.append((probes[1][1] - probes[0][1]) * 1e3)
            return corner, parameters, points, moves, None
        except (RecordError, BenchError, OSError) as error:
            return corner, None, None, None, str(error)

    failed = 0
    with ThreadPoolExecutor(max_workers=args.cores) as pool:
        results = list(pool.map(one, args.corners))
    for corner, parameters, points, moves, fault in results:
        lines.append(f"== {corner}")
        if fault:
            lines += [f"RUN FAILED  {fault}", ""]
            failed += 1
            continue
        gain = parameters["integrator_gain_mv_per_fc"]
        lines.append(f"model: integrator_gain_mv_per_fc = {gain:.5g}, range {parameters['integrator_low_v']:.4g} to "
                     f"{parameters['integrator_high_v']:.4g} V")
        lines.append(f"{'charge fC':>10} {'transistor mV':>14} {'model mV':>10} {'model - transistor mV':>22} {'in fC':>8}")
        worst = (0.0, 0.0)
        for (charge, measured), modelled in zip(points, moves):
            difference = modelled - measured
            worst = max(worst, (abs(difference), charge))
            lines.append(f"{charge:10.1f} {measured:14.3f} {modelled:10.3f} {difference:22.3f} {difference / gain:8.3f}")
        worst_difference = next(m - t for (c, t), m in zip(points, moves) if c == worst[1])
        lines.append(f"worst difference: {worst_difference:.3f} mV ({worst_difference / gain:.3f} fC) at {worst[1]:g} fC")
        lines.append("")
    lines.append(f"{failed} failures" if failed else "no failures")
    records.write(ROOT / "records" / "model_range.txt", lines)
    return 1 if failed else 0


# Packet train


def packet_train(rate_hz, span_ns, seed, threshold_fc):
    """Seeded Poisson arrivals [(time ns, charge fC)]: half near the threshold, half log-uniform far from it."""
    generator = random.Random(seed)
    events, time = [], 0.0
    while True:
        time += generator.expovariate(rate_hz) * 1e9
        if time >= span_ns:
            return events
        if generator.random() < 0.5:
            charge = threshold_fc + generator.uniform(-TRAIN_NEAR_FC, TRAIN_NEAR_FC)
        else:
            charge = math.exp(generator.uniform(math.log(TRAIN_FAR_FC[0]), math.log(TRAIN_FAR_FC[1])))
        events.append((time, charge))


@dataclass
class TrainCount:
    windows: int = 0
    events: int = 0
    outside: int = 0
    disturbed: int = 0
    ideal_hits: int = 0
    wrong: int = 0
    wrong_clean: int = 0
    wrong_clean_margin: int = 0
    wrong_disturbed: int = 0


def judge_train(events, releases, decisions, threshold_fc, margin_fc=TRAIN_MARGIN_FC):
    """Wrong decisions against the charge that arrived in each data window's accepted interval.

    A window is disturbed when an event landed between the previous sample and its release, after
    its accepted interval and before its sample, or anywhere from the last sample of the previous
    master period to the sample of its own threshold window.
    """
    times = [time for time, _ in events]
    if times != sorted(times):
        raise RecordError("events are not in time order")
    count = TrainCount(events=len(events))
    periods = sorted({period for period, _ in releases})
    accepted_events = 0
    previous_sample = -math.inf
    for period in periods:
        windows = sorted(window for p, window in releases if p == period)
        if windows[0] != 0:
            raise RecordError(f"period {period} has no threshold window")
        threshold_sample = releases[(period, 0)] + SAMPLE_NS
        period_disturbed = bisect_right(times, threshold_sample) - bisect_right(times, previous_sample) > 0
        previous_sample = threshold_sample
        for window in windows[1:]:
            release = releases[(period, window)]
            if (period, window) not in decisions:
                previous_sample = release + SAMPLE_NS
                continue
            start, end = bisect_left(times, release), bisect_right(times, release + ACCEPTED_NS)
            charge = sum(events[index][1] for index in range(start, end))
            accepted_events += end - start
            before = bisect_left(times, release) - bisect_right(times, previous_sample)
            after = bisect_right(times, release + SAMPLE_NS) - bisect_right(times, release + ACCEPTED_NS)
            disturbed = period_disturbed or before > 0 or after > 0
            ideal = charge > threshold_fc
            hit = decisions[(period, window)][1]
            count.windows += 1
            count.disturbed += disturbed
            count.ideal_hits += ideal
            if hit != ideal:
                count.wrong += 1
                if disturbed:
                    count.wrong_disturbed += 1
                else:
                    count.wrong_clean += 1
                    if abs(charge - threshold_fc) > margin_fc:
                        count.wrong_clean_margin += 1
            previous_sample = release + SAMPLE_NS
    last_sample = previous_sample
    judged = [time for time in times if time <= last_sample]
    count.events = len(judged)
    count.outside = len(judged) - accepted_events
    return count


def train(args):
    RUNS.mkdir(parents=True, exist_ok=True)
    lines = records.header("model-train", "tools/model_records.py train", RECORDS_CONFIG)
    lines += [
        f"A seeded Poisson packet train (seed {TRAIN_SEED} plus the rate in kHz) on the model at the {TRAIN_SETTING_FC:g} fC",
        f"setting with 1 nA of leakage, {TRAIN_PERIODS} master periods a rate. Half the packets are uniform within",
        f"{TRAIN_NEAR_FC:g} fC of the threshold, half log-uniform from {TRAIN_FAR_FC[0]:g} to {TRAIN_FAR_FC[1]:g} fC. A decision is",
        f"wrong when it differs from the charge of the window's accepted interval (R to R + {ACCEPTED_NS / 1000:g} us) against",
        "Ccal x step. A window is disturbed when a packet landed outside the accepted intervals where it can",
        "reach that window's decision (see tools/model_records.py, judge_train). Figures come from the model.",
        "",
    ]
    folder = RUNS / "train"

    # one set of block runs a corner, shared by its rates
    with ThreadPoolExecutor(max_workers=args.cores) as pool:
        prepared = dict(zip(args.corners, pool.map(lambda corner: prepare(corner, folder), args.corners)))
    jobs = [(corner, rate) for corner in args.corners for rate in args.rates]

    def one(job):
        corner, rate = job
        try:
            parameters, fault = prepared[corner]
            if fault:
                raise RecordError(fault)
            work = folder / f"{corner}_{rate:g}"
            work.mkdir(parents=True, exist_ok=True)
            channel = model.Model(work, folder / f"parameters_{corner}" / "spec" / "model_parameters" / corner
                                  / model.PARAMETER_FILE)
            step = TRAIN_SETTING_FC / CCAL_DESIGN_FF
            threshold_fc = parameters["ccal_ff"] * step
            span_ns = TRAIN_PERIODS * timing.MASTER_PERIOD * 1e9
            events = packet_train(rate, span_ns, TRAIN_SEED + int(rate / 1000), threshold_fc)
            text = [f"at {time:.3f} {charge:.6f}\n" for time, charge in events]
            decisions = channel.run("train", step, text, periods=TRAIN_PERIODS)
            releases = read_releases((channel.workdir / "train.log").read_text())
            return job, threshold_fc, judge_train(events, releases, decisions, threshold_fc), None
        except (RecordError, BenchError, OSError) as error:
            return job, None, None, str(error)

    failed = 0
    with ThreadPoolExecutor(max_workers=args.cores) as pool:
        results = list(pool.map(one, jobs))
    lines.append(f"{'corner':>8} {'rate kHz':>9} {'windows':>8} {'events':>7} {'outside %':>10} {'disturbed':>10} "
                 f"{'ideal hits':>11} {'wrong':>6} {'clean':>6} {'clean >0.2fC':>13} {'disturbed':>10}")
    total_windows = 0
    for (corner, rate), threshold_fc, count, fault in results:
        if fault:
            lines.append(f"RUN FAILED  {corner} at {rate / 1e3:g} kHz: {fault}")
            failed += 1
            continue
        total_windows += count.windows
        outside = 100 * count.outside / count.events if count.events else 0.0
        lines.append(f"{corner:>8} {rate / 1e3:9g} {count.windows:8d} {count.events:7d} {outside:10.2f} {count.disturbed:10d} "
                     f"{count.ideal_hits:11d} {count.wrong:6d} {count.wrong_clean:6d} {count.wrong_clean_margin:13d} "
                     f"{count.wrong_disturbed:10d}")
    lines += ["", "wrong: all wrong decisions; clean: in undisturbed windows; clean >0.2fC: of those, with the accepted",
              "charge more than 0.2 fC from the threshold; disturbed: in disturbed windows.",
              f"data windows in all: {total_windows}", ""]
    lines.append(f"{failed} failures" if failed else "no failures")
    records.write(ROOT / "records" / "model_train.txt", lines)
    return 1 if failed else 0


# Noise


def read_enc(text, corner):
    """enc_fc from the noise bench's summary line in signoff sim's output."""
    prefix = f"noise {corner}: "
    summaries = [line[len(prefix):] for line in text.splitlines() if line.startswith(prefix)]
    if len(summaries) != 1:
        raise RecordError(f"{len(summaries)} noise summary lines at {corner}, one was expected")
    match = ENC.search(summaries[0])
    if not match:
        raise RecordError(f"no enc_fc in the noise summary at {corner}: '{summaries[0]}'")
    value = float(match[1])
    if not value > 0 or math.isinf(value):
        raise RecordError(f"enc_fc {value} at {corner} is not a positive number")
    return value


def gaussian_error_rate(distance_fc, sigma_fc):
    """Probability that Gaussian noise of sigma_fc carries a decision across distance_fc."""
    return 0.5 * math.erfc(distance_fc / (sigma_fc * math.sqrt(2)))


def noise(args):
    RUNS.mkdir(parents=True, exist_ok=True)
    lines = records.header("model-noise", "tools/model_records.py noise", RECORDS_CONFIG)
    lines += [
        f"The error rate {NOISE_OFFSET_FC:g} fC either side of the model's own threshold at the 3.0 fC setting, with",
        "seeded Gaussian noise added to every decision, sized from the noise bench's enc_fc at the corner (run",
        "here). The noise is an estimate: enc_fc is itself an estimate from .noise, and the model draws it",
        "afresh at each decision, where part of it is really held on C2 for a master period.",
        "",
    ]

    def one(corner):
        try:
            out = RUNS / "noise" / f"noise_{corner}"
            text, code = records.simulate(MAIN_CONFIG, "noise", corner, out)
            run = records.parse_sim(text, "noise", corner, code)
            if run.fault:
                raise RecordError(f"noise bench at {corner}: {run.fault}")
            enc = read_enc(text, corner)
            channel, parameters = corner_model(corner, RUNS / "noise")
            step = 3.0 / parameters["ccal_ff"]
            found, _ = model.model_threshold(channel, 3.0, step, label="quiet")
            events = []
            for period in range(NOISE_PERIODS):
                for window in range(1, 7):
                    charge = found + (NOISE_OFFSET_FC if window % 2 else -NOISE_OFFSET_FC)
                    events.append(f"window {period} {window} {model.EVENT_DELAY_NS:.6g} {charge:.9g}\n")
            decisions = channel.run("noisy", step, events, periods=NOISE_PERIODS,
                                    extra=[f"+noise_fc={enc:.6g}", f"+noise_seed={NOISE_SEED}"])
            above = [hit for (period, window), (_, hit) in decisions.items() if window % 2]
            below = [hit for (period, window), (_, hit) in decisions.items() if not window % 2]
            if len(above) + len(below) != 6 * NOISE_PERIODS:
                raise RecordError(f"{len(above) + len(below)} decisions of {6 * NOISE_PERIODS}")
            return corner, enc, found, above.count(False), len(above), below.count(True), len(below), None
        except (RecordError, BenchError, OSError) as error:
            return corner, None, None, None, None, None, None, str(error)

    failed = 0
    with ThreadPoolExecutor(max_workers=args.cores) as pool:
        results = list(pool.map(one, args.corners))
    lines.append(f"{'corner':>8} {'enc fC':>7} {'threshold fC':>13} {'missed above':>13} {'hit below':>10} "
                 f"{'error rate':>11} {'Gaussian':>9}")
    for corner, enc, found, missed, above, false_hits, below, fault in results:
        if fault:
            lines.append(f"RUN FAILED  {corner}: {fault}")
            failed += 1
            continue
        rate = (missed + false_hits) / (above + below)
        lines.append(f"{corner:>8} {enc:7.4f} {found:13.4f} {missed:6d} of {above:<5d} {false_hits:4d} of {below:<4d} "
                     f"{rate:11.2e} {gaussian_error_rate(NOISE_OFFSET_FC, enc):9.2e}")
    lines += ["", "Gaussian: the rate that noise of enc_fc rms gives at the same distance, for comparison.", ""]
    lines.append(f"{failed} failures" if failed else "no failures")
    records.write(ROOT / "records" / "model_noise.txt", lines)
    return 1 if failed else 0


def main(argv):
    parser = argparse.ArgumentParser(prog="model_records.py")
    parser.add_argument("-j", dest="cores", type=int, default=2, help="cores to use")
    targets = parser.add_subparsers(dest="target", required=True)
    transfer_parser = targets.add_parser("transfer")
    transfer_parser.add_argument("--corners", nargs="+", default=CORNERS)
    transfer_parser.add_argument("--settings", nargs="+", type=float, default=TRANSFER_SETTINGS_FC)
    range_parser = targets.add_parser("range")
    range_parser.add_argument("--corners", nargs="+", default=RANGE_CORNERS)
    train_parser = targets.add_parser("train")
    train_parser.add_argument("--corners", nargs="+", default=["tt"])
    train_parser.add_argument("--rates", nargs="+", type=float, default=TRAIN_RATES_HZ)
    noise_parser = targets.add_parser("noise")
    noise_parser.add_argument("--corners", nargs="+", default=CORNERS)
    args = parser.parse_args(argv[1:])
    try:
        return {"transfer": transfer, "range": range_record, "train": train, "noise": noise}[args.target](args)
    except (RecordError, OSError) as error:
        print(f"model records: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
