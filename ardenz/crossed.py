"""Crossed-corner runs of the block benches."""

import argparse
import json
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import convert_bench, corners, gaps
from .corners import CORNERS
from .spice import ROOT, STDCELLS, SimulationError, child_seconds, pdk_root, run, values


def corner(mos, passives, temp, vdd, vdd_logic, about):
    """One corner as model sections and operating conditions."""
    return dict(mos=f"mos_{mos}", res=f"res_{passives}", cap=f"cap_{passives}", hbt=f"hbt_{passives}",
                dio=f"dio_{mos}", temp=temp, vdd=vdd, vdd_logic=vdd_logic, about=about)


CROSSINGS = {
    "ss_cold_3v6": corner("ss", "wcs", -40, 3.6, 1.08,
                          "level shifters' NMOS at 1.08 V against PMOS at 3.6 V, DOUT at 1.08 V"),
    "ff_hot_2v7": corner("ff", "bcs", 125, 2.7, 1.08, "leakage with the least headroom"),
    "ss_hot": corner("ss", "wcs", 125, 3.3, 1.2, "slow devices at the hot end"),
    "ff_cold": corner("ff", "bcs", -40, 3.3, 1.2, "fast devices at the cold end"),
    "ff_wcs": corner("ff", "wcs", 27, 3.3, 1.2, "fast MOS, passives and HBT at wcs"),
    "ss_bcs": corner("ss", "bcs", 27, 3.3, 1.2, "slow MOS, passives and HBT at bcs"),
}

# Shortest bench of each block; the offset benches run mismatch sample 1
BENCHES = {
    "wakeup": dict(deck="benches/core_wakeup.sp", show=["bias_settle_us", "vbe_settle_us", "iunit_ua", "x_op"]),
    "powerup": dict(deck="benches/powerup.sp", show=["bias_settle_us", "vbe_settle_us"]),
    "int1_loop": dict(deck="benches/int1_loop.sp", show=["pm_deg", "cm_pm_deg", "gain_db"]),
    "int2_loop": dict(deck="benches/int2_loop.sp", show=["pm_deg", "cm_pm_deg", "gain_db"]),
    "offset": dict(deck="benches/offset.sp", show=["vos_mv"], mismatch=True),
    "comparator": dict(deck="benches/comparator.sp", show=["vos_mv", "delay_ns", "wrong_decisions"], mismatch=True),
    "timing": dict(deck="benches/timing.sp",
                   show=["min_gap_ns", "sequence_ns", "ph2d_to_q_ns", "q_to_ph1d_ns", "levelup_ns",
                         "phases_ua"]),
    "standby": dict(command=[sys.executable, "-m", "ardenz.standby_bench"], show=["idd_na"]),
}

# Budgets of the architecture that are not locked rows
PROJECT_LIMITS = {
    "timing.min_gap_ns": dict(min=20, about="Clocking, each phase edge at least 20 ns after the one before, "
                                            "at the fast corner"),
    "timing.sequence_ns": dict(max=300, about="Clocking, the whole edge sequence, at the slow corner"),
    "timing.ph2d_to_q_ns": dict(min=0, about="Clocking, latched controls change after PH2D falls"),
    "timing.q_to_ph1d_ns": dict(min=0, about="Clocking, latched controls change before PH1D rises"),
    "timing.levelup_ns": dict(max=50, about="Blocks, level shifter delay at the slow corner"),
    "comparator.vos_mv": dict(min=-3, max=3, about="Budgets, comparator offset"),
    "comparator.delay_ns": dict(max=20, about="Blocks, comparator decision time"),
    "comparator.wrong_decisions": dict(max=0, about="comparator decisions against the sign of its input"),
}

# Timing window for the gap check: one period that holds the sequences at 5.5 and 8 us
GAP_WINDOW = (3.4e-6, 8.4e-6)

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*(?:[eE][-+]?\d+)?|nan|inf))\s*$", re.IGNORECASE)


def settings(name):
    return CROSSINGS[name] if name in CROSSINGS else CORNERS[name]


def spice_settings():
    """Options and includes that sign-off adds to every deck."""
    config = tomllib.loads((ROOT / "signoff/ardenz.toml").read_text()).get("spice", {})
    includes = [path.replace("$PDK_ROOT", str(pdk_root())) for path in config.get("include", [])]
    return config.get("options", ""), includes


