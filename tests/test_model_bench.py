import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import model  # noqa: E402
from threshold import BenchError  # noqa: E402

CASES = ROOT / "tests" / "cases"
NOMINAL = CASES / "model_nominal.params"


def chain(t, gain, fraction, tau, tail_tau, gain8=None, gain8_tau=None):
    """The model's own step response: the integrator's move, or the gain stage's with gain8 given."""
    if gain8 is None:
        return gain * ((1 - fraction) * (1 - math.exp(-t / tau)) + fraction * (1 - math.exp(-t / tail_tau)))
    return gain8 * gain * ((1 - fraction) * model.filtered_step(t, tau, gain8_tau)
                           + fraction * model.filtered_step(t, tail_tau, gain8_tau))


TIMES = [5.0 * k for k in range(1, 690)]


def test_table_is_read_by_column():
    table = model.read_table((CASES / "model_wrdata.txt").read_text(), ["v(vint)", "v(vamp)"])
    assert table["time"] == [0.0, 1e-6, 2e-6]
    assert model.value_at(table, "v(vamp)", 1.5e-6) == pytest.approx(1.02)
    assert model.value_at(table, "v(vint)", 0.5e-6) == pytest.approx(0.895)
    with pytest.raises(BenchError):
        model.value_at(table, "v(vint)", 3e-6)


def test_garbled_or_short_table_fails():
    with pytest.raises(BenchError):
        model.read_table((CASES / "model_wrdata_garbled.txt").read_text(), ["v(vint)"])
    with pytest.raises(BenchError):
        model.read_table((CASES / "model_wrdata.txt").read_text(), ["v(vcal)"])
    with pytest.raises(BenchError):
        model.read_table("", ["v(vint)"])


def test_integrator_fit_finds_the_fast_part_and_the_tail():
    moves = [chain(t, 2.0, 0.5, 170.0, 380.0) for t in TIMES]
    gain, fraction, tau, tail_tau = model.fit_integrator(TIMES, moves)
    assert gain == pytest.approx(2.0, rel=0.005)
    # what matters is the unsettled part 1.5 us and 3.5 us after a step
    for t in (1500.0, 3450.0):
        assert chain(t, gain, fraction, tau, tail_tau) == pytest.approx(chain(t, 2.0, 0.5, 170.0, 380.0), abs=5e-4)


def test_integrator_fit_of_a_single_pole():
    moves = [chain(t, 1.76, 0.0, 300.0, 900.0) for t in TIMES]
    gain, fraction, tau, tail_tau = model.fit_integrator(TIMES, moves)
    assert gain == pytest.approx(1.76, rel=0.005)
    effective = -1500.0 / math.log(1 - chain(1500.0, 1.0, fraction, tau, tail_tau))
    assert effective == pytest.approx(300.0, rel=0.03)


def test_integrator_fit_refuses_a_short_or_flat_response():
    with pytest.raises(BenchError):
        model.fit_integrator(TIMES[:5], [1.0] * 5)
    with pytest.raises(BenchError):
        model.fit_integrator(TIMES, [0.0] * len(TIMES))


@pytest.mark.parametrize("gain8, gain8_tau", [(8.0, 210.0), (7.5, 60.0)])
def test_gain_stage_fit(gain8, gain8_tau):
    integrator = (2.0, 0.5, 170.0, 380.0)
    moves = [chain(t, *integrator, gain8=gain8, gain8_tau=gain8_tau) for t in TIMES]
    found_gain, found_tau = model.fit_gain_stage(TIMES, moves, integrator)
    assert found_gain == pytest.approx(gain8, rel=0.002)
    assert found_tau == pytest.approx(gain8_tau, rel=0.02)


CAL_STEPS = {"cal_setting": 0.12, "cal_top": 0.8}


def synthetic_tables(gain=2.0, gain8=8.0, swap_rails=False, cal_charge=lambda step: 24.0 * step):
    """Amps tables from the model's equations: vint falls and vamp rises with positive charge.

    The calibration runs step cal_charge(step) fC at the calibration edge.
    """
    charges = dict(model.AMPS_RUNS)
    times = [k * model.AMPS_STEP for k in range(int(round((model.AMPS_SAMPLE + 0.05e-6) / model.AMPS_STEP)) + 1)]
    runs = [(label, charge, model.AMPS_EVENT) for label, charge in model.AMPS_RUNS]
    runs += [(label, cal_charge(step), model.AMPS_CAL_EDGE) for label, step in CAL_STEPS.items()]
    tables = {}
    for label, charge, edge in runs:
        vint, vamp = [], []
        for time in times:
            after = (time - edge) * 1e9
            integrator = chain(after, gain, 0.4, 150.0, 400.0) if after > 0 else 0.0
            amplified = chain(after, gain, 0.4, 150.0, 400.0, gain8, 100.0) if after > 0 else 0.0
            vint.append(min(max(0.9 - 1e-3 * charge * integrator, 0.2), 1.6))
            vamp.append(min(max(0.897 + 1e-3 * charge * amplified, 0.1), 1.7))
        tables[label] = {"time": times, "v(vint)": vint, "v(vamp)": vamp, "v(vpre)": [0.881] * len(times)}
    if swap_rails:
        tables["high"], tables["low"] = tables["low"], tables["high"]
    return tables, charges


