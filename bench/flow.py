#!/usr/bin/env python3
"""The kit's stock OpenROAD flow on the sequencer: violations, derated slack, timing checks and power."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NICKNAME = "donqs_sequencer"
LIB_NAMES = {
    "SLOW_LIB": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "FAST_LIB": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
    "TYPICAL_LIB": "sky130_fd_sc_hd__tt_025C_1v80.lib",
}
CORNERS = ("slow", "fast")
FLOW_MINUTES = 40
SETUP_CHECKS = ("no_clock", "unconstrained_endpoints")
LIMIT_CHECKS = {"max slew": "slew", "max capacitance": "capacitance", "max fanout": "fanout"}
# the kit's Liberty limits every output's slew and capacitance, so these tables must be there
LIMITED = ("slew", "capacitance")
NUMBER = r"[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?"
LIMIT_ROW = re.compile(rf"^(\S+)\s+({NUMBER})\s+({NUMBER})\s+(?:({NUMBER})\s+)?\((VIOLATED|MET)\)$")


class ReportError(Exception):
    pass


# Report readers

def route_drc_count(text):
    """Violations in the detailed router's DRC report (empty when the route is clean)."""
    count = 0
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("violation type:"):
            count += 1
        elif not re.match(r"(srcs:|bbox\s*=|\w+:)", stripped):
            raise ReportError(f"unreadable line in the DRC report: {line!r}")
    return count


def antenna_count(text):
    """Nets that break the antenna rule, from the last check_antennas in the router's log."""
    found = {}
    for kind in ("pin", "net"):
        matches = re.findall(rf"Found (\d+) {kind} violations", text)
        if not matches:
            raise ReportError(f"the route log gives no count of antenna {kind} violations")
        found[kind] = int(matches[-1])
    if (found["pin"] == 0) != (found["net"] == 0):
        raise ReportError(f"the antenna counts are inconsistent: {found}")
    return found["net"]


def section(text, name):
    """Lines between 'NAME begin' and 'NAME end', with what follows 'end' on its line."""
    lines = text.splitlines()
    begins = [index for index, line in enumerate(lines) if line.strip() == f"{name} begin"]
    ends = [index for index, line in enumerate(lines) if re.match(rf"{re.escape(name)} end(\s|$)", line.strip())]
    if len(begins) != 1 or len(ends) != 1:
        raise ReportError(f"the report has {len(begins)} starts and {len(ends)} ends of '{name}'")
    if ends[0] < begins[0]:
        raise ReportError(f"'{name}' ends before it starts")
    rest = lines[ends[0]].strip()[len(f"{name} end"):].strip()
    return lines[begins[0] + 1:ends[0]], rest


def corner_values(text, kinds):
    """{(kind, corner): ns} from 'KIND_slack_ns CORNER VALUE' lines; every pair once, every value a number."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or not any(words[0] == f"{kind}_slack_ns" for kind in kinds):
            continue
        kind = words[0][:-len("_slack_ns")]
        if len(words) != 3 or words[1] not in CORNERS:
            raise ReportError(f"unreadable slack: {line!r}")
        if words[2] == "missing":
            raise ReportError(f"no {kind} path at the {words[1]} corner")
        try:
            number = float(words[2])
        except ValueError:
            raise ReportError(f"unreadable slack: {line!r}") from None
        if number != number or abs(number) > 1e6:
            raise ReportError(f"slack out of range (no path timed?): {line!r}")
        if (kind, words[1]) in found:
            raise ReportError(f"{kind} slack at the {words[1]} corner is given twice")
        found[(kind, words[1])] = number
    for kind in kinds:
        for corner in CORNERS:
            if (kind, corner) not in found:
                raise ReportError(f"no {kind} slack at the {corner} corner")
    return found


def worst_slacks(text):
    """Worst setup and hold slack over the slow and fast corners, in ns."""
    slack = corner_values(text, ("setup", "hold"))
    return (min(slack[("setup", corner)] for corner in CORNERS),
            min(slack[("hold", corner)] for corner in CORNERS))


def reset_slacks(text):
    """Worst recovery and removal slack of the asynchronous resets over both corners, in ns."""
    slack = corner_values(text, ("recovery", "removal"))
    return (min(slack[("recovery", corner)] for corner in CORNERS),
            min(slack[("removal", corner)] for corner in CORNERS))


def setup_checks(text):
    """{check: [pins]} from check_setup -verbose, for unclocked registers and unconstrained endpoints.

    Each warning's count must match the pins listed under it, and check_setup's own verdict
    (1 when it found nothing) must agree.
    """
    found = {}
    for check in SETUP_CHECKS:
        lines, clean = section(text, f"check_setup {check}")
        if clean not in ("0", "1"):
            raise ReportError(f"check_setup {check} returned {clean!r}")
        counted, pins = 0, []
        for line in lines:
            if not line.strip():
                continue
            warning = re.match(r"^Warning: There (?:is|are) (\d+) [\w /-]+\.$", line.strip())
            if warning:
                counted += int(warning[1])
            elif re.match(r"^ {2}\S+$", line):
                pins.append(line.strip())
            else:
                raise ReportError(f"unreadable line in check_setup {check}: {line!r}")
        if counted != len(pins):
            raise ReportError(f"check_setup {check} counts {counted} and lists {len(pins)}")
        if (clean == "1") != (counted == 0):
            raise ReportError(f"check_setup {check} returned {clean} with {counted} listed")
        found[check] = pins
    return found


def limit_tables(lines, where):
    """{check: [(pin, violated)]} from report_check_types' slew, capacitance and fanout tables."""
    tables, check = {}, None
    for line in lines:
        stripped = line.strip()
        if not stripped:
            continue
        if stripped in LIMIT_CHECKS:
            check = LIMIT_CHECKS[stripped]
            if check in tables:
                raise ReportError(f"{where}: two {stripped} tables")
            tables[check] = []
            continue
        row = LIMIT_ROW.match(stripped)
        if check is None:
            raise ReportError(f"{where}: a line before any table: {line!r}")
        if stripped.startswith("Pin ") or set(stripped) == {"-"}:
            continue
        if not row:
            raise ReportError(f"{where}: unreadable line {line!r}")
        tables[check].append((row[1], row[5] == "VIOLATED"))
    return tables


