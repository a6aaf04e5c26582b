import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import flow  # noqa: E402

CASES = ROOT / "tests" / "cases"


def case(name):
    return (CASES / name).read_text()


def test_route_drc_violations_are_counted():
    assert flow.route_drc_count(case("flow_route_drc.rpt")) == 3


def test_a_clean_route_has_an_empty_report():
    assert flow.route_drc_count("") == 0


def test_a_garbled_drc_report_fails():
    with pytest.raises(flow.ReportError):
        flow.route_drc_count(case("flow_route_drc_garbled.rpt"))


def test_antenna_nets_are_the_last_check_in_the_log():
    assert flow.antenna_count(case("flow_route_antennas.txt")) == 2
    assert flow.antenna_count("[INFO ANT-0001] Found 0 pin violations.\n"
                              "[INFO ANT-0002] Found 0 net violations.\n") == 0


@pytest.mark.parametrize("text", [case("flow_antennas_half.txt"), "",
                                  "[INFO ANT-0001] Found 4 pin violations.\n"
                                  "[INFO ANT-0002] Found 0 net violations.\n"])
def test_an_incomplete_antenna_report_fails(text):
    with pytest.raises(flow.ReportError):
        flow.antenna_count(text)


def test_worst_slack_over_both_corners():
    assert flow.worst_slacks(case("flow_report.txt")) == pytest.approx((55.9356, 0.094813), abs=1e-4)


def test_worst_slack_in_the_other_order():
    # here fast has the worse setup and slow the worse (negative) hold
    assert flow.worst_slacks(case("flow_report_swapped.txt")) == pytest.approx((47.5, -0.31))


@pytest.mark.parametrize("name", ["flow_report_no_fast.txt", "flow_report_unconstrained.txt"])
def test_a_missing_or_untimed_corner_fails(name):
    with pytest.raises(flow.ReportError):
        flow.worst_slacks(case(name))


def test_typical_power():
    assert flow.total_power_w(case("flow_report.txt")) == pytest.approx(16.2e-6)


def test_a_report_without_power_fails():
    with pytest.raises(flow.ReportError):
        flow.total_power_w(case("flow_report_stopped.txt"))
    with pytest.raises(flow.ReportError):
        flow.total_power_w("power typical\nTotal  n/a\nreport done\n")


def test_the_derate_must_reach_the_routed_sdc():
    assert flow.derated(case("flow_final.sdc"))
    assert not flow.derated(case("flow_final_underated.sdc"))
    assert not flow.derated("")
