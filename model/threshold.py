import numpy as np

from . import comparator
from .divider import CODES, TRIP_V

TRIM_RAIL_V = 2.9678
TRIALS = [16, 8, 4, 2, 1]


def trip_v(ratio, vref_v, offset_v):
    """Rail at which the tap meets the comparator's threshold."""
    return comparator.threshold_v(vref_v, offset_v) / np.asarray(ratio, dtype=float)


def tap_error_mv(rail_v):
    """Trip error referred to the 1.0 V tap."""
    return 1000 * (np.asarray(rail_v, dtype=float) / TRIP_V - 1)


def tap_delta_mv(model_v, transistor_v):
    return tap_error_mv(model_v) - tap_error_mv(transistor_v)


def search_code(ratios, rail_v, threshold, noise_v=0.0, rng=None):
    """Binary search of veedaz_ctrl, one bit a decision from 16 down.

    A high decision (tap above the threshold) clears the bit under trial, so the
    search ends on the highest code whose tap is below the threshold. Rows of
    ratios and thresholds are searched side by side.
    """
    ratios = np.atleast_2d(np.asarray(ratios, dtype=float))
    if ratios.shape[-1] != CODES:
        raise ValueError(f"a ratio table has {CODES} codes, got {ratios.shape[-1]}")
    rows = np.arange(ratios.shape[0])
    code = np.zeros(ratios.shape[0], dtype=int)
    for trial in TRIALS:
        code |= trial
        tap_v = ratios[rows, code] * rail_v
        high = comparator.decides_high(tap_v, threshold, noise_v, rng)
        code[high] &= ~trial
    return code if code.size > 1 else int(code[0])


def error_after_trim_mv(trim_ratios, trim_threshold, ratios, threshold, noise_v=0.0, rng=None):
    """Code found at the trim rail, and the trip error at the tap with that code held."""
    code = search_code(trim_ratios, TRIM_RAIL_V, trim_threshold, noise_v, rng)
    ratios = np.atleast_2d(np.asarray(ratios, dtype=float))
    held = ratios[np.arange(ratios.shape[0]), np.atleast_1d(code)]
    error = tap_error_mv(np.asarray(threshold) / held)
    return code, (error if error.size > 1 else float(error[0]))
