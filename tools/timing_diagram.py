#!/usr/bin/env python3
"""The datasheet's timing diagram, drawn from the VCD of the sequencer's diagram run (tb/diagram_tb.sv)."""

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

SCOPE = "diagram_tb"
CLOCK_NS = 100.0
PHASES = ["mr", "mr_ref", "gsr", "pre2", "pres", "sthr", "ssig", "sdum", "cal", "latch", "valid", "hit"]
PORT = ["clk", "write_enable", "address", "write_data", "read_data", "refused"]
RESET = ["clk", "rst_n", "mr", "mr_ref", "gsr", "pre2", "pres"]
WINDOW = ["gsr", "pres", "ssig", "sdum", "cal", "latch", "valid"]
DECISION = ["clk", "ssig", "sdum", "latch", "dec", "valid", "hit"]
ROW = 2.0


class DiagramError(RuntimeError):
    pass


@dataclass
class Trace:
    name: str
    width: int
    changes: list = field(default_factory=list)

    def value_at(self, time):
        """The value held at time, in ns (the last change at or before it)."""
        value = None
        for when, level in self.changes:
            if when > time:
                break
            value = level
        if value is None:
            raise DiagramError(f"{self.name} is unknown at {time} ns")
        return value

    def edges(self, level, start=0.0, end=float("inf")):
        """Times in ns at which the trace changes from a known level to level, between start and end."""
        found = []
        previous = None
        for when, value in self.changes:
            if value == level and previous is not None and start <= when <= end:
                found.append(when)
            previous = value
        return found


def read_vcd(text, scope=SCOPE):
    """Traces of one scope of a VCD (a dotted path), {name: Trace}, times in ns, an unknown level as None. Reals are left out."""
    scale = None
    traces = {}
    codes = {}
    path = []
    lines = iter(text.splitlines())
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0] == "$timescale":
            while "$end" not in words:
                words += next(lines).split()
            match = re.match(r"^(1|10|100)(s|ms|us|ns|ps|fs)$", "".join(words[1:words.index("$end")]))
            if not match:
                raise DiagramError(f"unreadable timescale: {line}")
            unit = {"s": 1e9, "ms": 1e6, "us": 1e3, "ns": 1.0, "ps": 1e-3, "fs": 1e-6}[match.group(2)]
            scale = int(match.group(1)) * unit
        elif words[0] == "$scope":
            path.append(words[2])
        elif words[0] == "$upscope":
            path.pop()
        elif words[0] == "$var":
            if ".".join(path) == scope and words[1] in ("wire", "reg", "logic"):
                width, code, name = int(words[2]), words[3], words[4]
                traces[name] = Trace(name, width)
                codes.setdefault(code, []).append(traces[name])
        elif words[0] == "$enddefinitions":
            break
    if scale is None:
        raise DiagramError("the VCD gives no timescale")
    if not traces:
        raise DiagramError(f"the VCD has no signals in scope {scope}")

    time = 0.0
    for line in lines:
        line = line.strip()
        if not line or line.startswith("$"):
            continue
        if line[0] == "#":
            time = int(line[1:]) * scale
            continue
        if line[0] in "bB":
            bits, code = line[1:].split()
        elif line[0] in "rR":
            continue
        else:
            bits, code = line[0], line[1:]
        if code not in codes:
            continue
        for trace in codes[code]:
            value = None if set(bits.lower()) - {"0", "1"} else int(bits, 2)
            if trace.changes and trace.changes[-1][0] == time:
                trace.changes.pop()
                if not trace.changes or trace.changes[-1][1] != value:
                    trace.changes.append((time, value))
            elif not trace.changes or trace.changes[-1][1] != value:
                trace.changes.append((time, value))
    return traces


def landmarks(traces):
    """Times of the sequence in ns: the release, every R, the first master period's bounds."""
    asserted = traces["rst_n"].edges(0)
    rst = traces["rst_n"].edges(1)
    if not asserted or not rst:
        raise DiagramError("rst_n is never asserted and released")
    releases = traces["gsr"].edges(0)
    if len(releases) < 7:
        raise DiagramError(f"only {len(releases)} releases of gsr; a master period has six")
    starts = traces["mr"].edges(1)
    if not starts:
        raise DiagramError("mr never rises after the release")
    return {"assert": asserted[0], "release": rst[0], "r": releases, "period_end": starts[0]}


