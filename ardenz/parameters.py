"""Model parameters from block benches."""

import argparse
import json
import os
import re
from pathlib import Path

import numpy as np

from . import corners, modulator
from .convert_bench import GMIN, core_circuit, includes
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


# Core operating point over temperature

def core_deck(header, netlist, temps, corner_temp):
    """Bias and core at their operating point over temperature.

    The circuit and options of the convert bench's operating point give the
    row at the corner's own temperature, so it reproduces x_op. The other
    rows come from a tight DC sweep, or one operating point each where the
    temperatures are not evenly spaced. The DAC is not placed because its
    units are capacitors and draw no DC current.
    """
    grid = [t for t in temps if t != corner_temp]
    steps = np.diff(grid)
    if len(grid) > 2 and np.allclose(steps, steps[0]):
        sweep = f"""option reltol=1e-6
dc temp {grid[0]:g} {grid[-1]:g} {steps[0]:g}
let index = 0
while index < length(v(vbel))
  let core_vbel_$&index = v(vbel)[index]
  let core_vbeh_$&index = v(vbeh)[index]
  print core_vbel_$&index core_vbeh_$&index
  let index = index + 1
end"""
    else:
        points = " ".join(f"{t:g}" for t in grid)
        sweep = f"""let index = 0
foreach celsius {points}
  dc temp $celsius $celsius 1
  let core_vbel_$&index = v(vbel)
  let core_vbeh_$&index = v(vbeh)
  print core_vbel_$&index core_vbeh_$&index
  let index = index + 1
end"""
    return f"""* Ardenz core over temperature
{core_circuit(header, netlist)}.control
set num_threads=1
set numdgt=10
dc temp {corner_temp:g} {corner_temp:g} 1
let corner_vbel = v(vbel)
let corner_vbeh = v(vbeh)
print corner_vbel corner_vbeh
{sweep}
.endc
.end
"""


def measure_core(header, netlist, folder, temps, corner_temp):
    print(f"parameters: core operating point at {len(temps)} temperatures", flush=True)
    log, cpu = run(core_deck(header, netlist, temps, corner_temp), folder, "core")
    grid = [t for t in temps if t != corner_temp]
    names = [f"core_{line}_{i}" for i in range(len(grid)) for line in ("vbel", "vbeh")]
    found = values(log, names + ["corner_vbel", "corner_vbeh"])
    table = {t: (found[f"core_vbel_{i}"], found[f"core_vbeh_{i}"]) for i, t in enumerate(grid)}
    table[corner_temp] = (found["corner_vbel"], found["corner_vbeh"])
    vbel = [table[t][0] for t in temps]
    vbeh = [table[t][1] for t in temps]
    for t, low, high in zip(temps, vbel, vbeh):
        if not (0.3 < low < high < 1.2):
            raise SimulationError(f"core at {t:g} C: VBEL {low} V and VBEH {high} V are not an operating point")
    return dict(temp_c=list(temps), vbel_v=vbel, vbeh_v=vbeh), cpu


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
    shunt only sets the operating point. Tolerances are tight because the
    ratios are wanted to 1e-5.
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
    return f"""* Ardenz DAC charge per volt
{includes(header, netlist)}
.option method=gear reltol=1e-5 vntol=1e-8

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

* halves wired as in the macro, bottom-plate sources swapped on the - half
xdacp 0 va2 0 step vdum 0 top_p c4 c3 c2 c1 c0 c4b c3b c2b c1b c0b guard guardb fine fineb bsd bsdb ph1d ph2d dachalf
xdacn va2 0 step 0 vdum 0 top_n c4 c3 c2 c1 c0 c4b c3b c2b c1b c0b guard guardb fine fineb bsd bsdb ph1d ph2d dachalf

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


# OTA gain and swing

def ota_deck(header, netlist):
    """Both OTAs open loop, their outputs swept by a bench loop through the input.

    Every switch is off. A behavioural source sets the differential input so
    that the output follows the sweep, and the input saturates at 0.1 V once
    the OTA can no longer follow. The OTAs invert, so the source drives the
    - input; gain is the slope of output over that drive.
    """
    return f"""* Ardenz OTA gain and swing
{includes(header, netlist)}
.option method=gear rshunt=1e12

vdda vdda 0 {{vdd}}
xbias vdda 0 vdda vbp vbpc vbn vbnc vcm bias
vtarget target 0 0

