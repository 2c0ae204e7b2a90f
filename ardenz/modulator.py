"""Behavioural model of the zoom conversion, for known answers."""

from .decisions import COARSE_STEPS, FINE_DECISIONS, Record

A1 = 0.5
A2 = 0.5
FEEDFORWARD = 1.0


def coarse_search(x, offset=0.0):
    """SAR and guard decisions for X; offset is added to each residue (units of X)."""
    bits = []
    code = 0
    for step in range(COARSE_STEPS):
        trial = code | (16 >> step)
        bit = int(x - trial + offset > 0)
        bits.append(bit)
        if bit:
            code = trial
    guard = int(x - (code + 0.5) + offset > 0)
    return bits, guard, code


def fine_loop(residue, cycles=FINE_DECISIONS - 1):
    """Decisions d0 .. d128 of the incremental loop for X - k_lo = residue.

    The integrators start from zero. The reset period integrates the residue
    once without feedback, then each fine cycle adds the residue less twice the
    previous decision. Integrator 2 adds half of integrator 1's last value each
    cycle, and the comparator decides on y1 + y2.
    """
    y1 = A1 * residue
    y2 = 0.0
    decisions = [int(FEEDFORWARD * y1 + y2 > 0)]
    for _ in range(cycles):
        y2 += A2 * y1
        y1 += A1 * (residue - 2 * decisions[-1])
        decisions.append(int(FEEDFORWARD * y1 + y2 > 0))
    return decisions


def convert(x, coarse_offset=0.0):
    """One conversion of X into a decision record."""
    bits, guard, code = coarse_search(x, coarse_offset)
    low = code if guard else max(code - 1, 0)
    return Record(tuple(bits), guard, tuple(fine_loop(x - low)))


def peak_states(residue):
    """Largest |y1| and |y2| in units of dVbe through one fine loop."""
    y1 = A1 * residue
    y2 = 0.0
    d = int(y1 > 0)
    peak1, peak2 = abs(y1), 0.0
    for _ in range(FINE_DECISIONS - 1):
        y2 += A2 * y1
        y1 += A1 * (residue - 2 * d)
        d = int(FEEDFORWARD * y1 + y2 > 0)
        peak1, peak2 = max(peak1, abs(y1)), max(peak2, abs(y2))
    return peak1, peak2
