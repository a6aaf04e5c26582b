import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "layout"))

from couplings import ParseError, image, main, read, table  # noqa: E402


def test_values_in_farad_and_pieces_summed():
    couplings = read(CASES / "couplings_core.spice")
    assert couplings[("latch", "pre_n")] == pytest.approx(0.71333e-15)
    assert couplings[("latch", "pre_p")] == pytest.approx(0.37813e-15)
    # set_b-xset comes in two pieces written in both orders
    assert couplings[("set_b", "xset")] == pytest.approx(1.20807e-15)
    assert ("X0",) not in couplings


def test_mirror_image_of_a_pair():
    assert image(("latch", "pre_n")) == ("latch", "pre_p")
    assert image(("c2", "pre_n")) == ("cs", "pre_p")
    assert image(("rst_b", "set_b")) == ("rst_b", "set_b")
    assert image(("pre_p", "vss")) == ("pre_n", "vss")


def test_table_sets_each_pair_beside_its_image_in_either_order():
    couplings = read(CASES / "couplings_core.spice")
    rows = {(a, b): (value, mirrored) for a, b, value, _, _, mirrored in table(couplings)}
    # the larger value first in one pair and second in the other
    assert rows[("latch", "pre_n")] == pytest.approx((0.71333, 0.37813))
    assert rows[("rst_b", "xrst")] == pytest.approx((0.97419, 1.20807))
    # a coupling with no image counts its image as zero
    assert rows[("c2", "pre_n")] == pytest.approx((0.76108, 0.0))
    # a pair that is its own image is listed once, with itself
    assert rows[("rst_b", "set_b")] == pytest.approx((2.548, 2.548))
    # supplies are left out
    assert not any("vss" in pair for pair in rows)


def test_printed_columns(capsys):
    main([str(CASES / "couplings_core.spice"), "--pairs", "latch-pre_p"])
    line = capsys.readouterr().out.strip()
    assert line.startswith("latch-pre_p / latch-pre_n")
    assert line.split()[-2:] == ["0.378", "0.713"]


def test_garbled_value_fails():
    with pytest.raises(ParseError, match="3.78x13e-16"):
        read(CASES / "couplings_garbled.spice")


def test_missing_file_fails():
    with pytest.raises(SystemExit):
        main([str(CASES / "no_such_netlist.spice")])


def test_text_without_a_subcircuit_fails(tmp_path):
    path = tmp_path / "log.txt"
    path.write_text("Cw0 latch pre_n 7.1e-16\n")
    with pytest.raises(ParseError):
        read(path)
