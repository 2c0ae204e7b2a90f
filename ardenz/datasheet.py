"""Datasheet from the sign-off run's own figures."""

import argparse
import csv
import json
import re
import subprocess
import tomllib
from pathlib import Path

import numpy as np

from . import backend, standby_bench, wakeup_bench
from .decisions import FINE_CYCLES
from .spice import ROOT

PERIODS = 147
CLOCK_HZ = 200e3
CORNERS = ("typical", "slow", "fast")
COLOURS = {"typical": "tab:blue", "slow": "tab:green", "fast": "tab:red"}


class DatasheetError(RuntimeError):
    """A sign-off output that the datasheet needs is missing or unreadable."""


def need(path):
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise DatasheetError(f"{path} is missing or empty")
    return path


def configuration(path):
    """Rows and benches of a sign-off configuration with its included limits."""
    path = Path(path)
    config = tomllib.loads(need(path).read_text())
    include = config.get("include")
    merged = {"spec": [], "bench": [], "cell": [], "corner": []}
    parts = [(tomllib.loads(need(ROOT / include).read_text()), "specification")] if include else []
    for part, origin in parts + [(config, "design target")]:
        for key in merged:
            merged[key] += [dict(entry, origin=origin) for entry in part.get(key, [])]
    return merged


def read_table(path):
    """Rows of spec/table.md, keyed by their words."""
    rows = {}
    lines = need(path).read_text().splitlines()
    if len(lines) < 2 or not lines[0].startswith("| Row |"):
        raise DatasheetError(f"{path} has no table header")
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise DatasheetError(f"{path}: unreadable row {line!r}")
        about, limit, worst, unit, where, least, greatest, status = cells
        rows[about] = dict(limit=limit, worst=worst, unit=unit, where=where, status=status)
    return rows


def read_values(path):
    """Every figure of values.csv as (row, where, value, unit)."""
    with need(path).open() as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path} has no row, where and value columns")
        return [dict(row) for row in reader]


def bench_holds(bench, cell):
    """Whether a bench simulates a cell, from its cell list or its deck."""
    if "cell" in bench:
        cells = bench["cell"]
        return cell in ([cells] if isinstance(cells, str) else cells)
    if "deck" in bench:
        deck = need(ROOT / bench["deck"]).read_text()
        return re.search(rf"^x\S*\s.*\s{cell}\s*$", deck, re.IGNORECASE | re.MULTILINE) is not None
    return False


def source(spec, benches, drawn):
    """Whether a row's figure comes from the model, the logic, the schematic or the layout."""
    bench_name = spec["figure"].split(".")[0]
    if bench_name == "model":
        return "model"
    if bench_name == "convert" and spec["name"] == "model_agreement":
        return "model and transistors"
    if bench_name in ("logic", "reset", "flow"):
        return "logic"
    bench = benches.get(bench_name)
    if bench is None:
        raise DatasheetError(f"row {spec['name']} names bench {bench_name}, which is not configured")
    held = [cell for cell in drawn if bench_holds(bench, cell)]
    if held:
        return "extracted " + ", ".join(held) + ", other blocks schematic"
    return "schematic"


def load_columns(path, names):
    """Named columns of a csv file written by a bench."""
    with need(path).open() as handle:
        reader = csv.DictReader(handle)
        missing = [name for name in names if name not in (reader.fieldnames or [])]
        if missing:
            raise DatasheetError(f"{path} has no column {', '.join(missing)}")
        rows = list(reader)
    if not rows:
        raise DatasheetError(f"{path} holds no rows")
    return {name: np.array([float(row[name]) for row in rows]) for name in names}


def load_wrdata(path, columns):
    """Time and value columns of an ngspice wrdata file (time repeated before each value)."""
    data = np.loadtxt(need(path), ndmin=2)
    if data.shape[1] < 2 * columns:
        raise DatasheetError(f"{path} has {data.shape[1]} columns, expected {2 * columns}")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(columns)]


