"""Model parameters from block benches."""

import argparse
import json
import os
import re
from pathlib import Path

import numpy as np

from . import corners, modulator
from .convert_bench import GMIN, OP_NAMES, core_circuit, core_ratio, includes
from .spice import SimulationError, run, values

TEMPS = [float(t) for t in range(-40, 130, 5)]


def corner_settings(header):
    """Name, process, supply, temperature and seed of a run.

    Sign-off sets them in the environment; outside it they are read from the
    header that ardenz.corners wrote.
    """
    if os.environ.get("SIGNOFF_CORNER"):
        return dict(name=os.environ["SIGNOFF_CORNER"], process=os.environ.get("SIGNOFF_PROCESS", ""),
                    vdd=float(os.environ["SIGNOFF_VDD"]), temp_c=float(os.environ["SIGNOFF_TEMP"]),
                    seed=int(os.environ.get("SIGNOFF_SEED") or 1))
    text = Path(header).read_text()
    found = {}
    for key, pattern in (("name", r"^\*\s*(\S+)"), ("process", r"cornerMOShv\.lib\s+mos_(\w\w)"),
                         ("temp_c", r"^\.temp\s+(\S+)"), ("vdd", r"^\.param\s+vdd=(\S+)"),
                         ("seed", r"^\.option\b.*\bseed=(\d+)")):
        match = re.search(pattern, text, re.MULTILINE)
        if not match:
            raise SimulationError(f"{header}: no {key} in the corner header")
        found[key] = match.group(1)
    return dict(name=found["name"], process=found["process"], vdd=float(found["vdd"]),
                temp_c=float(found["temp_c"]), seed=int(found["seed"]))


def core_temps(temps, corner_temp):
    """The sweep's temperatures with the corner's own added, in order."""
    points = sorted(set(float(t) for t in temps) | {float(corner_temp)})
    if not points:
        raise SimulationError("no temperature to sweep")
    return points


# Blocks in the order that every parameter deck expands them. ngspice draws
# each device's mismatch in expansion order, so a deck places every block up
# to the last one that it uses, idle where it does not need it, and one seed
# then gives every deck the same die. The bias and core come first, as in the
# macro. An idle block costs as much CPU time as a live one, so the comparator
# comes before the DAC, whose deck is longer.
DIE = [("bias", "xbias", "bias", 8), ("core", "xcore", "core", 9), ("comparator", "xcmp", "comparator", 13),
       ("dacp", "xdacp", "dachalf", 25), ("dacn", "xdacn", "dachalf", 25), ("integrator1", "xint1", "integrator1", 16),
       ("integrator2", "xint2", "integrator2", 15), ("phases", "xphases", "phases", 9)]

# An idle bias and core stay at their operating point, because the npn13G2
# finds none at -40 C with every pin on ground. Other idle blocks sit on
# ground. The deck supplies vdda.
IDLE = dict(bias="vdda 0 vdda vbp vbpc vbn vbnc vcm", core="vdda 0 vdda 0 vbp vbpc idle_vbel idle_vbeh idle_vdum")


def die(wired):
    """Instance lines of the die up to the last wired block; wired maps a block to its pins."""
    names = [name for name, *_ in DIE]
    unknown = set(wired) - set(names)
    if unknown or not wired:
        raise ValueError(f"no die block {sorted(unknown)}")
    last = max(names.index(name) for name in wired)
    lines = []
    for name, instance, cell, count in DIE[:last + 1]:
        pins = wired.get(name, IDLE.get(name, " ".join(["0"] * count))).split()
        if len(pins) != count:
            raise ValueError(f"{name} takes {count} pins, not {len(pins)}")
        lines.append(f"{instance} {' '.join(pins)} {cell}")
    return "\n".join(lines)


# Core operating point over temperature

def pair(vbel_a, vbeh_a, vbel_b, vbeh_b):
    """QA and QB at I and 5I from VBEL and VBEH in state A (SWAP low) and state B."""
    return dict(vbe_a_low_v=vbel_a, vbe_a_high_v=vbeh_b, vbe_b_low_v=vbel_b, vbe_b_high_v=vbeh_a)


def state_lines(grid, state):
    """Operating point at the corner and the DC sweep over the grid, in one state of the pair."""
    lines = ["op", f"let corner_{state}_vbel = v(vbel)", f"let corner_{state}_vbeh = v(vbeh)",
             f"print corner_{state}_vbel corner_{state}_vbeh"]
    steps = np.diff(grid)
    if len(grid) > 1 and np.allclose(steps, steps[0]):
        lines += [f"dc temp {grid[0]:g} {grid[-1]:g} {steps[0]:g}", "let point = 0",
                  "while point < length(v(vbel))",
                  f"  let core_{state}_vbel_$&point = v(vbel)[point]",
                  f"  let core_{state}_vbeh_$&point = v(vbeh)[point]",
                  f"  print core_{state}_vbel_$&point core_{state}_vbeh_$&point",
                  "  let point = point + 1", "end"]
    else:
        for i, t in enumerate(grid):
            lines += [f"dc temp {t:g} {t:g} 1", f"let core_{state}_vbel_{i} = v(vbel)[0]",
                      f"let core_{state}_vbeh_{i} = v(vbeh)[0]", f"print core_{state}_vbel_{i} core_{state}_vbeh_{i}"]
    return lines


