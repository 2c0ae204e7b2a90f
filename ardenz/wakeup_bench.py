"""Wakeup bench: the whole macro from enable with the supply steady.

The macro is wired as its top level wires it: every input comes from a
sg13g2_buf_1 on VDDD, DOUT drives a kit flip-flop, and the DAC, the
integrators and VCM carry their real loads. VDDA ramps up as in the
conversion, long before EN. While the macro is powered down, one clock pulse
with PRE low, as in a conversion, writes the code latches (CODE4 to CODE0,
GUARD and FINE) at one level; the inputs then return to their idle levels
(PRE high, the rest low) and EN rises with the supply steady. Two runs write
the latches at one (the worst state a die can power up in) and at zero (the
state a conversion leaves). The bench prints both runs' settling times and,
as bias_settle_us and vbe_settle_us, the worse of the two.
"""

import os
from pathlib import Path

from .convert_bench import NUMERICS, includes, supply_ramp
from .spice import SimulationError, command, run, values

# Powered-down history after the supply ramp: PRE falls, a clock pulse writes
# the code latches, PRE rises, the codes return to zero, and EN rises.
PRE_LOW = 8e-6
WRITE = 10e-6
WRITE_WIDTH = 2.5e-6
WRITTEN = 13.5e-6
PRE_HIGH = 14e-6
IDLE = 15e-6
ENABLE = 25e-6
# Settling window after EN, as long as the wake-up wait and more than twice the
# slowest settling seen with the latches at one
WINDOW = 60e-6
STOP = ENABLE + WINDOW
STEP = 50e-9
# The conversion decks run at trtol 1, which their XSPICE devices force, and
# this bench takes the same, so that the macro meets the same time-step
# control through the same supply ramp.
TRTOL = 1
BIAS_BAND = 0.01
VBE_BAND = 0.5e-3
# Inputs held low throughout
LOW_INPUTS = ["RST1", "RST2"]
# Inputs of the code latches, at the run's level until IDLE
CODE_INPUTS = ["CODE4", "CODE3", "CODE2", "CODE1", "CODE0", "GUARD", "FINE"]
# Outputs of the code latches inside the macro
CODE_LATCHES = ["c4_q", "c3_q", "c2_q", "c1_q", "c0_q", "guard_q", "fine_q"]
STATES = {"ones": True, "zeros": False}
FIGURES = ["bias_settle_us", "vbe_settle_us", "vbel_v", "vbeh_v", "iunit_ua", "vcm_v", "latches_written",
           "latches_high"]


def pulse(low_until, high_until, level):
    """A logic source at `level` from `low_until` to `high_until`, at zero otherwise."""
    return (f"pwl(0 0 {low_until:g} 0 {low_until + 4e-9:g} {level} {high_until:g} {level} "
            f"{high_until + 4e-9:g} 0)")


