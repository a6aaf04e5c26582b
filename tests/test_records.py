import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import records  # noqa: E402
from records import RecordError, parse_sim, read_threshold, spread, verdict_lines  # noqa: E402

CASES = ROOT / "tests" / "cases"
LIMITED = {"decide_tt": ["tt"], "power": ["tt"]}
STRETCH = {"noise_stretch"}


def case(name):
    return (CASES / name).read_text()


def test_met_rows_pass_and_typical_rows_are_for_information():
    run = parse_sim(case("sim_decide_met.txt"), "decide", "tt", 0)
    assert not run.fault
    assert run.summary.startswith("hit2=0.014369") and "correct=3" in run.summary
    assert [(row.name, row.status) for row in run.rows] == [("decide_tt", "met"), ("decide", "met"), ("power", "met")]
    assert verdict_lines(run, LIMITED, STRETCH) == [
        "PASS  decide_tt: 3 (at least 3) at tt",
        "PASS  decide: 3 (at least 3) at tt",
        "PASS  power: 339.677 uW (at most 360) at tt",
    ]
    away = parse_sim(case("sim_decide_met.txt").replace(" at tt", " at ff_hot_lv").replace("decide tt:", "decide ff_hot_lv:"),
                     "decide", "ff_hot_lv", 0)
    words = [line.split()[0] for line in verdict_lines(away, LIMITED, STRETCH)]
    assert words == ["INFO", "PASS", "INFO"]


def test_missed_row_fails_and_stretch_is_printed_only():
    run = parse_sim(case("sim_noise_missed.txt"), "noise", "ss_cold_hv", 1)
    assert not run.fault
    lines = verdict_lines(run, LIMITED, STRETCH)
    assert lines[0] == "FAIL  noise: 0.26013 fC (at most 0.25) at ss_cold_hv"
    assert lines[1].startswith("INFO  noise_stretch") and "stretch" in lines[1]


def test_broken_run_is_a_failure_not_a_figure():
    run = parse_sim(case("sim_stability_broken.txt"), "stability", "ff_hot_lv", 1)
    assert run.fault and "no such vector" in run.fault
    assert verdict_lines(run, LIMITED, STRETCH)[0].startswith("RUN FAILED")


def test_broken_block_bench_without_rows_fails_by_its_exit_code():
    run = parse_sim(case("sim_block_broken.txt"), "core_tran", "ss_hot_lv", 1)
    assert "timestep too small" in run.fault
    clean = parse_sim(case("sim_block_broken.txt"), "core_tran", "ss_hot_lv", 0)
    assert not clean.fault


@pytest.mark.parametrize("text, code", [("", 1), ("Traceback (most recent call last):\n  boom\n", 2),
                                        ("decide tt: correct=3\n", 2)])
def test_missing_or_crashed_sim_fails(text, code):
    run = parse_sim(text, "decide", "tt", code)
    assert run.fault
    assert verdict_lines(run, LIMITED, STRETCH)[0].startswith("RUN FAILED")


def test_garbled_row_line_fails():
    with pytest.raises(RecordError):
        parse_sim("decide tt: correct=3\nrow decide met 3\n", "decide", "tt", 0)
    with pytest.raises(RecordError):
        parse_sim("decide tt: correct=3\nrow decide, passed: 3\n", "decide", "tt", 0)


def test_rows_limited_to_typical_are_read_from_the_limits():
    text = (ROOT / "signoff" / "donqs.limits.toml").read_text()
    limited = records.typical_only_rows(text)
    assert limited["power"] == ["tt"] and "noise" not in limited
    assert "noise_stretch" in records.stretch_rows(text)


def test_threshold_is_read_from_a_spread_log():
    assert read_threshold(case("spread_command.txt")) == pytest.approx(2.7125)


@pytest.mark.parametrize("text", [case("spread_command_garbled.txt"), "", "threshold_fc = 2.7\nthreshold_fc = 2.8\n",
                                  "threshold_fc = nan\n"])
def test_missing_or_garbled_threshold_fails(text):
    with pytest.raises(RecordError):
        read_threshold(text)


