import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import timing_diagram  # noqa: E402
from timing_diagram import DiagramError, landmarks, read_vcd  # noqa: E402

CASE = (ROOT / "tests" / "cases" / "diagram_small.vcd").read_text()


def test_changes_in_ns_and_unknowns_kept():
    traces = read_vcd(CASE)
    assert set(traces) == {"gsr", "rst_n", "read_data"}
    assert traces["rst_n"].changes == [(0.0, 1), (10.0, 0), (200.0, 1)]
    assert traces["read_data"].changes == [(0.0, None), (10.0, 5), (1250.0, 60)]
    # the second change at the same time replaces the first
    assert traces["gsr"].changes == [(0.0, None), (10.0, 1), (3000.0, 0)]


def test_value_at_and_edges():
    traces = read_vcd(CASE)
    assert traces["read_data"].value_at(1249.0) == 5
    assert traces["read_data"].value_at(1250.0) == 60
    assert traces["rst_n"].edges(1) == [200.0]
    assert traces["rst_n"].edges(0) == [10.0]
    # an unknown start is no edge
    assert traces["gsr"].edges(1) == []
    with pytest.raises(DiagramError):
        traces["gsr"].value_at(5.0)


def test_inner_scope_left_out():
    traces = read_vcd(CASE, scope="diagram_tb.dut")
    assert list(traces) == ["gsr"]


def test_missing_timescale_or_scope_fails():
    with pytest.raises(DiagramError):
        read_vcd(CASE.replace("$timescale\n\t1ps\n$end\n", ""))
    with pytest.raises(DiagramError):
        read_vcd(CASE, scope="nothing")
    with pytest.raises(DiagramError):
        read_vcd(CASE.replace("1ps", "3ps"))


def test_landmarks_need_a_whole_period():
    traces = read_vcd(CASE)
    traces["mr"] = timing_diagram.Trace("mr", 1, [(0.0, 0), (500.0, 1)])
    with pytest.raises(DiagramError):
        landmarks(traces)
