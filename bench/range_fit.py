"""Gain and straight-line deviation of the integrator over its charge range, from bench/range.sp."""

import math
import os
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?"
POINT = re.compile(
    rf"^range_point charge_fc = ({NUMBER}) vint_v = ({NUMBER}) baseline_v = ({NUMBER}) move_mv = ({NUMBER})\s*$"
)
SPAN_FC = 200.0
NEAR_ZERO_FC = 10.0


class RangeError(RuntimeError):
    pass


def read_points(text):
    """(charge fC, vint V, baseline V, move mV) for each range_point line, sorted by charge.

    The move is printed apart because ngspice echoes six digits, which leave vint itself
    only 10 uV of resolution.
    """
    points = []
    for line in text.splitlines():
        if not line.startswith("range_point"):
            continue
        match = POINT.match(line.strip())
        if not match:
            raise RangeError(f"unreadable point: '{line.strip()}'")
        values = tuple(float(value) for value in match.groups())
        if any(math.isnan(value) or math.isinf(value) for value in values):
            raise RangeError(f"a value is not finite: '{line.strip()}'")
        points.append(values)
    charges = [point[0] for point in points]
    if len(set(charges)) != len(charges):
        raise RangeError("a charge appears twice")
    points.sort()
    if len(points) < 5:
        raise RangeError(f"{len(points)} points, at least 5 are needed")
    if points[0][0] > -SPAN_FC or points[-1][0] < SPAN_FC:
        raise RangeError(f"the points span {points[0][0]:g} to {points[-1][0]:g} fC, not plus and minus {SPAN_FC:g}")
    return points


def line_fit(xs, ys):
    """Least-squares slope and intercept."""
    count = len(xs)
    mean_x, mean_y = sum(xs) / count, sum(ys) / count
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise RangeError("a line needs two different charges")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return slope, mean_y - slope * mean_x


def fit(points):
    """Gain near zero and the worst deviation from the least-squares line over the range."""
    charges = [point[0] for point in points]
    moves_mv = [point[3] for point in points]
    near = [(q, v) for q, v in zip(charges, moves_mv) if abs(q) <= NEAR_ZERO_FC]
    if len({q for q, _ in near}) < 2 or min(q for q, _ in near) >= 0 or max(q for q, _ in near) <= 0:
        raise RangeError(f"no points on both sides of zero within {NEAR_ZERO_FC:g} fC")
    gain, _ = line_fit([q for q, _ in near], [v for _, v in near])
    slope, intercept = line_fit(charges, moves_mv)
    if slope == 0:
        raise RangeError("the output does not move with charge")
    deviations = [v - (slope * q + intercept) for q, v in zip(charges, moves_mv)]
    worst = max(range(len(points)), key=lambda index: abs(deviations[index]))
    return {
        "gain_mv_fc": gain,
        "line_gain_mv_fc": slope,
        "deviation_mv": deviations[worst],
        "deviation_fc": deviations[worst] / abs(slope),
        "deviation_at_fc": charges[worst],
        "points": len(points),
    }


def main():
    try:
        log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
        figures = fit(read_points(log.read_text()))
    except (RangeError, KeyError, OSError) as error:
        print(f"range fit: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
