Ardenz coarse-decision offset of the comparator and of y1 and y2 out of reset
.option method=gear reltol=1e-4 rshunt=1e12

.param tper=5u tedge=3n tstep=20n
.param vbot1=0.66 vbot2=0.67
.param tcycle=120n decisions=10 span=16m

* supplies and the bias cell, enabled, wired as in the macro
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd_logic}
Xbias vdda 0 vdda vbp vbpc vbn vbnc vcm bias

* converter phases: one coarse period from 0 to 5 us, edges 20 ns apart in the interface order
Vph1 ph1s 0 pulse({vdd} 0 {tper/2} {tedge} {tedge} {tper/2+3*tstep} {tper})
Vph2 ph2s 0 pulse(0 {vdd} {tper/2+3*tstep} {tedge} {tedge} {tper/2-3*tstep} {tper})
Vph2d ph2ds 0 pulse(0 {vdd} {tper/2+4*tstep} {tedge} {tedge} {tper/2-2*tstep} {tper})
Rph1 ph1s ph1 1k
Rph2 ph2s ph2 1k
Rph2d ph2ds ph2d 1k
Xcph1 ph1 0 cap_cmim w=11.5u l=11.5u
Xcph2 ph2 0 cap_cmim w=11.5u l=11.5u
Xcph2d ph2d 0 cap_cmim w=11.5u l=11.5u

* coarse step: both resets held high
Vrst rsts 0 {vdd}
Rrst1 rsts rst1 1k
Rrst2 rsts rst2 1k

* DAC with zero input: both bottom plates move together after PH1D falls
Vbot bots 0 pulse({vbot1} {vbot2} {tper/2+2*tstep} {tedge} {tedge} {tper/2} {tper})
Rbot bots bot 1k
Xdacp inp bot cap_cmim w=60u l=60u
Xdacn inn bot cap_cmim w=60u l=60u

* integrators and their wire loads
X1 vdda 0 inp inn y1p y1n ph1 ph2 ph2d rst1 vbn vbnc vbp vbpc vcm 0 integrator1
X2 vdda 0 y1p y1n y2p y2n ph1 ph2 rst2 vbn vbnc vbp vbpc vcm 0 integrator2
cw_y1p y1p 0 30f
cw_y1n y1n 0 30f
cw_y2p y2p 0 30f
cw_y2n y2n 0 30f

* Hold each CMFB node at its SC charge balance for the operating point only,
* because the cells reach it through capacitors alone; the switches open at 2 ns
Ecm1 cmfb1 0 vol='v(vbn) + (v(y1p)+v(y1n))/2 - v(vcm)'
Scm1 cmfb1 x1.cmfb opinit 0 opswitch
Ecm2 cmfb2 0 vol='v(vbn) + (v(y2p)+v(y2n))/2 - v(vcm)'
Scm2 cmfb2 x2.cmfb opinit 0 opswitch
Vopinit opinit 0 pwl(0 1 1n 1 2n 0)
.model opswitch sw vt=0.5 vh=0.1 ron=1 roff=1e16

* comparator, its feedback-switch loads and a logic input
Xcmp vdda vddd 0 c1p c1n c2p c2n cstrobe ph1 cph2 bsd bsdb dout comparator
Xcbsd bsd 0 cap_cmim w=10u l=10u
Xcbsdb bsdb 0 cap_cmim w=10u l=10u
Xbuf doutbuf dout vddd 0 sg13g2_buf_1

* Offset search first, on input 1 at a copy of VCM through bench source impedances,
* so that the comparator's kickback stays off the integrators' VCM. The comparator
* moves to y1 and y2 at 1.5 us, while integrator 1 is still in reset.
Ecm cm 0 vcm 0 1
Esearch s1 cm held 0 1
Rs1p s1 r1p 1k
Rs1n cm r1n 1k
Rs2p cm r2p 1k
Rs2n cm r2n 1k
Ss1p r1p c1p search 0 benchswitch
Ss1n r1n c1n search 0 benchswitch
Ss2p r2p c2p search 0 benchswitch
Ss2n r2n c2n search 0 benchswitch
Sy1p y1p c1p chain 0 benchswitch
Sy1n y1n c1n chain 0 benchswitch
Sy2p y2p c2p chain 0 benchswitch
Sy2n y2n c2n chain 0 benchswitch
Vsearch search 0 pwl(0 1 1.5u 1 1.501u 0)
Vchain chain 0 pwl(0 0 1.5u 0 1.501u 1)
.model benchswitch sw vt=0.5 vh=0.1 ron=1 roff=1e16

* Search cycles of 120 ns: inputs tracked to 57 ns, strobe from 67 ns, decision
* stored from 95 ns. Each source adds to the converter's own line, which is low
* during the search.
Vcph2 cph2x ph2s pulse(0 {vdd} 0 {tedge} {tedge} 54n {tcycle} {decisions})
Vcstrobe cstrobex strobes pulse(0 {vdd} 67n {tedge} {tedge} 37n {tcycle} {decisions})
Vstrobe strobes 0 pulse(0 {vdd} {tper+tstep} {tedge} {tedge} {5*tstep} {tper})
Rcph2 cph2x cph2 1k
Rcstrobe cstrobex cstrobe 1k
Xccph2 cph2 0 cap_cmim w=5u l=5u
Xccstrobe cstrobe 0 cap_cmim w=5u l=5u

* Successive approximation over +-span: each decision moves the next input by half
* the step before it, through a two-phase sample and hold so that no loop is algebraic.
Bnext next 0 v = v(held) + (v(dout) > v(vddd)/2 ? -1 : 1) * {span} * pow(0.5, floor(time/{tcycle}) + 1)
Snext next cella loada 0 benchswitch
Ca cella 0 1p
Shold cella held loadb 0 benchswitch
Cb held 0 1p
Vloada loada 0 pulse(0 1 95n 1n 1n 8n {tcycle} {decisions})
Vloadb loadb 0 pulse(0 1 107n 1n 1n 6n {tcycle} {decisions})

.control
set num_threads=1
save held y1p y1n y2p y2n
tran 5n 5u

* search result and y1, y2 where the comparator holds them, just before PH2 falls
meas tran threshold find v(held) at=1.45u
let y1d = v(y1p) - v(y1n)
let y2d = v(y2p) - v(y2n)
meas tran y1_end find y1d at=4.99u
meas tran y2_end find y2d at=4.99u
let comparator_mv = 1e3 * threshold
let y1_mv = 1e3 * y1_end
let y2_mv = 1e3 * y2_end

* The comparator decides on y1 + y2 against its own threshold
let total_mv = y1_mv + y2_mv - comparator_mv
echo "comparator_mv = $&comparator_mv"
echo "y1_mv = $&y1_mv"
echo "y2_mv = $&y2_mv"
echo "total_mv = $&total_mv"
shell $ROOT/benches/cputime.sh
.endc
.end
