"""Donqs threshold error budget at the 3.0 fC setting, referred to the input.

Block figures come from the block benches named beside them (tt, schematic,
and the comparator's on the extracted core); the rest are computed from the
sizes in ip/ and the kit's constants.
"""

import math
import sys

K_BOLTZMANN = 1.380649e-23
KT = K_BOLTZMANN * 300.0

# Sizes
CF = 0.65e-12            # integrator feedback capacitor
C1 = 2.0e-12             # gain stage input capacitor, eight 250 fF units
CFB = 0.25e-12           # gain stage feedback capacitor, one unit
C_SAMPLE = 1.0e-12       # C2 and Cs, four units each
CCAL = 25e-15
CCAL_AREA_UM2 = 3.39 * 3.39
SETTING = 3.0e-15

# Sequence
WINDOW = 6.0e-6          # release to sample
LATEST_EVENT = 3.0e-6    # latest accepted event, and the calibration step
HOLD = 40e-6             # C2 hold to the last data window

SENSOR_LEAKAGE = 1e-9
WINDOW_LENGTH_DIFFERENCE = 0.0  # both windows are SAMPLE clocks long

# Kit
CAP_MATCHING = 0.0047    # relative sigma of cap_mim_m3_1 for 1 um2

# Block figures
# Comparator on the drawn core, extracted: sigma of core_tran's flip point over seeds 1 to 50 at tt
# (make comparator-offset, records/comparator_offset.txt), and the worst corner of core_flip
# (signoff run signoff/donqs_core.toml at ee2ddb7, ff_hot)
COMPARATOR_OFFSET = 2.49e-3
COMPARATOR_SYSTEMATIC = 0.071e-3
SWITCH_CHARGE = 1.5e-15        # channel charge each sampling TG returns to its capacitor
SWITCH_CHARGE_MISMATCH = 0.05  # relative, between the C2 and Cs switches
C2_LEAKAGE = 0.375e-12         # 0.015 mV of droop over 40 us on 1 pF at ff_hot (bench/block/core_tran.sp)
SETTLING_TAU = 0.46e-6         # chain settling after an event (bench/leakage.sp, 0.11 fC at 3.0 us)
SETTLING_TAU_TT = 0.39e-6      # the same at tt after the branch change (bench/leakage.sp, 0.065 fC)
S1_RESIDUE = 0.009e-15         # S1 step left at the first release, ff_hot (bench/block/amps_tran.sp)
# Integrator's incremental gain from 180 to 200 fC against its gain near zero, ff at 1.7 V and 85 C
# (make range at 699935f, records/range.txt): 1.6992 against 1.7253 mV/fC
END_GAIN_LOSS = 1 - 1.6992 / 1.7253

# Integrator under mismatch, small-signal figures at tt from the margins bench's device lines
# (signoff sim signoff/donqs.toml margins --corner tt) and current spreads from its 24 samples
PAIR_GM = 0.809e-3             # one side of the input pair
CASCODE_GM = 0.215e-3          # NMOS cascode at the branch current
FOLD_CONDUCTANCE = 34.9e-6     # pair output conductance and degenerated sink at a folding node
TAIL_SIGMA = 0.040             # relative sigma of the tail current over the 24 samples
BRANCH_SIGMA = 0.069           # relative sigma of the folded branch current, same samples
SEARCH_RESOLUTION = 0.05e-15   # bracket that the threshold search stops at (bench/threshold.py)

# Spread bench at tt, seeds 1 to 24, with the drawn core extracted (signoff run signoff/donqs.toml
# in the clean-clone CI run of commit 4967aad, 2026-12-24). The
# analog crossing of each sample is 3.0 fC less its first trial's V(Cs) - V(C2) over the charge
# gain, and the comparator's part is the decided threshold less that crossing.
MEASURED_SIGMA = 0.196e-15
MEASURED_ANALOG_SIGMA = 0.009e-15
MEASURED_COMPARATOR_SIGMA = 0.196e-15
ANALOG_TERMS = (
    "injection mismatch of the C2 and Cs switches",
    "Ccal mismatch",
    "integrator settling, tail and branch currents",
)

CHARGE_GAIN = (C1 / CFB) / CF  # V/C at the comparator


def volts_to_fc(volts):
    return volts / CHARGE_GAIN * 1e15


def cascode_share():
    """Part of the integrator's transconductance change that follows the branch current.

    The pair's signal current divides at the folding node between the cascode (gm) and the
    node's own conductance, so gm_eff = gm_pair x gm / (gm + G) and a relative change x of the
    cascode's gm (weak inversion, so of its current) moves gm_eff by x x G / (gm + G).
    """
    return FOLD_CONDUCTANCE / (CASCODE_GM + FOLD_CONDUCTANCE)