def limit_violations(text):
    """{check: violating pins summed over both corners} for max slew, capacitance and fanout.

    The worst pin of each check must agree with the list of violators, and slew and capacitance
    must have been checked. Fanout is judged only where the SDC or the Liberty sets a limit.
    """
    counts = {check: 0 for check in LIMIT_CHECKS.values()}
    for corner in CORNERS:
        violators = limit_tables(section(text, f"limits {corner} violators")[0], f"{corner} violators")
        worst = limit_tables(section(text, f"limits {corner} worst")[0], f"{corner} worst")
        for check in LIMITED:
            if not worst.get(check):
                raise ReportError(f"no max {check} check at the {corner} corner")
        for check in LIMIT_CHECKS.values():
            rows = violators.get(check, [])
            if any(not violated for _, violated in rows):
                raise ReportError(f"a pin that meets max {check} is listed among the violators at {corner}")
            if len(worst.get(check, [])) > 1:
                raise ReportError(f"more than one worst pin of max {check} at {corner}")
            worst_violated = any(violated for _, violated in worst.get(check, []))
            if worst_violated != bool(rows):
                raise ReportError(f"max {check} at {corner}: the worst pin and the violators disagree")
            counts[check] += len(rows)
    return counts


def fanout_limited(text):
    """True when report_check_types had a fanout limit to check at every corner."""
    return all("fanout" in limit_tables(section(text, f"limits {corner} worst")[0], corner) for corner in CORNERS)


def annotated_share(text):
    """Share of the pins whose activity came from the VCD, from report_activity_annotation."""
    lines, _ = section(text, "activity")
    counts = {}
    for line in lines:
        if not line.strip():
            continue
        match = re.match(r"^(\w+)\s+(\d+)$", line.strip())
        if not match or match[1] in counts:
            raise ReportError(f"unreadable line in the activity annotation: {line!r}")
        counts[match[1]] = int(match[2])
    for source in ("vcd", "unannotated"):
        if source not in counts:
            raise ReportError(f"the activity annotation gives no {source} count")
    total = sum(counts.values())
    if total == 0:
        raise ReportError("the activity annotation counts no pin")
    return counts["vcd"] / total


def total_power_w(text):
    """Total power from report_power after the 'power typical' mark, in W."""
    if "report done" not in text:
        raise ReportError("the timing and power report stopped early")
    _, _, rest = text.partition("power typical")
    if not rest:
        raise ReportError("no power report")
    for line in rest.splitlines():
        fields = line.split()
        if fields and fields[0] == "Total" and len(fields) >= 5:
            try:
                return float(fields[4])
            except ValueError:
                raise ReportError(f"unreadable power total: {line!r}") from None
    raise ReportError("no Total line in the power report")