def period_average(time, value, period):
    """Mean of a waveform over each whole period, by trapezoidal integration."""
    edges = np.arange(time[0], time[-1] - period / 2, period)
    means = []
    for start in edges:
        inside = (time >= start) & (time <= start + period)
        if inside.sum() < 2:
            raise DatasheetError("a waveform has fewer than two points in one period")
        means.append(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))
    return edges + period / 2, np.array(means)


def command_figure(path, name):
    match = re.search(rf"^{name} = (\S+)$", need(path).read_text(), re.MULTILINE)
    if not match:
        raise DatasheetError(f"{path} prints no {name}")
    return float(match[1])


def wakeup_figures(spec_dir):
    """Worst settling times over every corner, both temperature ends and both latch states, and the
    most code latches that still held a one as EN rose."""
    worst = {"bias_settle_us": 0.0, "vbe_settle_us": 0.0, "latches_high_ones": 0.0}
    for corner in CORNERS:
        for temp in ("-40", "125"):
            log = spec_dir / "wakeup" / f"{corner}_temp_{temp}" / "command.log"
            for name in worst:
                worst[name] = max(worst[name], command_figure(log, name))
    return worst


def latch_count(count):
    """The number of code latches in words, of the seven."""
    return "no code latch" if count == 0 else f"{count} of the seven code latches"