def core_deck(header, netlist, grid, vdd):
    """Bias and core at their operating points, state A then state B.

    Both states share one deck, so that they share one mismatch draw. The
    corner's own temperature comes from an operating point, the grid from a
    tight DC sweep.
    """
    lines = ["set num_threads=1", "set numdgt=10", "option reltol=1e-6"]
    lines += state_lines(grid, "a")
    lines.append(f"alter vswap = {vdd:g}")
    lines += state_lines(grid, "b")
    text = "\n".join(lines)
    return f"""* Ardenz core over temperature in both states of the pair
{core_circuit(header, netlist)}.control
{text}
.endc
.end
"""


def measure_core(header, netlist, folder, temps, corner_temp, vdd):
    print(f"parameters: core operating point at {len(temps)} temperatures in both states", flush=True)
    grid = [t for t in temps if t != corner_temp]
    log, cpu = run(core_deck(header, netlist, grid, vdd), folder, "core")
    names = [f"core_{state}_{line}_{i}" for state in "ab" for line in ("vbel", "vbeh") for i in range(len(grid))]
    names += [f"corner_{state}_{line}" for state in "ab" for line in ("vbel", "vbeh")]
    found = values(log, names)
    states = {t: tuple(found[f"core_{state}_{line}_{i}"] for state in "ab" for line in ("vbel", "vbeh"))
              for i, t in enumerate(grid)}
    states[corner_temp] = tuple(found[f"corner_{state}_{line}"] for state in "ab" for line in ("vbel", "vbeh"))
    table = dict(temp_c=list(temps), vbe_a_low_v=[], vbe_a_high_v=[], vbe_b_low_v=[], vbe_b_high_v=[])
    for t in temps:
        point = pair(*states[t])
        for transistor in ("a", "b"):
            low, high = point[f"vbe_{transistor}_low_v"], point[f"vbe_{transistor}_high_v"]
            if not (0.3 < low < high < 1.2):
                raise SimulationError(f"core at {t:g} C: Q{transistor.upper()} at {low} V and {high} V "
                                      "is not an operating point")
        for key, value in point.items():
            table[key].append(value)
    op = dict(zip(OP_NAMES, states[corner_temp]))
    return table, core_ratio(op), cpu


def core_sums(table, temp):
    """VBE_A + VBE_B and dVbe_A + dVbe_B of the core table at one temperature."""
    index = [abs(t - temp) < 1e-6 for t in table["temp_c"]].index(True)
    low = table["vbe_a_low_v"][index] + table["vbe_b_low_v"][index]
    high = table["vbe_a_high_v"][index] + table["vbe_b_high_v"][index]
    return low, high - low


# DAC charge per volt

DAC_GROUPS = [("vbe", 1.0), ("g1", 1.0), ("g2", 2.0), ("g4", 4.0), ("g8", 8.0), ("g16", 16.0),
              ("feedback", 2.0), ("guard", 0.5)]
DAC_STEP = 0.7
DAC_CYCLE = 1e-6