def header(name, seed=1, mismatch=False):
    """Model sections and parameters of a locked or crossed corner, as a deck fragment."""
    lines = corners.header(name, settings=settings(name), seed=seed, mismatch=mismatch).splitlines()
    options, includes = spice_settings()
    if options:
        lines.append(f".option {options}")
    stdcells = str(pdk_root() / STDCELLS)
    lines += [f".include {path}" for path in includes if path != stdcells]
    lines.append(f".include {stdcells}")
    return "\n".join(lines) + "\n"


def figures(text):
    """Every `name = number` line, the last value of each name kept."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def run_deck(name, bench, netlist, folder):
    """One plain deck with the corner's header and the cells in front."""
    deck = (ROOT / BENCHES[bench]["deck"]).read_text().split("\n", 1)[1]
    text = (f"* {bench} at {name}\n{header(name, mismatch=BENCHES[bench].get('mismatch', False))}"
            f".include {netlist}\n{deck}")
    log, _ = run(text, folder, bench)
    return figures(log)


def run_command(name, bench, netlist, folder):
    """A command bench, fed as sign-off feeds it."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(name))
    values = settings(name)
    env = dict(os.environ, SIGNOFF_DIR=str(folder.resolve()), SIGNOFF_HEADER=str((folder / "header.spice").resolve()),
               SIGNOFF_NETLIST=str(netlist), SIGNOFF_CORNER=name, SIGNOFF_VDD=str(values["vdd"]),
               SIGNOFF_TEMP=str(values["temp"]), SIGNOFF_SEED="1", SIGNOFF_VDD_LOGIC=str(values["vdd_logic"]))
    result = subprocess.run(BENCHES[bench]["command"], cwd=ROOT, env=env, text=True,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    (folder / f"{bench}.out").write_text(result.stdout)
    if result.returncode != 0:
        last = result.stdout.strip().splitlines()[-1:] or ["no output"]
        raise SimulationError(f"exited {result.returncode}: {last[0]}")
    return figures(result.stdout)


def core_ratio(name, netlist, folder):
    """X of the swapped pair from the core's operating points in both states."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "header_op.spice"
    path.write_text(header(name))
    log, _ = run(convert_bench.op_deck(path, netlist), folder, "op")
    return convert_bench.core_ratio(values(log, convert_bench.OP_NAMES))


def derive(bench, name, found, netlist, folder):
    """Figures computed from what a bench printed or wrote."""
    if bench == "comparator":
        decisions = {key: value for key, value in found.items() if key.startswith(("dout_", "bsd_"))}
        if decisions:
            found["wrong_decisions"] = sum(
                1 for key, value in decisions.items() if value != (1 if "_pos" in key else 0))
    # Take X from two operating points, because the wakeup deck holds state B alone
    if bench == "wakeup":
        found["x_op"] = core_ratio(name, netlist, folder)
    if bench == "timing" and "min_gap_ns" in found:
        result = gaps.measure(folder / "phases.txt", settings(name)["vdd"], *GAP_WINDOW)
        found["gaps_min_gap_ns"] = result.smallest * 1e9
        found["gaps_sequence_ns"] = result.sequence * 1e9

        # Hold the waveform measurement to the deck's own, 0.5 ns apart at most
        for figure in ("min_gap_ns", "sequence_ns"):
            if abs(found[f"gaps_{figure}"] - found[figure]) > 0.5:
                raise SimulationError(f"the waveform gives {figure} {found[f'gaps_{figure}']:.2f} against "
                                      f"the deck's {found[figure]:.2f}")
    return found


def cause(log):
    """The line of a failed run's log that says why it stopped."""
    if not log.is_file():
        return ""
    for marker in ("Timestep too small", "Error:"):
        for line in log.read_text(errors="replace").splitlines():
            if marker in line:
                return f" ({line.strip()[:160]})"
    return ""


def one_run(name, bench, netlist, folder):
    """Run one bench at one corner; a failure is kept as its message."""
    started = time.time()
    place = folder / name / bench
    print(f"crossed: {bench} at {name}", flush=True)
    try:
        runner = run_command if "command" in BENCHES[bench] else run_deck
        found = derive(bench, name, runner(name, bench, netlist, place), netlist, place)
        error = None
    except (SimulationError, OSError, ValueError) as failure:
        found, error = {}, (str(failure) + cause(place / f"{bench}.log")).replace(f"{ROOT}/", "")
        print(f"crossed: {bench} at {name} failed: {error}", flush=True)
    return dict(corner=name, bench=bench, figures=found, error=error, wall_s=time.time() - started)