def test_spread_known_answer():
    samples = {1: 2.0, 2: 3.0, 3: 4.0, 4: 3.0}
    found = spread(samples)
    assert found["mean"] == pytest.approx(3.0)
    assert found["sigma"] == pytest.approx((2 / 3) ** 0.5)
    assert found["min"] == (1, 2.0) and found["max"] == (3, 4.0)
    assert found["outliers"] == []


@pytest.mark.parametrize("order", [1, -1])
def test_spread_names_the_outlier_and_extremes_in_both_orders(order):
    values = [3.0 + 0.01 * (seed % 5) for seed in range(1, 31)]
    values[8] = 2.0
    values[20] = 3.3
    samples = dict(list(zip(range(1, 31), values))[::order])
    found = spread(samples)
    assert found["outliers"] == [9]
    assert found["min"] == (9, 2.0)
    assert found["max"] == (21, 3.3)
    assert any("seed 9 is -" in line for line in records.spread_lines("tt", samples))


def test_spread_needs_two_samples():
    with pytest.raises(RecordError):
        spread({1: 3.0})


def test_sample_folder_matches_signoffs_naming():
    assert records.sample_folder("tt", 25) == "tt_sample_25"


def test_sample_seeds_follow_signoffs_draws():
    assert records.sample_seeds(3) == [1, 2, 3]
    assert records.sample_seeds(2, 25) == [250001, 250002]


def test_corner_count_argument():
    assert records.corner_count("tt:72") == ("tt", 72, 0)
    assert records.corner_count("tt:24:2") == ("tt", 24, 2)
    for word in ("tt", "tt:1", ":24", "tt:x", "tt:24:x", "tt:24:1:2"):
        with pytest.raises(Exception):
            records.corner_count(word)


@pytest.mark.parametrize("porcelain", [" M records/range.txt\n M bench/top.sp\n", " M bench/top.sp\n M records/range.txt\n"])
def test_source_changes_leave_out_the_records(porcelain):
    assert records.source_changes(porcelain) == ["bench/top.sp"]
    assert records.source_changes(" M records/range.txt\n") == []
    assert records.source_changes(" M records/records.toml\n") == ["records/records.toml"]


def test_netlists_name_the_drawn_block_and_the_schematics():
    text = (ROOT / "signoff" / "donqs.toml").read_text()
    line = records.netlists(text)
    assert line.startswith("netlists: core extracted from its layout (capacitance only)")
    assert "integrator, gain8, bias, drivers from the schematic" in line
    assert records.netlists(case("records_config_schematic.toml")) == "netlists: integrator, core from the schematic"


@pytest.mark.parametrize("text", ["", "[library]\ncells = []\n", "[library\ncells = ['core']\n"])
def test_netlists_of_a_missing_or_garbled_configuration_fail(text):
    with pytest.raises(Exception):
        records.netlists(text)


# Ripple record


def test_ripple_figures_are_read_from_a_run_log():
    assert records.differences(case("ripple_run.txt")) == [0.7, 15.5, 0.4, 0.6, 0.8]
    assert records.read_figures(case("ripple_run.txt"), ["ccal_ff"]) == {"ccal_ff": 25.0627}


@pytest.mark.parametrize("text", [case("ripple_run_garbled.txt"), "", case("ripple_run.txt").replace("difference_5_mv", "difference_6_mv"),
                                  case("ripple_run.txt") + "difference_1_mv = 0.7\n",
                                  case("ripple_run.txt").replace("difference_4_mv = 0.600000", "difference_4_mv = nan")])
def test_missing_garbled_repeated_or_nan_differences_fail(text):
    with pytest.raises(RecordError):
        records.differences(text)


def test_threshold_shift_known_answer_and_sign():
    reference = [0.7, 15.5, 0.4, 0.6, 0.8]
    # 1.48 mV less in window 3 at 14.8 mV/fC is a threshold 0.1 fC higher
    disturbed = [0.7, 15.5, 0.4 - 1.48, 0.6 + 0.74, 0.8]
    shifts = records.threshold_shifts(reference, disturbed)
    assert shifts == pytest.approx([0.0, 0.0, 0.1, -0.05, 0.0])


