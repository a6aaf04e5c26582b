import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "budget"))

import error_budget as budget  # noqa: E402


def test_charge_gain_is_eight_over_cf():
    assert budget.CHARGE_GAIN * 1e-15 == pytest.approx(8 / 0.65e-12 * 1e-15)
    assert budget.volts_to_fc(12.3077e-3) == pytest.approx(1.0, rel=1e-4)
    assert budget.volts_to_fc(-6.1538e-3) == pytest.approx(-0.5, rel=1e-4)


def test_sigma_is_the_root_sum_of_squares():
    terms, total = budget.threshold_sigma()
    assert total == pytest.approx(math.sqrt(sum(v * v for v in terms.values())))
    assert total >= max(terms.values())


def test_mean_error_adds_linearly():
    terms, total = budget.mean_error()
    assert total == pytest.approx(sum(terms.values()))


def test_settling_term_follows_the_time_constant(monkeypatch):
    monkeypatch.setattr(budget, "SETTLING_TAU", 0.5e-6)
    monkeypatch.setattr(budget, "WINDOW", 4.5e-6)
    terms, _ = budget.mean_error()
    assert terms["settling of an event against the calibration step"] == pytest.approx(3.0 * math.exp(-3))


def test_table_lists_every_term():
    text = budget.table("Title", "fC", {"a": 0.1, "b": 0.2}, 0.3, "total")
    assert text.splitlines()[1].split()[-1] == "0.100"
    assert text.splitlines()[-1].split()[-1] == "0.300"


def test_cascode_share_follows_the_folding_node(monkeypatch):
    monkeypatch.setattr(budget, "FOLD_CONDUCTANCE", 30e-6)
    monkeypatch.setattr(budget, "CASCODE_GM", 30e-6)
    assert budget.cascode_share() == pytest.approx(0.5)
    monkeypatch.setattr(budget, "CASCODE_GM", 90e-6)
    assert budget.cascode_share() == pytest.approx(0.25)


def test_settling_mismatch_known_answer(monkeypatch):
    monkeypatch.setattr(budget, "SETTLING_TAU_TT", 0.5e-6)
    monkeypatch.setattr(budget, "TAIL_SIGMA", 0.04)
    monkeypatch.setattr(budget, "BRANCH_SIGMA", 0.0)
    # 1.5 us of settling is three time constants
    expected = 3.0e-15 * math.exp(-3) * 3 * 0.04
    assert budget.settling_mismatch() == pytest.approx(expected)
    monkeypatch.setattr(budget, "TAIL_SIGMA", 0.08)
    assert budget.settling_mismatch() == pytest.approx(2 * expected)


def test_a_starved_cascode_makes_the_branch_count(monkeypatch):
    monkeypatch.setattr(budget, "TAIL_SIGMA", 0.0)
    monkeypatch.setattr(budget, "BRANCH_SIGMA", 0.3)
    monkeypatch.setattr(budget, "FOLD_CONDUCTANCE", 35e-6)
    monkeypatch.setattr(budget, "CASCODE_GM", 200e-6)
    healthy = budget.settling_mismatch()
    monkeypatch.setattr(budget, "CASCODE_GM", 10e-6)
    starved = budget.settling_mismatch()
    assert starved > 4 * healthy > 0


def test_unexplained_part_of_a_measured_sigma():
    assert budget.unexplained(0.5, 0.3) == pytest.approx(0.4)
    assert budget.unexplained(0.3, 0.5) == 0.0
    with pytest.raises(ValueError):
        budget.unexplained(-0.1, 0.3)


def test_sigma_table_has_the_analog_chain_term():
    terms, _ = budget.threshold_sigma()
    assert terms["integrator settling, tail and branch currents"] > 0


def test_analog_sigma_takes_only_the_analog_terms():
    terms = {name: 0.0 for name in budget.ANALOG_TERMS}
    terms[budget.ANALOG_TERMS[0]] = 0.03
    terms[budget.ANALOG_TERMS[1]] = 0.04
    terms["comparator offset (preamp and StrongARM)"] = 1.0
    assert budget.analog_sigma(terms) == pytest.approx(0.05)
    with pytest.raises(KeyError):
        budget.analog_sigma({"comparator offset (preamp and StrongARM)": 1.0})


def test_ccal_area_follows_the_integrator():
    sys.path.insert(0, str(ROOT / "bench"))
    import ccal

    ((_, parameters),) = ccal.ccal_instances((ROOT / "ip" / "integrator.spice").read_text())
    sizes = dict(word.lower().split("=") for word in parameters.split())
    assert budget.CCAL_AREA_UM2 == pytest.approx(float(sizes["w"]) * float(sizes["l"]), rel=1e-9)


def test_noise_total_is_the_root_sum_of_its_terms_with_the_comparator():
    terms, total = budget.noise()
    assert any(name.startswith("comparator") for name in terms)
    assert total == pytest.approx(math.sqrt(sum(value**2 for value in terms.values())))
    assert total >= max(terms.values())


def test_end_of_range_term_follows_the_gain_loss(monkeypatch):
    monkeypatch.setattr(budget, "END_GAIN_LOSS", 0.1)
    terms, _ = budget.mean_error()
    # 3.0 fC and 6.0 fC of leakage read 10% low: the threshold rises by 9 x (1 / 0.9 - 1)
    assert terms["integrator gain near the end of its range"] == pytest.approx(1.0)
    monkeypatch.setattr(budget, "END_GAIN_LOSS", 0.0)
    terms, _ = budget.mean_error()
    assert terms["integrator gain near the end of its range"] == 0.0