* integrator 1: inputs on the summing nodes, common mode at VCM
xint1 vdda 0 in1p in1n y1p y1n 0 0 0 0 vbn vbnc vbp vbpc vcm 0 integrator1
bin1 id1 0 v=0.1*tanh(1e4*(v(target) - v(y1p) + v(y1n)))
ein1p in1p 0 vol='v(vcm) - v(id1)/2'
ein1n in1n 0 vol='v(vcm) + v(id1)/2'
ecm1 xint1.cmfb 0 vol='v(vbn) + (v(y1p)+v(y1n))/2 - v(vcm)'
xload1p y1p 0 cap_cmim w=10u l=10u
xload1n y1n 0 cap_cmim w=10u l=10u

* integrator 2: inputs on the OTA's own gates
xint2 vdda 0 vcm vcm y2p y2n 0 0 0 vbn vbnc vbp vbpc vcm 0 integrator2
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
    return f"""* Ardenz comparator offset
{includes(header, netlist)}
.option method=gear reltol=1e-4 rshunt=1e12

vdda vdda 0 {{vdd}}
vddd vddd 0 {{vdd_logic}}
xbias vdda 0 vdda vbp vbpc vbn vbnc vcm bias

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

xcmp vdda vddd 0 c1p c1n c2p c2n strobe 0 ph2 bsd bsdb dout comparator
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


# First integrator, second integrator and comparator in the fine loop

PERIOD = 5e-6
LOOP_CYCLES = 8
LOOP_RESETS = 1
LOOP_STEP = 50e-9
# The resets fall and FINE rises this long after the rising clock edge, just
# before PH1 rises, as the phase latches let them in the macro
CONTROL_DELAY = 14e-9
WIRES = dict(sump=43e-15, sumn=42e-15, vbel=150e-15, vbeh=100e-15, vdum=150e-15, y1p=11e-15, y1n=11e-15,
             y2p=30e-15, y2n=30e-15, ph1=95e-15, ph2=55e-15, ph1d=120e-15, ph2d=113e-15, bsd=40e-15, bsdb=40e-15)


def low_code(x):
    """k_lo that the coarse search and guard step pick for X."""
    _, guard, code = modulator.coarse_search(x)
    return code if guard else max(code - 1, 0)


def edges(times, high, start_high):
    """A PWL line that toggles at each time with 3 ns edges."""
    level = start_high
    points = [f"0 {high if level else 0}"]
    for t in times:
        points.append(f"{t:.9g} {high if level else 0}")
        level = not level
        points.append(f"{t + 3e-9:.9g} {high if level else 0}")
    return "pwl(" + " ".join(points) + ")"


def loop_deck(header, netlist, code, cycles=LOOP_CYCLES, step=LOOP_STEP):
    """Bias, core, DAC, both integrators and the comparator through the fine cycles.

    The operating point is taken in phase 2 with both integrators precharged,
    as the macro wakes up, and the first rising clock edge follows half a
    period later. The macro's own phase generator makes the phases. The
    comparator's second pair sits at VCM, so the loop is first order: it
    decides on y1 alone and shows both decisions within a few cycles, while
    its input switches and strobe still act on y1 in step with the feedback
    that it sets, as in the macro.
    """
    bits = [(code >> i) & 1 for i in range(4, -1, -1)]
    controls = []
    for i, bit in enumerate(bits):
        controls.append(f"vc{4 - i} c{4 - i}_q 0 {'{vdd}' if bit else 0}")
        controls.append(f"vc{4 - i}b c{4 - i}_qb 0 {0 if bit else '{vdd}'}")
    controls = "\n".join(controls)
    wires = "\n".join(f"cw_{node} {node} 0 {value:.4g}" for node, value in WIRES.items())
    periods = LOOP_RESETS + cycles
    first = PERIOD / 2
    fine = first + LOOP_RESETS * PERIOD + CONTROL_DELAY
    measures = []
    for n in range(periods):
        end = first + (n + 1) * PERIOD - 50e-9
        middle = first + (n + 0.75) * PERIOD
        measures += [f"meas tran y1_{n} find y1d at={end:.9g}", f"meas tran y2_{n} find y2d at={end:.9g}",
                     f"meas tran bsd_{n} find v(bsd) at={middle:.9g}"]
    measures = "\n".join(measures)
    half = PERIOD / 2
    return f"""* Ardenz fine cycles for the model's parameters
{includes(header, netlist)}

* reltol 3e-4 moved the balance by 5e-5 of X against 1e-4 and saves a quarter of the run
.option method=gear reltol=3e-4 rshunt=1e12 gmin={GMIN}

* supplies, bias and core
vdda vdda 0 {{vdd}}
vddd vddd 0 {{vdd_logic}}
xbias vdda 0 vdda vbp vbpc vbn vbnc vcm bias
xcore vdda 0 vdda vbp vbpc vbel vbeh vdum core

