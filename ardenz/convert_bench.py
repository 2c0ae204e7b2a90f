"""Convert bench: one whole conversion on transistors, then the back end.

Run by sign-off as a command bench, which sets SIGNOFF_HEADER, SIGNOFF_NETLIST
and SIGNOFF_DIR, or by hand with --corner for a run outside sign-off.
"""

import argparse
import math
import os
import re
from pathlib import Path

import numpy as np

from . import backend, corners, crossed, gaps, model, swing
from .decisions import Record, RecordError
from .spice import ROOT, SimulationError, child_seconds, command, run, values

CONTROL_LIBRARY = ROOT / "build/rtl/ardenz_cosim.so"
PERIOD = 5e-6
FIRST_EDGE = 5e-6
START = 30e-6
# VDDA ramp of the convert and standby decks. With 4 us the fast corner (with
# the extracted integrator 1) and mismatch seed 24 stopped on the core's
# npn13G2 below 0.8 us; 6 us took every corner and seeds 8, 24 and 26 through
# the wake-up wait.
RAMP = 6e-6
# Junction gmin and node shunt of the conversion and of the core's operating
# point. At the default gmin of 1e-12 the transient stopped with "timestep too
# small" on the core's diodes at phase edges, and without the shunt it stopped
# on QA in the VDDA ramp at the slow corner and at some mismatch seeds. Both
# decks share them, so X and its reference move together.
GMIN = 1e-11
RSHUNT = 1e12
NUMERICS = f"gmin={GMIN} rshunt={RSHUNT}"
PHASE_LINES = "xdut.ph1 xdut.ph1d xdut.ph2 xdut.ph2d xdut.strobe xdut.swap"
# QA's own node, a labelled net in the core's schematic and layout alike
SWING_NODES = "xdut.xcore.na xdut.vbel xdut.vbeh"
STOP = START + 149 * PERIOD
# The core is compared with its operating point this many periods into the
# wake-up wait, before PRE falls; both must show one die in state B.
WAIT_CHECK = 4.3
SETTLING_BAND = 0.5e-3
# Stage ends of a profiled conversion. Each lies on a rising edge of the bench
# clock, which is already a breakpoint, so the pauses add no time point.
PROFILE_STAGES = [
    ("ramp and idle", START),
    ("wake-up wait", START + 5 * PERIOD),
    ("coarse steps", START + 17 * PERIOD),
    ("fine periods", START + 147 * PERIOD),
    ("power-down", STOP),
]
# Breakpoint spacing of the plain run, ten times ngspice's delmin of 1e-11 of
# the 500 ns step. A resumed transient takes 5e-5 of its largest step instead
# (25 ps), which steps over phase edges the plain run lands on. Only a task
# started by `run` from the deck's own .tran keeps this option on resume.
PROFILE_MINBREAK = 10 * (1e-11 * 500e-9)
PROFILE_KEYS = ["Transient analysis time", "Transient load time", "Transient timepoints", "Accepted timepoints",
                "Rejected timepoints", "Transient iterations"]
# ngspice's analysis time is a wall clock, so the process's CPU time is read
# from /proc at each pause. The script looks up ngspice among its parents,
# because ngspice substitutes every $ in a shell line of its own.
PROFILE_SCRIPT = "cpu_seconds.sh"
CPU_SECONDS = """pid=$PPID
while [ "$pid" -gt 1 ] && [ "$(cat /proc/$pid/comm)" != ngspice ]; do
    pid=$(cut -d' ' -f4 /proc/$pid/stat)
done
awk -v tick="$(getconf CLK_TCK)" '{print "profile_cpu_s = " ($14 + $15) / tick}' /proc/$pid/stat
"""

LOGIC_TO_MACRO = ["EN", "CLKA", "RST1", "RST2", "CODE4", "CODE3", "CODE2", "CODE1", "CODE0", "GUARD", "FINE", "PRE"]


def includes(header, netlist):
    lines = [f".include {header}", f".include {netlist}", f".include {ROOT / 'spice/ardenz.spice'}"]
    return "\n".join(lines) + "\n"


