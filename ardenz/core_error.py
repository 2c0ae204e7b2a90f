"""Trimmed temperature error of the core's operating points."""

import argparse
import math
import os
from pathlib import Path

from . import backend
from .convert_bench import OP_NAMES, core_ratio
from .spice import SimulationError, command

POINTS = "core_points.txt"
TRIM_TEMPS = (0.0, 100.0)
END_TEMPS = (-40.0, 125.0)
NAMES = ("vbel_a", "vbeh_a", "vbel_b", "vbeh_b")


class PointsError(SimulationError):
    """Core operating points that cannot be used."""


def read_points(path):
    """VBEL and VBEH in both states at each temperature, from the deck's print lines.

    Each point starts with a `temp = ...` line, followed by the voltages of one
    state. Returns {temp: {op_vbel_a: ..., op_vbeh_a: ..., op_vbel_b: ..., op_vbeh_b: ...}}.
    """
    path = Path(path)
    if not path.is_file():
        raise PointsError(f"{path}: the deck wrote no operating points")
    points = {}
    temp = None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        parts = line.split("=")
        if len(parts) != 2:
            raise PointsError(f"{path}:{number}: unreadable line {line!r}")
        name = parts[0].strip()
        try:
            value = float(parts[1])
        except ValueError:
            raise PointsError(f"{path}:{number}: unreadable value in {line!r}") from None
        if not math.isfinite(value):
            raise PointsError(f"{path}:{number}: {name} is not a number")
        if name == "temp":
            temp = value
            points.setdefault(temp, {})
        elif name in NAMES:
            if temp is None:
                raise PointsError(f"{path}:{number}: {name} before any temperature")
            if f"op_{name}" in points[temp]:
                raise PointsError(f"{path}:{number}: {name} given twice at {temp:g} C")
            points[temp][f"op_{name}"] = value
        else:
            raise PointsError(f"{path}:{number}: unknown name {name!r}")

    # Check the four temperatures and both states
    expected = sorted(TRIM_TEMPS + END_TEMPS)
    if sorted(points) != expected:
        raise PointsError(f"{path}: temperatures {sorted(points)} instead of {expected}")
    for temp, point in points.items():
        missing = [name for name in OP_NAMES if name not in point]
        if missing:
            raise PointsError(f"{path}: no {', '.join(missing)} at {temp:g} C")
        for state in "ab":
            low, high = point[f"op_vbel_{state}"], point[f"op_vbeh_{state}"]
            if not 0.3 < low < high < 1.2:
                raise PointsError(f"{path}: VBEL {low} V and VBEH {high} V in state {state.upper()} "
                                  f"at {temp:g} C are not an operating point")
    return points


def errors(points, alpha=backend.ALPHA):
    """X and the error of T after the two-point trim, at each temperature."""
    ratios = {temp: core_ratio(point) for temp, point in points.items()}
    mus = {temp: float(backend.mu(x, alpha)) for temp, x in ratios.items()}
    gain, offset = backend.two_point_trim(*(mus[temp] for temp in TRIM_TEMPS), *TRIM_TEMPS)
    return {temp: (ratios[temp], float(backend.temperature(mus[temp], gain, offset)) - temp) for temp in points}


def worst(values):
    """The value of largest magnitude, sign kept."""
    values = list(values)
    if not values:
        raise PointsError("no error to judge")
    return max(values, key=abs)


def label(temp):
    """m40 for -40 C, 125 for 125 C."""
    return f"m{-temp:g}" if temp < 0 else f"{temp:g}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--folder", help="run folder holding core_points.txt (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise PointsError("no run folder: give --folder or set SIGNOFF_DIR")

    path = Path(folder) / POINTS
    print(f"core_error: reading {path}", flush=True)
    found = errors(read_points(path))
    for temp in sorted(found):
        print(f"x_{label(temp)} = {found[temp][0]:.6f}")
    for temp in END_TEMPS:
        print(f"error_{label(temp)}_c = {found[temp][1]:.4f}")
    print(f"core_error_c = {worst(found[temp][1] for temp in END_TEMPS):.4f}")
    return 0


if __name__ == "__main__":
    command(main, "core_error")
