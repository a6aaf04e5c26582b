"""Input-referred noise of the quad correlated sample, estimated from .noise.

ngspice has no periodic noise analysis, so the sampled output is built from
stationary spectra: the amplifying-state spectrum at vamp weighted by the
double difference of two windows, plus the gain stage's reset sample, which
C1/Cfb carries to vamp in each window, plus kT/C of C2 and Cs.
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
SEPARATIONS = (timing.PITCH, timing.DATA_WINDOWS * timing.PITCH)  # threshold window to the first and last data window
GAIN_RATIO = 8.0           # C1 / Cfb
C_SAMPLE = 1e-12
LEAKAGE = 1e-9
ELECTRON = 1.602176634e-19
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


def weighted_variance(frequencies, densities, window, separation):
    """Trapezoidal integral of density^2 x weight, V^2."""
    total = 0.0
    previous = None
    for frequency, density in zip(frequencies, densities):
        value = density**2 * quad_weight(frequency, window, separation)
        if previous is not None:
            total += 0.5 * (value + previous[1]) * (frequency - previous[0])
        previous = (frequency, value)
    return total


def read_figures(path):
    figures = {}
    for line in Path(path).read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def estimate(frequencies, densities, charge_gain, reset_total, temperature_c):
    """Noise terms in fC rms and their root sum of squares."""
    if charge_gain <= 0:
        raise EstimateError("charge gain must be positive")
    kt = K_BOLTZMANN * (temperature_c + 273.15)
    quad = max(weighted_variance(frequencies, densities, WINDOW, s) for s in SEPARATIONS)
    terms_v2 = {
        "quad_fc": quad,
        "reset_fc": 2 * GAIN_RATIO**2 * reset_total**2,
        "sampling_fc": 2 * kt / C_SAMPLE,
    }
    terms = {name: math.sqrt(value) / charge_gain * 1e15 for name, value in terms_v2.items()}
    total = math.sqrt(sum(value**2 for value in terms.values()))
    return terms, total


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = read_figures(workdir / "run.log")
        missing = [name for name in ("charge_gain_v_per_c", "reset_total_v") if name not in figures]
        if missing:
            raise EstimateError(f"run.log has no {', '.join(missing)}")
        frequencies, densities = read_spectrum(workdir / "noise_amplifying.txt")
        temperature = float(os.environ.get("SIGNOFF_TEMP", "27"))
        terms, total = estimate(
            frequencies, densities, figures["charge_gain_v_per_c"], figures["reset_total_v"], temperature
        )
    except (EstimateError, OSError) as error:
        print(f"noise estimate: {error}", file=sys.stderr)
        return 1
    for name, value in terms.items():
        print(f"{name} = {value:.4g}")
    shot = math.sqrt(2 * ELECTRON * LEAKAGE * WINDOW) * 1e15
    print(f"leakage_shot_fc = {shot:.4g}")
    print(f"enc_fc = {total:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