def pyplot():
    """matplotlib's pyplot without a display."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot
    return matplotlib.pyplot


def save(figure, image):
    figure.tight_layout()
    figure.savefig(image, dpi=90)
    pyplot().close(figure)


def plot_temperature(spec_dir, image):
    columns = ["temp_c", "x_core", "x_model", "error_two_point_c", "error_one_point_c"]
    figure, (top, bottom) = pyplot().subplots(2, 1, figsize=(6.4, 6.0), sharex=True)
    samples = sorted((spec_dir / "model").glob("typical_sample_*/sweep.csv"))
    for index, path in enumerate(samples):
        sweep = load_columns(path, columns)
        bottom.plot(sweep["temp_c"], sweep["error_two_point_c"], color="0.75", lw=0.7,
                    label=f"typical, {len(samples)} mismatch samples" if index == 0 else None)
    for corner in CORNERS:
        sweep = load_columns(spec_dir / "model" / corner / "sweep.csv", columns)
        top.plot(sweep["temp_c"], sweep["x_model"], color=COLOURS[corner], label=f"{corner}, model")
        top.plot(sweep["temp_c"], sweep["x_core"], ".", color=COLOURS[corner], ms=3)
        bottom.plot(sweep["temp_c"], sweep["error_two_point_c"], color=COLOURS[corner], label=corner)
    top.set_ylabel("X")
    top.legend(fontsize=8)
    top.grid(alpha=0.3)
    bottom.axhspan(-2, 2, color="tab:green", alpha=0.08)
    bottom.set_xlabel("temperature (C)")
    bottom.set_ylabel("error after trim at 0 and 100 C (C)")
    bottom.legend(fontsize=8)
    bottom.grid(alpha=0.3)
    save(figure, image)


def plot_supply(spec_dir, image):
    figure, (left, right) = pyplot().subplots(1, 2, figsize=(8.0, 3.4))
    for corner in CORNERS:
        time, (current,) = load_wrdata(spec_dir / "convert" / corner / "supply.txt", 1)
        centres, means = period_average(time, -current, 1 / CLOCK_HZ)
        left.plot(centres * 1e6, means * 1e6, color=COLOURS[corner], label=corner)
    left.set_xlabel("time (us)")
    left.set_ylabel("VDDA current, mean per period (uA)")
    left.set_title("one conversion", fontsize=9)
    left.legend(fontsize=8)
    left.grid(alpha=0.3)
    time, (current,) = load_wrdata(spec_dir / "standby" / "fast" / "supply.txt", 1)
    centres, means = period_average(time, -current, 1 / CLOCK_HZ)
    right.plot(centres * 1e6, means * 1e9, color=COLOURS["fast"])
    right.set_xlabel("time (us)")
    right.set_ylabel("VDDA current, mean per period (nA)")
    right.set_title("powered down, fast corner", fontsize=9)
    right.set_yscale("log")
    right.axvspan(standby_bench.SETTLE * 1e6, standby_bench.STOP * 1e6, color="0.9", label="averaged")
    right.legend(fontsize=8)
    right.grid(alpha=0.3)
    save(figure, image)


def plot_startup(spec_dir, image):
    """Unit current and both Vbe from EN, in the run that starts with every code latch written high."""
    figure, (left, right) = pyplot().subplots(1, 2, figsize=(8.0, 3.4))
    for corner in CORNERS:
        for temp, style in (("-40", "-"), ("125", "--")):
            path = spec_dir / "wakeup" / f"{corner}_temp_{temp}" / "ones" / "wakeup.txt"
            time, (vbel, vbeh, _, unit) = load_wrdata(path, 4)
            # from just before EN: in the supply ramp the replica runs from its
            # own steady supply and carries no meaning
            shown = time >= wakeup_bench.ENABLE - 1e-6
            time, vbel, vbeh, unit = time[shown], vbel[shown], vbeh[shown], unit[shown]
            since = (time - wakeup_bench.ENABLE) * 1e6
            label = f"{corner}, {temp} C"
            left.plot(since, unit * 1e6, style, color=COLOURS[corner], lw=1, label=label)
            right.plot(since, vbel, style, color=COLOURS[corner], lw=1, label=label)
            right.plot(since, vbeh, style, color=COLOURS[corner], lw=0.6)
    left.set_xlim(-1, 25)
    right.set_xlim(-1, 25)
    left.set_xlabel("time from EN (us)")
    left.set_ylabel("unit bias current (uA)")
    left.grid(alpha=0.3)
    left.legend(fontsize=7)
    right.set_xlabel("time from EN (us)")
    right.set_ylabel("VBEL and VBEH (V)")
    right.grid(alpha=0.3)
    save(figure, image)


def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def commit_of():
    """Commit of this tree, taken as the one that the sign-off run judged."""
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise DatasheetError("git cannot name the commit of this tree")
    return result.stdout.strip()


def performance_rows(config_path, build):
    """Each row of a configuration with its limit, worst figure, corner and source."""
    config = configuration(config_path)
    benches = {bench["name"]: bench for bench in config["bench"]}
    drawn = [cell["name"] for cell in config["cell"] if "layout" in cell]
    table = read_table(build / "spec/table.md")
    rows = []
    for spec in config["spec"]:
        about = spec.get("about", "")
        found = next((row for key, row in table.items() if key.startswith(about)), None)
        if found is None:
            raise DatasheetError(f"row {spec['name']} is not in {build / 'spec/table.md'}")
        worst = f"{found['worst']} {found['unit']}".strip() if found["worst"] else "not measured"
        kind = "stretch" if spec.get("stretch") else spec["origin"]
        # signoff words its status by netlist kind; the From column says which netlist
        status = re.sub(r" on the (schematic|extracted layout)", "", found["status"])
        rows.append([f"{spec['name']} ({kind})", about, found["limit"], worst, found["where"] or "",
                     source(spec, benches, drawn), status])
    return rows


def write(build, integrator_build, core_build, doc, commit=None):
    spec_dir = build / "spec"
    report = json.loads(need(build / "report.json").read_text())
    layout_report = json.loads(need(integrator_build / "report.json").read_text())
    core_report = json.loads(need(core_build / "report.json").read_text())
    commit = commit or commit_of()

    print("datasheet: plotting the temperature error", flush=True)
    plot_temperature(spec_dir, doc / "datasheet_temperature.png")
    print("datasheet: plotting the supply current", flush=True)
    plot_supply(spec_dir, doc / "datasheet_supply.png")
    print("datasheet: plotting the start-up", flush=True)
    plot_startup(spec_dir, doc / "datasheet_startup.png")

    # Energy and noise from the typical conversion and the noise bench
    convert_log = spec_dir / "convert" / "typical" / "command.log"
    idd_ua = command_figure(convert_log, "idd_ua")
    conversion_us = command_figure(convert_log, "conversion_us")
    vdd = next(c["vdd"] for c in configuration(ROOT / "signoff/ardenz.toml")["corner"] if c["name"] == "typical")
    energy_nj = idd_ua * 1e-6 * vdd * conversion_us * 1e-6 * 1e9
    wakeup = wakeup_figures(spec_dir)
    noise = {row["where"]: float(row["value"]) for row in read_values(spec_dir / "values.csv")
             if row["row"] == "conversion_noise"}
    if set(noise) != set(CORNERS):
        raise DatasheetError("values.csv lacks the noise estimate at some corner")

    print("datasheet: writing the tables", flush=True)
    rows = performance_rows(ROOT / "signoff/ardenz.toml", build)
    layout_rows = performance_rows(ROOT / "signoff/integrator1.toml", integrator_build)
    core_rows = performance_rows(ROOT / "signoff/core.toml", core_build)
    figures = layout_report["figures"]
    core_figures = core_report["figures"]
    text = TEMPLATE.format(
        commit=commit,
        alpha=backend.ALPHA,
        verdict=report["verdict"],
        layout_verdict=layout_report["verdict"],
        core_verdict=core_report["verdict"],
        area=figures.get("integrator1.area_um2", float("nan")),
        wiring=figures.get("integrator1.wiring_fF", float("nan")),
        core_area=core_figures.get("core.area_um2", float("nan")),
        core_wiring=core_figures.get("core.wiring_fF", float("nan")),
        energy=energy_nj,
        idd=idd_ua,
        vdd=vdd,
        conversion_us=conversion_us,
        noise_typical=noise["typical"],
        wakeup_bias_us=wakeup["bias_settle_us"],
        wakeup_vbe_us=wakeup["vbe_settle_us"],
        wakeup_latches=latch_count(int(wakeup["latches_high_ones"])),
        noise_slow=noise["slow"],
        noise_fast=noise["fast"],
        fine=FINE_CYCLES,
        last=FINE_CYCLES - 1,
        periods=PERIODS,
        norm=(FINE_CYCLES + 1) * (FINE_CYCLES + 2) // 2,
        performance=list_table(["Row", "Condition", "Limit", "Worst", "At", "From", "Status"],
                               rows, [14, 30, 12, 10, 10, 14, 10]),
        layout=list_table(["Row", "Condition", "Limit", "Worst", "At", "From", "Status"],
                          layout_rows, [14, 30, 12, 10, 10, 14, 10]),
        core=list_table(["Row", "Condition", "Limit", "Worst", "At", "From", "Status"],
                        core_rows, [14, 30, 12, 10, 10, 14, 10]),
    )
    (doc / "datasheet.rst").write_text(text)
    print(f"datasheet: wrote {doc / 'datasheet.rst'} from the run of commit {commit}", flush=True)


TEMPLATE = """\
.. Generated by ardenz/datasheet.py (make datasheet) from the sign-off outputs
   in build/signoff of commit {commit}. Edit the script, not this file.

