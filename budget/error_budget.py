"""Donqs threshold error budget at the 3.0 fC setting, referred to the input.

Block figures come from the block benches named beside them (tt, schematic);
the rest are computed from the sizes in ip/ and the kit's constants.
"""

import math
import sys

K_BOLTZMANN = 1.380649e-23
KT = K_BOLTZMANN * 300.0

# Sizes
CF = 0.5e-12             # integrator feedback capacitor
C1 = 2.0e-12             # gain stage input capacitor, eight 250 fF units
CFB = 0.25e-12           # gain stage feedback capacitor, one unit
C_SAMPLE = 1.0e-12       # C2 and Cs, four units each
CCAL = 25e-15
CCAL_AREA_UM2 = 3.39 * 3.39
SETTING = 3.0e-15

# Sequence
WINDOW = 4.5e-6          # release to sample
LATEST_EVENT = 3.0e-6    # latest accepted event, and the calibration step
HOLD = 40e-6             # C2 hold to the last data window

SENSOR_LEAKAGE = 1e-9
WINDOW_LENGTH_DIFFERENCE = 0.0  # both windows are SAMPLE clocks long

# Kit
CAP_MATCHING = 0.0047    # relative sigma of cap_mim_m3_1 for 1 um2

# Block figures
COMPARATOR_OFFSET = 1.11e-3    # sigma, preamp and StrongARM, 10 seeds (bench/block/core_tran.sp)
COMPARATOR_SYSTEMATIC = 0.03e-3  # flip point at tt (bench/block/core_tran.sp)
SWITCH_CHARGE = 1.5e-15        # channel charge each sampling TG returns to its capacitor
SWITCH_CHARGE_MISMATCH = 0.05  # relative, between the C2 and Cs switches
C2_LEAKAGE = 0.375e-12         # 0.015 mV of droop over 40 us on 1 pF at ff_hot (bench/block/core_tran.sp)
SETTLING_TAU = 0.46e-6         # chain settling after an event (bench/leakage.sp, 0.11 fC at 3.0 us)
S1_RESIDUE = 0.009e-15         # S1 step left at the first release, ff_hot (bench/block/amps_tran.sp)
INTEGRATOR_LOOP_GAIN = 10 ** (39.6 / 20)  # amplifying state at low frequency (bench/stability.sp)

CHARGE_GAIN = (C1 / CFB) / CF  # V/C at the comparator


def volts_to_fc(volts):
    return volts / CHARGE_GAIN * 1e15


def threshold_sigma():
    """Independent mismatch terms, root sum of squares."""
    terms = {
        "comparator offset (preamp and StrongARM)": volts_to_fc(COMPARATOR_OFFSET),
        "injection mismatch of the C2 and Cs switches": volts_to_fc(
            SWITCH_CHARGE * SWITCH_CHARGE_MISMATCH / C_SAMPLE
        ),
        "Ccal mismatch": SETTING * CAP_MATCHING / math.sqrt(CCAL_AREA_UM2) * 1e15,
        "integrator and gain-stage offsets (cancel)": 0.0,
    }
    return terms, math.sqrt(sum(value**2 for value in terms.values()))


def mean_error():
    """Systematic terms at the worst corner, added linearly."""
    terms = {
        # an event at R + 1 us settles further than the calibration step at R + 3 us
        "settling of an event against the calibration step": SETTING * 1e15
        * math.exp(-(WINDOW - LATEST_EVENT) / SETTLING_TAU),
        "C2 droop over 40 us": volts_to_fc(C2_LEAKAGE * HOLD / C_SAMPLE),
        # both windows are counted in clocks from release to sample, so the leakage they hold is equal
        "sensor leakage over unequal windows": SENSOR_LEAKAGE * WINDOW_LENGTH_DIFFERENCE * 1e15,
        # a tenth of the loop gain lost between the threshold level and the event level
        "integrator gain against its output level": SETTING * 1e15 / INTEGRATOR_LOOP_GAIN * 0.1,
        "systematic comparator offset": volts_to_fc(COMPARATOR_SYSTEMATIC),
        "S1 injection left at the first release": S1_RESIDUE * 1e15,
    }
    return terms, sum(terms.values())


# Noise terms from the noise bench at tt (signoff sim signoff/donqs.toml noise --corner tt)
NOISE_QUAD = 0.123e-15      # both amplifiers, amplifying state, through the quad difference
NOISE_RESET = 0.070e-15     # gain stage reset sample, times C1/Cfb, in both windows
LEAKAGE_SHOT = math.sqrt(2 * 1.602176634e-19 * 1e-9 * WINDOW)


def noise():
    """Input-referred noise, root sum of squares; the sensor's shot noise is stated apart."""
    terms = {
        "integrator and gain stage through the quad difference": NOISE_QUAD * 1e15,
        "gain stage reset sample": NOISE_RESET * 1e15,
        "kT/C on C2 and Cs": volts_to_fc(math.sqrt(2 * KT / C_SAMPLE)),
    }
    return terms, math.sqrt(sum(value**2 for value in terms.values()))


def table(title, unit, terms, total, total_name):
    width = max(len(name) for name in list(terms) + [total_name, title])
    lines = [f"{title:<{width}}  {unit:>6}"]
    lines += [f"{name:<{width}}  {value:6.3f}" for name, value in terms.items()]
    lines.append(f"{total_name:<{width}}  {total:6.3f}")
    return "\n".join(lines)


def main():
    sigma_terms, sigma = threshold_sigma()
    error_terms, error = mean_error()
    print(table("Threshold sigma under mismatch (tt)", "fC", sigma_terms, sigma, "total, root sum of squares (limit 0.45)"))
    print()
    print(table("Mean threshold error (worst corner)", "fC", error_terms, error, "total, linear (limit 0.4)"))
    print()
    noise_terms, enc = noise()
    print(table("Noise (tt, 10 pF)", "fC rms", noise_terms, enc, "total, root sum of squares (limit 0.25)"))
    print(f"shot noise of 1 nA of sensor leakage over both windows, beside the total: {LEAKAGE_SHOT * 1e15:.3f} fC")
    print()
    print(f"charge gain at the comparator: {CHARGE_GAIN * 1e-15 * 1e3:.1f} mV/fC")
    return 0 if sigma <= 0.45 and error <= 0.4 and enc <= 0.25 else 1


if __name__ == "__main__":
    sys.exit(main())
