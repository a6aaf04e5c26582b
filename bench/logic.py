#!/usr/bin/env python3
"""The sequencer's self-checking testbench around the channel model, and its reset test, in Icarus."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl/sequencer.sv", ROOT / "model/donqs_channel.sv"]
PARAMETERS = ROOT / "tb/channel.params"
RUN_MINUTES = 10
# what the self-checking testbench ran: the longest master period it measured on the design in
# clocks, and the register writes that its model accepted and refused
COVERAGE = ("longest_period_clocks", "writes_accepted", "writes_refused")


class BenchError(Exception):
    pass


def count_line(text, name):
    """The value of the one 'name = N' line that the testbench printed."""
    values = re.findall(rf"^{name} = (\d+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"expected one '{name} = N' line, found {len(values)}")
    return int(values[0])


def failed_checks(text, top):
    """Failed check names from a testbench that prints FAIL lines, checks and failures."""
    if not re.search(rf"^{top} done\s*$", text, re.MULTILINE):
        raise BenchError(f"{top} did not finish")
    names = re.findall(r"^FAIL (\S+): ", text, re.MULTILINE)
    failures = count_line(text, "failures")
    if count_line(text, "checks") == 0:
        raise BenchError(f"{top} made no checks")
    if failures != len(names) or len(set(names)) != len(names):
        raise BenchError(f"failures = {failures} against {len(names)} FAIL lines")
    return names


def read_bench(text):
    """Failed checks of the self-checking testbench, and its coverage figures."""
    names = failed_checks(text, "logic_tb")
    figures = {name: count_line(text, name) for name in COVERAGE}
    return names, figures


def read_reset(text):
    """Failed checks of the reset test, and the output bits that were ever unknown after reset."""
    names = failed_checks(text, "reset_tb")
    unknown = re.findall(r"^UNKNOWN (\S+) at ", text, re.MULTILINE)
    count = count_line(text, "unknown_outputs")
    if count != len(unknown) or len(set(unknown)) != len(unknown):
        raise BenchError(f"unknown_outputs = {count} against {len(unknown)} UNKNOWN lines")
    return names, unknown


def simulate(top, testbench, work):
    image = work / f"{top}.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-I", str(testbench.parent), "-s", top, "-o", str(image),
                            *map(str, SOURCES), str(testbench)], capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"{top} does not compile:\n{build.stdout}{build.stderr}")
    try:
        result = subprocess.run(["vvp", "-n", str(image), f"+model_parameters={PARAMETERS}"],
                                capture_output=True, text=True, timeout=60 * RUN_MINUTES)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{top} timed out after {RUN_MINUTES} minutes") from None
    (work / f"{top}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{top} exited with {result.returncode}:\n{result.stdout[-2000:]}{result.stderr}")
    return result.stdout


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise BenchError("SIGNOFF_DIR is not set")
    work = Path(os.environ["SIGNOFF_DIR"])
    work.mkdir(parents=True, exist_ok=True)
    for path in [*SOURCES, PARAMETERS]:
        if not path.is_file():
            raise BenchError(f"missing {path}")

    failed, coverage = read_bench(simulate("logic_tb", ROOT / "tb/logic_tb.sv", work))
    reset_failed, unknown = read_reset(simulate("reset_tb", ROOT / "tb/reset_tb.sv", work))

    for name in failed:
        print(f"failed check: logic_tb {name}")
    for name in reset_failed:
        print(f"failed check: reset_tb {name}")
    for name in unknown:
        print(f"unknown after reset: {name}")
    for name, value in coverage.items():
        print(f"{name} = {value}")
    print(f"failures = {len(failed) + len(reset_failed)}")
    print(f"unknown_outputs = {len(unknown)}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
