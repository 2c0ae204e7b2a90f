"""Real-number model runner."""

import math
import subprocess
from pathlib import Path

from . import backend
from .decisions import Record
from .spice import ROOT, SimulationError

SOURCES = [ROOT / "model/ardenz_model.sv", ROOT / "model/ardenz_model_tb.sv", ROOT / "rtl/ardenz_control.sv"]
TOP = "ardenz_model_tb"

# Summing-node capacitance over Cint1 (34.5 DAC units and wiring against two),
# used for the finite-gain pole of integrator 1
LOAD1 = 17.5

# Model parameter for each key of the parameter dict, with its ideal default
KEYS = {
    ("integrator1", "gain"): ("Gain1", 1e15),
    ("integrator1", "step_gain"): ("StepGain1", 0.5),
    ("integrator1", "offset_v"): ("Offset1", 0.0),
    ("integrator1", "leak"): ("Leak1", 0.0),
    ("integrator1", "swing_v"): ("Swing1", 1e3),
    ("integrator1", "reset_v"): ("Reset1", 0.0),
    ("integrator2", "gain"): ("Gain2", 1e15),
    ("integrator2", "a2"): ("A2", 0.5),
    ("integrator2", "offset_v"): ("Offset2", 0.0),
    ("integrator2", "swing_v"): ("Swing2", 1e3),
    ("integrator2", "reset_v"): ("Reset2", 0.0),
    ("comparator", "offset_v"): ("CmpOffset", 0.0),
    ("dac", "feedback_ratio"): ("FeedbackRatio", 1.0),
    ("dac", "guard_ratio"): ("GuardRatio", 1.0),
}
GROUPS = ["Ratio1", "Ratio2", "Ratio4", "Ratio8", "Ratio16"]

# Extra terms that only report a shift which offset_v already carries; any
# other extra term is named as left out
REPORTS = {"x_balance", "x_shift"}


class ModelError(SimulationError):
    """A parameter set or model run that cannot be used."""


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ModelError(f"{name} is {value!r}, not a number")
    if not math.isfinite(value):
        raise ModelError(f"{name} is {value}")
    return float(value)


def model_parameters(parameters):
    """Map a parameter dict onto the model; returns (values, assumptions)."""
    if not isinstance(parameters, dict):
        raise ModelError("parameters are not a dict")
    for section in ("dac", "integrator1", "integrator2", "comparator", "extra"):
        if section in parameters and not isinstance(parameters[section], dict):
            raise ModelError(f"parameter section {section} is not a dict")
    result = {"Load1": LOAD1}
    assumptions = [f"Load1 is {LOAD1:g}, the design value of the summing-node capacitance over Cint1"]

    # Map each measured key, or name its ideal default
    for (section, key), (name, default) in KEYS.items():
        group = parameters.get(section, {})
        if key in group:
            result[name] = _number(group[key], f"{section}.{key}")
        else:
            result[name] = default
            assumptions.append(f"{name} is {default:g} because {section}.{key} is not measured")

    ratios = parameters.get("dac", {}).get("group_ratio")
    if ratios is None:
        for name in GROUPS:
            result[name] = 1.0
        assumptions.append("Ratio1 to Ratio16 are 1 because dac.group_ratio is not measured")
    else:
        if not isinstance(ratios, (list, tuple)) or len(ratios) != len(GROUPS):
            raise ModelError(f"dac.group_ratio is {ratios!r}, expected {len(GROUPS)} numbers")
        for name, value in zip(GROUPS, ratios):
            result[name] = _number(value, f"dac.group_ratio {name}")

    # A group that moves no charge measures 0 within the meter's resolution of
    # about 1e-5, which the model takes as it is
    for name in GROUPS + ["FeedbackRatio", "GuardRatio"]:
        if not -1e-3 < result[name] < 2.0:
            raise ModelError(f"{name} = {result[name]:g} is outside 0 to 2")
    if not 0.25 < result["StepGain1"] < 1.0:
        raise ModelError(f"StepGain1 = {result['StepGain1']:g} is not near its nominal Cs/Cint1 of 0.5")
    if not 0.25 < result["A2"] < 1.0:
        raise ModelError(f"A2 = {result['A2']:g} is not near its nominal 0.5")
    for name in ("Gain1", "Gain2", "Swing1", "Swing2"):
        if result[name] <= 0:
            raise ModelError(f"{name} = {result[name]:g} must be positive")
    # A measured leak is the whole loss per period, and the model adds the finite-gain part itself
    if "leak" in parameters.get("integrator1", {}):
        # A small negative leak is a measured gain above one per period, not an error
        if not -0.5 < result["Leak1"] < 0.5:
            raise ModelError(f"integrator1.leak = {result['Leak1']:g} is not a fraction lost per period")
        gain, load = result["Gain1"], result["Load1"]
        finite = (1 + 1 / gain) / (1 + (1 + load) / gain)
        result["Leak1"] = 1 - (1 - result["Leak1"]) / finite

    extra = parameters.get("extra", {})
    for key, value in extra.items():
        value = _number(value, f"extra.{key}")
        if key not in REPORTS:
            assumptions.append(f"the measured extra.{key} ({value:g}) has no place in the model and is left out")
    return result, assumptions