def dac_deck(header, netlist):
    """Both DAC halves into ideal charge meters, one group per cycle.

    Each cycle selects one group (or the Vbe unit alone) in phase 1 and moves
    its bottom plates by DAC_STEP in phase 2 through the cell's own switches.
    The meters hold the top plates at ground, which a MIM capacitor does not
    notice, and read the charge on a 1 pF feedback capacitor whose 1e12 ohm
    shunt only sets the operating point. The ratios are wanted to 1e-5,
    which reltol 1e-4 still gives (every charge within 1e-10 of its value at
    1e-5, at typical).
    """
    count = len(DAC_GROUPS)
    selects = {"vbe": ["va2"], "g1": ["c0"], "g2": ["c1"], "g4": ["c2"], "g8": ["c3"], "g16": ["c4"],
               "feedback": ["fine", "bsd"], "guard": ["guard"]}
    lines = {line: [int(line in selects[name]) for name, _ in DAC_GROUPS]
             for line in ("va2", "c4", "c3", "c2", "c1", "c0", "guard", "fine", "bsd")}

    def pwl(states, high):
        levels = [high if state else "0" for state in states]
        points = [f"0 {levels[0]}"]
        for j in range(1, count):
            if states[j] != states[j - 1]:
                t = j * DAC_CYCLE
                points += [f"{t:.9g} {levels[j - 1]}", f"{t + 3e-9:.9g} {levels[j]}"]
        return "pwl(" + " ".join(points) + ")"

    # Select in phase 1 of each cycle; the Vbe unit's phase 2 source is va2
    sources = [f"vva2 va2 0 {pwl(lines['va2'], str(DAC_STEP))}"]
    for line in ("c4", "c3", "c2", "c1", "c0", "guard", "fine", "bsd"):
        sources.append(f"v{line} {line} 0 {pwl(lines[line], '{vdd}')}")
        sources.append(f"v{line}b {line}b 0 {pwl([1 - state for state in lines[line]], '{vdd}')}")
    sources = "\n".join(sources)
    # Charge into each top plate from the meter's step; the - half moves the other way
    measures = ["set numdgt=10"]
    for j, (name, _) in enumerate(DAC_GROUPS):
        for side in ("p", "n"):
            measures.append(f"meas tran q1_{name}_{side} find v(meter_{side}) at={(j + 0.45) * DAC_CYCLE:.9g}")
            measures.append(f"meas tran q2_{name}_{side} find v(meter_{side}) at={(j + 0.95) * DAC_CYCLE:.9g}")
        measures.append(f"let q_{name} = 1e-12 * (q1_{name}_p - q2_{name}_p + q2_{name}_n - q1_{name}_n)")
        measures.append(f"print q_{name}")
    measures = "\n".join(measures)
    half = DAC_CYCLE / 2
    controls = "c4 c3 c2 c1 c0 c4b c3b c2b c1b c0b guard guardb fine fineb bsd bsdb ph1d ph2d"
    halves = die(dict(dacp=f"0 va2 0 step vdum 0 top_p {controls}", dacn=f"va2 0 step 0 vdum 0 top_n {controls}"))
    return f"""* Ardenz DAC charge per volt
{includes(header, netlist)}
.option method=gear reltol=1e-4 vntol=1e-8 gmin={GMIN}

* halves wired as in the macro, bottom-plate sources swapped on the - half,
* behind an idle bias, core and comparator
vdda vdda 0 {{vdd}}
{halves}

* phases: each cycle samples in its first half and moves the plates in its second
vph1d ph1d_src 0 pulse({{vdd}} 0 {half:.9g} 3n 3n {half - 6e-9:.9g} {DAC_CYCLE:.9g})
vph2d ph2d_src 0 pulse(0 {{vdd}} {half + 20e-9:.9g} 3n 3n {half - 46e-9:.9g} {DAC_CYCLE:.9g})
rph1d ph1d_src ph1d 200
rph2d ph2d_src ph2d 200
cw_ph1d ph1d 0 120f
cw_ph2d ph2d 0 113f

* plate sources: the Vbe unit moves from 0 to va2, a selected group from 0 to DAC_STEP
vstep step 0 {DAC_STEP}
vdum vdum 0 {DAC_STEP / 2}
{sources}

* charge meters on the top plates
emeter_p meter_p 0 0 top_p 1e5
cmeter_p top_p meter_p 1p
rmeter_p top_p meter_p 1e12
emeter_n meter_n 0 0 top_n 1e5
cmeter_n top_n meter_n 1p
rmeter_n top_n meter_n 1e12

.control
set num_threads=1
save meter_p meter_n
tran 10n {count * DAC_CYCLE:.9g}
{measures}
.endc
.end
"""


def dac_ratios(charges):
    """unit_f and the ratios from the charge each group moved on each half.

    charges maps a group name to the sum of both halves' charge in C for one
    DAC_STEP; the Vbe unit's figure is per half.
    """
    missing = [name for name, _ in DAC_GROUPS if name not in charges]
    if missing:
        raise SimulationError(f"no DAC charge for {', '.join(missing)}")
    unit = charges["vbe"] / 2 / DAC_STEP
    if not unit > 0:
        raise SimulationError(f"Vbe unit charge {unit:.4g} F is not positive")
    ratio = {name: charges[name] / 2 / DAC_STEP / (units * unit) for name, units in DAC_GROUPS}
    return dict(unit_f=unit, group_ratio=[ratio[name] for name in ("g1", "g2", "g4", "g8", "g16")],
                feedback_ratio=ratio["feedback"], guard_ratio=ratio["guard"])


def measure_dac(header, netlist, folder):
    print("parameters: DAC charge per volt", flush=True)
    log, cpu = run(dac_deck(header, netlist), folder, "dac")
    found = values(log, [f"q_{name}" for name, _ in DAC_GROUPS])
    charges = {name: found[f"q_{name}"] for name, _ in DAC_GROUPS}
    return dac_ratios(charges), cpu


def dac_units(code, guard, dac):
    """Units that a code and the guard select, each group at its measured ratio."""
    groups = zip((1.0, 2.0, 4.0, 8.0, 16.0), dac["group_ratio"])
    return sum(weight * ratio for bit, (weight, ratio) in enumerate(groups) if (code >> bit) & 1) \
        + 0.5 * dac["guard_ratio"] * guard