def core_circuit(header, netlist):
    """Bias and core alone, enabled, with the conversion's gmin."""
    return f"""{includes(header, netlist)}
.option {NUMERICS}
vdda vdda 0 {{vdd}}
ven en 0 {{vdd}}
xbias vdda 0 en vbp vbpc vbn vbnc vcm bias
xcore vdda 0 en swap vbp vbpc vbel vbeh vdum core
vswap swap 0 0
"""


OP_NAMES = ["op_vbel_a", "op_vbeh_a", "op_vbel_b", "op_vbeh_b"]


def op_deck(header, netlist):
    """Bias and core alone at their DC operating points in state A and state B."""
    return f"""* Ardenz core operating point
{core_circuit(header, netlist)}.control
set num_threads=1
set numdgt=10
op
let op_vbel_a = v(vbel)
let op_vbeh_a = v(vbeh)
print op_vbel_a op_vbeh_a
let high = v(vdda)
alter vswap = high
op
let op_vbel_b = v(vbel)
let op_vbeh_b = v(vbeh)
print op_vbel_b op_vbeh_b
.endc
.end
"""


def core_ratio(op):
    """X of the swapped pair: (VBE_A + VBE_B) / (dVbe_A + dVbe_B).

    State A puts QA on VBEL and QB on VBEH, state B the other way round.
    """
    vbe = op["op_vbel_a"] + op["op_vbel_b"]
    return vbe / (op["op_vbeh_a"] + op["op_vbeh_b"] - vbe)


def supply_ramp(steps=40, ramp=RAMP):
    """VDDA from zero in short linear pieces.

    Each corner of the PWL is a breakpoint, which keeps the time step short
    while the devices pass through their thresholds at low supply.
    """
    points = ["0 0"] + [f"{ramp * k / steps:.4g} {{vdd*{k / steps:.4f}}}" for k in range(1, steps + 1)]
    return f"pwl({' '.join(points)})"


def macro_deck(header, netlist, title, start, control, options="", ramp=RAMP, analysis=""):
    """The macro and the control logic from power-down, with the bench clock running."""
    if not CONTROL_LIBRARY.is_file():
        raise SimulationError(f"{CONTROL_LIBRARY} is not built (make rtl)")
    logic_nodes = " ".join(f"d_{name.lower()}" for name in LOGIC_TO_MACRO)
    logic_outputs = " ".join(f"l_{name.lower()}" for name in LOGIC_TO_MACRO)
    buffers = "\n".join(f"xb_{name.lower()} {name} l_{name.lower()} vddd 0 sg13g2_buf_1" for name in LOGIC_TO_MACRO)
    high, low = START - PERIOD / 4, START + PERIOD * 3 / 4
    start_pulse = f"pwl(0 0 {high} 0 {high + 4e-9} {{vdd_logic}} {low} {{vdd_logic}} {low + 4e-9} 0)" if start else "0"
    return f"""* {title}
{includes(header, netlist)}
.option method=gear {options}

* supplies; the analog one ramps up from zero, so every run starts powered down
* and needs no operating point, which the core has none of at zero current
vdda vdda 0 {supply_ramp(ramp=ramp)}
vddd vddd 0 {{vdd_logic}}

* macro before every other kit device, so that its bias and core draw the
* same mismatch as in the core's operating-point deck
xdut vdda vddd 0 EN CLKA RST1 RST2 CODE4 CODE3 CODE2 CODE1 CODE0 GUARD FINE PRE DOUT ardenz

* bench clock and controls through their source impedance
vclk clk_src 0 pulse(0 {{vdd_logic}} {FIRST_EDGE} 4n 4n {PERIOD / 2 - 4e-9} {PERIOD})
rclk clk_src clk_in 1k
cclk clk_in 0 200f
xbclk clk_b clk_in vddd 0 sg13g2_buf_1
vrst rst_src 0 pwl(0 0 2u 0 2.004u {{vdd_logic}})
rrst rst_src rst_in 1k
crst rst_in 0 200f
xbrst rst_b rst_in vddd 0 sg13g2_buf_1
vstart start_src 0 {start_pulse}
rstart start_src start_in 1k
cstart start_in 0 200f
xbstart start_b start_in vddd 0 sg13g2_buf_1

* control logic
abridge [clk_b rst_b start_b dout_b] [d_clk d_rstn d_start d_dout] tologic
.model tologic adc_bridge(in_low={{0.35*vdd_logic}} in_high={{0.65*vdd_logic}} rise_delay=1n fall_delay=1n)
actl [d_clk d_rstn d_start d_dout] [{logic_nodes} d_dbit d_dtag d_busy] control
.model control d_cosim simulation="{CONTROL_LIBRARY}"
afromlogic [{logic_nodes}] [{logic_outputs}] fromlogic
.model fromlogic dac_bridge(out_low=0 out_high={{vdd_logic}} t_rise=1n t_fall=1n)
{buffers}
amonitor [d_dbit d_dtag d_busy] [m_dbit m_dtag m_busy] monitor
.model monitor dac_bridge(out_low=0 out_high=1 t_rise=1n t_fall=1n)

xbdout dout_b DOUT vddd 0 sg13g2_buf_1

{analysis}.control
set num_threads=1
{control}.endc
.end
"""


