import random
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

from range_fit import RangeError, fit, line_fit, read_points  # noqa: E402

CHARGES = [-200, -180, -160, -140, -120, -100, -80, -60, -40, -20, -10, -5, 0, 5, 10, 20,
           40, 60, 80, 100, 120, 140, 160, 180, 200]


def log(response, charges=CHARGES, baseline=0.9):
    """An ngspice log with range_point lines; response gives vint's move in volts for a charge in fC."""
    lines = ["Circuit: range", "No. of Data Rows : 2001"]
    for charge in charges:
        move = response(charge)
        lines.append(f"range_point charge_fc = {charge} vint_v = {baseline + move:.6g} baseline_v = {baseline:.6g}"
                     f" move_mv = {move * 1e3:.9e}")
    return "\n".join(lines) + "\n"


def test_straight_inverting_integrator():
    figures = fit(read_points(log(lambda q: -2e-3 * q)))
    assert figures["gain_mv_fc"] == pytest.approx(-2.0, rel=1e-6)
    assert figures["line_gain_mv_fc"] == pytest.approx(-2.0, rel=1e-6)
    assert abs(figures["deviation_mv"]) < 1e-6
    assert figures["points"] == len(CHARGES)


def test_compression_at_the_top_is_found_and_sized():
    # 4 mV short at +200 fC only
    figures = fit(read_points(log(lambda q: -2e-3 * q + (4e-3 if q == 200 else 0.0))))
    assert figures["deviation_at_fc"] == 200
    assert 3.0 < figures["deviation_mv"] < 4.0
    assert figures["deviation_fc"] == pytest.approx(figures["deviation_mv"] / abs(figures["line_gain_mv_fc"]))
    assert figures["gain_mv_fc"] == pytest.approx(-2.0, rel=1e-6)


@pytest.mark.parametrize("bump_at, sign", [(-200, 1), (200, 1), (-200, -1), (200, -1)])
def test_worst_side_is_picked_in_both_orders(bump_at, sign):
    def response(q):
        extra = sign * 3e-3 if q == bump_at else (sign * 1e-3 if q == -bump_at else 0.0)
        return -2e-3 * q + extra

    shuffled = CHARGES[:]
    random.Random(bump_at * sign).shuffle(shuffled)
    for charges in (CHARGES, shuffled):
        figures = fit(read_points(log(response, charges)))
        assert figures["deviation_at_fc"] == bump_at
        assert figures["deviation_mv"] * sign > 0


def test_gain_near_zero_differs_from_the_line():
    figures = fit(read_points(log(lambda q: -2e-3 * q - 1e-8 * q**3)))
    assert figures["gain_mv_fc"] == pytest.approx(-2.0, abs=0.002)
    assert figures["line_gain_mv_fc"] < -2.1


def test_line_fit_known_answer():
    assert line_fit([0, 1, 2], [1, 3, 5]) == pytest.approx((2.0, 1.0))
    with pytest.raises(RangeError):
        line_fit([1, 1], [0, 2])


@pytest.mark.parametrize(
    "text",
    [
        "",
        log(lambda q: -2e-3 * q, charges=[-200, -100, 0, 100]),
        log(lambda q: -2e-3 * q, charges=[-200, -100, 100, 200, 150]),
        log(lambda q: -2e-3 * q).replace("vint_v = ", "vint_v = x", 1),
        log(lambda q: -2e-3 * q) + "range_point charge_fc = 0 vint_v = 0.9 baseline_v = 0.9 move_mv = 0\n",
        log(lambda q: -2e-3 * q).replace(" move_mv = ", " ", 1),
    ],
)
def test_missing_or_garbled_points_fail(text):
    with pytest.raises(RangeError):
        fit(read_points(text))


def test_nan_value_fails():
    text = log(lambda q: -2e-3 * q).replace("move_mv = 4.000000000e+02", "move_mv = nan", 1)
    with pytest.raises(RangeError):
        read_points(text)


def test_flat_output_fails():
    with pytest.raises(RangeError):
        fit(read_points(log(lambda q: 0.0)))