def test_charge_gain_from_swapped_windows_fails():
    with pytest.raises(RecordError):
        records.threshold_shifts([15.5, 0.7, 0.4, 0.6, 0.8], [15.5, 0.7, 0.4, 0.6, 0.8])
    with pytest.raises(RecordError):
        records.threshold_shifts([0.7, 15.5, 0.4], [0.7, 15.5, 0.4, 0.6])


@pytest.mark.parametrize("shifts, expected", [([0.02, -0.05, 0.03], (2, -0.05)), ([0.03, -0.05, 0.02], (2, -0.05)),
                                              ([0.01, 0.04, -0.02], (2, 0.04)), ([-0.02, 0.04, 0.01], (2, 0.04))])
def test_worst_shift_is_the_largest_in_size_in_either_order(shifts, expected):
    assert records.worst_shift(shifts) == expected


def test_worst_of_no_windows_fails():
    with pytest.raises(RecordError):
        records.worst_shift([])


def test_run_log_must_be_exactly_one(tmp_path):
    with pytest.raises(RecordError):
        records.run_log(tmp_path)
    (tmp_path / "spec" / "ripple" / "tt").mkdir(parents=True)
    (tmp_path / "spec" / "ripple" / "tt" / "run.log").write_text("difference_1_mv = 1\n")
    assert records.run_log(tmp_path) == "difference_1_mv = 1\n"
    (tmp_path / "spec" / "ripple" / "tt_vcalh_step_10m").mkdir()
    (tmp_path / "spec" / "ripple" / "tt_vcalh_step_10m" / "run.log").write_text("")
    with pytest.raises(RecordError):
        records.run_log(tmp_path)


def test_command_log_of_one_decisions_run(tmp_path):
    with pytest.raises(RecordError):
        records.command_log(tmp_path, "threshold", "tt*")
    folder = tmp_path / "spec" / "threshold" / "tt_strobe_steps_0.0"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(case("threshold_command.txt"))
    figures = records.read_figures(records.command_log(tmp_path, "threshold", "tt*"), records.THRESHOLD_FIGURES)
    assert figures["error_3p0_fc"] == pytest.approx(0.027519)
    assert figures["trials"] == 9
    # a second matching run is not taken
    (tmp_path / "spec" / "threshold" / "tt_strobe_steps_1.0").mkdir()
    (tmp_path / "spec" / "threshold" / "tt_strobe_steps_1.0" / "command.log").write_text("")
    with pytest.raises(RecordError):
        records.command_log(tmp_path, "threshold", "tt*")


def test_threshold_figures_must_all_be_there():
    text = case("threshold_command.txt").replace("error_1p5_fc", "error_1p5")
    with pytest.raises(RecordError):
        records.read_figures(text, records.THRESHOLD_FIGURES)


def test_spread_seed_folders_are_told_apart(tmp_path):
    for seed, name in ((1, "tt_strobe_steps_1.0_sample_1"), (11, "tt_sample_11_strobe_steps_1.0")):
        folder = tmp_path / "spec" / "spread" / name
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(f"threshold_fc = 3.0{seed}\n")
    assert read_threshold(records.command_log(tmp_path, "spread", records.seed_folder(1))) == pytest.approx(3.01)
    assert read_threshold(records.command_log(tmp_path, "spread", records.seed_folder(11))) == pytest.approx(3.011)


@pytest.mark.parametrize("old, new, move", [(3.01, 3.03, "+0.0200"), (3.03, 3.01, "-0.0200")])
def test_difference_line_gives_new_less_old(old, new, move):
    assert records.difference_line("seed 1", old, new).endswith(f"new - old {move}")


def test_timed_counts_the_cpu_of_a_command():
    output, code, cpu = records.timed(["python3", "-c", "sum(range(3000000)); print('done')"])
    assert code == 0 and output.strip() == "done"
    assert 0 < cpu < 30
    _, code, _ = records.timed(["python3", "-c", "raise SystemExit(3)"])
    assert code == 3
