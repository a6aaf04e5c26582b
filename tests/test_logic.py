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
    assert logic.read_bench(case("logic_tb_failed.txt")) == ["phase_gsr", "mid_period_write"]


def test_a_clean_run_has_no_failures():
    assert logic.read_bench(case("logic_tb_passed.txt")) == []


@pytest.mark.parametrize("name", ["logic_tb_stopped.txt", "logic_tb_miscounted.txt", "logic_tb_no_checks.txt"])
def test_a_broken_run_fails(name):
    with pytest.raises(logic.BenchError):
        logic.read_bench(case(name))


def test_an_empty_run_fails():
    with pytest.raises(logic.BenchError):
        logic.read_bench("")


def test_unknown_outputs_are_named_and_counted():
    names = logic.read_reset(case("reset_tb_unknown.txt"))
    assert names == ["channel.hit", "sequencer.hit", "sequencer.read_data[3]"]


def test_a_garbled_reset_count_fails():
    with pytest.raises(logic.BenchError):
        logic.read_reset(case("reset_tb_garbled.txt"))


def test_a_reset_run_that_stopped_fails():
    with pytest.raises(logic.BenchError):
        logic.read_reset("UNKNOWN channel.hit at 11 ns\nunknown_outputs = 1\n")


def test_the_bench_output_of_one_testbench_is_not_read_as_the_other():
    with pytest.raises(logic.BenchError):
        logic.read_reset(case("logic_tb_passed.txt"))