def derated(sdc_text):
    """True when the routed SDC keeps the 5% early and late derate."""
    early = re.search(r"set_timing_derate\s+-early\s+0\.950*(?![0-9])", sdc_text)
    late = re.search(r"set_timing_derate\s+-late\s+1\.050*(?![0-9])", sdc_text)
    return bool(early and late)


# Steps

def run(command, log, env, minutes, cwd=None):
    with open(log, "w") as handle:
        try:
            result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env,
                                    cwd=cwd, timeout=60 * minutes)
        except subprocess.TimeoutExpired:
            raise ReportError(f"{command[0]} timed out after {minutes} minutes (log {log})") from None
    if result.returncode != 0:
        raise ReportError(f"{command[0]} exited with {result.returncode} (log {log})")
    return Path(log).read_text()


def read(path):
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text()


def main():
    out = Path(os.environ.get("SIGNOFF_DIR", "")).resolve() if os.environ.get("SIGNOFF_DIR") else None
    if out is None:
        raise ReportError("SIGNOFF_DIR is not set")
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise ReportError(f"{name} is not set")
    flow_home = Path(os.environ["FLOW_HOME"])
    lib_dir = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
    cells = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"

    work = out / "orfs"
    results = work / "results/sky130hd" / NICKNAME / "base"
    reports = work / "reports/sky130hd" / NICKNAME / "base"
    logs = work / "logs/sky130hd" / NICKNAME / "base"
    env = dict(os.environ, TMPDIR="/tmp", DONQS_ROOT=str(ROOT))
    env.update({name: str(lib_dir / file) for name, file in LIB_NAMES.items()})

    # the stock flow, from RTL to the routed and filled layout
    run(["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={ROOT / 'flow/config.mk'}",
         f"WORK_HOME={work}", f"FLOW_HOME={flow_home}"], out / "flow.log", env, FLOW_MINUTES)

    # activity of the routed netlist in normal operation
    image = out / "power_tb.vvp"
    run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", "power_tb", "-o", str(image),
         str(cells / "primitives.v"), str(cells / "sky130_fd_sc_hd.v"), str(results / "6_final.v"),
         str(ROOT / "tb/power_tb.sv")], out / "power_tb_build.log", env, 5)
    log = run(["vvp", "-n", str(image), f"+vcd={out / 'activity.vcd'}"], out / "power_tb.log", env, 5)
    if "power_tb done" not in log:
        raise ReportError("the activity run stopped early")

    # slack and power
    report = run(["openroad", "-exit", "-no_splash", str(ROOT / "flow/report.tcl")], out / "report.log",
                 dict(env, RESULTS=str(results), ACTIVITY=str(out / "activity.vcd")), 10)

    if not derated(read(results / "6_final.sdc")):
        raise ReportError("the routed SDC lost the 5% derate")
    drc = route_drc_count(read(reports / "5_route_drc.rpt"))
    antenna = antenna_count(read(logs / "5_2_route.log"))
    setup, hold = worst_slacks(report)
    recovery, removal = reset_slacks(report)
    unchecked = setup_checks(report)
    limits = limit_violations(report)
    share = annotated_share(report)
    power = total_power_w(report)

    print(f"routing DRC violations: {drc}, antenna nets: {antenna}")
    for kind in ("recovery", "removal"):
        slack = corner_values(report, (kind,))
        print(f"{kind} slack in ns: " + ", ".join(f"{corner} {slack[(kind, corner)]:.3f}" for corner in CORNERS))
    for pin in unchecked["no_clock"]:
        print(f"unclocked register pin: {pin}")
    for pin in unchecked["unconstrained_endpoints"]:
        print(f"unconstrained endpoint: {pin}")
    if not fanout_limited(report):
        raise ReportError("report_check_types judged no fanout limit at some corner; the SDC must set one")
    print(f"violations = {drc + antenna}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"recovery_slack_ns = {recovery:.3f}")
    print(f"removal_slack_ns = {removal:.3f}")
    print(f"unclocked_registers = {len(unchecked['no_clock'])}")
    print(f"unconstrained_endpoints = {len(unchecked['unconstrained_endpoints'])}")
    print(f"slew_violations = {limits['slew']}")
    print(f"capacitance_violations = {limits['capacitance']}")
    print(f"fanout_violations = {limits['fanout']}")
    print(f"activity_annotated_pct = {100 * share:.1f}")
    print(f"power_uw = {power * 1e6:.2f}")


if __name__ == "__main__":
    try:
        main()
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
