"""Decimation of one conversion into X, mu and temperature."""

import numpy as np

from .decisions import FINE_CYCLES

# Weight of dVbe in mu, chosen for the smallest worst error after the two-point
# trim over the typical, slow and fast core tables of the swapped 2 uA core from
# -40 to 125 C: 0.135 C at 8.76, against 0.298 C at 9.16 and 0.491 C at 8.3
ALPHA = 8.76

# Gain of the one-point trim in C per unit of mu, held for every part. It is
# trim_gain_c of the model bench at the typical corner with ALPHA (831.6)
ONE_POINT_GAIN = 831.6

# Weights of the fine decisions d0 to d127: d0 is strobed at the end of the
# reset period, which integrates the input once without feedback, so the input
# carries the weight 1 + 2 + ... + 129 and d128 carries none.
FINE_WEIGHTS = np.arange(FINE_CYCLES, 0, -1, dtype=float)
FINE_NORM = (FINE_CYCLES + 1) * (FINE_CYCLES + 2) / 2


def coarse_code(record):
    """Integer part n from the five SAR decisions, MSB first."""
    code = 0
    for bit in record.coarse:
        code = 2 * code + bit
    return code


def low_code(record):
    """k_lo: n when X lies above n + 0.5, else n - 1 (never below 0)."""
    n = coarse_code(record)
    return n if record.guard else max(n - 1, 0)


def fine_fraction(record):
    """Residue X - k_lo from the fine decisions."""
    decisions = np.asarray(record.fine[:FINE_CYCLES], dtype=float)
    return 2.0 * float(np.dot(FINE_WEIGHTS, decisions)) / FINE_NORM


def ratio(record):
    """X = VBEL / dVbe."""
    return low_code(record) + fine_fraction(record)


def mu(x, alpha=ALPHA):
    x = np.asarray(x, dtype=float)
    if np.any(x <= 0):
        raise ValueError("X must be positive")
    return alpha / (alpha + x)


def two_point_trim(mu_low, mu_high, temp_low=0.0, temp_high=100.0):
    """Gain and offset of T = A * mu + B through two known points."""
    if mu_low == mu_high:
        raise ValueError("trim points have equal mu")
    gain = (temp_high - temp_low) / (mu_high - mu_low)
    return gain, temp_low - gain * mu_low


def one_point_trim(mu_point, temp_point=25.0, gain=None):
    """Offset of T = A * mu + B through one known point, with A held."""
    gain = ONE_POINT_GAIN if gain is None else gain
    return gain, temp_point - gain * mu_point


def temperature(mu_value, gain, offset):
    return gain * np.asarray(mu_value, dtype=float) + offset


def fine_sum(record):
    """Integer sum of (128 - j) * dj over d0 to d127, as the control logic forms it."""
    return sum(int(weight) * bit for weight, bit in zip(FINE_WEIGHTS, record.fine[:FINE_CYCLES]))


def word_ratio(k_lo, total):
    """X from the logic's word: k_lo and its fine sum."""
    k_lo, total = int(k_lo), int(total)
    if not 0 <= k_lo <= 31:
        raise ValueError(f"k_lo {k_lo} is outside 0 to 31")
    if not 0 <= total <= FINE_NORM:
        raise ValueError(f"fine sum {total} is outside 0 to {FINE_NORM:.0f}")
    return k_lo + 2.0 * total / FINE_NORM