def limits():
    """Locked rows and the plan's budgets, by figure."""
    locked = tomllib.loads((ROOT / "signoff/ardenz.limits.toml").read_text())
    rows = {}
    for spec in locked.get("spec", []):
        rows.setdefault(spec["figure"], []).append(
            dict(name=spec["name"], min=spec.get("min"), max=spec.get("max"), stretch=spec.get("stretch", False),
                 locked=True, about=spec.get("about", "")))
    for figure, limit in PROJECT_LIMITS.items():
        rows.setdefault(figure, []).append(dict(name=figure.split(".")[1], min=limit.get("min"),
                                                max=limit.get("max"), stretch=False, locked=False,
                                                about=limit["about"]))
    return rows


def bound(row):
    if row["min"] is not None and row["max"] is not None:
        return f"{row['min']:g} to {row['max']:g}"
    return f">= {row['min']:g}" if row["min"] is not None else f"<= {row['max']:g}"


def label(row):
    if not row["locked"]:
        return "budget"
    return row["name"] + (", stretch" if row["stretch"] else "")


def misses(value, rows):
    return [row for row in rows if (row["min"] is not None and not value >= row["min"])
            or (row["max"] is not None and not value <= row["max"])]


def table(header_row, rows):
    """An RST simple table."""
    widths = [max(len(str(cell)) for cell in column) for column in zip(header_row, *rows)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return "\n".join([rule, line(header_row), rule] + [line(row) for row in rows] + [rule])


def report(results, corners, command, cpu_minutes, wall_minutes):
    """doc/crossed.rst from the results of one run."""
    by_key = {(r["corner"], r["bench"]): r for r in results}
    rows = limits()
    out = [".. Generated by `make crossed` (python3 -m ardenz.crossed). Do not edit by hand; run it again.", "",
           "Crossed corners", "===============", "",
           "The locked corners tie process, supply and temperature together. This page runs the shortest "
           "bench of each block once at corners that cross them, so that you can see where a block depends on "
           "a combination that sign-off never simulates. Every figure comes from the schematic netlists "
           "(build/cells/all.spice) and is held against the locked limits and the budgets of the Ardenz "
           "architecture. A crossing that misses a limit, and a bench that does not finish, is listed under "
           "Findings. Nothing here gates CI.", "",
           f"These results were made by ``{command}``. The run took {cpu_minutes:.1f} CPU-minutes of ngspice "
           f"and Python ({wall_minutes:.1f} minutes of wall time).", "",
           "Corners", "-------", ""]
    corner_rows = []
    for name in corners:
        values = settings(name)
        passives = values["res"].split("_")[1]
        corner_rows.append([name, values["mos"].split("_")[1], passives, f"{values['temp']} C",
                            f"{values['vdd']} V", f"{values['vdd_logic']} V",
                            values.get("about", "locked corner, for reference")])
    out += [table(["corner", "MOS", "res, cap, HBT", "temp", "VDDA", "VDDD", "purpose"], corner_rows), ""]
    sampled = [bench for bench, spec in BENCHES.items() if spec.get("mismatch")]
    out += [f"The {' and '.join(sampled)} benches run mismatch sample 1 (seed 1) at each corner, and every other "
            "bench runs without mismatch. The standby bench is the command bench of sign-off, fed with the same "
            "header. The wakeup bench holds the core in state B, as it rests while the clock is held low, so its "
            "x_op comes from the core's DC operating points in state A and state B, as in the convert bench. "
            "The phase timing is also run at the locked corners, where its limits are set.", "",
            "You can run the whole page again with ``make crossed``. A part of it, for example "
            "``python3 -m ardenz.crossed --corner ss_hot --bench timing``, prints its figures and leaves this "
            "page alone. Each run keeps its decks and logs in build/crossed/CORNER/BENCH/.", ""]

    out += ["Results", "-------", ""]
    findings, failures = [], []
    for bench, spec in BENCHES.items():
        present = [name for name in corners if (name, bench) in by_key]
        if not present:
            continue
        out += [bench, "~" * len(bench), ""]
        body = []
        for figure in spec["show"]:
            key = f"{bench}.{figure}"
            limit = "; ".join(f"{bound(row)} ({label(row)})" for row in rows.get(key, [])) or "none"
            cells = [figure, limit]
            for name in present:
                result = by_key[(name, bench)]
                value = result["figures"].get(figure)
                if result["error"]:
                    cells.append("failed")
                elif value is None:
                    cells.append("not printed")
                else:
                    missed = misses(value, rows.get(key, []))
                    cells.append(f"{value:.4g}" + (" (miss)" if missed else ""))
                    for row in missed:
                        findings.append(f"At {name}, {key} is {value:.4g} against {bound(row)} "
                                        f"({label(row)}: {row['about']}).")
            body.append(cells)
        out += [table(["figure", "limit"] + present, body), ""]
        for name in present:
            if by_key[(name, bench)]["error"]:
                failures.append(f"At {name}, the {bench} bench did not finish and gives no figure: "
                                f"{by_key[(name, bench)]['error']}")

    out += ["Findings", "--------", ""]
    out += [f"- {line}" for line in findings + failures]
    if findings or failures:
        out.append("")
    out.append("Every other figure met its limit." if findings
               else "Every figure that the benches printed met its limit.")
    out += ["", "A locked row that names fewer corners (standby_current at the fast corner, for example) is "
            "still shown against every crossing, for comparison. A limit marked budget comes from the Ardenz "
            "architecture (sections Clocking, Blocks and Budgets) and is not a locked row. The phase gap and "
            "sequence budgets are set at the fast and slow corners, so a crossing that misses them shows how "
            "much margin the design keeps rather than a failed requirement.", ""]
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", action="append", help="a crossing or locked corner (default: every crossing)")
    parser.add_argument("--bench", action="append", choices=sorted(BENCHES), help="one bench (default: all)")
    parser.add_argument("--netlist", default="build/cells/all.spice", help="cell netlists")
    parser.add_argument("--folder", default="build/crossed", help="run folder")
    parser.add_argument("--jobs", type=int, default=2, choices=[1, 2], help="simulations at once")
    parser.add_argument("--output", help="write the report here (default: doc/crossed.rst for a whole run)")
    args = parser.parse_args(argv)

    whole = not (args.corner or args.bench)
    corners = args.corner or list(CROSSINGS)
    for name in corners:
        if name not in CROSSINGS and name not in CORNERS:
            parser.error(f"unknown corner {name}")
    benches = args.bench or list(BENCHES)
    netlist = Path(args.netlist).resolve()
    if not netlist.is_file():
        parser.error(f"{netlist} is missing (make cells)")
    folder = Path(args.folder).resolve()
    os.environ["ROOT"] = str(ROOT)

    # Add the phase timing at the locked corners, where its limits are set
    pairs = [(name, bench) for name in corners for bench in benches]
    if whole:
        corners = corners + list(CORNERS)
        pairs += [(name, "timing") for name in CORNERS]

    # Start the macro benches first to keep both jobs busy
    pairs.sort(key=lambda pair: pair[1] in ("timing", "standby"), reverse=True)

    started = time.time()
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda pair: one_run(pair[0], pair[1], netlist, folder), pairs))
    cpu_minutes = child_seconds() / 60
    wall_minutes = (time.time() - started) / 60

    folder.mkdir(parents=True, exist_ok=True)
    (folder / "results.json").write_text(json.dumps(results, indent=1))
    for result in results:
        shown = {key: result["figures"].get(key) for key in BENCHES[result["bench"]]["show"]}
        print(f"{result['corner']:12s} {result['bench']:10s} "
              + (f"failed: {result['error']}" if result["error"] else
                 " ".join(f"{key}={value:.4g}" if value is not None else f"{key}=none"
                          for key, value in shown.items())))
    print(f"crossed: {cpu_minutes:.1f} CPU-minutes, {wall_minutes:.1f} minutes")

    output = args.output or ("doc/crossed.rst" if whole else None)
    if output:
        command = "python3 -m ardenz.crossed" + (" " + " ".join(argv if argv is not None else sys.argv[1:])).rstrip()
        Path(output).write_text(report(results, corners, command.strip(), cpu_minutes, wall_minutes))
        print(f"crossed: wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