Ardenz thermal monitor
======================

Ardenz is a temperature sensor macro for IHP SG13G2. Two npn13G2 transistors,
QA and QB, are biased at I and 5I and swap their currents at every phase, so
that VBEL and VBEH come from QA in phase 1 and from QB in phase 2 and each
ΔVbe comes from one transistor at both currents. A zoom converter digitises
X = VBEL/ΔVbe with five SAR steps, a guard-band step and {fine} cycles of a
second-order incremental sigma-delta. The temperature is read as
T = A·μ + B with μ = α/(α + X) and α = {alpha}, after a two-point trim at 0
and 100 C. The analog part runs on VDDA and sg13_hv devices, the conversion
control on VDDD and the kit's standard cells. Between conversions the macro
is powered down.

Every figure in this datasheet comes from one ``signoff run`` of each of the
three sign-off configurations on commit {commit}. The macro's configuration
ended ``SIGNOFF {verdict}``, that of the drawn integrator 1 ``SIGNOFF
{layout_verdict}`` and that of the drawn core ``SIGNOFF {core_verdict}``.
``signoff/pending`` lists what is not met.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 64

   * - Port
     - Supply
     - Direction
     - Function
   * - EN
     - VDDD
     - in
     - enables the bias and core; low powers the macro down
   * - CLKA
     - VDDD
     - in
     - analog clock, high in phase 1, held low outside a conversion
   * - RST1, RST2
     - VDDD
     - in
     - reset integrator 1 and integrator 2 in phase 1
   * - CODE4 to CODE0
     - VDDD
     - in
     - DAC code k
   * - GUARD
     - VDDD
     - in
     - adds the half-unit guard capacitor
   * - FINE
     - VDDD
     - in
     - enables the two-unit feedback group
   * - PRE
     - VDDD
     - in
     - precharges both integrators and clears the latched controls while CLKA is held low
   * - DOUT
     - VDDD
     - out
     - comparator decision, held until the next strobe
   * - VDDA, VDDD, VSS
     -
     -
     - analog supply, logic supply, common ground