# OTA gain and swing

def ota_deck(header, netlist):
    """Both OTAs open loop, their outputs swept by a bench loop through the input.

    Every switch is off. A behavioural source sets the differential input so
    that the output follows the sweep, and the input saturates at 0.1 V once
    the OTA can no longer follow. The OTAs invert, so the source drives the
    - input; gain is the slope of output over that drive.
    """
    blocks = die(dict(bias="vdda 0 vdda vbp vbpc vbn vbnc vcm",
                      integrator1="vdda 0 in1p in1n y1p y1n 0 0 0 0 vbn vbnc vbp vbpc vcm 0",
                      integrator2="vdda 0 vcm vcm y2p y2n 0 0 0 vbn vbnc vbp vbpc vcm 0"))
    return f"""* Ardenz OTA gain and swing
{includes(header, netlist)}
.option method=gear rshunt=1e12 gmin={GMIN}

* bias and both integrators, integrator 1 on the summing nodes and integrator 2
* on the OTA's own gates, behind an idle core, comparator and DAC
vdda vdda 0 {{vdd}}
vtarget target 0 0
{blocks}

* integrator 1: inputs on the summing nodes, common mode at VCM
bin1 id1 0 v=0.1*tanh(1e4*(v(target) - v(y1p) + v(y1n)))
ein1p in1p 0 vol='v(vcm) - v(id1)/2'
ein1n in1n 0 vol='v(vcm) + v(id1)/2'
ecm1 xint1.cmfb 0 vol='v(vbn) + (v(y1p)+v(y1n))/2 - v(vcm)'
xload1p y1p 0 cap_cmim w=10u l=10u
xload1n y1n 0 cap_cmim w=10u l=10u

* integrator 2: inputs on the OTA's own gates
bin2 id2 0 v=0.1*tanh(1e4*(v(target) - v(y2p) + v(y2n)))
ein2p xint2.sp 0 vol='v(vcm) - v(id2)/2'
ein2n xint2.sn 0 vol='v(vcm) + v(id2)/2'
ecm2 xint2.cmfb 0 vol='v(vbn) + (v(y2p)+v(y2n))/2 - v(vcm)'

.control
set num_threads=1
dc vtarget -1.5 1.5 0.01
let out1 = v(y1p) - v(y1n)
let out2 = v(y2p) - v(y2n)
let gain1 = deriv(out1) / (abs(deriv(v(id1))) + 1e-12)
let gain2 = deriv(out2) / (abs(deriv(v(id2))) + 1e-12)
meas dc ota1_gain find gain1 at=0
meas dc ota2_gain find gain2 at=0
let half1 = ota1_gain / 2
let half2 = ota2_gain / 2
meas dc low1 when gain1=half1 rise=1
meas dc high1 when gain1=half1 fall=last
meas dc low2 when gain2=half2 rise=1
meas dc high2 when gain2=half2 fall=last
meas dc ota1_low find out1 at=$&low1
meas dc ota1_high find out1 at=$&high1
meas dc ota2_low find out2 at=$&low2
meas dc ota2_high find out2 at=$&high2
.endc
.end
"""


def measure_otas(header, netlist, folder):
    print("parameters: OTA gain and swing", flush=True)
    log, cpu = run(ota_deck(header, netlist), folder, "ota")
    found = values(log, ["ota1_gain", "ota2_gain", "ota1_low", "ota1_high", "ota2_low", "ota2_high"])
    result = {}
    for ota in ("ota1", "ota2"):
        low, high = found[f"{ota}_low"], found[f"{ota}_high"]
        if not (low < 0 < high) or found[f"{ota}_gain"] <= 0:
            raise SimulationError(f"{ota}: gain {found[ota + '_gain']:.4g} and swing {low:.3g} to {high:.3g} V")
        result[ota] = dict(gain=found[f"{ota}_gain"], swing_v=min(-low, high))
    return result, cpu


# Comparator offset

