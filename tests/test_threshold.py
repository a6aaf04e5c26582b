import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import threshold  # noqa: E402
from threshold import BenchError, Search, Trial, charge_gain, parse_figures, require  # noqa: E402

CASES = ROOT / "tests" / "cases"


def comparator(threshold_fc, gain=16e-3, analog_offset_fc=0.0):
    """A channel with a known threshold: linear difference, decision at the threshold."""

    def run(charge):
        return Trial(charge, charge > threshold_fc, gain * (charge - threshold_fc + analog_offset_fc))

    return run


def search(run, setting, resolution=0.05, limit=20):
    first, second = run(setting), run(setting + 0.5)
    gain = charge_gain(first.charge_fc, first.difference_v, second.charge_fc, second.difference_v)
    found = Search(estimate_fc=setting - first.difference_v / gain, resolution_fc=resolution)
    found.add(first)
    found.add(second)
    while not found.done():
        assert len(found.trials) < limit
        found.add(run(found.next_charge()))
    return found


@pytest.mark.parametrize("true_threshold", [2.71, 3.0, 3.33, 1.52])
def test_search_finds_known_threshold(true_threshold):
    found = search(comparator(true_threshold), 3.0)
    assert abs(found.threshold() - true_threshold) <= 0.025 + 1e-9


@pytest.mark.parametrize("offset", [0.4, -0.4, 1.3, -1.3])
def test_search_steps_out_when_the_comparator_is_offset(offset):
    # the analog crossing misses the decision threshold by the comparator offset
    found = search(comparator(3.0, analog_offset_fc=offset), 3.0)
    assert abs(found.threshold() - 3.0) <= 0.025 + 1e-9


def test_search_catches_a_swapped_decision():
    def inverted(charge):
        return Trial(charge, charge < 3.1, 16e-3 * (charge - 3.1))

    with pytest.raises(BenchError):
        search(inverted, 3.0)


def test_charge_gain_is_16_mv_per_fc():
    assert charge_gain(3.0, 0.0, 3.5, 8e-3) == pytest.approx(16e-3)
    assert charge_gain(3.5, 8e-3, 3.0, 0.0) == pytest.approx(16e-3)


def test_charge_gain_refuses_a_sign_error_and_equal_charges():
    with pytest.raises(BenchError):
        charge_gain(3.0, 0.0, 3.5, -8e-3)
    with pytest.raises(BenchError):
        charge_gain(3.0, 0.0, 3.0, 8e-3)


def test_parse_figures_reads_meas_and_echo_lines():
    figures = parse_figures((CASES / "ngspice_figures.txt").read_text())
    assert figures["c2_1"] == pytest.approx(0.9012345)
    assert figures["difference_1"] == pytest.approx(2.4e-3)
    assert figures["decision_1"] == 1


def test_garbled_log_fails():
    figures = parse_figures((CASES / "ngspice_garbled.txt").read_text())
    with pytest.raises(BenchError):
        require(figures, ["difference_1", "decision_1"], "garbled")


def test_missing_figure_fails():
    with pytest.raises(BenchError):
        require({}, ["difference_1"], "empty")


def test_bracket_is_unbracketed_until_both_sides_are_seen():
    found = Search(estimate_fc=3.0)
    found.add(Trial(2.9, False, -1e-3))
    with pytest.raises(BenchError):
        found.threshold()


def test_cal_step_follows_the_corner_ccal():
    assert threshold.cal_step(3.0, 25e-15) == pytest.approx(0.12)
    assert threshold.cal_step(3.0, 29.47e-15) == pytest.approx(0.10180, rel=1e-4)
    assert threshold.cal_step(1.5, 21.13e-15) == pytest.approx(0.07099, rel=1e-4)


@pytest.mark.parametrize("ccal", [None, 0.0, -25e-15])
def test_cal_step_refuses_a_missing_ccal(ccal):
    with pytest.raises(BenchError):
        threshold.cal_step(3.0, ccal)


def test_channel_needs_its_files(tmp_path):
    with pytest.raises(BenchError):
        threshold.Channel(tmp_path, tmp_path / "missing_header.spice", tmp_path / "missing_cells.spice")


def test_stimulus_stacks_event_steps():
    text = threshold.stimulus(0.12, [(1e-6, 3e-15), (2e-6, -1e-15)])
    assert "Vevent0 vq q1 pwl(0 0 1e-06 0 1.001e-06 0.06)" in text
    assert "Vevent1 q1 0 pwl(0 0 2e-06 0 2.001e-06 -0.02)" in text
    assert math.isclose(float(text.split("cal_step=")[1].split()[0]), 0.12)


@pytest.mark.parametrize("first, second, expected", [(0.1, -0.3, -0.3), (-0.3, 0.1, -0.3), (0.25, 0.05, 0.25), (0.05, 0.25, 0.25)])
def test_worse_window_in_both_orders(first, second, expected):
    assert threshold.worse(first, second) == expected


def strobe_times(line):
    words = line[line.index("(") + 1:line.rindex(")")].split()
    return [float(word) for word in words[0::2]]


def test_strobe_breakpoints_sit_after_each_judged_latch():
    from timing import LATCH_TIME, PITCH, R0

    times = strobe_times(threshold.strobe_source([3, 1]))
    count = round((threshold.STROBE_END - threshold.STROBE_START) / threshold.STROBE_STEP) + 1
    assert len(times) == 1 + 2 * count
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    for window, group in ((1, times[1:count + 1]), (3, times[count + 1:])):
        edge = R0 + window * PITCH + LATCH_TIME
        assert group[0] == pytest.approx(edge + threshold.STROBE_START, abs=1e-15)
        assert edge + threshold.STROBE_END - threshold.STROBE_STEP < group[-1] <= edge + threshold.STROBE_END + 1e-15
        assert group[1] - group[0] == pytest.approx(threshold.STROBE_STEP, rel=1e-3)


@pytest.mark.parametrize("word, expected", [(None, True), ("1", True), ("1.0", True), ("0", False), ("0.0", False)])
def test_strobe_steps_switch(word, expected):
    environment = {} if word is None else {"SIGNOFF_STROBE_STEPS": word}
    assert threshold.strobe_steps_from(environment) is expected


@pytest.mark.parametrize("word", ["2", "yes", ""])
def test_strobe_steps_refuses_other_values(word):
    with pytest.raises(BenchError):
        threshold.strobe_steps_from({"SIGNOFF_STROBE_STEPS": word})