The conversion control ``ardenz_control`` drives these ports from a 200 kHz
clock and is the macro's interface to the rest of the chip.

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Port of the control
     - Direction
     - Function
   * - clk
     - in
     - 200 kHz conversion clock
   * - rst_n
     - in
     - asynchronous reset, active low; aborts a conversion and powers the macro down
   * - start
     - in
     - high at a rising clk edge while idle begins a conversion; ignored while busy
   * - dout
     - in
     - DOUT of the macro
   * - en, clka, rst1, rst2, code[4:0], guard, fine, pre
     - out
     - to the macro's ports of the same names
   * - busy
     - out
     - high from start until the conversion ends
   * - k_lo[4:0], fine_sum[13:0]
     - out
     - the result word, cleared at start and held after the conversion ends
   * - dbit, dtag
     - out
     - each decision read and a tag that toggles with each read (decision record)

X = k_lo + 2·fine_sum/{norm}. The back end reads either the word or the
decision record, and both give the same X bit for bit.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Quantity
     - Minimum
     - Typical
     - Maximum
   * - VDDA (V)
     - 2.7
     - 3.3
     - 3.6
   * - VDDD (V)
     - 1.08
     - 1.2
     - 1.32
   * - Temperature (C)
     - −40
     - 27
     - 125
   * - Clock (kHz)
     -
     - 200
     -

The sign-off corners are typical (tt, 3.3 V, 27 C), slow (ss, 2.7 V, −40 C,
worst-case passives and bipolar) and fast (ff, 3.6 V, 125 C, best-case
passives and bipolar). The settling rows also run both temperature ends at
every corner.

Conversion
----------

A conversion takes {periods} clock periods ({conversion_us:.0f} us at 200 kHz).

.. list-table::
   :header-rows: 1
   :widths: 30 15 55

   * - Step
     - Periods
     - What happens
   * - wake-up
     - 5
     - EN is high and CLKA held low while the bias and core settle
   * - SAR
     - 10
     - five steps of two periods give the integer part n of X
   * - guard
     - 2
     - X is compared with n + 0.5, which sets k_lo to n or n − 1
   * - reset
     - 1
     - both integrators are reset with k_lo applied
   * - fine
     - {fine}
     - the incremental loop makes the decisions d0 to d{last}
   * - last
     - 1
     - the final decision d{fine} is read, then EN falls and CLKA stops

The result is

X = k_lo + 2·Σ (128 − j)·dj / {norm}, for j = 0 to 127,

where d0 is the decision strobed at the end of the reset period.

Performance
-----------

Each row gives its limit, its worst figure over the corners (and over the
mismatch samples where it has them), where that figure fell, and whether it
comes from the real-number model, the logic, the schematic or the extracted
layout. A row marked specification holds a limit of the specification, a
design target is the design's own budget for a block, and a stretch row
gates nothing.