def test_amps_parameters_from_known_responses():
    tables, charges = synthetic_tables()
    found, delivered = model.amps_parameters(tables, charges, CAL_STEPS)
    assert found["integrator_gain_mv_per_fc"] == pytest.approx(2.0, rel=0.005)
    assert found["gain8_gain"] == pytest.approx(8.0, rel=0.005)
    assert found["gain8_tau_ns"] == pytest.approx(100.0, rel=0.03)
    assert found["integrator_reset_v"] == pytest.approx(0.9)
    assert found["gain8_reset_v"] == pytest.approx(0.897)
    assert (found["integrator_low_v"], found["integrator_high_v"]) == pytest.approx((0.2, 1.6))
    assert (found["gain8_low_v"], found["gain8_high_v"]) == pytest.approx((0.1, 1.7))
    assert delivered["cal_setting"] == pytest.approx(2.88, rel=1e-4)
    assert delivered["cal_top"] == pytest.approx(19.2, rel=1e-4)
    assert found["cal_charge_ff"] == pytest.approx(24.0, rel=1e-4)


def test_a_short_calibration_step_is_fitted_through_zero():
    # a switch that stops 50 mV short of vcalh delivers 24 fF x (step - 0.05 V)
    tables, charges = synthetic_tables(cal_charge=lambda step: 24.0 * (step - 0.05))
    found, delivered = model.amps_parameters(tables, charges, CAL_STEPS)
    assert delivered["cal_setting"] == pytest.approx(1.68, rel=1e-4)
    assert delivered["cal_top"] == pytest.approx(18.0, rel=1e-4)
    assert found["cal_charge_ff"] == pytest.approx((0.12 * 1.68 + 0.8 * 18.0) / (0.12 ** 2 + 0.8 ** 2), rel=1e-4)


def test_charge_per_volt():
    assert model.charge_per_volt([(0.12, 3.0), (0.8, 20.0)]) == pytest.approx(25.0)
    assert model.charge_per_volt([(0.8, 20.0), (0.12, 3.0)]) == pytest.approx(25.0)
    assert model.charge_per_volt([(0.5, -10.0)]) == pytest.approx(-20.0)
    with pytest.raises(BenchError):
        model.charge_per_volt([])
    with pytest.raises(BenchError):
        model.charge_per_volt([(0.0, 1.0)])


def test_delivered_charge_against_a_known_event():
    tables, charges = synthetic_tables()
    delivered = model.delivered_charge(tables["zero"], tables["event"], tables["cal_top"], charges["event"],
                                       model.AMPS_EVENT, model.AMPS_CAL_EDGE, model.AMPS_CAL_READ)
    assert delivered == pytest.approx(19.2, rel=1e-4)
    # an event run that moved vint up is refused, and so is a calibration run that left the zero run early
    with pytest.raises(BenchError):
        model.delivered_charge(tables["zero"], tables["event"], tables["cal_top"], -charges["event"],
                               model.AMPS_EVENT, model.AMPS_CAL_EDGE, model.AMPS_CAL_READ)
    with pytest.raises(BenchError):
        model.delivered_charge(tables["zero"], tables["event"], tables["event"], charges["event"],
                               model.AMPS_EVENT, model.AMPS_CAL_EDGE, model.AMPS_CAL_READ)


def test_amps_parameters_refuse_swapped_runs_and_missing_rails():
    tables, charges = synthetic_tables(swap_rails=True)
    with pytest.raises(BenchError):
        model.amps_parameters(tables, charges, CAL_STEPS)
    tables, charges = synthetic_tables()
    tables["high"] = tables["event"]
    with pytest.raises(BenchError):
        model.amps_parameters(tables, charges, CAL_STEPS)


def test_amps_parameters_need_every_calibration_run():
    tables, charges = synthetic_tables()
    del tables["cal_top"]
    with pytest.raises(KeyError):
        model.amps_parameters(tables, charges, CAL_STEPS)


