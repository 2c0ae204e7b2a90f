"""Convert bench: one whole conversion on transistors, then the back end.

Run by sign-off as a command bench, which sets SIGNOFF_HEADER, SIGNOFF_NETLIST
and SIGNOFF_DIR, or by hand with --corner for a run outside sign-off.
"""

import argparse
import math
import os
from pathlib import Path

import numpy as np

from . import backend, corners
from .decisions import Record, RecordError
from .spice import ROOT, SimulationError, command, run, values

CONTROL_LIBRARY = ROOT / "build/rtl/ardenz_cosim.so"
PERIOD = 5e-6
FIRST_EDGE = 10e-6
STOP = 755e-6

LOGIC_TO_MACRO = ["EN", "CLKA", "RST1", "RST2", "CODE4", "CODE3", "CODE2", "CODE1", "CODE0", "GUARD", "FINE"]


def includes(header, netlist):
    lines = [f".include {header}", f".include {netlist}", f".include {ROOT / 'spice/ardenz.spice'}"]
    return "\n".join(lines) + "\n"


def op_deck(header, netlist):
    """Bias and core alone at their DC operating point."""
    return f"""* Ardenz core operating point
{includes(header, netlist)}
vdda vdda 0 {{vdd}}
ven en 0 {{vdd}}
xbias vdda 0 en vbp vbpc vbn vbnc vcm bias
xcore vdda 0 en vbp vbpc vbel vbeh vdum core
.control
set num_threads=1
op
print v(vbel) v(vbeh)
echo "op_vbel = $&v(vbel)"
echo "op_vbeh = $&v(vbeh)"
.endc
.end
"""


def macro_deck(header, netlist, title, start, control, release, options="", nodeset=""):
    """The macro and the control logic, with the bench clock running."""
    if not CONTROL_LIBRARY.is_file():
        raise SimulationError(f"{CONTROL_LIBRARY} is not built (make rtl)")
    logic_nodes = " ".join(f"d_{name.lower()}" for name in LOGIC_TO_MACRO)
    logic_outputs = " ".join(f"l_{name.lower()}" for name in LOGIC_TO_MACRO)
    buffers = "\n".join(f"xb_{name.lower()} {name} l_{name.lower()} vddd 0 sg13g2_buf_1" for name in LOGIC_TO_MACRO)
    start_pulse = "pwl(0 0 4u 0 4.004u {vdd_logic} 12u {vdd_logic} 12.004u 0)" if start else "0"
    return f"""* {title}
{includes(header, netlist)}
.option method=gear {options}
{nodeset}
* supplies
vdda vdda 0 {{vdd}}
vddd vddd 0 {{vdd_logic}}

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

* Start enabled, because the powered-down macro has no operating point. A
* switch holds EN high until the logic takes it, so the core never turns on
* from zero current, where the npn13G2 model stalls. Switches hold each
* switched-capacitor node at its charge balance and open at the same time.
vhold hold 0 pwl(0 1 {release} 1 {release + 0.1e-9} 0)
.model hold sw(vt=0.5 vh=0.1 ron=1 roff=1e15)
ven_on en_on 0 {{vdd_logic}}
shold_en en_on EN hold 0 hold
ehold_cm1 cm1 0 vol='v(xdut.vbn) + (v(xdut.y1p) + v(xdut.y1n)) / 2 - v(xdut.vcm)'
shold_cm1 cm1 xdut.xint1.cmfb hold 0 hold
ehold_cm2 cm2 0 vol='v(xdut.vbn) + (v(xdut.y2p) + v(xdut.y2n)) / 2 - v(xdut.vcm)'
shold_cm2 cm2 xdut.xint2.cmfb hold 0 hold
ehold_sum sum 0 vol='v(xdut.vcm)'
shold_sp sum xdut.sump hold 0 hold
shold_sn sum xdut.sumn hold 0 hold
shold_s2p sum xdut.xint2.sp hold 0 hold
shold_s2n sum xdut.xint2.sn hold 0 hold

* macro
xdut vdda vddd 0 EN CLKA RST1 RST2 CODE4 CODE3 CODE2 CODE1 CODE0 GUARD FINE DOUT ardenz
xbdout dout_b DOUT vddd 0 sg13g2_buf_1

.control
set num_threads=1
{control}.endc
.end
"""


