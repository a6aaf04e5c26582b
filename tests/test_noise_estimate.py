import math
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import noise_estimate as ne  # noqa: E402

CASES = ROOT / "tests" / "cases"
KT = ne.K_BOLTZMANN * 300.15


def flat(density, top=20e6, points=200001):
    step = top / (points - 1)
    frequencies = [1.0 + step * index for index in range(points)]
    return frequencies, [density] * points


def logarithmic(density, low=10.0, high=1e9, per_decade=50):
    count = int(round(math.log10(high / low) * per_decade)) + 1
    frequencies = [low * 10 ** (index / per_decade) for index in range(count)]
    return frequencies, [density(f) for f in frequencies]


def figures(**changes):
    values = {
        "charge_gain_v_per_c": 16e12,
        "c1_f": 2e-12,
        "cfb_f": 0.25e-12,
        "cp_f": 0.0,
        "preamp_gain": 10.0,
        "preamp_total_v": 0.0,
        "strongarm_gm_s": 1e-3,
        "strongarm_time_s": 1e300,
    }
    values.update(changes)
    return values


def quiet():
    return flat(0.0, points=1001)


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


@pytest.mark.parametrize("frequency", [0.0, 1.7e3, 55e3, 123.4e3, 2.2e6])
def test_cosine_forms_equal_the_weights(frequency):
    def value(cosines):
        return sum(c * math.cos(2 * math.pi * tau * frequency) for c, tau in cosines)

    window, separation = 6e-6, 24e-6
    assert value(ne.quad_cosines(window, separation)) == pytest.approx(ne.quad_weight(frequency, window, separation), abs=1e-9)
    assert value(ne.reset_cosines(separation)) == pytest.approx(ne.reset_weight(frequency, separation), abs=1e-9)


def test_coarse_steps_integrate_the_weight_exactly():
    # 50 points a decade are far coarser than the weight's 25 kHz swing at 40 us, and the
    # white band still comes out at twice its power
    frequencies, densities = logarithmic(lambda f: 1e-8)
    variance = ne.reset_variance(frequencies, densities, 40e-6)
    assert variance == pytest.approx(2 * 1e-16 * (1e9 - 10), rel=1e-4)


def test_low_frequency_noise_is_suppressed():
    frequencies = [10.0 * (1.001**k) for k in range(2000)]
    densities = [1e-3] * len(frequencies)
    variance = ne.weighted_variance(frequencies, densities, 4.5e-6, 6.5e-6)
    # below 75 Hz the weight is under (16 pi^4 f^4 T^2 S^2) ~ 1e-10
    assert variance < 1e-6 * (1e-3) ** 2 * 100


def test_identical_resets_with_no_separation_cancel():
    frequencies, densities = logarithmic(lambda f: 1e-6 / math.sqrt(f) + 1e-8)
    assert ne.reset_variance(frequencies, densities, 0.0) == pytest.approx(0.0, abs=1e-30)


def test_widely_separated_resets_add_in_power():
    # white noise to 20 MHz: each sample holds S^2 B, and two independent ones 2 S^2 B
    frequencies, densities = flat(1e-8)
    single = 1e-16 * 20e6
    assert ne.reset_variance(frequencies, densities, 40e-6) == pytest.approx(2 * single, rel=0.01)


def test_flicker_noise_cancels_more_for_closer_resets():
    frequencies, densities = logarithmic(lambda f: 1e-5 / math.sqrt(f))
    close = ne.reset_variance(frequencies, densities, 8e-6)
    far = ne.reset_variance(frequencies, densities, 40e-6)
    assert 0 < close < far
    # counted as independent, 1/f noise from 10 Hz to 1 GHz would give 2 x 1e-10 x ln(1e8); the
    # part below about 1/(2 pi 40 us) cancels, about a third of it
    independent = 2 * 1e-10 * math.log(1e8)
    assert 0.5 * independent < far < 0.8 * independent


def test_reset_term_goes_through_c1_and_cp_over_cfb():
    frequencies, densities = flat(1e-8)
    sample = math.sqrt(2 * 1e-16 * 20e6)
    for cp, ratio in ((0.0, 8.0), (1e-12, 12.0)):
        terms, _, _ = ne.estimate(quiet(), (frequencies, densities), figures(cp_f=cp), 27)
        assert terms["reset_fc"] == pytest.approx(ratio * sample / 16e12 * 1e15, rel=0.01)


