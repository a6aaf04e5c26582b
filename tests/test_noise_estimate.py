import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import noise_estimate as ne  # noqa: E402

CASES = ROOT / "tests" / "cases"


def flat(density, top=20e6, points=200001):
    step = top / (points - 1)
    frequencies = [1.0 + step * index for index in range(points)]
    return frequencies, [density] * points


def test_white_noise_through_the_quad_difference_is_four_times_the_band():
    # sin^2 x sin^2 averages 1/4 over a wide band, so the weight averages 4
    frequencies, densities = flat(1e-6)
    variance = ne.weighted_variance(frequencies, densities, 4.5e-6, 6.5e-6)
    assert variance == pytest.approx(4 * 1e-12 * 20e6, rel=0.02)


def test_quad_weight_known_points():
    assert ne.quad_weight(0.0, 4.5e-6, 6.5e-6) == 0.0
    # at f = 1/(2T) the first factor is 1; the second is sin^2(pi * 6.5 / 9)
    expected = 16 * math.sin(math.pi * 6.5 / 9) ** 2
    assert ne.quad_weight(1 / 9e-6, 4.5e-6, 6.5e-6) == pytest.approx(expected)
    # a whole window's worth of period cancels in the double difference
    assert ne.quad_weight(1 / 4.5e-6, 4.5e-6, 6.5e-6) == pytest.approx(0.0, abs=1e-20)


def test_low_frequency_noise_is_suppressed():
    frequencies = [10.0 * (1.001**k) for k in range(2000)]
    densities = [1e-3] * len(frequencies)
    variance = ne.weighted_variance(frequencies, densities, 4.5e-6, 6.5e-6)
    # below 75 Hz the weight is under (16 pi^4 f^4 T^2 S^2) ~ 1e-10
    assert variance < 1e-6 * (1e-3) ** 2 * 100


def test_estimate_refers_to_the_input_through_the_charge_gain():
    frequencies, densities = flat(1e-6)
    terms, total = ne.estimate(frequencies, densities, 16e12, 0.0, 27)
    quad = math.sqrt(4 * 1e-12 * 20e6) / 16e12 * 1e15
    assert terms["quad_fc"] == pytest.approx(quad, rel=0.02)
    # twice the charge gain halves every term
    half_terms, _ = ne.estimate(frequencies, densities, 32e12, 0.0, 27)
    assert half_terms["quad_fc"] == pytest.approx(quad / 2, rel=0.02)
    assert total >= terms["quad_fc"]


def test_reset_sample_is_carried_by_the_gain_ratio_in_both_windows():
    frequencies, densities = flat(0.0)
    terms, _ = ne.estimate(frequencies, densities, 16e12, 100e-6, 27)
    assert terms["reset_fc"] == pytest.approx(math.sqrt(2) * 8 * 100e-6 / 16e12 * 1e15)


def test_negative_charge_gain_fails():
    frequencies, densities = flat(1e-6, points=1001)
    with pytest.raises(ne.EstimateError):
        ne.estimate(frequencies, densities, -16e12, 0.0, 27)


def test_short_and_garbled_spectra_fail():
    with pytest.raises(ne.EstimateError):
        ne.read_spectrum(CASES / "noise_spectrum_short.txt")
    with pytest.raises(ne.EstimateError):
        ne.read_spectrum(CASES / "noise_spectrum_garbled.txt")
    with pytest.raises(OSError):
        ne.read_spectrum(CASES / "no_such_spectrum.txt")


def test_worst_separation_is_taken_in_both_orders(monkeypatch):
    frequencies = [10.0 * (1.002**k) for k in range(6000)]
    densities = [1e-6 / math.sqrt(f) for f in frequencies]
    results = []
    for order in ((6.5e-6, 39e-6), (39e-6, 6.5e-6)):
        monkeypatch.setattr(ne, "SEPARATIONS", order)
        terms, _ = ne.estimate(frequencies, densities, 16e12, 0.0, 27)
        results.append(terms["quad_fc"])
    assert results[0] == pytest.approx(results[1])
    short = ne.weighted_variance(frequencies, densities, ne.WINDOW, 6.5e-6)
    long = ne.weighted_variance(frequencies, densities, ne.WINDOW, 39e-6)
    assert short != pytest.approx(long)
    assert results[0] == pytest.approx(math.sqrt(max(short, long)) / 16e12 * 1e15)
