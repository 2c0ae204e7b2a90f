Integrator 1 offset after auto-zero

* The shunt lets the bias cell's operating point converge in every mismatch
* sample at the slow corner, where one in 30 failed without it
.option method=gear reltol=1e-4 rshunt=1e12

.param tper=5u tedge=3n tstep=20n
.param vbot1=0.66 vbot2=0.67

* supply and the bias cell, enabled, wired as in the macro
Vdda vdda 0 {vdd}
Xbias vdda 0 vdda vbp vbpc vbn vbnc vcm bias

* phases: periods start with CLKA rising, edges 20 ns apart in the interface order
Vph1 ph1s 0 pulse({vdd} 0 {tper/2} {tedge} {tedge} {tper/2+3*tstep} {tper})
Vph2 ph2s 0 pulse(0 {vdd} {tper/2+3*tstep} {tedge} {tedge} {tper/2-3*tstep} {tper})
Vph2d ph2ds 0 pulse(0 {vdd} {tper/2+4*tstep} {tedge} {tedge} {tper/2-2*tstep} {tper})
Vrst rsts 0 pwl(0 {vdd} {tper+3*tstep} {vdd} {tper+3*tstep+tedge} 0)
Rph1 ph1s ph1 1k
Rph2 ph2s ph2 1k
Rph2d ph2ds ph2d 1k
Rrst rsts rst 1k
Xcph1 ph1 0 cap_cmim w=11.5u l=11.5u
Xcph2 ph2 0 cap_cmim w=11.5u l=11.5u
Xcph2d ph2d 0 cap_cmim w=11.5u l=11.5u
Xcrst rst 0 cap_cmim w=11.5u l=11.5u

* DAC bottom plates: both sides move together after PH1D falls and before PH2D rises
Vbot bots 0 pulse({vbot1} {vbot2} {tper/2+2*tstep} {tedge} {tedge} {tper/2} {tper})
Rbot bots bot 1k
Xdacp inp bot cap_cmim w=60u l=60u
Xdacn inn bot cap_cmim w=60u l=60u

* integrator and its load
X1 vdda 0 inp inn outp outn ph1 ph2 ph2d rst vbn vbnc vbp vbpc vcm 0 integrator1
Xloadp outp 0 cap_cmim w=8.2u l=8.2u
Xloadn outn 0 cap_cmim w=8.2u l=8.2u

* Hold the CMFB node at its SC charge equilibrium for the operating point only,
* because the cell reaches it through capacitors alone; the switch opens at 2 ns
Ecm cmfbeq 0 vol='v(vbn) + (v(outp)+v(outn))/2 - v(vcm)'
Scm cmfbeq x1.cmfb opinit 0 opswitch
Vopinit opinit 0 pwl(0 1 1n 1 2n 0)
.model opswitch sw vt=0.5 vh=0.1 ron=1 roff=1e16

.control
set num_threads=1
save outp outn inp inn vcm
tran 5n 25u

* bias cell running from the first point
let vcm_start_v = v(vcm)[0]
let vcm_end_v = v(vcm)[length(vcm) - 1]
echo "vcm_start_v = $&vcm_start_v"
echo "vcm_end_v = $&vcm_end_v"

* drift per integration, from the end of the first period after reset
let ydiff = v(outp) - v(outn)
meas tran y2 find ydiff at=9.97u
meas tran y5 find ydiff at=24.97u
let vos_mv = (y5 - y2)/3*2*1000
echo "vos_mv = $&vos_mv"
shell $ROOT/benches/cputime.sh
.endc
.end
