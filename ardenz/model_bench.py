"""Model bench: block parameters at one corner, then the model from -40 to 125 C.

Run by sign-off as a command bench, or by hand with --corner (and --seed for a
mismatch sample) outside sign-off.
"""

import argparse
import csv
import os
from pathlib import Path

import numpy as np

from . import backend, corners, model, parameters
from .spice import child_seconds, command

SWEEP = [float(t) for t in range(-40, 130, 5)]
TRIM_LOW = 0.0
TRIM_HIGH = 100.0
TRIM_ONE = 25.0


def worst(errors):
    """The error of largest magnitude, with its sign."""
    errors = np.asarray(errors, dtype=float)
    return float(errors[np.argmax(np.abs(errors))])


def at(temps, values, temp):
    """The value converted at one sweep temperature."""
    for t, value in zip(temps, values):
        if abs(t - temp) < 1e-6:
            return value
    raise model.ModelError(f"the sweep has no point at {temp:g} C")


def trimmed(temps, x_model, alpha=backend.ALPHA):
    """Temperatures after the two-point and the one-point trim."""
    mu = backend.mu(x_model, alpha)
    gain, offset = backend.two_point_trim(at(temps, mu, TRIM_LOW), at(temps, mu, TRIM_HIGH), TRIM_LOW, TRIM_HIGH)
    two_point = backend.temperature(mu, gain, offset)
    gain_one, offset_one = backend.one_point_trim(at(temps, mu, TRIM_ONE), TRIM_ONE)
    one_point = backend.temperature(mu, gain_one, offset_one)
    return two_point, one_point, gain


def write_sweep(path, temps, x_core, x_model, two_point, one_point):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["temp_c", "x_core", "x_model", "t_two_point_c", "error_two_point_c",
                         "t_one_point_c", "error_one_point_c"])
        for row in zip(temps, x_core, x_model, two_point, two_point - temps, one_point, one_point - temps):
            writer.writerow([f"{row[0]:g}"] + [f"{value:.6f}" for value in row[1:]])


def read_sweep(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise model.ModelError(f"{path} holds no sweep")
    return {key: np.array([float(row[key]) for row in rows]) for key in rows[0]}


def alpha_scan(paths, column="x_core", low=8.3, high=10.0, step=0.01):
    """Worst two-point error at each alpha for each sweep; prints the table and returns the best alpha."""
    sweeps = [read_sweep(path) for path in paths]
    best = None
    print("alpha " + " ".join(f"{Path(path).parent.name:>10}" for path in paths) + "      worst")
    for alpha in np.arange(low, high + step / 2, step):
        errors = []
        for sweep in sweeps:
            two_point, _, _ = trimmed(sweep["temp_c"], sweep[column], alpha)
            errors.append(worst(two_point - sweep["temp_c"]))
        largest = max(abs(e) for e in errors)
        print(f"{alpha:5.2f} " + " ".join(f"{e:+10.3f}" for e in errors) + f" {largest:10.3f}")
        if best is None or largest < best[1]:
            best = (alpha, largest)
    print(f"best_alpha = {best[0]:.2f}")
    print(f"best_error_c = {best[1]:.3f}")
    return best[0]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", help="run outside sign-off at this corner")
    parser.add_argument("--seed", type=int, help="outside sign-off, draw mismatch with this seed")
    parser.add_argument("--folder", default="build/model", help="run folder outside sign-off")
    parser.add_argument("--netlist", default="build/cells/all.spice", help="cell netlists outside sign-off")
    parser.add_argument("--alpha-scan", nargs="+", metavar="SWEEP",
                        help="print the worst two-point error against alpha for these sweep.csv files")
    args = parser.parse_args(argv)

    if args.alpha_scan:
        alpha_scan(args.alpha_scan)
        return 0
    if args.corner:
        name = args.corner if args.seed is None else f"{args.corner}_sample_{args.seed}"
        folder = Path(args.folder).resolve() / name
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.spice"
        header.write_text(corners.header(args.corner, mismatch=args.seed is not None, seed=args.seed or 1))
        netlist = Path(args.netlist).resolve()
    else:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    start = child_seconds()

    print("model: block parameters", flush=True)
    values = parameters.measure(header, netlist, folder)

    print(f"model: {len(SWEEP)} conversions from {SWEEP[0]:g} to {SWEEP[-1]:g} C", flush=True)
    rows, assumptions = model.ratios(values, folder / "model", temps=SWEEP)
    for line in assumptions:
        print(f"model: assumed {line}")
    temps = np.array([row[0] for row in rows])
    x_core = np.array([row[1] for row in rows])
    x_model = np.array([row[2] for row in rows])

    # Trim and compare against the true temperature
    two_point, one_point, gain = trimmed(temps, x_model)
    write_sweep(folder / "sweep.csv", temps, x_core, x_model, two_point, one_point)
    cpu = child_seconds() - start
    ideal_two_point, ideal_one_point, _ = trimmed(temps, x_core)
    print(f"model: an ideal converter on the same core table reads {worst(ideal_two_point - temps):+.4f} C "
          f"after the two-point trim and {worst(ideal_one_point - temps):+.4f} C after the one-point trim")

    print(f"x_cold = {x_model[0]:.5f}")
    print(f"x_hot = {x_model[-1]:.5f}")
    print(f"x_model_error = {worst(x_model - x_core):.5f}")
    print(f"alpha = {backend.ALPHA:g}")
    print(f"trim_gain_c = {gain:.3f}")
    print(f"temp_error_c = {worst(two_point - temps):.4f}")
    print(f"one_point_error_c = {worst(one_point - temps):.4f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    command(main, "model")
