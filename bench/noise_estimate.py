"""Input-referred noise of the quad correlated sample, estimated from .noise.

ngspice has no periodic noise analysis, so the sampled output is built from
stationary spectra: the amplifying-state spectrum at vamp weighted by the
double difference of two windows; the summing node's reset-state spectrum,
whose sample at each release (C1 + Cp)/Cfb carries to vamp, weighted by the
difference of the threshold window's release and the data window's; kT/C of
C2 and Cs; and the comparator's own noise. Each data window is taken at its
own separation from the threshold window, and the worst window is given.
"""

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import timing  # noqa: E402

K_BOLTZMANN = 1.380649e-23
WINDOW = timing.SAMPLE_TIME  # release to sample
# threshold window's release to each data window's
SEPARATIONS = tuple(window * timing.PITCH for window in range(1, timing.DATA_WINDOWS + 1))
C_SAMPLE = 1e-12
LEAKAGE = 1e-9
ELECTRON = 1.602176634e-19
# thermal noise factor of the StrongARM's input pair, taken high for its short channel
STRONGARM_GAMMA = 1.0
FIGURES = ("charge_gain_v_per_c", "c1_f", "cfb_f", "cp_f", "preamp_gain", "preamp_total_v",
           "strongarm_gm_s", "strongarm_time_s")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z_0-9]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")


class EstimateError(RuntimeError):
    pass


def read_spectrum(path):
    """Frequency and density columns written by wrdata."""
    frequencies, densities = [], []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            frequency, density = (float(word) for word in line.split()[:2])
        except ValueError as error:
            raise EstimateError(f"{path}:{number}: not two numbers") from error
        if not (math.isfinite(frequency) and math.isfinite(density)) or frequency <= 0 or density < 0:
            raise EstimateError(f"{path}:{number}: bad value")
        frequencies.append(frequency)
        densities.append(density)
    if len(frequencies) < 100:
        raise EstimateError(f"{path}: only {len(frequencies)} points")
    if any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise EstimateError(f"{path}: frequencies do not rise")
    return frequencies, densities


def quad_weight(frequency, window, separation):
    """|H|^2 of (sample - release) in the data window less the same in the threshold window."""
    return 16 * math.sin(math.pi * frequency * window) ** 2 * math.sin(math.pi * frequency * separation) ** 2


def reset_weight(frequency, separation):
    """|H|^2 of one release's sample less another's, separation later."""
    return 4 * math.sin(math.pi * frequency * separation) ** 2


# Each weight as a sum of c x cos(2 pi tau f), [(c, tau)], so that it can be integrated exactly
# over every interval of the spectrum, however fast it swings against the frequency step.


def quad_cosines(window, separation):
    return [(4.0, 0.0), (-4.0, window), (-4.0, separation), (2.0, window + separation), (2.0, abs(separation - window))]


def reset_cosines(separation):
    return [(2.0, 0.0), (-2.0, separation)]


def cosine_integral(cosines, low, high):
    total = 0.0
    for coefficient, tau in cosines:
        if tau == 0:
            total += coefficient * (high - low)
        else:
            total += coefficient * (math.sin(2 * math.pi * tau * high) - math.sin(2 * math.pi * tau * low)) / (2 * math.pi * tau)
    return total


def band_variance(frequencies, densities, cosines):
    """Integral of density^2 x weight, V^2: the density's square averaged over each interval, the weight exact."""
    total = 0.0
    for index in range(1, len(frequencies)):
        power = 0.5 * (densities[index - 1] ** 2 + densities[index] ** 2)
        total += power * cosine_integral(cosines, frequencies[index - 1], frequencies[index])
    return max(total, 0.0)


def weighted_variance(frequencies, densities, window, separation):
    """The amplifying spectrum through the quad difference, V^2."""
    return band_variance(frequencies, densities, quad_cosines(window, separation))