def conversion_deck(header, netlist, ramp=RAMP, stages=()):
    """One conversion from power-down to EN falling, paused at each stage end for its usage."""
    options, analysis, transient = NUMERICS, "", f"tran 500n {STOP} uic\n"
    if stages:
        options += f" minbreak={PROFILE_MINBREAK!r}"
        analysis = f".{transient}\n"
        cpu = f"shell sh {PROFILE_SCRIPT}\n"
        transient = "".join(f"stop when time = {end:.6g}\n" for end in stages) + cpu + "run\n"
        transient += f"{cpu}rusage all\nresume\n" * len(stages) + cpu
    control = f"""save m_dbit m_dtag m_busy EN i(vdda) {SWING_NODES} {PHASE_LINES}
{transient}meas tran t_on when v(m_busy)=0.5 rise=1
meas tran t_off when v(m_busy)=0.5 fall=1
meas tran idd avg i(vdda) from=t_on to=t_off
meas tran vbel_avg avg v(xdut.vbel) from=t_on to=t_off
meas tran vbeh_avg avg v(xdut.vbeh) from=t_on to=t_off
echo "t_on = $&t_on"
echo "t_off = $&t_off"
echo "idd = $&idd"
echo "vbel_avg = $&vbel_avg"
echo "vbeh_avg = $&vbeh_avg"
let t_wait = t_on + {WAIT_CHECK * PERIOD}
meas tran vbel_wait find v(xdut.vbel) at=$&t_wait
meas tran vbeh_wait find v(xdut.vbeh) at=$&t_wait
echo "vbel_wait = $&vbel_wait"
echo "vbeh_wait = $&vbeh_wait"
rusage all
wrdata record.txt m_dtag m_dbit
wrdata phases.txt {PHASE_LINES}
wrdata swing.txt {SWING_NODES}
wrdata supply.txt i(vdda)
"""
    return macro_deck(header, netlist, "Ardenz one conversion", True, control, options=options, ramp=ramp,
                      analysis=analysis)


def read_decisions(path):
    """Decisions in the order the logic read them, from the monitor's tag and bit."""
    if not Path(path).is_file() or not Path(path).read_text().strip():
        raise RecordError(f"{path}: the monitor wrote nothing")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < 4:
        raise RecordError(f"{path}: no tag and bit columns")
    time, tag, bit = data[:, 0], data[:, 1] > 0.5, data[:, 3]
    toggles = np.nonzero(tag[1:] != tag[:-1])[0] + 1
    # read the bit a quarter period after the tag moves; both change on one edge
    return [int(np.interp(time[i] + PERIOD / 4, time, bit) > 0.5) for i in toggles]