CORE_COLUMNS = ["vbe_a_low_v", "vbe_a_high_v", "vbe_b_low_v", "vbe_b_high_v"]


def core_points(parameters, temps=None):
    """(temp, VBE_A at I, VBE_A at 5I, VBE_B at I, VBE_B at 5I) for each temperature of the core table."""
    core = parameters.get("core") if isinstance(parameters, dict) else None
    if not isinstance(core, dict):
        raise ModelError("parameters have no core table")
    columns = ["temp_c"] + CORE_COLUMNS
    try:
        lengths = {len(core[key]) for key in columns}
        table = list(zip(*(core[key] for key in columns)))
    except (KeyError, TypeError):
        raise ModelError(f"core table lacks one of {', '.join(columns)}")
    if not table or len(lengths) != 1:
        raise ModelError("core table columns differ in length")
    points = []
    for row in table:
        temp, a_low, a_high, b_low, b_high = (_number(value, "core table entry") for value in row)
        for name, low, high in (("QA", a_low, a_high), ("QB", b_low, b_high)):
            if not 0.2 < low < high < 1.2:
                raise ModelError(f"core at {temp:g} C: {name} at {low} V and {high} V is not an operating point")
        if temps is None or any(abs(temp - t) < 1e-6 for t in temps):
            points.append((temp, a_low, a_high, b_low, b_high))
    if temps is not None and len(points) != len(set(temps)):
        raise ModelError(f"core table lacks some of {temps}")
    return points


def pair_ratio(a_low, a_high, b_low, b_high):
    """X of the swapped pair: (VBE_A + VBE_B) / (dVbe_A + dVbe_B)."""
    return (a_low + b_low) / ((a_high - a_low) + (b_high - b_low))


def compile_model(values, folder):
    """Build the model bench with its parameters; returns the vvp image."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "model.vvp"
    flags = [f"-P{TOP}.{name}={value!r}" for name, value in sorted(values.items())]
    command = ["iverilog", "-g2012", "-s", TOP, "-o", str(image)] + flags + [str(path) for path in SOURCES]
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "iverilog.log").write_text(result.stdout)
    if result.returncode != 0 or not image.is_file():
        raise ModelError(f"iverilog failed:\n{result.stdout}")
    return image


def run(parameters, folder, temps=None):
    """Convert at each core point; returns a list of (core point, Record) and the assumptions."""
    folder = Path(folder).resolve()
    values, assumptions = model_parameters(parameters)
    points = core_points(parameters, temps)
    image = compile_model(values, folder)
    point_file = folder / "points.txt"
    point_file.write_text("".join(f"p{i} " + " ".join(repr(v) for v in point[1:]) + "\n"
                                  for i, point in enumerate(points)))
    result = subprocess.run(["vvp", "-n", str(image), f"+points={point_file}"], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "model.log").write_text(result.stdout)
    if result.returncode != 0 or "ERROR" in result.stdout:
        raise ModelError(f"model run failed:\n{result.stdout[-2000:]}")
    streams = {}
    for line in result.stdout.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "conversion":
            streams[words[1]] = words[2]
    records = []
    for i, point in enumerate(points):
        if f"p{i}" not in streams:
            raise ModelError(f"model wrote no decisions at {point[0]:g} C")
        records.append((point, Record.from_stream(int(c) for c in streams[f"p{i}"])))
    return records, assumptions


def ratios(parameters, folder, temps=None):
    """Model X at each point of the core table, as (temp, x_core, x_model)."""
    records, assumptions = run(parameters, folder, temps)
    rows = [(point[0], pair_ratio(*point[1:]), backend.ratio(record)) for point, record in records]
    return rows, assumptions


def agreement(header, netlist, folder, temp):
    """Model X at one corner and temperature, from that corner's own block parameters."""
    from . import parameters

    folder = Path(folder)
    values = parameters.measure(header, netlist, folder, temps=[temp])
    rows, assumptions = ratios(values, folder, temps=[temp])
    return rows[0][2], rows[0][1], assumptions


def header_temperature(header):
    """The .temp of a corner header."""
    for line in Path(header).read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".temp":
            return float(words[1])
    raise ModelError(f"{header} sets no temperature")


def check_record(run_folder, folder):
    """The model against a convert run folder (header.spice, cells.spice, decisions.txt)."""
    from .decisions import load

    run_folder = Path(run_folder)
    x = backend.ratio(load(run_folder / "decisions.txt"))
    temp = header_temperature(run_folder / "header.spice")
    x_model, x_op, assumptions = agreement(run_folder / "header.spice", run_folder / "cells.spice", folder, temp)
    print(f"x = {x:.5f}")
    print(f"x_op = {x_op:.5f}")
    print(f"x_model = {x_model:.5f}")
    print(f"x_difference = {x_model - x:.5f}")
    return x_model - x
