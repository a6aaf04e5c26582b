"""Saturation margins of the OTA devices from the device lines of bench/margins.sp."""

import math
import os
import re
import sys
from pathlib import Path

DEVICE = re.compile(r"^device\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
COUNT = re.compile(r"^\s*devices\s*=\s*([0-9.eE+-]+)\s*$")


class MarginError(RuntimeError):
    pass


def short_name(path):
    """xintegrator.xota.xpcas1.msky130_fd_pr__pfet_01v8_lvt -> integrator_pcas1"""
    parts = [part for part in path.lower().split(".") if part]
    if len(parts) < 3 or not all(part.startswith("x") for part in parts[:-1]) or not parts[-1].startswith("m"):
        raise MarginError(f"device path {path!r} is not block.ota.device.model")
    block, device = parts[0][1:], parts[-2][1:]
    if not re.fullmatch(r"[a-z0-9_]+", block + device):
        raise MarginError(f"device path {path!r} has characters a figure name can't hold")
    return f"{block}_{device}"


def read_devices(text):
    """{name: (vds, vdsat)} in volts, in each device's own polarity."""
    devices = {}
    expected = None
    for line in text.splitlines():
        count = COUNT.match(line)
        if count:
            expected = float(count.group(1))
            continue
        if not line.startswith("device"):
            continue
        match = DEVICE.match(line)
        if not match:
            raise MarginError(f"unread device line: {line.strip()!r}")
        try:
            vds, vdsat = float(match.group(2)), float(match.group(3))
        except ValueError as error:
            raise MarginError(f"unread device line: {line.strip()!r}") from error
        if not (math.isfinite(vds) and math.isfinite(vdsat)):
            raise MarginError(f"{match.group(1)}: a value is not finite")
        name = short_name(match.group(1))
        if name in devices:
            raise MarginError(f"{name} is listed twice")
        devices[name] = (vds, vdsat)
    if expected is None:
        raise MarginError("no device count in the log")
    if not devices:
        raise MarginError("no device lines in the log")
    if len(devices) != expected:
        raise MarginError(f"{len(devices)} device lines against a count of {expected:g}")
    return devices


def margins_mv(devices):
    """vds - vdsat in mV; positive in saturation."""
    return {name: (vds - vdsat) * 1e3 for name, (vds, vdsat) in devices.items()}


def smallest(margins):
    """(name, margin) of the smallest margin; the first listed on a tie."""
    if not margins:
        raise MarginError("no margins")
    name = min(margins, key=lambda key: margins[key])
    return name, margins[name]


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        devices = read_devices((workdir / "run.log").read_text())
        margins = margins_mv(devices)
        name, value = smallest(margins)
    except (MarginError, OSError) as error:
        print(f"margins: {error}", file=sys.stderr)
        return 1
    for device, margin in margins.items():
        print(f"margin_{device}_mv = {margin:.4g}")
    print(f"smallest margin: {name}")
    print(f"margin_min_mv = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