def read_usage(log):
    """Cumulative counters of every `rusage all` in a log, in the order printed."""
    blocks = []
    for line in log.splitlines():
        name, _, value = line.partition(" = ")
        name = name.strip()
        if name not in PROFILE_KEYS:
            continue
        if not blocks or name in blocks[-1]:
            blocks.append({})
        blocks[-1][name] = float(value.split()[0])
    return blocks


def print_profile(log):
    """Each stage's share of the transient, from the counters at its end."""
    blocks = read_usage(log)
    # The progress lines carry no newline, so a reading can share their line
    cpu = [float(value) for value in re.findall(r"profile_cpu_s = ([0-9.]+)", log)]
    if len(blocks) != len(PROFILE_STAGES) or any(len(block) != len(PROFILE_KEYS) for block in blocks):
        raise SimulationError(f"the conversion printed {len(blocks)} usage blocks, not {len(PROFILE_STAGES)}")
    if len(cpu) != len(PROFILE_STAGES) + 1:
        raise SimulationError(f"the conversion printed {len(cpu)} CPU readings, not {len(PROFILE_STAGES) + 1}")

    # Take differences of the counters at the stage ends
    rows = []
    previous, begin = dict.fromkeys(PROFILE_KEYS, 0.0), 0.0
    for index, ((name, end), block) in enumerate(zip(PROFILE_STAGES, blocks)):
        usage = {key: block[key] - previous[key] for key in PROFILE_KEYS}
        rows.append((name, begin, end, cpu[index + 1] - cpu[index], usage))
        previous, begin = block, end
    rows.append(("total", 0.0, STOP, cpu[-1] - cpu[0], blocks[-1]))

    print(f"profile: {'stage':<14} {'from us':>8} {'to us':>8} {'cpu s':>8} {'clock s':>8} {'load s':>8} "
          f"{'points':>8} {'accepted':>8} {'rejected':>8} {'newton':>8} {'per accepted':>12}")
    for name, begin, end, seconds, usage in rows:
        clock, load, points, accepted, rejected, newton = (usage[key] for key in PROFILE_KEYS)
        print(f"profile: {name:<14} {begin * 1e6:8.1f} {end * 1e6:8.1f} {seconds:8.1f} {clock:8.1f} {load:8.1f} "
              f"{points:8.0f} {accepted:8.0f} {rejected:8.0f} {newton:8.0f} {newton / max(accepted, 1):12.2f}")
    print(f"profile_setup_cpu_s = {cpu[0]:.1f}")


