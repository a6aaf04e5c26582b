import statistics
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import records  # noqa: E402
from records import RecordError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def case(name):
    return (CASES / name).read_text()


def test_flip_point_is_read_from_a_search_log():
    assert records.read_flip_point(case("core_tran_search.txt")) == pytest.approx((-0.742188, -0.6936))
    positive = case("core_tran_search.txt").replace("= -0.742188", "= 2.02344").replace("= -0.6936", "= 1.9655")
    assert records.read_flip_point(positive) == pytest.approx((2.02344, 1.9655))


@pytest.mark.parametrize("text", [
    case("core_tran_outside.txt"),
    case("core_tran_search.txt").replace("offset_bracket_mv = 0.015625", "offset_bracket_mv = 0.03125"),
    case("core_tran_search.txt").replace("offset_bracket_mv = 0.015625", "offset_bracket_mv = 0"),
    case("core_tran_search.txt").replace("probe_ends = 10", "probe_ends = 1"),
    case("core_tran_search.txt").replace("offset_mv = -0.742188", "offset_mv = -0.74x"),
    case("core_tran_search.txt").replace("offset_mv = -0.742188", "offset_mv = nan"),
    case("core_tran_search.txt").replace("offset_held_mv = -0.6936\n", ""),
    case("core_tran_search.txt").replace("hold_gain = 0.938", "hold_gain = 0.3"),
    case("core_tran_search.txt") + "offset_mv = 0.2\n",
    "",
])
def test_missing_garbled_or_coarse_flip_point_fails(text):
    with pytest.raises(RecordError):
        records.read_flip_point(text)


def test_sigma_interval_known_answer():
    # chi-square with 49 degrees of freedom: 31.555 and 70.222 at 2.5% and 97.5%
    low, high = records.sigma_interval(2.0, 50)
    assert low == pytest.approx(2.0 * (49 / 70.222) ** 0.5, rel=2e-3)
    assert high == pytest.approx(2.0 * (49 / 31.555) ** 0.5, rel=2e-3)
    assert low < 2.0 < high


def test_sigma_interval_needs_three_samples():
    with pytest.raises(RecordError):
        records.sigma_interval(1.0, 2)


def test_charge_gains_are_read_for_each_corner():
    gains = records.charge_gains(case("ripple_gains.txt"))
    assert gains == {"tt": pytest.approx(14.819), "ss_cold": pytest.approx(13.194)}


@pytest.mark.parametrize("order", [1, -1])
def test_offset_lines_give_sigma_in_mv_and_fc_and_the_extremes_in_both_orders(order):
    values = [0.5, -1.5, 2.5, 0.0, 1.0]
    samples = dict(zip(range(1, 6), values[::order]))
    held = {seed: 0.9 * value for seed, value in samples.items()}
    lines = records.offset_lines("tt, extracted", samples, held, 15.0)
    sigma = statistics.stdev(values)
    assert f"sigma {sigma:.4f} mV" in lines[0] and "mean +0.5000 mV" in lines[0]
    low_seed = 2 if order == 1 else 4
    high_seed = 3 if order == 1 else 3
    assert f"minimum -1.5000 mV (seed {low_seed})" in lines[1]
    assert f"maximum +2.5000 mV (seed {high_seed})" in lines[1]
    assert f"sigma {sigma / 12.31:.4f} fC at the budget's 12.31 mV/fC" in lines[2]
    assert f"sigma {0.9 * sigma:.4f} mV" in lines[3]
    assert f"sigma {0.9 * sigma / 15:.4f} fC at the channel's 15.000 mV/fC" in lines[4]


def test_offset_run_argument():
    assert records.offset_run("tt:50") == ("tt", 50, "extracted")
    assert records.offset_run("ff_hot:60:schematic") == ("ff_hot", 60, "schematic")
    for word in ("tt", "tt:2", "tt:50:layout", ":50", "tt:x"):
        with pytest.raises(Exception):
            records.offset_run(word)
