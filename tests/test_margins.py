import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import margins  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_margins_from_a_log():
    devices = margins.read_devices((CASES / "margins_log.txt").read_text())
    values = margins.margins_mv(devices)
    assert values["integrator_pcas1"] == pytest.approx(286.57, abs=0.01)
    assert values["integrator_nfold1"] == pytest.approx(109.39, abs=0.01)
    assert values["gain8_nfold2"] == pytest.approx(11.70, abs=0.01)
    assert margins.smallest(values) == ("gain8_nfold2", pytest.approx(11.70, abs=0.01))


def test_a_device_in_triode_gives_a_negative_margin():
    values = margins.margins_mv({"integrator_pcas1": (0.033, 0.066)})
    assert values["integrator_pcas1"] == pytest.approx(-33.0)


def test_smallest_in_both_orders():
    assert margins.smallest({"a": 80.0, "b": -5.0}) == ("b", -5.0)
    assert margins.smallest({"b": -5.0, "a": 80.0}) == ("b", -5.0)


def test_short_names():
    assert margins.short_name("xintegrator.xota.xpcas1.msky130_fd_pr__pfet_01v8_lvt") == "integrator_pcas1"
    assert margins.short_name("xgain8.xota.xnfold2.msky130_fd_pr__nfet_01v8") == "gain8_nfold2"
    with pytest.raises(margins.MarginError):
        margins.short_name("integrator.pcas1")


def test_garbled_line_fails():
    with pytest.raises(margins.MarginError):
        margins.read_devices((CASES / "margins_garbled.txt").read_text())


def test_missing_count_or_devices_fail():
    text = (CASES / "margins_log.txt").read_text()
    with pytest.raises(margins.MarginError):
        margins.read_devices(text.replace("devices = 3", ""))
    with pytest.raises(margins.MarginError):
        margins.read_devices(text.replace("devices = 3", "devices = 4"))
    with pytest.raises(margins.MarginError):
        margins.read_devices("devices = 0\n")


def test_a_repeated_device_fails():
    line = (CASES / "margins_log.txt").read_text().splitlines()[1]
    with pytest.raises(margins.MarginError):
        margins.read_devices(f"{line}\n{line}\ndevices = 2\n")


def test_main_fails_without_a_log(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert margins.main() == 1
    (tmp_path / "run.log").write_text((CASES / "margins_log.txt").read_text())
    assert margins.main() == 0
    out = capsys.readouterr().out
    assert "margin_min_mv = 11.7" in out