* clock at the phase generator, high in phase 1, and the precharge
vclk clk_src 0 pulse(0 {{vdd}} {first:.9g} 3n 3n {half - 3e-9:.9g} {PERIOD:.9g})
vpre pre_src 0 pwl(0 {{vdd}} {first - 0.5e-6:.9g} {{vdd}} {first - 0.5e-6 + 3e-9:.9g} 0)
rpre pre_src pre 1k
rclk clk_src clk_h 1k
cclk clk_h 0 20f
xphases vdda 0 clk_h ph1 ph1d ph2 ph2d strobe phases

* latched controls: resets end and the feedback group joins with the first fine cycle
vrst1 rst1_src 0 {edges([fine], "{vdd}", True)}
vrst2 rst2_src 0 {edges([fine], "{vdd}", True)}
vfine fine_src 0 {edges([fine], "{vdd}", False)}
vfineb fineb_src 0 {edges([fine], "{vdd}", True)}
rrst1 rst1_src rst1_q 1k
rrst2 rst2_src rst2_q 1k
rfine fine_src fine_q 1k
rfineb fineb_src fine_qb 1k
vguard guard_q 0 0
vguardb guard_qb 0 {{vdd}}
{controls}

* DAC halves at code {code}, integrators and comparator
xdacp vbel 0 vbel vbeh vdum 0 sump c4_q c3_q c2_q c1_q c0_q c4_qb c3_qb c2_qb c1_qb c0_qb
+ guard_q guard_qb fine_q fine_qb bsd bsdb ph1d ph2d dachalf
xdacn 0 vbel vbeh vbel vdum 0 sumn c4_q c3_q c2_q c1_q c0_q c4_qb c3_qb c2_qb c1_qb c0_qb
+ guard_q guard_qb fine_q fine_qb bsd bsdb ph1d ph2d dachalf
xint1 vdda 0 sump sumn y1p y1n ph1 ph2 ph2d rst1_q vbn vbnc vbp vbpc vcm pre integrator1
xint2 vdda 0 y1p y1n y2p y2n ph1 ph2 rst2_q vbn vbnc vbp vbpc vcm pre integrator2
xcmp vdda vddd 0 y1p y1n cm2p cm2n strobe ph1 ph2 bsd bsdb dout comparator
ecmp cmp_cm 0 vcm 0 1
rcmp_p cmp_cm cm2p 1k
rcmp_n cmp_cm cm2n 1k
cdout dout 0 10f

* wire loads of the macro
{wires}

.control
set num_threads=1
save y1p y1n y2p y2n bsd
tran {step:.3g} {first + periods * PERIOD:.9g}
let y1d = v(y1p) - v(y1n)
let y2d = v(y2p) - v(y2n)
{measures}
.endc
.end
"""


def loop_names(cycles=LOOP_CYCLES):
    return [f"{kind}_{n}" for n in range(LOOP_RESETS + cycles) for kind in ("y1", "y2", "bsd")]


def decisions(levels, vdd):
    """Feedback decisions from the BSD line's levels in phase 2."""
    result = []
    for level in levels:
        if level > 0.8 * vdd:
            result.append(1)
        elif level < 0.2 * vdd:
            result.append(0)
        else:
            raise SimulationError(f"BSD at {level:.3g} V is no decision at {vdd:g} V")
    return result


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


def split_drift(drift, step, code, vbel, vbeh, feedback_ratio):
    """step_gain and offset_v of integrator 1 from the fitted drift and feedback step.

    The feedback group moves 2 * feedback_ratio * dVbe per decision, so its
    step gives the gain; the offset is then the DAC input that leaves no drift.
    """
    dvbe = vbeh - vbel
    if not (dvbe > 0 and feedback_ratio > 0 and step > 0):
        raise SimulationError(f"no gain from dVbe {dvbe:.4g} V, feedback ratio {feedback_ratio:.4g}, step {step:.4g} V")
    step_gain = step / (2 * feedback_ratio * dvbe)
    return step_gain, vbel - code * dvbe - drift / step_gain


