import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import logic  # noqa: E402

CASES = ROOT / "tests" / "cases"


def case(name):
    return (CASES / name).read_text()


def test_failed_checks_are_named_and_counted():
    names, _ = logic.read_bench(case("logic_tb_failed.txt"))
    assert names == ["phase_gsr", "decisions_per_period"]


def test_a_clean_run_has_no_failures_and_gives_its_coverage():
    names, coverage = logic.read_bench(case("logic_tb_passed.txt"))
    assert names == []
    assert coverage == {"longest_period_clocks": 495, "writes_accepted": 36, "writes_refused": 56}


@pytest.mark.parametrize("name", ["logic_tb_stopped.txt", "logic_tb_miscounted.txt", "logic_tb_no_checks.txt",
                                  "logic_tb_no_coverage.txt"])
def test_a_broken_run_fails(name):
    with pytest.raises(logic.BenchError):
        logic.read_bench(case(name))


def test_an_empty_run_fails():
    with pytest.raises(logic.BenchError):
        logic.read_bench("")


def test_reset_failures_and_unknown_outputs_are_named_and_counted():
    failed, unknown = logic.read_reset(case("reset_tb_unknown.txt"))
    assert failed == ["reset_release_on_edge_sequencer"]
    assert unknown == ["channel.hit", "sequencer.hit", "sequencer.read_data[3]"]


def test_a_clean_reset_run():
    assert logic.read_reset(case("reset_tb_passed.txt")) == ([], [])


@pytest.mark.parametrize("name", ["reset_tb_garbled.txt", "reset_tb_miscounted.txt"])
def test_a_garbled_reset_count_fails(name):
    with pytest.raises(logic.BenchError):
        logic.read_reset(case(name))


def test_a_reset_run_that_stopped_fails():
    with pytest.raises(logic.BenchError):
        logic.read_reset("UNKNOWN channel.hit at 11 ns\nchecks = 4\nfailures = 0\nunknown_outputs = 1\n")


def test_the_output_of_one_testbench_is_not_read_as_the_other():
    with pytest.raises(logic.BenchError):
        logic.read_reset(case("logic_tb_passed.txt"))
    with pytest.raises(logic.BenchError):
        logic.read_bench(case("reset_tb_passed.txt"))