def print_temperature(corner, x, netlist, folder):
    """T of one conversion, trimmed where the core's operating point is known."""
    mu_points = []
    for temp in (0.0, 100.0):
        header = folder / f"header_{temp:.0f}.spice"
        header.write_text(corners.header(corner, temp=temp))
        log, _ = run(op_deck(header, netlist), folder, f"op_{temp:.0f}")
        mu_points.append(float(backend.mu(core_ratio(values(log, OP_NAMES)))))
    gain, offset = backend.two_point_trim(*mu_points)
    print(f"temp_c = {float(backend.temperature(backend.mu(x), gain, offset)):.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", help="run outside sign-off at this corner")
    parser.add_argument("--folder", default="build/convert", help="run folder outside sign-off")
    parser.add_argument("--netlist", default="build/cells/all.spice", help="cell netlists outside sign-off")
    parser.add_argument("--temp", type=float, help="temperature outside sign-off, in C (default: the corner's)")
    parser.add_argument("--ramp", type=float, default=RAMP,
                        help="length of the VDDA ramp outside sign-off, in s (default: %(default)g)")
    parser.add_argument("--seed", type=int, help="mismatch sample outside sign-off (typical corner only)")
    parser.add_argument("--trim", action="store_true",
                        help="also print T, trimmed at 0 and 100 C on the core's operating point")
    parser.add_argument("--profile", action="store_true",
                        help="outside sign-off, pause the conversion at each stage end and print its usage")
    args = parser.parse_args(argv)
    if args.profile and not args.corner:
        parser.error("--profile needs --corner")

    if args.corner:
        folder = Path(args.folder).resolve() / args.corner
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.spice"
        if args.corner in crossed.CROSSINGS:
            header.write_text(crossed.header(args.corner))
        else:
            header.write_text(corners.header(args.corner, temp=args.temp, stdcells=True,
                                             seed=1 if args.seed is None else args.seed, mismatch=args.seed is not None))
        netlist = Path(args.netlist).resolve()
        settings = crossed.CROSSINGS.get(args.corner) or corners.CORNERS[args.corner]
        vdd = settings["vdd"]
    else:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    print("convert: core operating point", flush=True)
    log, cpu_op = run(op_deck(header, netlist), folder, "op")
    op = values(log, OP_NAMES)
    x_op = core_ratio(op)

    print("convert: one conversion on transistors", flush=True)
    stages = ()
    if args.profile:
        stages = [end for _, end in PROFILE_STAGES[:-1]]
        (folder / PROFILE_SCRIPT).write_text(CPU_SECONDS)
    log, cpu_conversion = run(conversion_deck(header, netlist, args.ramp, stages), folder, "conversion")
    if args.profile:
        print(f"conversion_cpu_s = {cpu_conversion:.1f}")
        print_profile(log)
    sim = values(log, ["t_on", "t_off", "idd", "vbel_avg", "vbeh_avg", "vbel_wait", "vbeh_wait"])
    wait_offset = max(abs(sim["vbel_wait"] - op["op_vbel_b"]), abs(sim["vbeh_wait"] - op["op_vbeh_b"]))
    print(f"wait_offset_mv = {wait_offset * 1e3:.4f}")
    if wait_offset > SETTLING_BAND:
        raise SimulationError(f"the core at the end of the wake-up wait is {wait_offset * 1e3:.3f} mV from "
                              "its operating point in state B, so the two decks do not hold one die")
    record = Record.from_stream(read_decisions(folder / "record.txt"))
    (folder / "decisions.txt").write_text(record.text())

    # Time the phase edges and the swap of QA in the middle of the fine cycles
    window = START + (18 + 64) * PERIOD - PERIOD / 4
    phase = gaps.measure(folder / "phases.txt", vdd, window, window + PERIOD)
    swap_swing = swing.measure(folder / "phases.txt", folder / "swing.txt", vdd, window, window + PERIOD)

    x = backend.ratio(record)
    print(f"x = {x:.5f}")
    print(f"x_op = {x_op:.5f}")
    print(f"x_error = {x - x_op:.5f}")
    print(f"x_avg = {sim['vbel_avg'] / (sim['vbeh_avg'] - sim['vbel_avg']):.5f}")
    print(f"n = {backend.coarse_code(record)}")
    print(f"k_lo = {backend.low_code(record)}")
    print(f"n_op = {math.floor(x_op)}")
    print(f"mu = {float(backend.mu(x)):.6f}")
    print(f"conversion_us = {(sim['t_off'] - sim['t_on']) * 1e6:.3f}")
    print(f"idd_ua = {-sim['idd'] * 1e6:.3f}")
    print(f"gap_min_ns = {phase.smallest * 1e9:.2f}")
    print(f"sequence_ns = {phase.sequence * 1e9:.2f}")
    print(f"swap_swing = {swap_swing:.4f}")

    # Model at the same corner and temperature, from its own block parameters
    print("convert: model at the same corner", flush=True)
    if args.corner:
        temp = args.temp if args.temp is not None else settings["temp"]
    else:
        temp = float(os.environ["SIGNOFF_TEMP"])
    start = child_seconds()
    x_model, _, assumptions = model.agreement(header, netlist, folder / "model", temp)
    cpu_model = child_seconds() - start
    for line in assumptions:
        print(f"convert: model assumed {line}")
    print(f"x_model = {x_model:.5f}")
    print(f"x_difference = {x_model - x:.5f}")
    print(f"model_cpu_s = {cpu_model:.1f}")
    print(f"cpu_s = {cpu_op + cpu_conversion + cpu_model:.1f}")
    if args.trim:
        print_temperature(args.corner, x, netlist, folder)
    return 0


if __name__ == "__main__":
    command(main, "convert")
