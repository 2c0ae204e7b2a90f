"""Swing of QA's own node as the pair swaps."""

import numpy as np

from .gaps import LINES, GapError, crossings, read_waveform, read_window

NODES = ("NA", "VBEL", "VBEH")

# Nodes are read this long before PH1 or PH2 falls, just before the edge
# sequence that closes the phase
LEAD = 10e-9


def phase_ends(path, supply, start, stop):
    """Times at which PH1 and PH2 fall inside the window."""
    time, levels = read_window(path, supply, start, stop)
    inside = (time >= start) & (time <= stop)
    ends = []
    for line in ("PH1", "PH2"):
        _, falling = crossings(time[inside], levels[inside, LINES.index(line)], supply / 2)
        if len(falling) != 1:
            raise GapError(f"{path}: {line} falls {len(falling)} times between {start:g} and {stop:g} s, not once")
        ends.append(falling[0])
    return tuple(ends)


def ratio(na_a, na_b, vbel_a, vbeh_a, vbel_b, vbeh_b):
    """Step of NA from state A to state B over the mean of VBEH - VBEL at both ends."""
    values = np.array([na_a, na_b, vbel_a, vbeh_a, vbel_b, vbeh_b], dtype=float)
    if not np.all(np.isfinite(values)):
        raise GapError("a node voltage is not a number")
    spread = ((vbeh_a - vbel_a) + (vbeh_b - vbel_b)) / 2
    if not spread > 0:
        raise GapError(f"VBEH - VBEL averages {spread:g} V, so the core is not biased")
    return (na_b - na_a) / spread


def measure(phases_path, nodes_path, supply, start, stop, lead=LEAD):
    """swap_swing of one period: NA, VBEL and VBEH just before PH1 falls (state A) and PH2 falls (state B)."""
    end1, end2 = phase_ends(phases_path, supply, start, stop)
    time, levels = read_waveform(nodes_path, NODES)
    instants = np.array([end1 - lead, end2 - lead])
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise GapError(f"{nodes_path}: instants {instants.min():g} to {instants.max():g} s are outside "
                       f"the waveform ({time[0]:g} to {time[-1]:g} s)")
    na, vbel, vbeh = (np.interp(instants, time, levels[:, column]) for column in range(len(NODES)))
    return ratio(na[0], na[1], vbel[0], vbeh[0], vbel[1], vbeh[1])
