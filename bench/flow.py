#!/usr/bin/env python3
"""The kit's stock OpenROAD flow on the sequencer: violations, derated slack and power."""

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


def worst_slacks(text):
    """Worst setup and hold slack over the slow and fast corners, in ns."""
    slack = {}
    for line in text.splitlines():
        match = re.match(r"(setup|hold)_slack_ns (\S+) (\S+)$", line.strip())
        if not match:
            continue
        kind, corner, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise ReportError(f"unreadable slack: {line!r}") from None
        if number != number or abs(number) > 1e6:
            raise ReportError(f"slack out of range (no path timed?): {line!r}")
        slack[(kind, corner)] = number
    for kind in ("setup", "hold"):
        for corner in CORNERS:
            if (kind, corner) not in slack:
                raise ReportError(f"no {kind} slack at the {corner} corner")
    return (min(slack[("setup", corner)] for corner in CORNERS),
            min(slack[("hold", corner)] for corner in CORNERS))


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
    power = total_power_w(report)

    print(f"routing DRC violations: {drc}, antenna nets: {antenna}")
    print(f"violations = {drc + antenna}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"power_uw = {power * 1e6:.2f}")


if __name__ == "__main__":
    try:
        main()
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
