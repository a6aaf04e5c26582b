import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import timing_diagram  # noqa: E402
from timing_diagram import DiagramError, landmarks, read_vcd  # noqa: E402


@pytest.fixture(scope="module")
def case(tmp_path_factory):
    """The VCD of tests/cases/diagram_small.sv, run in Icarus."""
    work = tmp_path_factory.mktemp("diagram")
    subprocess.run(["iverilog", "-g2012", "-o", str(work / "case.vvp"), str(ROOT / "tests/cases/diagram_small.sv")],
                   check=True)
    subprocess.run(["vvp", "-n", "case.vvp"], cwd=work, check=True, capture_output=True)
    return (work / "diagram_small.vcd").read_text()


def test_changes_in_ns_and_unknowns_kept(case):
    traces = read_vcd(case, scope="diagram_small")
    assert set(traces) == {"gsr", "rst_n", "read_data"}
    assert traces["rst_n"].changes == [(0.0, 1), (10.0, 0), (200.0, 1)]
    assert traces["read_data"].changes == [(0.0, None), (10.0, 5), (1250.0, 60)]
    assert traces["gsr"].changes == [(0.0, None), (10.0, 1), (3000.0, 0)]


def test_value_at_and_edges(case):
    traces = read_vcd(case, scope="diagram_small")
    assert traces["read_data"].value_at(1249.0) == 5
    assert traces["read_data"].value_at(1250.0) == 60
    assert traces["rst_n"].edges(1) == [200.0]
    assert traces["rst_n"].edges(0) == [10.0]
    # an unknown start is no edge
    assert traces["gsr"].edges(1) == []
    with pytest.raises(DiagramError):
        traces["gsr"].value_at(5.0)


def test_inner_scope_left_out(case):
    traces = read_vcd(case, scope="diagram_small.dut")
    assert list(traces) == ["gsr"]
    assert traces["gsr"].changes == [(0.0, 0)]


def test_missing_timescale_or_scope_fails(case):
    start = case.index("$timescale")
    end = case.index("$end", start) + len("$end")
    with pytest.raises(DiagramError):
        read_vcd(case[:start] + case[end:], scope="diagram_small")
    with pytest.raises(DiagramError):
        read_vcd(case, scope="nothing")
    with pytest.raises(DiagramError):
        read_vcd(case.replace("1ps", "3ps", 1), scope="diagram_small")


def test_a_second_change_at_the_same_time_replaces_the_first():
    text = ("$timescale 1ns $end\n$scope module top $end\n$var wire 1 ! gsr $end\n$upscope $end\n"
            "$enddefinitions $end\n#0\n0!\n#5\n1!\n0!\n#7\n1!\n")
    assert read_vcd(text, scope="top")["gsr"].changes == [(0.0, 0), (7.0, 1)]


def test_landmarks_need_a_whole_period(case):
    traces = read_vcd(case, scope="diagram_small")
    traces["mr"] = timing_diagram.Trace("mr", 1, [(0.0, 0), (500.0, 1)])
    with pytest.raises(DiagramError):
        landmarks(traces)