def test_estimate_refers_to_the_input_through_the_charge_gain():
    frequencies, densities = flat(1e-6)
    terms, total, _ = ne.estimate((frequencies, densities), quiet(), figures(), 27)
    quad = math.sqrt(4 * 1e-12 * 20e6) / 16e12 * 1e15
    assert terms["quad_fc"] == pytest.approx(quad, rel=0.02)
    # twice the charge gain halves every term
    half_terms, _, _ = ne.estimate((frequencies, densities), quiet(), figures(charge_gain_v_per_c=32e12), 27)
    assert half_terms["quad_fc"] == pytest.approx(quad / 2, rel=0.02)
    assert total >= terms["quad_fc"]


def test_comparator_terms_are_referred_back_by_the_preamplifier_gain():
    values = figures(preamp_total_v=1e-3, preamp_gain=8.0, strongarm_gm_s=1e-3, strongarm_time_s=0.5e-9)
    terms, _, _ = ne.estimate(quiet(), quiet(), values, 27)
    assert terms["preamp_fc"] == pytest.approx(1e-3 / 8 / 16e12 * 1e15)
    strongarm = math.sqrt(4 * KT / (1e-3 * 0.5e-9)) / 8
    assert terms["strongarm_fc"] == pytest.approx(strongarm / 16e12 * 1e15)


def test_worst_window_is_taken_in_both_orders(monkeypatch):
    amplifying = logarithmic(lambda f: 1e-6 / math.sqrt(f), low=1e3, high=20e6, per_decade=400)
    reset = logarithmic(lambda f: 1e-6 / math.sqrt(f))
    results = []
    for order in ((8e-6, 40e-6), (40e-6, 8e-6)):
        monkeypatch.setattr(ne, "SEPARATIONS", order)
        terms, total, window = ne.estimate(amplifying, reset, figures(), 27)
        results.append((total, order[window - 1]))
    assert results[0] == pytest.approx(results[1])
    assert results[0][1] == 40e-6


@pytest.mark.parametrize("change", [{"charge_gain_v_per_c": -16e12}, {"cp_f": -1e-13}, {"cfb_f": 0.0},
                                    {"preamp_gain": 0.5}, {"strongarm_gm_s": 0.0}])
def test_impossible_figures_fail(change):
    with pytest.raises(ne.EstimateError):
        ne.estimate(quiet(), quiet(), figures(**change), 27)


def test_short_and_garbled_spectra_fail():
    with pytest.raises(ne.EstimateError):
        ne.read_spectrum(CASES / "noise_spectrum_short.txt")
    with pytest.raises(ne.EstimateError):
        ne.read_spectrum(CASES / "noise_spectrum_garbled.txt")
    with pytest.raises(OSError):
        ne.read_spectrum(CASES / "no_such_spectrum.txt")


def write_run(folder, log):
    frequencies, densities = flat(1e-8, points=201)
    table = "\n".join(f"{f:.6e} {d:.6e}" for f, d in zip(frequencies, densities))
    (folder / "noise_amplifying.txt").write_text(table)
    (folder / "noise_reset.txt").write_text(table)
    (folder / "run.log").write_text(log)


def run_log(values):
    return "\n".join(f"{name} = {value:.6e}" for name, value in values.items()) + "\n"


def test_main_prints_every_term(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, run_log(figures(preamp_total_v=1e-3, strongarm_time_s=0.5e-9)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ne.main() == 0
    printed = capsys.readouterr().out
    for name in ("quad_fc", "reset_fc", "sampling_fc", "preamp_fc", "strongarm_fc", "comparator_fc", "enc_fc"):
        assert f"{name} = " in printed


def test_main_fails_on_a_missing_figure_or_spectrum(tmp_path, monkeypatch):
    values = figures()
    del values["cp_f"]
    write_run(tmp_path, run_log(values))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ne.main() == 1
    write_run(tmp_path, run_log(figures()))
    (tmp_path / "noise_reset.txt").unlink()
    assert ne.main() == 1
    shutil.copy(CASES / "noise_spectrum_garbled.txt", tmp_path / "noise_reset.txt")
    assert ne.main() == 1
