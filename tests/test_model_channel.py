import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SOURCES = [ROOT / "rtl" / "sequencer.sv", ROOT / "model" / "donqs_channel.sv", ROOT / "bench" / "model" / "channel_tb.sv"]


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not installed"
    image = tmp_path_factory.mktemp("model") / "channel.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "channel_tb", "-o", str(image), *map(str, SOURCES)], check=True)
    return image


def run(image, tmp_path, events, parameters=CASES / "model_nominal.params", extra=()):
    event_file = tmp_path / "events.txt"
    event_file.write_text("".join(f"window 0 {window} 1000 {charge}\n" for window, charge in events))
    done = subprocess.run(
        ["vvp", "-n", str(image), f"+model_parameters={parameters}", "+cal_step_v=0.12", f"+events={event_file}", *extra],
        capture_output=True, text=True, check=False,
    )
    decisions = {}
    for line in done.stdout.splitlines():
        words = line.split()
        if words[:1] == ["decision"]:
            decisions[int(words[4])] = (float(words[10]), int(words[12]))
    return done, decisions


def test_decides_around_the_3fc_setting(model, tmp_path):
    done, decisions = run(model, tmp_path, [(1, 0.0), (2, 1.5), (3, 4.5), (4, 3.1), (5, 2.9)])
    assert done.returncode == 0, done.stdout + done.stderr
    assert sorted(decisions) == [1, 2, 3, 4, 5]
    assert [decisions[window][1] for window in (1, 2, 3, 4, 5)] == [0, 0, 1, 1, 0]
    # 16 mV/fC at the comparator: 4.5 fC lies 24 mV above the 3.0 fC level, 0 fC 48 mV below
    assert decisions[3][0] == pytest.approx(24.0, abs=1.0)
    assert decisions[1][0] == pytest.approx(-48.0, abs=1.0)


def test_comparator_offset_moves_the_flip_point(model, tmp_path):
    done, decisions = run(model, tmp_path, [(1, 3.2)], extra=["+comparator_offset_mv=4"])
    assert done.returncode == 0
    assert decisions[1][1] == 0
    done, decisions = run(model, tmp_path, [(1, 3.2)], extra=["+comparator_offset_mv=-4"])
    assert decisions[1][1] == 1


def test_missing_parameter_stops_the_model(model, tmp_path):
    short = tmp_path / "short.params"
    short.write_text("".join(line + "\n" for line in (CASES / "model_nominal.params").read_text().splitlines()
                             if not line.startswith("ccal_ff")))
    done, decisions = run(model, tmp_path, [(1, 4.5)], parameters=short)
    assert done.returncode != 0 and "ccal_ff is not given" in done.stdout + done.stderr
    assert not decisions


@pytest.mark.parametrize("text", ["2x5", "abc", "nan"])
def test_garbled_parameter_stops_the_model(model, tmp_path, text):
    garbled = tmp_path / "garbled.params"
    garbled.write_text((CASES / "model_nominal.params").read_text().replace("ccal_ff = 25.0", f"ccal_ff = {text}"))
    done, decisions = run(model, tmp_path, [(1, 4.5)], parameters=garbled)
    assert done.returncode != 0 and "ccal_ff is not a number" in done.stdout + done.stderr
    assert not decisions


def test_the_delivered_calibration_charge_sets_the_threshold(model, tmp_path):
    # 0.12 V at 25 fF/V puts the threshold near 3.0 fC, at 20 fF/V near 2.4 fC
    done, decisions = run(model, tmp_path, [(1, 2.7)])
    assert done.returncode == 0 and decisions[1][1] == 0
    done, decisions = run(model, tmp_path, [(1, 2.7)], extra=["+cal_charge_ff=20"])
    assert done.returncode == 0 and decisions[1][1] == 1
    done, decisions = run(model, tmp_path, [(1, 2.2)], extra=["+cal_charge_ff=20"])
    assert decisions[1][1] == 0


def test_a_parameter_set_without_the_calibration_charge_stops_the_model(model, tmp_path):
    sized = tmp_path / "sized.params"
    sized.write_text("".join(line + "\n" for line in (CASES / "model_nominal.params").read_text().splitlines()
                             if not line.startswith("cal_charge_ff")))
    done, decisions = run(model, tmp_path, [(1, 2.7), (2, 3.2)], parameters=sized)
    assert done.returncode != 0 and "cal_charge_ff is not given" in done.stdout + done.stderr
    assert not decisions


def test_a_garbled_calibration_charge_stops_the_model(model, tmp_path):
    garbled = tmp_path / "garbled.params"
    garbled.write_text((CASES / "model_nominal.params").read_text().replace("cal_charge_ff = 25.0", "cal_charge_ff = -3"))
    done, decisions = run(model, tmp_path, [(1, 4.5)], parameters=garbled)
    assert done.returncode != 0 and "cal_charge_ff must be positive" in done.stdout + done.stderr
    assert not decisions
