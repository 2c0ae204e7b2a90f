"""Decimation of one conversion into X, mu and temperature."""

import numpy as np

from .decisions import FINE_CYCLES

# Weight that makes VBEL + ALPHA * dVbe flat from -40 to 125 C on the core's
# typical operating points (VBEL 0.7490 and 0.5426 V, dVbe 32.80 and 57.66 mV)
ALPHA = 8.3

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


def temperature(mu_value, gain, offset):
    return gain * np.asarray(mu_value, dtype=float) + offset