def reset_variance(frequencies, densities, separation):
    """The summing node's reset spectrum as the difference of two release samples, V^2."""
    return band_variance(frequencies, densities, reset_cosines(separation))


def read_figures(path):
    figures = {}
    for line in Path(path).read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def comparator_volts(figures, temperature_c):
    """Comparator noise at the Cs - C2 difference, V rms: the preamplifier and the StrongARM's input pair.

    The StrongARM integrates its pair's current for strongarm_time before it regenerates, so
    its input sees 4kT gamma / (gm T); the preamplifier's gain divides that.
    """
    gain, preamp, gm, time = (figures[name] for name in ("preamp_gain", "preamp_total_v", "strongarm_gm_s", "strongarm_time_s"))
    if not gain > 1:
        raise EstimateError(f"preamplifier gain {gain:.4g} is not above 1")
    if not (gm > 0 and time > 0):
        raise EstimateError("the StrongARM's gm and integration time must be positive")
    kt = K_BOLTZMANN * (temperature_c + 273.15)
    strongarm = math.sqrt(4 * kt * STRONGARM_GAMMA / (gm * time))
    return preamp / gain, strongarm / gain


def estimate(amplifying, reset, figures, temperature_c):
    """Noise terms in fC rms at the worst data window, with their root sum of squares and the window."""
    charge_gain = figures["charge_gain_v_per_c"]
    if charge_gain <= 0:
        raise EstimateError("charge gain must be positive")
    c1, cfb, cp = figures["c1_f"], figures["cfb_f"], figures["cp_f"]
    if not (c1 > 0 and cfb > 0):
        raise EstimateError("C1 and Cfb must be positive")
    if cp < 0:
        raise EstimateError(f"Cp of {cp * 1e15:.1f} fF is negative")
    reset_gain = (c1 + cp) / cfb
    kt = K_BOLTZMANN * (temperature_c + 273.15)
    preamp_v, strongarm_v = comparator_volts(figures, temperature_c)
    worst = None
    for window, separation in enumerate(SEPARATIONS, 1):
        terms_v2 = {
            "quad_fc": weighted_variance(*amplifying, WINDOW, separation),
            "reset_fc": reset_gain**2 * reset_variance(*reset, separation),
            "sampling_fc": 2 * kt / C_SAMPLE,
            "preamp_fc": preamp_v**2,
            "strongarm_fc": strongarm_v**2,
        }
        terms = {name: math.sqrt(value) / charge_gain * 1e15 for name, value in terms_v2.items()}
        total = math.sqrt(sum(value**2 for value in terms.values()))
        if worst is None or total > worst[1]:
            worst = (terms, total, window)
    return worst


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = read_figures(workdir / "run.log")
        missing = [name for name in FIGURES if name not in figures]
        if missing:
            raise EstimateError(f"run.log has no {', '.join(missing)}")
        if any(not math.isfinite(figures[name]) for name in FIGURES):
            raise EstimateError("a figure in run.log is not finite")
        amplifying = read_spectrum(workdir / "noise_amplifying.txt")
        reset = read_spectrum(workdir / "noise_reset.txt")
        temperature = float(os.environ.get("SIGNOFF_TEMP", "27"))
        terms, total, window = estimate(amplifying, reset, figures, temperature)
    except (EstimateError, OSError, ValueError) as error:
        print(f"noise estimate: {error}", file=sys.stderr)
        return 1
    print(f"reset_gain = {(figures['c1_f'] + figures['cp_f']) / figures['cfb_f']:.4g}")
    print(f"worst_window = {window}")
    for name, value in terms.items():
        print(f"{name} = {value:.4g}")
    comparator = math.hypot(terms["preamp_fc"], terms["strongarm_fc"])
    print(f"comparator_fc = {comparator:.4g}")
    shot = math.sqrt(2 * ELECTRON * LEAKAGE * WINDOW) * 1e15
    print(f"leakage_shot_fc = {shot:.4g}")
    print(f"enc_fc = {total:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
