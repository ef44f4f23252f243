import numpy as np
from scipy import constants


class ComparatorError(Exception):
    pass


def kelvin(celsius):
    return constants.convert_temperature(celsius, "Celsius", "Kelvin")


def threshold_v(vref_v, offset_v):
    """Tap level at which the autozeroed comparator decides high."""
    return vref_v + offset_v


def kt_over_c_v(capacitance_f, temp_c):
    """kT/C of both autozero capacitors, held as a differential voltage."""
    if not capacitance_f > 0:
        raise ComparatorError(f"capacitance must be above zero: {capacitance_f}")
    return np.sqrt(2 * constants.k * kelvin(temp_c) / capacitance_f)


def preamp_held_v(held_v, capacitance_f, temp_c):
    """The preamp's own noise among what the capacitors hold, beside their kT/C."""
    floor_v = kt_over_c_v(capacitance_f, temp_c)
    if not held_v >= floor_v:
        raise ComparatorError(f"held noise {held_v * 1e6:.1f} uV is below the kT/C of both "
                              f"capacitors, {floor_v * 1e6:.1f} uV")
    return np.sqrt(held_v**2 - floor_v**2)


def latch_referred_v(latch_input_v, gain):
    if not gain > 1:
        raise ComparatorError(f"preamp gain must be above 1: {gain}")
    return latch_input_v / gain


def input_noise_v(held_v, compare_v, latch_input_v, gain):
    """Input-referred noise a decision: held charge, compare phase and latch, added in power."""
    return np.sqrt(held_v**2 + compare_v**2 + latch_referred_v(latch_input_v, gain)**2)


def decides_high(tap_v, threshold, noise_v=0.0, rng=None):
    """dec for each tap level, with an independent noise draw a decision."""
    tap_v = np.asarray(tap_v, dtype=float)
    if noise_v:
        if rng is None:
            raise ComparatorError("a noisy decision needs a seeded generator")
        tap_v = tap_v + noise_v * rng.standard_normal(tap_v.shape)
    return tap_v > threshold