def draw(axes, traces, names, start, end, unit=1e-3):
    """Digital traces stacked from the top, buses as labelled boxes, time axis in us."""
    for row, name in enumerate(names):
        if name not in traces:
            raise DiagramError(f"the VCD has no trace {name}")
        trace = traces[name]
        base = -row * ROW
        points = [(start, trace.value_at(start))] + [(t, v) for t, v in trace.changes if start < t < end]
        if any(v is None for _, v in points):
            raise DiagramError(f"{name} is unknown between {start} and {end} ns")
        if trace.width == 1:
            xs, ys = [], []
            for (t, v), following in zip(points, points[1:] + [(end, None)]):
                xs += [t * unit, following[0] * unit]
                ys += [base + v, base + v]
            colour = "black" if name == "clk" else "tab:blue"
            axes.plot(xs, ys, color=colour, linewidth=0.8)
            if name != "clk":
                axes.fill_between(xs, base, ys, color=colour, alpha=0.15, linewidth=0)
        else:
            for (t, v), following in zip(points, points[1:] + [(end, None)]):
                left, right = t * unit, following[0] * unit
                axes.plot([left, right], [base, base], color="tab:green", linewidth=0.8)
                axes.plot([left, right], [base + 1, base + 1], color="tab:green", linewidth=0.8)
                axes.plot([left, left], [base, base + 1], color="tab:green", linewidth=0.8)
                axes.text((left + right) / 2, base + 0.5, str(v), ha="center", va="center", fontsize=6)
        axes.text(start * unit - (end - start) * unit * 0.01, base + 0.5, name, ha="right", va="center", fontsize=7)
    axes.set_xlim(start * unit, end * unit)
    axes.set_ylim(-(len(names) - 1) * ROW - 0.5, 1.6)
    axes.set_yticks([])
    for side in ("left", "right", "top"):
        axes.spines[side].set_visible(False)
    axes.tick_params(axis="x", labelsize=7)


def plot(pyplot, traces, commit, out):
    marks = landmarks(traces)
    r = marks["r"]
    fig = pyplot.figure(figsize=(7.5, 11.0), dpi=100)
    grid = fig.add_gridspec(3, 2, height_ratios=[1.4, 0.95, 0.95], hspace=0.5, wspace=0.38)

    # one master period, from the assertion of rst_n to the next master reset
    whole = fig.add_subplot(grid[0, :])
    end = marks["period_end"] + 1500.0
    draw(whole, traces, ["rst_n"] + PHASES, marks["assert"], end)
    for index, release in enumerate(r[:6]):
        label = "threshold" if index == 0 else f"data {index}"
        whole.axvline(release * 1e-3, color="tab:gray", linewidth=0.5, linestyle=":")
        whole.text(release * 1e-3, 1.3, f"R, {label}", fontsize=6, ha="left")
    whole.set_xlabel("time (us); the first master period at the reset values, clock 10 MHz", fontsize=7)
    whole.set_title("One master period", fontsize=9, loc="left")

    # the reset release and the master period's setup, clock legible
    release = marks["release"]
    reset = fig.add_subplot(grid[1, 0])
    draw(reset, traces, RESET, max(marks["assert"] + 10.0, release - 150.0), release + 1600.0)
    reset.axvline(release * 1e-3, color="tab:red", linewidth=0.5)
    reset.set_xlabel("time (us), rst_n released at the red line", fontsize=7)
    reset.set_title("Reset release", fontsize=9, loc="left")

    # one data window, from its reset to valid
    window = fig.add_subplot(grid[1, 1])
    data_r = r[1]
    draw(window, traces, WINDOW, data_r - 2200.0, data_r + 6800.0)
    window.axvline(data_r * 1e-3, color="tab:gray", linewidth=0.5, linestyle=":")
    window.set_xlabel(f"time (us), R of data window 1 at {data_r * 1e-3:.2f} us", fontsize=7)
    window.set_title("One data window", fontsize=9, loc="left")

    # the sample, the strobe and the decision of that window, clock legible
    latch = traces["latch"].edges(1, start=data_r)
    if not latch:
        raise DiagramError("data window 1 has no strobe")
    decision = fig.add_subplot(grid[2, 0])
    draw(decision, traces, DECISION, latch[0] - 350.0, latch[0] + 550.0)
    decision.set_xlabel(f"time (us), latch rises at R + {(latch[0] - data_r) * 1e-3:.2f} us", fontsize=7)
    decision.set_title("Sample, strobe and decision", fontsize=9, loc="left")

    # the register port around an accepted and a refused write
    writes = traces["write_enable"].edges(1)
    if len(writes) < 3:
        raise DiagramError(f"the run has {len(writes)} writes, and the diagram shows three")
    port = fig.add_subplot(grid[2, 1])
    draw(port, traces, PORT, writes[0] - 200.0, writes[2] + 400.0)
    port.set_xlabel("time (us): sample = 60 accepted,\nwindows = 6 refused, windows = 5 accepted", fontsize=7)
    port.set_title("Register writes", fontsize=9, loc="left")

    fig.suptitle(f"Sequencer timing, Icarus run of tb/diagram_tb.sv on rtl/sequencer.sv at {commit}", fontsize=9)
    fig.savefig(out, dpi=100)
    print(f"timing_diagram: {out} ({Path(out).stat().st_size // 1024} kB)")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("vcd")
    parser.add_argument("commit")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    try:
        commit = Path(args.commit).read_text().split()[0]
        traces = read_vcd(Path(args.vcd).read_text())
        import matplotlib

        matplotlib.use("Agg")
        from matplotlib import pyplot

        plot(pyplot, traces, commit, args.output)
    except (DiagramError, OSError, IndexError) as error:
        print(f"timing_diagram: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
