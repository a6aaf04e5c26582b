import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import plots  # noqa: E402
from plots import PlotError  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 1.8


def waveform_text(hits, valid=True, end=50.0e-6):
    """A wrdata table with hit and valid pulses at each data window's registration, every other trace flat."""
    names = ["time"] + plots.ANALOG_TRACES + [trace for _, trace in plots.PHASE_TRACES]
    points = {0.0: (False, False), end: (False, False)}
    for window, hit in enumerate(hits, 1):
        instant = plots.FIRST_RELEASE + window * plots.PITCH + plots.HIT_READ
        points[instant - 60e-9] = (False, False)
        points[instant - 50e-9] = (hit, valid)
        points[instant + 40e-9] = (hit, valid)
        points[instant + 50e-9] = (False, False)
    lines = [" ".join(names)]
    for time in sorted(points):
        hit, strobe = points[time]
        row = {name: 0.9 for name in names}
        row["time"] = time
        row["v(xdut.mr)"] = VDD if time == 0.0 else 0.0
        row["v(hit)"] = VDD if hit else 0.0
        row["v(valid)"] = VDD if strobe else 0.0
        lines.append(" ".join(f"{row[name]:.10e}" for name in names))
    return "\n".join(lines) + "\n"


def write(tmp_path, text, name="waveform.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


# mismatch records


def test_mismatch_record_gives_every_seed():
    corner, samples, record = plots.mismatch_samples(CASES / "mismatch_record.txt")
    assert corner == "tt"
    assert samples == {1: 2.9, 2: 3.1, 3: 2.8, 4: 3.2}
    assert record.commit.startswith("81cae1b")


def test_garbled_sample_line_fails():
    with pytest.raises(PlotError, match="unreadable sample"):
        plots.mismatch_samples(CASES / "mismatch_record_garbled.txt")


def test_missing_record_fails(tmp_path):
    with pytest.raises(PlotError, match="no such record"):
        plots.mismatch_samples(tmp_path / "mismatch_tt.txt")


def test_summary_that_the_samples_do_not_give_fails(tmp_path):
    text = (CASES / "mismatch_record.txt").read_text().replace("sigma 0.1826 fC", "sigma 0.3652 fC")
    with pytest.raises(PlotError, match="mean and sigma"):
        plots.mismatch_samples(write(tmp_path, text, "mismatch_tt.txt"))


def test_missing_seed_fails(tmp_path):
    lines = (CASES / "mismatch_record.txt").read_text().splitlines(keepends=True)
    text = "".join(line for line in lines if not line.startswith("seed      2"))
    with pytest.raises(PlotError, match="not seeds 1 to 4"):
        plots.mismatch_samples(write(tmp_path, text, "mismatch_tt.txt"))


def test_record_with_a_failed_run_fails(tmp_path):
    text = (CASES / "mismatch_record.txt").read_text().replace("no failures", "RUN FAILED  spread at tt: time-out")
    with pytest.raises(PlotError, match="failed run"):
        plots.mismatch_samples(write(tmp_path, text, "mismatch_tt.txt"))


# crossings and signoff's values table


def test_crossing_noise_by_corner():
    figures, record = plots.crossing_noise(CASES / "crossings_noise.txt")
    assert figures == {"ss_cold_hv": 0.1284, "ff_hot_lv": 0.17}
    assert record.commit.startswith("15ad5d4")


def test_crossing_noise_line_without_its_figure_fails(tmp_path):
    text = (CASES / "crossings_noise.txt").read_text().replace("enc_fc=0.17,", "enc=0.17,")
    with pytest.raises(PlotError, match="unreadable noise line"):
        plots.crossing_noise(write(tmp_path, text, "crossings.txt"))


def test_noise_value_from_the_run(tmp_path):
    run = tmp_path / "noise_ff_hot"
    (run / "spec").mkdir(parents=True)
    shutil.copy(CASES / "noise_values.csv", run / "spec" / "values.csv")
    assert plots.sim_value(run, "noise", "ff_hot") == pytest.approx(0.1667)
    with pytest.raises(PlotError, match="not tt"):
        plots.sim_value(run, "noise", "tt")


def test_noise_run_without_a_value_fails(tmp_path):
    run = tmp_path / "noise_ff_hot"
    (run / "spec").mkdir(parents=True)
    shutil.copy(CASES / "noise_values_empty.csv", run / "spec" / "values.csv")
    with pytest.raises(PlotError, match="no value"):
        plots.sim_value(run, "noise", "ff_hot")


def test_missing_noise_run_fails(tmp_path):
    with pytest.raises(PlotError, match="no such file"):
        plots.sim_value(tmp_path / "noise_tt", "noise", "tt")


def test_run_commit(tmp_path):
    (tmp_path / "commit.txt").write_text("bc0550f-dirty\n")
    assert plots.run_commit(tmp_path) == "bc0550f-dirty"
    (tmp_path / "commit.txt").write_text("fatal: not a git repository\n")
    with pytest.raises(PlotError, match="not a commit"):
        plots.run_commit(tmp_path)


# waveform


def test_value_at_interpolates():
    assert plots.value_at([0.0, 1.0, 3.0], [0.0, 2.0, -2.0], 2.0) == pytest.approx(0.0)
    assert plots.value_at([0.0, 1.0, 3.0], [0.0, 2.0, -2.0], 0.25) == pytest.approx(0.5)
    with pytest.raises(PlotError):
        plots.value_at([0.0, 1.0], [0.0, 1.0], 1.5)


def test_decisions_follow_hit_in_each_window(tmp_path):
    pattern = [True, False, False, True, True]
    columns = plots.read_waveform(write(tmp_path, waveform_text(pattern)))
    assert plots.decisions(columns) == pattern
    inverse = [not hit for hit in pattern]
    columns = plots.read_waveform(write(tmp_path, waveform_text(inverse)))
    assert plots.decisions(columns) == inverse


def test_window_without_valid_fails(tmp_path):
    columns = plots.read_waveform(write(tmp_path, waveform_text([True] * 5, valid=False)))
    with pytest.raises(PlotError, match="valid is low"):
        plots.decisions(columns)


def test_short_waveform_fails(tmp_path):
    with pytest.raises(PlotError, match="short of one master period"):
        plots.read_waveform(write(tmp_path, waveform_text([False] * 4, end=40e-6)))


def test_waveform_without_a_phase_fails(tmp_path):
    text = waveform_text([False] * 5).replace("v(xdut.latch)", "v(xdut.strobe)", 1)
    with pytest.raises(PlotError, match="no column v\\(xdut.latch\\)"):
        plots.read_waveform(write(tmp_path, text))


def test_garbled_waveform_fails(tmp_path):
    lines = waveform_text([False] * 5).splitlines()
    lines[3] = lines[3].replace("e-", "x-", 1)
    with pytest.raises(PlotError, match="not a number"):
        plots.read_waveform(write(tmp_path, "\n".join(lines)))


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(PlotError, match="no such file"):
        plots.read_waveform(tmp_path / "waveform.txt")


# model transfer


def test_model_transfer_by_corner():
    corners, record = plots.model_transfer(CASES / "model_transfer.txt")
    assert list(corners) == ["tt", "ss_cold", "ff_hot"]
    assert [point.setting for point in corners["ss_cold"]] == [1.5, 3.0, 20.0]
    last = corners["ss_cold"][-1]
    assert last.target == pytest.approx(23.576) and last.threshold == pytest.approx(23.876)
    assert corners["ff_hot"][-1].threshold - corners["ff_hot"][-1].target == pytest.approx(-0.4)
    assert record.commit.startswith("62855d5")


def test_garbled_transfer_row_fails():
    with pytest.raises(PlotError, match="unreadable line"):
        plots.model_transfer(CASES / "model_transfer_garbled.txt")


def test_transfer_error_of_the_wrong_sign_fails(tmp_path):
    text = (CASES / "model_transfer.txt").read_text().replace("23.8760   +0.3000", "23.8760   -0.3000")
    with pytest.raises(PlotError, match="threshold less"):
        plots.model_transfer(write(tmp_path, text, "model_transfer.txt"))


def test_transfer_without_a_corner_fails(tmp_path):
    text = (CASES / "model_transfer.txt").read_text().replace("== ff_hot", "== ff_cold")
    with pytest.raises(PlotError, match="ff_hot"):
        plots.model_transfer(write(tmp_path, text, "model_transfer.txt"))


def test_transfer_with_a_failed_corner_fails(tmp_path):
    text = (CASES / "model_transfer.txt").read_text().replace("no failures", "RUN FAILED  block runs at tt\n1 failures")
    with pytest.raises(PlotError, match="failed run"):
        plots.model_transfer(write(tmp_path, text, "model_transfer.txt"))


def test_missing_transfer_record_fails(tmp_path):
    with pytest.raises(PlotError, match="no such record"):
        plots.model_transfer(tmp_path / "model_transfer.txt")
