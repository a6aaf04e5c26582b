import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

from ccal import CcalError, ccal_instances, lone_copy, main  # noqa: E402

NETWORK = """\
.subckt integrator_network vdd vss in cal
xcf in vint sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
* 25 fF
xccal in cal sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xncalh cal calh vcalh vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends integrator_network
"""


def test_reads_the_instance_and_keeps_its_parameters():
    assert ccal_instances(NETWORK) == [("xccal", "w=3.39 l=3.39")]
    text = lone_copy(NETWORK)
    assert "xdevice top bottom sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39" in text
    assert text.startswith(".subckt ccal_lone top bottom")
    assert "xcf" not in text and "nfet" not in text


def test_split_capacitor_is_read_but_refused():
    split = NETWORK.replace(
        "xccal in cal sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39",
        "xccal1 in cal sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4\nxccal2 in cal sky130_fd_pr__cap_mim_m3_1\n+ w=2.4 l=2.4",
    )
    assert ccal_instances(split) == [("xccal1", "w=2.4 l=2.4"), ("xccal2", "w=2.4 l=2.4")]
    with pytest.raises(CcalError):
        lone_copy(split)


def test_new_geometry_is_followed():
    text = lone_copy(NETWORK.replace("w=3.39 l=3.39", "w=4.1 l=3.0"))
    assert "w=4.1 l=3.0" in text and "3.39" not in text


def test_the_integrator_of_this_tree_has_a_ccal():
    assert ccal_instances((ROOT / "ip" / "integrator.spice").read_text())


@pytest.mark.parametrize(
    "text",
    [
        "xcf in vint sky130_fd_pr__cap_mim_m3_1 w=15 l=15\n",
        "xccal in cal sky130_fd_pr__cap_mim_m4_2 w=3.39 l=3.39\n",
        "xccal in cal mid sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39\n",
        "xccal in cal sky130_fd_pr__cap_mim_m3_1 w=3.39\n",
        "+ w=3.39 l=3.39\n",
        "",
    ],
)
def test_missing_or_garbled_instance_fails(text):
    with pytest.raises(CcalError):
        lone_copy(text)


def test_command_fails_on_a_missing_file(tmp_path, capsys):
    assert main(["ccal.py", str(tmp_path / "missing.spice")]) == 1
    assert "ccal:" in capsys.readouterr().err


def lone_deck(process, passives):
    """The lone copy under the kit's continuous models at one corner, read both ways."""
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"
    parameters = ["MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1", "process_mc_factor=1", "mismatch_factor=1"]
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{passives}.spice",
             f"continuous/parameters_cap_{passives}.spice"]
    files += [f"continuous/models_{part}.spice" for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    rescap = "typical__cap_typical" if passives == "nom" else f"{passives}__cap_{passives}"
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/res_{rescap}.spice", f"rescap/res_{rescap}__lin.spice"]
    return "\n".join(
        ["* lone Ccal read", *(f".param {word}" for word in parameters), *(f".include {kit / name}" for name in files),
         lone_copy((ROOT / "ip" / "integrator.spice").read_text()),
         "Vccal_lone ccal_top 0 dc 0 ac 1", "Xccal_lone ccal_top 0 ccal_lone", ".control",
         "let instance_ff = @c.xccal_lone.xdevice.c1[capacitance] * 1e15", 'echo "instance_ff = $&instance_ff"',
         "ac lin 1 1e6 1e6", "let ac_ff = abs(i(Vccal_lone)) / (2 * pi * 1e6) * 1e15", 'echo "ac_ff = $&ac_ff"',
         ".endc", ".end", ""]
    )


@pytest.mark.parametrize("process, passives, low, high", [("tt", "nom", 24.5, 25.5), ("ss", "high", 29.0, 30.0),
                                                           ("ff", "low", 20.7, 21.6)])
def test_decks_read_the_same_ccal_as_an_ac_run(tmp_path, process, passives, low, high):
    # The decks read the instance value because a second analysis would restart the sequencer.
    deck = tmp_path / "lone.sp"
    deck.write_text(lone_deck(process, passives))
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=120)
    figures = dict(re.findall(r"(?m)^(instance_ff|ac_ff) = ([-+0-9.eE]+)\s*$", done.stdout))
    assert set(figures) == {"instance_ff", "ac_ff"}, done.stdout + done.stderr
    instance, ac = float(figures["instance_ff"]), float(figures["ac_ff"])
    assert low < ac < high
    assert instance == pytest.approx(ac, rel=1e-4)