def measure_loop(header, netlist, folder, vbel, vbeh, vdd):
    """Fine-cycle figures at the corner's temperature; x_balance gives the direct X shift."""
    dvbe = vbeh - vbel
    x_op = vbel / dvbe
    code = low_code(x_op)
    print(f"parameters: fine cycles at k_lo = {code}, {LOOP_CYCLES} cycles", flush=True)
    log, cpu = run(loop_deck(header, netlist, code), folder, "loop")
    found = values(log, loop_names())
    periods = range(LOOP_RESETS + LOOP_CYCLES)
    y1 = [found[f"y1_{n}"] for n in periods]
    y2 = [found[f"y2_{n}"] for n in periods]
    feedback = decisions([found[f"bsd_{n}"] for n in periods], vdd)

    # Fit from the second fine cycle on, because RST1 and RST2 fall in the first
    first = LOOP_RESETS
    drift, step, leak = fit_first(y1[first:], feedback[first:])
    a2, offset2 = fit_second(y1[first:], y2[first:])
    return dict(code=code, x_op=x_op, dvbe=dvbe, vbel=vbel, drift=drift, step=step, leak=leak,
                y1_reset=y1[first - 1], y2_reset=y2[first - 1], a2=a2, offset2=offset2,
                y1=y1, y2=y2, feedback=feedback, x_balance=code + 2 * drift / step), cpu


def measure(header, netlist, folder, temps=None):
    """Every block bench at one corner; the result is also folder/parameters.json.

    Keys follow the model's parameters, in SI units:

    integrator1.step_gain and offset_v: y1 moves by
    step_gain * (VBEL - k * dVbe - offset_v) per period, where k counts the
    selected units (feedback group included, at dac.feedback_ratio) and
    VBEL and dVbe are the core's DC values. offset_v therefore holds
    everything that moves the balance point of the fine cycles away from the
    core's operating point: the OTA's offset residue, charge injection, the
    kick of the comparator's and integrator 2's input switches on y1 while
    Cint1 is still connected, and leakage, at the corner's temperature.
    integrator1.leak: y1[n] = (1 - leak) * y1[n-1] + that step.
    integrator1.reset_v: y1 at the end of the reset period less
    step_gain * (VBEL - k_lo * dVbe). The offset is not taken off, because
    y1 is read before PH2 falls and at the typical corner the reset period's
    y1 shows none of it; the reset period's own share lands in the first
    fine cycle.
    integrator2.a2 and offset_v: y2 moves by a2 * (y1 - offset_v) per period.
    comparator.offset_v: the decision is 1 when y1 + y2 exceeds it.
    extra.x_balance: the X at which the fine cycles balance, k_lo + 2 * drift
    / feedback step, from the same run; extra.x_shift is x_balance less the
    core's X, the shift that offset_v carries into the model.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    corner = corner_settings(header)
    temps = core_temps(TEMPS if temps is None else temps, corner["temp_c"])
    result = dict(corner=corner)
    cpu = 0.0

    # Core table first; the loop runs at the corner's own operating point
    result["core"], seconds = measure_core(header, netlist, folder, temps, float(corner["temp_c"]))
    print(f"parameters: core took {seconds:.1f} CPU seconds", flush=True)
    cpu += seconds
    index = temps.index(float(corner["temp_c"]))
    vbel, vbeh = result["core"]["vbel_v"][index], result["core"]["vbeh_v"][index]

    # Block benches in turn
    benches = [("dac", lambda: measure_dac(header, netlist, folder)),
               ("otas", lambda: measure_otas(header, netlist, folder)),
               ("loop", lambda: measure_loop(header, netlist, folder, vbel, vbeh, corner["vdd"])),
               ("comparator", lambda: measure_comparator(header, netlist, folder))]
    figures = {}
    for name, bench in benches:
        figures[name], seconds = bench()
        print(f"parameters: {name} took {seconds:.1f} CPU seconds", flush=True)
        cpu += seconds
    result["dac"], result["comparator"] = figures["dac"], figures["comparator"]
    otas, loop = figures["otas"], figures["loop"]

    step_gain, offset = split_drift(loop["drift"], loop["step"], loop["code"], vbel, vbeh,
                                    result["dac"]["feedback_ratio"])
    # The reset period integrates once without feedback; what it adds beyond that step is left by the reset
    reset = loop["y1_reset"] - step_gain * (vbel - loop["code"] * (vbeh - vbel))
    result["integrator1"] = dict(gain=otas["ota1"]["gain"], step_gain=step_gain, offset_v=offset,
                                 leak=loop["leak"], swing_v=otas["ota1"]["swing_v"], reset_v=reset)
    result["integrator2"] = dict(gain=otas["ota2"]["gain"], a2=loop["a2"], offset_v=loop["offset2"],
                                 swing_v=otas["ota2"]["swing_v"], reset_v=loop["y2_reset"])
    result["extra"] = dict(x_balance=loop["x_balance"], x_shift=loop["x_balance"] - loop["x_op"])

    (folder / "parameters.json").write_text(json.dumps(result, indent=1) + "\n")
    print(f"parameters: X balances at {loop['x_balance']:.5f} against {loop['x_op']:.5f} from the core", flush=True)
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
