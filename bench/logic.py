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


class BenchError(Exception):
    pass


def count_line(text, name):
    """The value of the one 'name = N' line that the testbench printed."""
    values = re.findall(rf"^{name} = (\d+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"expected one '{name} = N' line, found {len(values)}")
    return int(values[0])


def read_bench(text):
    """Failed check names and their count from the self-checking testbench's output."""
    if not re.search(r"^logic_tb done\s*$", text, re.MULTILINE):
        raise BenchError("the testbench did not finish")
    names = re.findall(r"^FAIL (\S+): ", text, re.MULTILINE)
    failures = count_line(text, "failures")
    if count_line(text, "checks") == 0:
        raise BenchError("the testbench made no checks")
    if failures != len(names) or len(set(names)) != len(names):
        raise BenchError(f"failures = {failures} against {len(names)} FAIL lines")
    return names


def read_reset(text):
    """Output bits that were unknown after reset, from the reset test's output."""
    if not re.search(r"^reset_tb done\s*$", text, re.MULTILINE):
        raise BenchError("the reset test did not finish")
    names = re.findall(r"^UNKNOWN (\S+) at ", text, re.MULTILINE)
    unknown = count_line(text, "unknown_outputs")
    if unknown != len(names) or len(set(names)) != len(names):
        raise BenchError(f"unknown_outputs = {unknown} against {len(names)} UNKNOWN lines")
    return names


def simulate(top, testbench, work):
    image = work / f"{top}.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(image),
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

    failed = read_bench(simulate("logic_tb", ROOT / "tb/logic_tb.sv", work))
    unknown = read_reset(simulate("reset_tb", ROOT / "tb/reset_tb.sv", work))

    for name in failed:
        print(f"failed check: {name}")
    for name in unknown:
        print(f"unknown after reset: {name}")
    print(f"failures = {len(failed)}")
    print(f"unknown_outputs = {len(unknown)}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