def comparator_deck(header, netlist, decisions=6, span=16e-3, cycle=120e-9):
    """Successive approximation of the comparator's threshold on its y1 pair.

    Each cycle tracks the inputs, strobes and stores the decision; the next
    input moves by half the step before it, through a two-phase sample and
    hold so that no loop is algebraic.
    """
    blocks = die(dict(bias="vdda 0 vdda vbp vbpc vbn vbnc vcm",
                      comparator="vdda vddd 0 c1p c1n c2p c2n strobe 0 ph2 bsd bsdb dout"))
    return f"""* Ardenz comparator offset
{includes(header, netlist)}
.option method=gear reltol=1e-4 rshunt=1e12 gmin={GMIN}

* bias and comparator behind an idle core
vdda vdda 0 {{vdd}}
vddd vddd 0 {{vdd_logic}}
{blocks}

* inputs through bench source impedances, pair 2 and the - side at a copy of VCM
ecm cm 0 vcm 0 1
esearch s1 cm held 0 1
rs1p s1 c1p 1k
rs1n cm c1n 1k
rs2p cm c2p 1k
rs2n cm c2n 1k

* cycles of {cycle * 1e9:.0f} ns: inputs tracked to 57 ns, strobe from 67 ns, decision stored from 95 ns
vph2 ph2_src 0 pulse(0 {{vdd}} 0 3n 3n 54n {cycle:.9g} {decisions})
vstrobe strobe_src 0 pulse(0 {{vdd}} 67n 3n 3n 37n {cycle:.9g} {decisions})
rph2 ph2_src ph2 1k
rstrobe strobe_src strobe 1k
xcph2 ph2 0 cap_cmim w=5u l=5u
xcstrobe strobe 0 cap_cmim w=5u l=5u
xcbsd bsd 0 cap_cmim w=10u l=10u
xcbsdb bsdb 0 cap_cmim w=10u l=10u
cdout dout 0 10f

bnext next 0 v = v(held) + (v(dout) > v(vddd)/2 ? -1 : 1) * {span} * pow(0.5, floor(time/{cycle:.9g}) + 1)
snext next cella loada 0 benchswitch
ca cella 0 1p
shold cella held loadb 0 benchswitch
cb held 0 1p
vloada loada 0 pulse(0 1 95n 1n 1n 8n {cycle:.9g} {decisions})
vloadb loadb 0 pulse(0 1 107n 1n 1n 6n {cycle:.9g} {decisions})
.model benchswitch sw vt=0.5 vh=0.1 ron=1 roff=1e16

.control
set num_threads=1
save held dout
tran 1n {decisions * cycle:.9g}
meas tran comparator_v find v(held) at={decisions * cycle - 5e-9:.9g}
.endc
.end
"""


def measure_comparator(header, netlist, folder):
    print("parameters: comparator offset", flush=True)
    log, cpu = run(comparator_deck(header, netlist), folder, "comparator")
    found = values(log, ["comparator_v"])
    if abs(found["comparator_v"]) > 15e-3:
        raise SimulationError(f"comparator threshold {found['comparator_v']:.4g} V is at the end of the search")
    return dict(offset_v=found["comparator_v"]), cpu


# First integrator, second integrator and comparator through fine cycles

PERIOD = 5e-6
LOOP_CYCLES = 8
LOOP_RESETS = 1
LOOP_STEP = 50e-9
# The resets fall and FINE rises this long after the rising clock edge, just
# before PH1 rises, as the phase latches let them in the macro
CONTROL_DELAY = 14e-9
# The forced decision moves this long after the rising clock edge, inside
# phase 1 and after the slowest edge sequence, as the comparator's own latch
# moves it once PH1 has risen
FEEDBACK_DELAY = 400e-9
# Residues that the forced decisions balance; a core outside them is measured
# at the nearest one, and y1 then drifts by the difference each cycle
RESIDUE_RANGE = (0.5, 1.5)
WIRES = dict(sump=43e-15, sumn=42e-15, vbel=150e-15, vbeh=100e-15, vdum=150e-15, y1p=11e-15, y1n=11e-15,
             y2p=30e-15, y2n=30e-15, ph1=95e-15, ph2=55e-15, ph1d=120e-15, ph2d=113e-15, bsd=40e-15, bsdb=40e-15,
             cmp_bsd=40e-15, cmp_bsdb=40e-15, swap=30e-15)


def low_code(x):
    """k_lo that the coarse search and guard step pick for X."""
    _, guard, code = modulator.coarse_search(x)
    return code if guard else max(code - 1, 0)


def loop_setting(x, cycles=LOOP_CYCLES):
    """Code, guard and forced feedback of the fine-cycle bench for a core at X.

    The code is the macro's own k_lo. A core beyond the reach of code 31 gets
    the guard unit as well. The feedback of each period follows the ideal
    loop at the residue held inside RESIDUE_RANGE, so that y1 and y2 stay at
    the loop's own levels without the loop having to balance. Period 0 is
    the reset period.
    """
    code = low_code(x)
    guard = int(code == 31 and x - code > RESIDUE_RANGE[1])
    residue = min(max(x - code - 0.5 * guard, RESIDUE_RANGE[0]), RESIDUE_RANGE[1])
    decisions = modulator.fine_loop(residue, cycles)
    return code, guard, [0] + decisions[:cycles]


def edges(times, high, start_high):
    """A PWL line that toggles at each time with 3 ns edges."""
    level = start_high
    points = [f"0 {high if level else 0}"]
    for t in times:
        points.append(f"{t:.9g} {high if level else 0}")
        level = not level
        points.append(f"{t + 3e-9:.9g} {high if level else 0}")
    return "pwl(" + " ".join(points) + ")"