{performance}
The drawn integrator 1 is signed off on its own, with its extraction
({area:.0f} um², {wiring:.0f} fF of wiring):

{layout}
The drawn core is signed off on its own in the same way ({core_area:.0f} um²,
{core_wiring:.0f} fF of wiring), with the bias cell from its schematic:

{core}
Temperature error
-----------------

The real-number model takes its parameters from block benches at each corner
and sweeps −40 to 125 C. The upper plot shows X from the model (lines) and
from the core's operating point (dots), the lower one the error after the
two-point trim at every corner and over the mismatch samples.

.. image:: datasheet_temperature.png

Supply current
--------------

The converting current is the VDDA current averaged over one conversion on
transistors ({idd:.1f} uA at typical). The energy per conversion is that
current times VDDA times the conversion time, {energy:.1f} nJ at typical
({vdd} V, {conversion_us:.0f} us), for the analog supply alone. The logic
supply is not included. The standby current is taken from a transient with
the macro powered down and the bench clock running.

.. image:: datasheet_supply.png

Start-up
--------

The wakeup bench starts the whole macro from power-down with VDDA steady.
Every input comes from a kit buffer at its idle level, and the core's lines
carry the DAC, the integrators and VCM as in a conversion. Before EN rises,
one clock pulse with PRE low writes every code latch at one in one run, the
worst state that a die can power up in, and at zero in the other. The phase
latches clear while PRE is high, and {wakeup_latches} still held a one as EN
rose. From EN, the unit bias current settles within 1%
in at most {wakeup_bias_us:.1f} us and both base-emitter voltages within
0.5 mV in at most {wakeup_vbe_us:.1f} us, over every corner, both temperature
ends and both latch states, inside the five-period (25 us) wake-up wait. The
plot shows the runs with the latches written at one.

.. image:: datasheet_startup.png

Noise
-----

ngspice has no periodic noise analysis, and its devices are silent in
transient. The noise per conversion is therefore an estimate from .noise. It
takes the charge frozen on the summing nodes at the end of both phases, with
the noise of the core and the bias lines, and scales it through the
decimation to one conversion. The estimate is {noise_typical:.3f} C rms at
typical, {noise_slow:.3f} C at slow and {noise_fast:.3f} C at fast.

Layout
------

Integrator 1 and the bipolar core are drawn and extracted, and every macro
bench simulates their extractions. Every other block is simulated from its
schematic, with junction areas and estimated wire loads.

.. image:: core_layout.png

.. image:: integrator1_layout.png

Not characterised
-----------------

- Only integrator 1 and the core are drawn. The figures of the other blocks
  carry estimated wire loads, not extracted ones.
- Mismatch is run on the integrator offset, the comparator, the core's
  operating points and the model. In
  sign-off no whole conversion on transistors is run with mismatch. Three
  such conversions are run by hand with ``make mismatch``
  (doc/conversions.rst).
- The logic supply current and its share of the energy per conversion.
- Self-heating of the core during a conversion, because the core's
  transistors are simulated without it.
- Corners that cross process, supply and temperature are run outside
  sign-off (doc/crossed.rst), and not every such run gave a figure.
"""


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default="build/signoff/ardenz", help="sign-off output of the macro")
    parser.add_argument("--layout-build", default="build/signoff/integrator1", help="sign-off output of integrator 1")
    parser.add_argument("--core-build", default="build/signoff/core", help="sign-off output of the core")
    parser.add_argument("--doc", default="doc", help="folder for the datasheet and its plots")
    parser.add_argument("--commit", help="commit whose sign-off run made the outputs (default: this tree's)")
    args = parser.parse_args(argv)
    try:
        write(ROOT / args.build, ROOT / args.layout_build, ROOT / args.core_build, ROOT / args.doc, args.commit)
    except DatasheetError as error:
        raise SystemExit(f"datasheet: {error}")
    return 0


if __name__ == "__main__":
    main()