def deck(header, netlist, ones):
    """The macro powered down, its code latches written high or low, then enabled."""
    code_level = "{vdd_logic}" if ones else "0"
    code_source = f"pwl(0 {code_level} {IDLE:g} {code_level} {IDLE + 4e-9:g} 0)"
    pre_source = (f"pwl(0 {{vdd_logic}} {PRE_LOW:g} {{vdd_logic}} {PRE_LOW + 4e-9:g} 0 {PRE_HIGH:g} 0 "
                  f"{PRE_HIGH + 4e-9:g} {{vdd_logic}})")
    inputs = "\n".join(f"xb_{name.lower()} {name} lo vddd 0 sg13g2_buf_1" for name in LOW_INPUTS)
    codes = "\n".join(f"xb_{name.lower()} {name} code_in vddd 0 sg13g2_buf_1" for name in CODE_INPUTS)
    latch_probe = " ".join(f"xdut.{node}" for node in CODE_LATCHES)
    count = " + ".join(f"(v(xdut.{node})[k] gt 0.5 * v(vdda)[k])" for node in CODE_LATCHES)
    return f"""* Ardenz wake-up from enable, code latches written {'high' if ones else 'low'}
{includes(header, netlist)}
.option method=gear reltol=1e-4 trtol={TRTOL} {NUMERICS}

* supplies: VDDA ramps up from zero, as in the conversion, and is steady long
* before EN
vdda vdda 0 {supply_ramp()}
vddd vddd 0 {{vdd_logic}}
vrep vrep 0 {{vdd}}

xdut vdda vddd 0 EN CLKA RST1 RST2 CODE4 CODE3 CODE2 CODE1 CODE0 GUARD FINE PRE DOUT ardenz

* inputs from kit buffers on VDDD, as the control logic drives them
vlo lo 0 0
{inputs}
vcode code_in 0 {code_source}
{codes}
vpre pre_in 0 {pre_source}
xb_pre PRE pre_in vddd 0 sg13g2_buf_1
vclk clk_in 0 {pulse(WRITE, WRITE + WRITE_WIDTH, "{vdd_logic}")}
xb_clka CLKA clk_in vddd 0 sg13g2_buf_1
ven en_src 0 pwl(0 0 {ENABLE:g} 0 {ENABLE + 4e-9:g} {{vdd_logic}})
ren en_src en_in 1k
cen en_in 0 200f
xb_en EN en_in vddd 0 sg13g2_buf_1

* DOUT into a kit flip-flop, held in reset
xff q_ff qn_ff lo DOUT lo vddd 0 sg13g2_dfrbp_1

* replica unit source into its own diode, on the macro's bias lines, for the
* unit current; self-heating off, as in the core
xrp rp1 xdut.vbp vrep vrep sg13_hv_pmos w=4u l=2u ng=1 m=1
xrpc rp2 xdut.vbpc rp1 vrep sg13_hv_pmos w=4u l=1u ng=1 m=1
virep rp2 rq 0
xrq rq rq 0 0 npn13G2 Nx=1 selft=0

.control
set num_threads=1
save EN xdut.vbel xdut.vbeh xdut.vcm i(virep) {latch_probe} vdda
tran {STEP:g} {STOP:g} 0 {STEP:g} uic
meas tran t_en when v(EN)=0.5 rise=1
let ten = t_en
let last = length(time) - 1

* code latches holding a one after the write, and as EN rises
let k = 0
while k lt last and time[k] lt {WRITTEN:g}
  let k = k + 1
end
let latches_written = {count}
while k lt last and time[k] lt ten
  let k = k + 1
end
let latches_high = {count}

* final values from the last point
let iunit = i(virep)
let iunitf = iunit[last]
let vbelf = v(xdut.vbel)[last]
let vbehf = v(xdut.vbeh)[last]

* last instant outside each band, from EN on
let after = time ge ten
let outi = after * (abs(iunit - iunitf) gt {BIAS_BAND} * abs(iunitf))
let outl = after * (abs(v(xdut.vbel) - vbelf) gt {VBE_BAND})
let outh = after * (abs(v(xdut.vbeh) - vbehf) gt {VBE_BAND})
let ti = vecmax(time * outi)
let tv = vecmax(time * outl)
let tvh = vecmax(time * outh)
if tvh > tv
  let tv = tvh
end
let bias_settle = (ti - ten) * 1e6
let vbe_settle = (tv - ten) * 1e6
if bias_settle < 0
  let bias_settle = 0
end
if vbe_settle < 0
  let vbe_settle = 0
end

* a bias or core that never started has not settled
let window = (time[last] - ten) * 1e6
if iunitf < 2e-7
  let bias_settle = window
end
if vbelf < 0.3
  let vbe_settle = window
end

let iunitua = iunitf * 1e6
let vcmf = v(xdut.vcm)[last]
echo "bias_settle_us = $&bias_settle"
echo "vbe_settle_us = $&vbe_settle"
echo "vbel_v = $&vbelf"
echo "vbeh_v = $&vbehf"
echo "iunit_ua = $&iunitua"
echo "vcm_v = $&vcmf"
echo "latches_written = $&latches_written"
echo "latches_high = $&latches_high"
wrdata wakeup.txt v(xdut.vbel) v(xdut.vbeh) v(xdut.vcm) i(virep)
.endc
.end
"""


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    results, cpu = {}, 0.0
    for state, ones in STATES.items():
        print(f"wakeup: code latches written {'high' if ones else 'low'} before enable", flush=True)
        log, seconds = run(deck(header, netlist, ones), folder / state, "wakeup")
        sim = values(log, FIGURES)
        cpu += seconds
        # The write must have left the state that the run names
        expected = len(CODE_LATCHES) if ones else 0
        if sim["latches_written"] != expected:
            raise SimulationError(f"{sim['latches_written']:.0f} code latches high after the write in the {state} run")
        results[state] = sim
        print(f"bias_settle_{state}_us = {sim['bias_settle_us']:g}")
        print(f"vbe_settle_{state}_us = {sim['vbe_settle_us']:g}")
        print(f"latches_high_{state} = {sim['latches_high']:g}")
    for name in ("bias_settle_us", "vbe_settle_us"):
        print(f"{name} = {max(sim[name] for sim in results.values()):g}")
    final = results["zeros"]
    for name in ("vbel_v", "vbeh_v", "iunit_ua", "vcm_v"):
        print(f"{name} = {final[name]:.6g}")
    print(f"dvbe_state_b_mv = {(final['vbeh_v'] - final['vbel_v']) * 1e3:.4f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    command(main, "wakeup")