def loop_deck(header, netlist, code, guard, feedback, step=LOOP_STEP):
    """The macro's analog path through a reset period and fine cycles, the feedback forced.

    Bias, core, DAC, both integrators, the comparator and the macro's phase
    generator are wired as in the macro, and the phase generator swaps the
    pair. The operating point is taken in phase 2 with both integrators
    precharged, as the macro wakes up, and the first rising clock edge follows
    half a period later. The feedback group takes its decision of each period
    from a source, not from the comparator, which still samples and strobes
    y1 and y2 as in the macro.
    """
    bits = [(code >> i) & 1 for i in range(4, -1, -1)]
    controls = []
    for i, bit in enumerate(bits):
        controls.append(f"vc{4 - i} c{4 - i}_q 0 {'{vdd}' if bit else 0}")
        controls.append(f"vc{4 - i}b c{4 - i}_qb 0 {0 if bit else '{vdd}'}")
    controls.append(f"vguard guard_q 0 {'{vdd}' if guard else 0}")
    controls.append(f"vguardb guard_qb 0 {0 if guard else '{vdd}'}")
    controls = "\n".join(controls)
    wires = "\n".join(f"cw_{node} {node} 0 {value:.4g}" for node, value in WIRES.items())
    periods = len(feedback)
    first = PERIOD / 2
    fine = first + LOOP_RESETS * PERIOD + CONTROL_DELAY
    moves = [first + n * PERIOD + FEEDBACK_DELAY for n in range(1, periods) if feedback[n] != feedback[n - 1]]
    measures = []
    for n in range(periods):
        end = first + (n + 1) * PERIOD - 50e-9
        measures += [f"meas tran y1_{n} find y1d at={end:.9g}", f"meas tran y2_{n} find y2d at={end:.9g}"]
    measures = "\n".join(measures)
    half = PERIOD / 2
    dac = "c4_q c3_q c2_q c1_q c0_q c4_qb c3_qb c2_qb c1_qb c0_qb guard_q guard_qb fine_q fine_qb bsd bsdb ph1d ph2d"
    blocks = die(dict(bias="vdda 0 vdda vbp vbpc vbn vbnc vcm",
                      core="vdda 0 vdda swap vbp vbpc vbel vbeh vdum",
                      dacp=f"vbel 0 vbel vbeh vdum 0 sump {dac}",
                      dacn=f"0 vbel vbeh vbel vdum 0 sumn {dac}",
                      integrator1="vdda 0 sump sumn y1p y1n ph1 ph2 ph2d rst1_q vbn vbnc vbp vbpc vcm pre",
                      integrator2="vdda 0 y1p y1n y2p y2n ph1 ph2 rst2_q vbn vbnc vbp vbpc vcm pre",
                      comparator="vdda vddd 0 y1p y1n y2p y2n strobe ph1 ph2 cmp_bsd cmp_bsdb dout",
                      phases="vdda 0 clk_h ph1 ph1d ph2 ph2d strobe swap"))
    return f"""* Ardenz fine cycles for the model's parameters
{includes(header, netlist)}

* At reltol 1e-3 the swapped core stopped this deck with "timestep too small"
* on QA in about one mismatch sample of ten; 1e-4 got each of them through.
.option method=gear reltol=1e-4 rshunt=1e12 gmin={GMIN}

* supplies
vdda vdda 0 {{vdd}}
vddd vddd 0 {{vdd_logic}}

* bias, core, DAC halves at code {code}, integrators, comparator and phases, as in the macro
{blocks}
cdout dout 0 10f

* clock at the phase generator, high in phase 1, and the precharge
vclk clk_src 0 pulse(0 {{vdd}} {first:.9g} 3n 3n {half - 3e-9:.9g} {PERIOD:.9g})
vpre pre_src 0 pwl(0 {{vdd}} {first - 0.5e-6:.9g} {{vdd}} {first - 0.5e-6 + 3e-9:.9g} 0)
rpre pre_src pre 1k
rclk clk_src clk_h 1k
cclk clk_h 0 20f

* latched controls: resets end and the feedback group joins with the first fine cycle
vrst1 rst1_src 0 {edges([fine], "{vdd}", True)}
vrst2 rst2_src 0 {edges([fine], "{vdd}", True)}
vfine fine_src 0 {edges([fine], "{vdd}", False)}
vfineb fineb_src 0 {edges([fine], "{vdd}", True)}
rrst1 rst1_src rst1_q 1k
rrst2 rst2_src rst2_q 1k
rfine fine_src fine_q 1k
rfineb fineb_src fine_qb 1k
{controls}

* forced decisions of the feedback group: {''.join(str(d) for d in feedback)}
vbsd bsd_src 0 {edges(moves, "{vdd}", bool(feedback[0]))}
vbsdb bsdb_src 0 {edges(moves, "{vdd}", not feedback[0])}
rbsd bsd_src bsd 1k
rbsdb bsdb_src bsdb 1k

* wire loads of the macro
{wires}

.control
set num_threads=1
save y1p y1n y2p y2n
tran {step:.3g} {first + periods * PERIOD:.9g}
let y1d = v(y1p) - v(y1n)
let y2d = v(y2p) - v(y2n)
{measures}
.endc
.end
"""