def settling_mismatch():
    """Threshold sigma, in coulombs, from the calibration step's settling under mismatch.

    The step at R + 3.0 us is short by exp(-T/tau) at the sample and the event at R + 1.0 us is
    not, so the threshold moves with tau. tau follows 1/gm_eff: the tail current through the
    pair's gm, and the branch current through the cascode share.
    """
    span = WINDOW - LATEST_EVENT
    relative_tau = math.hypot(TAIL_SIGMA, cascode_share() * BRANCH_SIGMA)
    return SETTING * math.exp(-span / SETTLING_TAU_TT) * (span / SETTLING_TAU_TT) * relative_tau


def threshold_sigma():
    """Independent mismatch terms, root sum of squares."""
    terms = {
        "comparator offset (preamp and StrongARM)": volts_to_fc(COMPARATOR_OFFSET),
        "injection mismatch of the C2 and Cs switches": volts_to_fc(
            SWITCH_CHARGE * SWITCH_CHARGE_MISMATCH / C_SAMPLE
        ),
        "Ccal mismatch": SETTING * CAP_MATCHING / math.sqrt(CCAL_AREA_UM2) * 1e15,
        "integrator and gain-stage offsets (cancel)": 0.0,
        "integrator settling, tail and branch currents": settling_mismatch() * 1e15,
        "search resolution (uniform over the bracket)": SEARCH_RESOLUTION / math.sqrt(12) * 1e15,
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
        # a window near the end of the range reads its packet and its own leakage with less gain
        # than the threshold window, which sampled the calibration charge near vhold
        "integrator gain near the end of its range": (SETTING + SENSOR_LEAKAGE * WINDOW) * 1e15
        * END_GAIN_LOSS / (1 - END_GAIN_LOSS),
        "systematic comparator offset": volts_to_fc(COMPARATOR_SYSTEMATIC),
        "S1 injection left at the first release": S1_RESIDUE * 1e15,
    }
    return terms, sum(terms.values())


# Noise terms from the noise bench at tt (signoff run signoff/donqs.toml in the clean-clone CI run of
# commit 4967aad), at the worst data window (the first, 8 us from the threshold window's release)
NOISE_QUAD = 0.1413e-15        # both amplifiers, amplifying state, through the quad difference
NOISE_RESET = 0.0712e-15       # summing node's reset sample, (C1 + Cp)/Cfb to vamp, less the threshold window's
NOISE_COMPARATOR = 0.0172e-15  # preamplifier over its band and the StrongARM's input pair, at Cs - C2
LEAKAGE_SHOT = math.sqrt(2 * 1.602176634e-19 * 1e-9 * WINDOW)


def noise():
    """Input-referred noise, root sum of squares; the sensor's shot noise is stated apart."""
    terms = {
        "integrator and gain stage through the quad difference": NOISE_QUAD * 1e15,
        "gain stage reset sample, difference of the two releases": NOISE_RESET * 1e15,
        "kT/C on C2 and Cs": volts_to_fc(math.sqrt(2 * KT / C_SAMPLE)),
        "comparator (preamplifier and StrongARM)": NOISE_COMPARATOR * 1e15,
    }
    return terms, math.sqrt(sum(value**2 for value in terms.values()))


def analog_sigma(terms):
    """Root sum of squares of the terms that act before the comparator."""
    return math.sqrt(sum(terms[name] ** 2 for name in ANALOG_TERMS))


def unexplained(measured, budget):
    """Root difference of a measured sigma over the budget's, zero when the budget covers it."""
    if measured < 0 or budget < 0:
        raise ValueError("a sigma can't be negative")
    return math.sqrt(max(measured**2 - budget**2, 0.0))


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
    print(f"spread bench (tt, 24 seeds): {MEASURED_SIGMA * 1e15:.3f} fC in all")
    print(
        f"  analog crossing alone {MEASURED_ANALOG_SIGMA * 1e15:.3f} fC,"
        f" against {analog_sigma(sigma_terms):.3f} fC from the analog terms above"
    )
    print(
        f"  comparator's part {MEASURED_COMPARATOR_SIGMA * 1e15:.3f} fC,"
        f" against {sigma_terms['comparator offset (preamp and StrongARM)']:.3f} fC from 50 seeds of the core alone"
    )
    print(f"  not covered by the budget: {unexplained(MEASURED_SIGMA * 1e15, sigma):.3f} fC")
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