def operating_point(header, netlist, folder, start, release):
    """Node voltages of the macro's starting state, found at a tight tolerance.

    The conversion itself runs at ngspice's default tolerance, where the
    operating point of the enabled macro often fails to converge; seeding it
    with these voltages as .nodeset lets it converge at once.
    """
    control = "op\nprint all\n"
    deck = macro_deck(header, netlist, "Ardenz starting state", start, control, release, options="reltol=1e-4")
    log, cpu = run(deck, folder, "start")
    voltages = {}
    for line in log.splitlines():
        parts = line.split("=")
        if len(parts) != 2 or "#" in parts[0] or "(" in parts[0]:
            continue
        name = parts[0].strip()
        try:
            voltages[name] = float(parts[1])
        except ValueError:
            continue
    if not any(name.startswith("xdut.") for name in voltages):
        raise SimulationError("the starting state printed no node of the macro")
    lines = [f".nodeset v({name})={value:.6g}" for name, value in sorted(voltages.items())]
    return "\n".join(lines) + "\n", cpu


def conversion_deck(header, netlist, nodeset=""):
    """One conversion from the start pulse to EN falling."""
    control = f"""save m_dbit m_dtag m_busy EN i(vdda) xdut.vbel xdut.vbeh
tran 500n {STOP}
meas tran t_on when v(m_busy)=0.5 rise=1
meas tran t_off when v(m_busy)=0.5 fall=1
meas tran idd avg i(vdda) from=t_on to=t_off
meas tran vbel_avg avg v(xdut.vbel) from=t_on to=t_off
meas tran vbeh_avg avg v(xdut.vbeh) from=t_on to=t_off
echo "t_on = $&t_on"
echo "t_off = $&t_off"
echo "idd = $&idd"
echo "vbel_avg = $&vbel_avg"
echo "vbeh_avg = $&vbeh_avg"
wrdata record.txt m_dtag m_dbit
"""
    return macro_deck(header, netlist, "Ardenz one conversion", True, control, FIRST_EDGE + 0.2e-6, nodeset=nodeset)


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


def print_temperature(corner, x, netlist, folder):
    """T of one conversion, trimmed where the core's operating point is known."""
    mu_points = []
    for temp in (0.0, 100.0):
        header = folder / f"header_{temp:.0f}.spice"
        header.write_text(corners.header(corner, temp=temp))
        log, _ = run(op_deck(header, netlist), folder, f"op_{temp:.0f}")
        op = values(log, ["op_vbel", "op_vbeh"])
        mu_points.append(float(backend.mu(op["op_vbel"] / (op["op_vbeh"] - op["op_vbel"]))))
    gain, offset = backend.two_point_trim(*mu_points)
    print(f"temp_c = {float(backend.temperature(backend.mu(x), gain, offset)):.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", help="run outside sign-off at this corner")
    parser.add_argument("--folder", default="build/convert", help="run folder outside sign-off")
    parser.add_argument("--netlist", default="build/cells/all.spice", help="cell netlists outside sign-off")
    parser.add_argument("--temp", type=float, help="temperature outside sign-off, in C (default: the corner's)")
    parser.add_argument("--trim", action="store_true",
                        help="also print T, trimmed at 0 and 100 C on the core's operating point")
    args = parser.parse_args(argv)

    if args.corner:
        folder = Path(args.folder) / args.corner
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.spice"
        header.write_text(corners.header(args.corner, temp=args.temp, stdcells=True))
        netlist = Path(args.netlist).resolve()
    else:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    print("convert: core operating point", flush=True)
    log, cpu_op = run(op_deck(header, netlist), folder, "op")
    op = values(log, ["op_vbel", "op_vbeh"])
    x_op = op["op_vbel"] / (op["op_vbeh"] - op["op_vbel"])

    print("convert: starting state of the macro", flush=True)
    nodeset, cpu_start = operating_point(header, netlist, folder, True, FIRST_EDGE + 0.2e-6)

    print("convert: one conversion on transistors", flush=True)
    log, cpu_conversion = run(conversion_deck(header, netlist, nodeset), folder, "conversion")
    sim = values(log, ["t_on", "t_off", "idd", "vbel_avg", "vbeh_avg"])
    record = Record.from_stream(read_decisions(folder / "record.txt"))
    (folder / "decisions.txt").write_text(record.text())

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
    print(f"cpu_s = {cpu_op + cpu_start + cpu_conversion:.1f}")
    if args.trim:
        print_temperature(args.corner, x, netlist, folder)
    return 0


if __name__ == "__main__":
    command(main, "convert")