def test_parameter_file_round_trip(tmp_path):
    parameters = model.read_parameters(NOMINAL)
    assert parameters["ccal_ff"] == 25.0 and parameters["gain8_gain"] == 8.0
    path = tmp_path / "model.params"
    model.write_parameters(path, parameters)
    assert model.read_parameters(path) == parameters


def test_missing_or_garbled_parameter_fails(tmp_path):
    text = NOMINAL.read_text()
    short = tmp_path / "short.params"
    short.write_text(text.replace("comparator_offset_mv = 0.0\n", ""))
    with pytest.raises(BenchError, match="comparator_offset_mv"):
        model.read_parameters(short)
    garbled = tmp_path / "garbled.params"
    garbled.write_text(text.replace("ccal_ff = 25.0", "ccal_ff = 25f"))
    with pytest.raises(BenchError, match="ccal_ff"):
        model.read_parameters(garbled)
    with pytest.raises(BenchError):
        model.write_parameters(tmp_path / "nan.params", {**model.read_parameters(NOMINAL), "vpre_v": float("nan")})


def test_decisions_are_read_by_period_and_window():
    decisions = model.read_decisions((CASES / "model_decisions.txt").read_text())
    assert decisions[(0, 1)] == (pytest.approx(1.171012), True)
    assert decisions[(0, 2)] == (pytest.approx(-46.300224), False)
    assert decisions[(1, 1)] == (pytest.approx(-0.25), False)


def test_garbled_or_missing_decisions_fail():
    with pytest.raises(BenchError):
        model.read_decisions((CASES / "model_decisions_garbled.txt").read_text())
    with pytest.raises(BenchError):
        model.read_decisions("model done at 100 ns\n")


@pytest.fixture(scope="module")
def nominal_model(tmp_path_factory):
    folder = tmp_path_factory.mktemp("nominal")
    return model.Model(folder, NOMINAL)


def test_model_threshold_search_with_nominal_parameters(nominal_model):
    found, gain = model.model_threshold(nominal_model, 3.0, 0.12)
    assert gain * 1e3 == pytest.approx(16.0, rel=0.01)
    # the calibration step has 1.5 us to settle and the event 3.5 us, so the threshold is a little low
    assert 2.9 < found < 3.0


def test_comparator_offset_moves_the_model_threshold(nominal_model, tmp_path):
    base, _ = model.model_threshold(nominal_model, 3.0, 0.12)
    shifted_file = tmp_path / "offset.params"
    shifted_file.write_text(NOMINAL.read_text().replace("comparator_offset_mv = 0.0", "comparator_offset_mv = 3.2"))
    shifted = model.Model(tmp_path, shifted_file)
    found, _ = model.model_threshold(shifted, 3.0, 0.12)
    assert found - base == pytest.approx(0.2, abs=0.02)


def test_bench_without_its_run_folder_fails_and_prints_no_figure(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert model.main(["model.py"]) == 1
    printed = capsys.readouterr()
    assert "threshold_diff_fc" not in printed.out and "model bench" in printed.err


def test_bench_with_a_missing_netlist_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    assert model.main(["model.py"]) == 1
    assert "missing" in capsys.readouterr().err


def test_calibration_bench_without_a_netlist_prints_no_figure(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    assert model.main(["model.py", "calibration"]) == 1
    printed = capsys.readouterr()
    assert "error_fc" not in printed.out and "missing" in printed.err


def test_a_failed_late_run_prints_no_figure(monkeypatch, tmp_path, capsys):
    # the block runs succeed and the transistor search fails: nothing may reach the output
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path / name))
    monkeypatch.setattr(model.threshold, "Channel", lambda *args, **kwargs: type("C", (), {"ccal": 25e-15, "count": 0})())
    parameters = model.read_parameters(NOMINAL)
    monkeypatch.setattr(model, "block_parameters", lambda channel: (parameters, {"cal_setting": 3.0, "cal_top": 20.0}))
    monkeypatch.setattr(model, "model_threshold", lambda *args: (3.0, 0.016))

    def broken(*args, **kwargs):
        raise BenchError("s3p0_gain_a: ngspice failed")
    monkeypatch.setattr(model.threshold, "search_threshold", broken)
    tmp_path.joinpath("SIGNOFF_DIR").mkdir()
    assert model.main(["model.py"]) == 1
    printed = capsys.readouterr()
    assert printed.out == "" and "ngspice failed" in printed.err


def test_bench_refuses_an_unknown_mode():
    with pytest.raises(SystemExit):
        model.main(["model.py", "everything"])
