"""Donqs threshold error budget at the 3.0 fC setting, referred to the input."""

import math
import sys

K_BOLTZMANN = 1.380649e-23
TEMPERATURE = 300.0
KT = K_BOLTZMANN * TEMPERATURE

# Design
CF = 0.5e-12            # integrator feedback capacitor
C1 = 2.0e-12            # gain stage input capacitor
CFB = 0.25e-12          # gain stage feedback capacitor
C_SAMPLE = 1.0e-12      # C2 and Cs
C_SENSOR = 10e-12
C_INPUT_EXTRA = 2.0e-12  # input pair gate, Ccal, Cf and wiring at the input
CCAL = 25e-15
CCAL_AREA_UM2 = 12.5    # cap_mim_m3_1 at 2 fF/um2
SETTING = 3.0e-15
WINDOW = 4.5e-6         # release to sample
SEPARATION = 6.5e-6     # threshold window to data window 1

# Kit and block figures
CAP_MATCHING = 0.0047   # relative sigma for 1 um2 of cap_mim_m3_1
PREAMP_OFFSET = 1.2e-3  # input pair offset sigma
PREAMP_GAIN = 8.0
LATCH_OFFSET = 6.4e-3   # StrongARM offset sigma at its input
INJECTION_MISMATCH = 0.32e-15 * 1.0  # charge difference sigma of the C2 and Cs switches
INTEGRATOR_WHITE = 3.2e-9  # V/sqrt(Hz) at the integrator input, white part
NOISE_BANDWIDTH = 850e3    # of one sample, set by the integrator's closed loop
FLICKER_AT_1HZ = 1.0e-6    # V/sqrt(Hz) at 1 Hz at the integrator input
FLICKER_SLOPE = 0.88       # the PSD falls as 1/f^slope
GAIN_STAGE_NOISE = 0.06e-15  # input-referred, including its reset sample and vmid

# Chain
CHARGE_GAIN = (C1 / CFB) / CF  # V/C at the comparator: 16 mV/fC


def to_fc(charge):
    return charge * 1e15


def volts_to_fc(volts):
    return to_fc(volts / CHARGE_GAIN)


def threshold_sigma():
    """Threshold sigma under mismatch: independent terms add in quadrature."""
    terms = {
        "preamp input pair": volts_to_fc(PREAMP_OFFSET),
        "StrongARM over the preamp gain": volts_to_fc(LATCH_OFFSET / PREAMP_GAIN),
        "injection mismatch of the C2 and Cs switches": volts_to_fc(INJECTION_MISMATCH / C_SAMPLE),
        "Ccal mismatch": to_fc(SETTING * CAP_MATCHING / math.sqrt(CCAL_AREA_UM2)),
        "integrator and gain-stage offsets": 0.0,
    }
    return terms, math.sqrt(sum(value**2 for value in terms.values()))


def mean_error():
    """Worst-corner mean error: systematic terms add linearly."""
    terms = {
        "settling of an event at 3.0 us against the calibration charge": 0.05,
        "C2 droop over 40 us at ff_hot": 0.02,
        "integrator gain against its output level": 0.05,
        "systematic comparator offset and kickback": 0.05,
        "calibration step settling through its source impedance": 0.05,
        "history after precharge and the longer reset": 0.05,
        "preamp coupling into the held C2": 0.02,
        "S1 injection left after 2.0 us": 0.01,
    }
    return terms, sum(terms.values())


def quad_weight(frequency):
    """|H|^2 of a double difference: two windows of WINDOW, SEPARATION apart."""
    return 16 * math.sin(math.pi * frequency * WINDOW) ** 2 * math.sin(math.pi * frequency * SEPARATION) ** 2


def flicker_enc(c_total):
    """1/f noise through the quad difference, integrated on a log grid."""
    total, low, high, points = 0.0, 1.0, 1e8, 4000
    ratio = (high / low) ** (1 / points)
    frequency = low
    for _ in range(points):
        step = frequency * (ratio - 1)
        density = FLICKER_AT_1HZ**2 / frequency**FLICKER_SLOPE
        total += density * quad_weight(frequency + step / 2) * step
        frequency *= ratio
    return to_fc(c_total * math.sqrt(total))


def noise():
    """Input-referred noise, root sum of squares."""
    c_total = C_SENSOR + C_INPUT_EXTRA
    white = to_fc(c_total * INTEGRATOR_WHITE * math.sqrt(4 * NOISE_BANDWIDTH))
    sampling = volts_to_fc(math.sqrt(2 * KT / C_SAMPLE))
    terms = {
        "integrator white noise, four samples": white,
        "integrator 1/f noise after the quad difference": flicker_enc(c_total),
        "gain stage with its reset sample and vmid": to_fc(GAIN_STAGE_NOISE),
        "kT/C on C2 and Cs": sampling,
    }
    return terms, math.sqrt(sum(value**2 for value in terms.values()))


def table(title, unit, terms, total, total_name):
    width = max(len(name) for name in list(terms) + [total_name])
    lines = [f"{title:<{width}}  {unit:>6}"]
    lines += [f"{name:<{width}}  {value:6.3f}" for name, value in terms.items()]
    lines.append(f"{total_name:<{width}}  {total:6.3f}")
    return "\n".join(lines)


def main():
    sigma_terms, sigma = threshold_sigma()
    error_terms, error = mean_error()
    noise_terms, enc = noise()
    print(table("Threshold sigma under mismatch (tt)", "fC", sigma_terms, sigma, "total, root sum of squares (limit 0.45)"))
    print()
    print(table("Mean threshold error (worst corner)", "fC", error_terms, error, "total, linear (limit 0.4)"))
    print()
    print(table("Noise (tt, 10 pF)", "fC rms", noise_terms, enc, "total, root sum of squares (limit 0.25)"))
    print()
    print(f"charge gain at the comparator: {CHARGE_GAIN * 1e-15 * 1e3:.1f} mV/fC")
    return 0 if sigma <= 0.45 and error <= 0.4 and enc <= 0.25 else 1


if __name__ == "__main__":
    sys.exit(main())
