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


def test_setup_checks_list_unclocked_registers_and_unconstrained_endpoints():
    assert flow.setup_checks(case("flow_checks.txt")) == {"no_clock": [], "unconstrained_endpoints": []}
    found = flow.setup_checks(case("flow_checks_violated.txt"))
    assert found["no_clock"] == ["edges_reg[3]/CLK"]
    assert found["unconstrained_endpoints"] == ["refused", "read_data[0]", "edges_reg[3]/D"]


@pytest.mark.parametrize("old, new", [
    ("There are 3 unconstrained", "There are 4 unconstrained"),
    ("check_setup no_clock end 0", "check_setup no_clock end 1"),
    ("check_setup no_clock end 0", "check_setup no_clock end"),
    ("  refused\n", "refused pin\n"),
    ("check_setup unconstrained_endpoints begin\n", ""),
])
def test_a_garbled_or_missing_setup_check_fails(old, new):
    text = case("flow_checks_violated.txt")
    assert old in text
    with pytest.raises(flow.ReportError):
        flow.setup_checks(text.replace(old, new))


def test_recovery_and_removal_take_the_worse_corner():
    assert flow.reset_slacks(case("flow_checks.txt")) == pytest.approx((78.11, 0.2461))
    # here slow has the worse (negative) removal and fast the worse recovery
    assert flow.reset_slacks(case("flow_checks_violated.txt")) == pytest.approx((79.25, -0.12))


@pytest.mark.parametrize("old, new", [
    ("removal_slack_ns fast 0.2461", "removal_slack_ns fast missing"),
    ("removal_slack_ns fast 0.2461", "removal_slack_ns fast 0.2.461"),
    ("removal_slack_ns fast 0.2461", "removal_slack_ns fast"),
    ("removal_slack_ns fast 0.2461", ""),
    ("recovery_slack_ns slow 78.11", "recovery_slack_ns slow 78.11\nrecovery_slack_ns slow 90.0"),
])
def test_a_missing_or_garbled_reset_slack_fails(old, new):
    text = case("flow_checks.txt")
    assert old in text
    with pytest.raises(flow.ReportError):
        flow.reset_slacks(text.replace(old, new))


def test_a_garbled_setup_slack_line_fails():
    text = case("flow_report.txt").replace("hold_slack_ns fast 0.09481335429582492", "hold_slack_ns fast 0.0948 ns")
    with pytest.raises(flow.ReportError):
        flow.worst_slacks(text)


def test_limit_violations_are_counted_over_both_corners():
    assert flow.limit_violations(case("flow_checks.txt")) == {"slew": 0, "capacitance": 0, "fanout": 0}
    assert flow.limit_violations(case("flow_checks_violated.txt")) == {"slew": 3, "capacitance": 1, "fanout": 2}


def test_fanout_is_judged_only_with_a_limit():
    assert not flow.fanout_limited(case("flow_checks.txt"))
    assert flow.fanout_limited(case("flow_checks_violated.txt"))


@pytest.mark.parametrize("old, new", [
    ("limits fast worst begin\n", ""),
    ("limits slow violators end\n", ""),
    ("_301_/A                                 0.05    0.10   -0.05 (VIOLATED)",
     "_301_/A                                 0.05    0.10   -0.05"),
    ("_301_/A                                 0.05    0.10   -0.05 (VIOLATED)",
     "_301_/A                                 0.05    0.10   -0.05 (MET)"),
    ("hit                                     0.05    9.12   -9.07 (VIOLATED)\n\nmax fanout",
     "hit                                     0.05    0.02    0.03 (MET)\n\nmax fanout"),
])
def test_a_garbled_or_inconsistent_limit_report_fails(old, new):
    text = case("flow_checks_violated.txt")
    assert old in text
    with pytest.raises(flow.ReportError):
        flow.limit_violations(text.replace(old, new, 1))


def test_an_unchecked_slew_limit_fails():
    text = case("flow_checks.txt")
    start = text.index("limits fast worst begin")
    cut = text[:start] + text[start:].replace("max slew\n", "", 1)
    with pytest.raises(flow.ReportError):
        flow.limit_violations(cut)


def test_annotated_share():
    assert flow.annotated_share(case("flow_checks.txt")) == pytest.approx(1012 / 1046)
    assert flow.annotated_share(case("flow_checks_violated.txt")) == pytest.approx(0.7)


@pytest.mark.parametrize("old, new", [
    ("vcd          1012", "vcd          many"),
    ("vcd          1012\n", ""),
    ("activity begin\n", ""),
    ("unannotated    34", "unannotated    34\nunannotated    34"),
])
def test_a_garbled_or_missing_activity_annotation_fails(old, new):
    text = case("flow_checks.txt")
    assert old in text
    with pytest.raises(flow.ReportError):
        flow.annotated_share(text.replace(old, new))


def test_the_routed_sequencers_report_reads_whole():
    # report.log of the flow bench on the routed sequencer
    text = case("flow_report_routed.txt")
    assert flow.worst_slacks(text) == pytest.approx((56.3744, 0.184410), abs=1e-4)
    assert flow.reset_slacks(text) == pytest.approx((78.749229, 18.145725))
    assert flow.setup_checks(text) == {"no_clock": [], "unconstrained_endpoints": []}
    assert flow.limit_violations(text) == {"slew": 0, "capacitance": 0, "fanout": 0}
    assert not flow.fanout_limited(text)
    assert flow.annotated_share(text) == pytest.approx(2863 / 2865)
    assert flow.total_power_w(text) == pytest.approx(18.8e-6, rel=0.01)
