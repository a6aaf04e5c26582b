import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import model_records as mr  # noqa: E402
from records import RecordError  # noqa: E402

CASES = ROOT / "tests" / "cases"

# two data windows a period, released at 10 and 20 us, threshold window at 3 us; the next period 50 us on
RELEASES = {(0, 0): 3000.0, (0, 1): 10000.0, (0, 2): 20000.0, (1, 0): 53000.0, (1, 1): 60000.0}


def decisions(hits):
    return {key: (0.0, hit) for key, hit in hits.items()}


def test_accepted_charge_decides_and_wrong_decisions_are_counted():
    # 2 + 2 fC in window 1's accepted interval (a hit against 3 fC), 2 fC alone in window 2
    events = [(10500.0, 2.0), (12900.0, 2.0), (21000.0, 2.0)]
    count = mr.judge_train(events, RELEASES, decisions({(0, 1): True, (0, 2): True, (1, 1): False}), 3.0)
    assert (count.windows, count.ideal_hits, count.wrong, count.wrong_clean) == (3, 1, 1, 1)
    # window 2 holds 2.0 fC, a whole 1.0 fC below the threshold
    assert count.wrong_clean_margin == 1
    assert count.outside == 0 and count.events == 3


def test_event_after_the_accepted_interval_disturbs_its_window_only():
    events = [(13500.0, 50.0)]
    count = mr.judge_train(events, RELEASES, decisions({(0, 1): True, (0, 2): False, (1, 1): False}), 3.0)
    assert (count.outside, count.disturbed, count.wrong, count.wrong_disturbed, count.wrong_clean) == (1, 1, 1, 1, 0)


def test_event_in_the_threshold_window_disturbs_the_whole_period():
    events = [(5000.0, 1.0), (60500.0, 4.0)]
    count = mr.judge_train(events, RELEASES, decisions({(0, 1): False, (0, 2): False, (1, 1): True}), 3.0)
    assert count.disturbed == 2 and count.outside == 1 and count.wrong == 0 and count.ideal_hits == 1


def test_near_threshold_miss_is_not_past_the_margin():
    events = [(10500.0, 3.1)]
    count = mr.judge_train(events, RELEASES, decisions({(0, 1): False, (0, 2): False, (1, 1): False}), 3.0)
    assert count.wrong_clean == 1 and count.wrong_clean_margin == 0


def test_train_refuses_unordered_events_or_a_period_without_threshold_window():
    with pytest.raises(RecordError):
        mr.judge_train([(20000.0, 1.0), (10000.0, 1.0)], RELEASES, decisions({(0, 1): False}), 3.0)
    with pytest.raises(RecordError):
        mr.judge_train([], {(0, 1): 10000.0}, decisions({(0, 1): False}), 3.0)


def test_packet_train_is_seeded_and_has_its_rate():
    first = mr.packet_train(1e5, 1e8, 5, 3.0)
    assert first == mr.packet_train(1e5, 1e8, 5, 3.0)
    assert first != mr.packet_train(1e5, 1e8, 6, 3.0)
    # 100 kHz over 100 ms: 10000 packets, within a few sigma
    assert abs(len(first) - 10000) < 400
    near = [charge for _, charge in first if 2.0 <= charge <= 4.0]
    assert 0.5 < len(near) / len(first) < 0.6
    assert all(0.1 <= charge <= 100.0 for _, charge in first)


def test_range_record_is_read_and_a_failed_corner_left_out():
    found = mr.read_range_record((CASES / "model_range_record.txt").read_text())
    assert list(found) == ["ss_cold"]
    assert found["ss_cold"][0] == (-200.0, 352.133) and found["ss_cold"][-1] == (200.0, -351.973)
    with pytest.raises(RecordError):
        mr.read_range_record("no corners here\n")


def test_releases_and_probes_are_read():
    text = (CASES / "model_train_log.txt").read_text()
    assert mr.read_releases(text) == {(0, 0): 3250.0, (0, 1): 9750.0, (0, 2): 16250.0}
    assert mr.read_probes(text) == [(17000.0, 0.85, 0.95)]
    with pytest.raises(RecordError):
        mr.read_releases("release period 0 window zero release_ns 3250.0\n")
    with pytest.raises(RecordError):
        mr.read_releases("model done\n")
    with pytest.raises(RecordError):
        mr.read_probes("probe time_ns 1 vint_v x vamp_v 2\n")


def test_enc_is_read_from_the_noise_summary():
    text = (CASES / "sim_noise_missed.txt").read_text()
    assert mr.read_enc(text, "ss_cold_hv") == pytest.approx(0.26013)
    with pytest.raises(RecordError):
        mr.read_enc(text, "tt")
    with pytest.raises(RecordError):
        mr.read_enc("noise tt: charge_gain_v_per_c=1.6e+13, enc_quad_fc=0.2\n", "tt")


def test_gaussian_error_rate():
    assert mr.gaussian_error_rate(0.5, 0.25) == pytest.approx(0.02275, rel=1e-3)
    assert mr.gaussian_error_rate(0.5, 0.148) == pytest.approx(3.65e-4, rel=0.02)
    assert mr.gaussian_error_rate(0.0, 0.1) == pytest.approx(0.5)
