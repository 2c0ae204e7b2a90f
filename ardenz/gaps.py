"""Gaps between the clock phase edges."""

from pathlib import Path
from typing import NamedTuple

import numpy as np

from .spice import SimulationError

LINES = ("PH1", "PH1D", "PH2", "PH2D", "STROBE", "SWAP")

# Edge order at the end of each phase, as (line, direction)
END_OF_PHASE2 = (("PH2", "falls"), ("STROBE", "rises"), ("PH2D", "falls"), ("PH1", "rises"), ("SWAP", "falls"),
                 ("PH1D", "rises"))
END_OF_PHASE1 = (("PH1", "falls"), ("PH1D", "falls"), ("PH2", "rises"), ("SWAP", "rises"), ("PH2D", "rises"))


class GapError(SimulationError):
    """A phase waveform whose edge gaps cannot be measured."""


class PhaseGaps(NamedTuple):
    smallest: float
    sequence: float
    gaps: dict


def is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def line_name(vector):
    """PH1 from v(xdut.ph1), ph1 or PH1."""
    name = vector.strip()
    if name.lower().startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name.split(".")[-1].upper()


def read_waveform(path, lines=LINES):
    """Time and the named lines from a wrdata file, in the order given.

    Takes ngspice's default layout (a time column before every vector) or one
    time column (wr_singlescale). A first line of names (wr_vecnames) is
    checked against the lines.
    """
    path = Path(path)
    if not path.is_file():
        raise GapError(f"{path}: no waveform file")
    text = path.read_text().splitlines()
    if not any(line.strip() for line in text):
        raise GapError(f"{path}: the waveform is empty")
    names = None
    if not all(is_number(token) for token in text[0].split()):
        names, text = text[0].split(), text[1:]
    try:
        data = np.loadtxt(text, ndmin=2)
    except ValueError as error:
        raise GapError(f"{path}: unreadable waveform ({error})") from None
    if data.size == 0:
        raise GapError(f"{path}: the waveform holds no samples")

    count = len(lines)
    if data.shape[1] == 2 * count:
        time = data[:, 0]
        for column in range(2, 2 * count, 2):
            if not np.allclose(data[:, column], time, rtol=0, atol=1e-15):
                raise GapError(f"{path}: column {column + 1} is not the time of column 1")
        levels = data[:, 1::2]
        vectors = names[1::2] if names else None
    elif data.shape[1] == count + 1:
        time, levels = data[:, 0], data[:, 1:]
        vectors = names[1:] if names else None
        # Reject fewer lines in the default layout, which can have as many columns
        for column in range(1, count + 1):
            if np.allclose(data[:, column], time, rtol=0, atol=1e-15):
                raise GapError(f"{path}: column {column + 1} repeats the time, so the file holds fewer lines "
                               f"than {', '.join(lines)}")
    else:
        raise GapError(f"{path}: {data.shape[1]} columns, expected {2 * count} or {count + 1} "
                       f"for {', '.join(lines)}")
    if names is not None:
        if len(names) != data.shape[1]:
            raise GapError(f"{path}: {len(names)} names for {data.shape[1]} columns")
        for vector, line in zip(vectors, lines):
            if line_name(vector) != line:
                raise GapError(f"{path}: column {vector} stands where {line} is expected")
    if not np.all(np.isfinite(data)):
        raise GapError(f"{path}: the waveform holds a value that is not a number")
    if np.any(np.diff(time) < 0):
        raise GapError(f"{path}: time runs backwards")

    # Drop repeated time stamps: ngspice writes two points closer together
    # than wrdata's digits at some breakpoints
    keep = np.concatenate(([True], np.diff(time) > 0))
    return time[keep], levels[keep]


def crossings(time, level, threshold):
    """Times where a line crosses the threshold upwards and downwards."""
    above = level >= threshold
    rising = np.nonzero(~above[:-1] & above[1:])[0]
    falling = np.nonzero(above[:-1] & ~above[1:])[0]

    def at(index):
        start, stop = level[index], level[index + 1]
        fraction = (threshold - start) / (stop - start)
        return time[index] + fraction * (time[index + 1] - time[index])

    return [at(i) for i in rising], [at(i) for i in falling]


def read_window(path, supply, start, stop):
    """Phase lines of a record that covers the window from start to stop."""
    if not supply > 0:
        raise GapError(f"supply {supply!r} is not a positive voltage")
    if not stop > start:
        raise GapError(f"window {start!r} to {stop!r} is empty")
    time, levels = read_waveform(path)
    if start < time[0] or stop > time[-1]:
        raise GapError(f"{path}: window {start:g} to {stop:g} s is outside the waveform "
                       f"({time[0]:g} to {time[-1]:g} s)")
    return time, levels


def measure(path, supply, start, stop):
    """Smallest gap and longest edge sequence in one period, in seconds."""
    time, levels = read_window(path, supply, start, stop)

    # Find each line's edges inside the window
    inside = (time >= start) & (time <= stop)
    edges = {}
    for index, line in enumerate(LINES):
        rising, falling = crossings(time[inside], levels[inside, index], supply / 2)
        edges[(line, "rises")] = rising
        edges[(line, "falls")] = falling

    # Check and time both sequences
    gaps = {}
    lengths = []
    for order in (END_OF_PHASE2, END_OF_PHASE1):
        times = []
        for line, direction in order:
            found = edges[(line, direction)]
            if not found:
                raise GapError(f"{path}: {line} never {direction[:-1]} between {start:g} and {stop:g} s")
            if len(found) > 1:
                raise GapError(f"{path}: {line} {direction} {len(found)} times between {start:g} and {stop:g} s")
            times.append(found[0])
        for (first, second), before, after in zip(zip(order, order[1:]), times, times[1:]):
            if after <= before:
                raise GapError(f"{path}: {second[0]} {second[1]} before {first[0]} {first[1]}")
            gaps[f"{first[0]} {first[1]}, {second[0]} {second[1]}"] = after - before
        lengths.append(times[-1] - times[0])
    return PhaseGaps(min(gaps.values()), max(lengths), gaps)