def loop_names(periods):
    return [f"{kind}_{n}" for n in range(periods) for kind in ("y1", "y2")]


def fit_first(y1, feedback):
    """Per-cycle drift, feedback step and leak of integrator 1.

    y1[n] is the differential output at the end of cycle n and feedback[n]
    the decision applied in it; each cycle obeys
    y1[n] - y1[n-1] = drift - step * feedback[n] - leak * y1[n-1].
    """
    y1 = np.asarray(y1, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if len(y1) != len(feedback) or len(y1) < 4:
        raise SimulationError("integrator 1 fit needs four or more cycles with a decision each")
    if not np.all(np.isfinite(y1)):
        raise SimulationError("integrator 1 fit got a value that is not a number")
    if feedback[1:].min() == feedback[1:].max():
        raise SimulationError("integrator 1 fit needs both decisions among the cycles")
    rows = np.column_stack([np.ones(len(y1) - 1), -feedback[1:], -y1[:-1]])
    (drift, step, leak), *_ = np.linalg.lstsq(rows, np.diff(y1), rcond=None)
    if step <= 0:
        raise SimulationError(f"feedback step {step:.4g} V has the wrong sign")
    return float(drift), float(step), float(leak)


def fit_second(y1, y2):
    """a2 and input offset of integrator 2: y2[n] - y2[n-1] = a2 * (y1[n-1] - offset)."""
    y1 = np.asarray(y1, dtype=float)
    y2 = np.asarray(y2, dtype=float)
    if len(y1) != len(y2) or len(y1) < 3:
        raise SimulationError("integrator 2 fit needs three or more cycles")
    if np.ptp(y1[:-1]) <= 0:
        raise SimulationError("integrator 2 fit needs more than one input value")
    rows = np.column_stack([y1[:-1], np.ones(len(y1) - 1)])
    (a2, product), *_ = np.linalg.lstsq(rows, np.diff(y2), rcond=None)
    if a2 <= 0:
        raise SimulationError(f"a2 = {a2:.4g} has the wrong sign")
    return float(a2), float(-product / a2)


def split_drift(drift, step, units, vbe_sum, dvbe_sum, feedback_ratio):
    """step_gain and offset_v of integrator 1 from the fitted drift and feedback step.

    Each period integrates step_gain * (VBE_A + VBE_B - k * (dVbe_A + dVbe_B)
    - offset_v), where k counts the selected units. The feedback group adds
    2 * feedback_ratio units, so its step gives the gain, and the offset is
    then the input that leaves no drift at the bench's own units.
    """
    if not (dvbe_sum > 0 and feedback_ratio > 0 and step > 0):
        raise SimulationError(f"no gain from dVbe sum {dvbe_sum:.4g} V, feedback ratio {feedback_ratio:.4g}, "
                              f"step {step:.4g} V")
    step_gain = step / (2 * feedback_ratio * dvbe_sum)
    return step_gain, vbe_sum - units * dvbe_sum - drift / step_gain


def measure_loop(header, netlist, folder, x_op):
    """y1, y2 and the forced feedback of each period at the corner's temperature."""
    code, guard, feedback = loop_setting(x_op)
    pattern = "".join(str(d) for d in feedback)
    print(f"parameters: fine cycles at code {code}{' and the guard unit' if guard else ''}, "
          f"feedback forced to {pattern}", flush=True)
    log, cpu = run(loop_deck(header, netlist, code, guard, feedback), folder, "loop")
    found = values(log, loop_names(len(feedback)))
    y1 = [found[f"y1_{n}"] for n in range(len(feedback))]
    y2 = [found[f"y2_{n}"] for n in range(len(feedback))]
    return dict(code=code, guard=guard, feedback=feedback, y1=y1, y2=y2), cpu


def integrators(loop, otas, dac, vbe_sum, dvbe_sum, x_op):
    """Integrator parameters and the balance X from the fine cycles."""
    # Fit from the second fine cycle on, because RST1 and RST2 fall in the first
    first = LOOP_RESETS
    drift, step, leak = fit_first(loop["y1"][first:], loop["feedback"][first:])
    a2, offset2 = fit_second(loop["y1"][first:], loop["y2"][first:])
    units = dac_units(loop["code"], loop["guard"], dac)
    step_gain, offset = split_drift(drift, step, units, vbe_sum, dvbe_sum, dac["feedback_ratio"])

    # The reset period integrates once without feedback; what it adds beyond that step is left by the reset
    reset = loop["y1"][first - 1] - step_gain * (vbe_sum - units * dvbe_sum)
    balance = units + 2 * dac["feedback_ratio"] * drift / step
    first_integrator = dict(gain=otas["ota1"]["gain"], step_gain=step_gain, offset_v=offset, leak=leak,
                            swing_v=otas["ota1"]["swing_v"], reset_v=reset)
    second_integrator = dict(gain=otas["ota2"]["gain"], a2=a2, offset_v=offset2,
                             swing_v=otas["ota2"]["swing_v"], reset_v=loop["y2"][first - 1])
    return first_integrator, second_integrator, dict(x_balance=balance, x_shift=balance - x_op)


def measure(header, netlist, folder, temps=None):
    """Every block bench at one corner; the result is also folder/parameters.json.

    Keys follow the model's parameters, in SI units:

    core: VBE of QA and QB at I and 5I over temperature, from the operating
    points with SWAP low (state A) and high (state B).
    integrator1.step_gain and offset_v: y1 moves by
    step_gain * (VBE_A + VBE_B - k * (dVbe_A + dVbe_B) - offset_v) per
    period, where k counts the selected units (each group at its measured
    ratio, the feedback group at dac.feedback_ratio) and the VBE and dVbe
    are the core's DC values. offset_v therefore holds everything that moves
    the balance point of the fine cycles away from the core's operating
    point: the OTA's offset residue, charge injection, the kick of the
    comparator's and integrator 2's input switches on y1 while Cint1 is
    still connected, the swap's residue, and leakage, at the corner's
    temperature.
    integrator1.leak: y1[n] = (1 - leak) * y1[n-1] + that step.
    integrator1.reset_v: y1 at the end of the reset period less the step
    without its offset, because y1 is read before PH2 falls and the reset
    period's own share of the offset lands in the first fine cycle.
    integrator2.a2 and offset_v: y2 moves by a2 * (y1 - offset_v) per period.
    comparator.offset_v: the decision is 1 when y1 + y2 exceeds it.
    extra.x_balance: the X at which the fine cycles balance, from the same
    run; extra.x_shift is x_balance less the core's X, the shift that
    offset_v carries into the model.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    corner = corner_settings(header)
    corner_temp = float(corner["temp_c"])
    temps = core_temps(TEMPS if temps is None else temps, corner_temp)
    result = dict(corner=corner)
    cpu = 0.0

    # Core table first; the fine cycles run at the corner's own operating point
    result["core"], x_op, seconds = measure_core(header, netlist, folder, temps, corner_temp, corner["vdd"])
    print(f"parameters: core took {seconds:.1f} CPU seconds, X is {x_op:.5f} at {corner_temp:g} C", flush=True)
    cpu += seconds
    vbe_sum, dvbe_sum = core_sums(result["core"], corner_temp)

    # Block benches in turn
    benches = [("dac", lambda: measure_dac(header, netlist, folder)),
               ("otas", lambda: measure_otas(header, netlist, folder)),
               ("loop", lambda: measure_loop(header, netlist, folder, x_op)),
               ("comparator", lambda: measure_comparator(header, netlist, folder))]
    figures = {}
    for name, bench in benches:
        figures[name], seconds = bench()
        print(f"parameters: {name} took {seconds:.1f} CPU seconds", flush=True)
        cpu += seconds
    result["dac"], result["comparator"], result["loop"] = figures["dac"], figures["comparator"], figures["loop"]
    result["integrator1"], result["integrator2"], result["extra"] = integrators(
        figures["loop"], figures["otas"], figures["dac"], vbe_sum, dvbe_sum, x_op)

    (folder / "parameters.json").write_text(json.dumps(result, indent=1) + "\n")
    print(f"parameters: X balances at {result['extra']['x_balance']:.5f} against {x_op:.5f} from the core",
          flush=True)
    print(f"parameters: {cpu:.1f} CPU seconds in ngspice", flush=True)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="typical", help="corner outside sign-off")
    parser.add_argument("--seed", type=int, help="draw mismatch with this seed")
    parser.add_argument("--folder", default="build/parameters", help="run folder")
    parser.add_argument("--netlist", default="build/cells/all.spice", help="cell netlists")
    args = parser.parse_args(argv)

    folder = Path(args.folder).resolve()
    if args.seed is not None:
        folder = folder / f"{args.corner}_sample_{args.seed}"
    else:
        folder = folder / args.corner
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(corners.header(args.corner, mismatch=args.seed is not None, seed=args.seed or 1))
    result = measure(header, Path(args.netlist).resolve(), folder)
    print(json.dumps(result, indent=1))
    return 0


if __name__ == "__main__":
    from .spice import command
    command(main, "parameters")
