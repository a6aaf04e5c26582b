import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "budget"))

import error_budget as budget  # noqa: E402


def test_charge_gain_is_16_mv_per_fc():
    assert budget.CHARGE_GAIN * 1e-15 == pytest.approx(16e-3)
    assert budget.volts_to_fc(16e-3) == pytest.approx(1.0)
    assert budget.volts_to_fc(-8e-3) == pytest.approx(-0.5)


def test_sigma_is_the_root_sum_of_squares():
    terms, total = budget.threshold_sigma()
    assert total == pytest.approx(math.sqrt(sum(v * v for v in terms.values())))
    assert total >= max(terms.values())


def test_mean_error_adds_linearly():
    terms, total = budget.mean_error()
    assert total == pytest.approx(sum(terms.values()))


def test_settling_term_follows_the_time_constant(monkeypatch):
    monkeypatch.setattr(budget, "SETTLING_TAU", 0.5e-6)
    terms, _ = budget.mean_error()
    assert terms["settling of an event against the calibration step"] == pytest.approx(3.0 * math.exp(-3))


def test_table_lists_every_term():
    text = budget.table("Title", "fC", {"a": 0.1, "b": 0.2}, 0.3, "total")
    assert text.splitlines()[1].split()[-1] == "0.100"
    assert text.splitlines()[-1].split()[-1] == "0.300"
