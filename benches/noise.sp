* Ardenz noise per conversion, estimated from .noise

* supply, bias and core enabled
vdda vdda 0 {vdd}
xbias vdda 0 vdda vbp vbpc vbn vbnc vcm bias
xcore vdda 0 vdda swap vbp vbpc vbel vbeh vdum core

* SWAP is static and set for each sampling instant as the phase generator holds
* it there, low (state A) through phase 1 and high (state B) through phase 2,
* because .noise works about one operating point
vswap swap 0 0

* phase lines, set for each sampling instant below
vph1 ph1 0 {vdd} ac 1
vph2 ph2 0 0
vph2d ph2d 0 0
vph1d ph1d 0 {vdd}
vrst rst1 0 0
vhi hi 0 {vdd}

* DAC code, set to the nearest integer of X below
vc4 c4 0 {vdd}
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0
vcb4 cb4 0 0
vcb3 cb3 0 {vdd}
vcb2 cb2 0 {vdd}
vcb1 cb1 0 {vdd}
vcb0 cb0 0 {vdd}

* DAC halves and integrator 1
xdacp vbel 0 vbel vbeh vdum 0 sump c4 c3 c2 c1 c0 cb4 cb3 cb2 cb1 cb0 0 hi 0 hi 0 hi ph1d ph2d dachalf
xdacn 0 vbel vbeh vbel vdum 0 sumn c4 c3 c2 c1 c0 cb4 cb3 cb2 cb1 cb0 0 hi 0 hi 0 hi ph1d ph2d dachalf
xint1 vdda 0 sump sumn y1p y1n ph1 ph2 ph2d rst1 vbn vbnc vbp vbpc vcm 0 integrator1

* wire loads as estimated in the macro
cw_sump sump 0 60f
cw_sumn sumn 0 60f
cw_vbel vbel 0 150f
cw_vbeh vbeh 0 100f
cw_vdum vdum 0 150f
cw_y1p y1p 0 30f
cw_y1n y1n 0 30f

* next stages: integrator 2's sampling capacitors and the comparator's gates
xlp y1p 0 cap_cmim w=10e-6 l=10e-6 m=1
xln y1n 0 cap_cmim w=10e-6 l=10e-6 m=1

* DC paths for the operating point only, open in .noise: the CMFB node at its
* charge balance, and unity gain on each summing node while phase 2 is held
ehold cmhold 0 vol='v(vbn) + (v(y1p) + v(y1n)) / 2 - v(vcm)'
lhold cmhold xint1.cmfb 1e12
lfbp y1p sump 1e12
lfbn y1n sumn 1e12

* Charge on each summing node in units of Cs (150 fF) times volts. The guard unit
* counts as half a unit and the wire load as 0.4. Phase 1 freezes the charge
* of the whole node, and phase 2 the charge on Cint1 alone.
eqp1 qp1 0 vol='v(sump) - v(xdacp.bv) + 16*(v(sump) - v(xdacp.b16)) + 8*(v(sump) - v(xdacp.b8))
+ + 4*(v(sump) - v(xdacp.b4)) + 2*(v(sump) - v(xdacp.b2)) + v(sump) - v(xdacp.b1)
+ + 0.5*(v(sump) - v(xdacp.bg)) + 2*(v(sump) - v(xdacp.bf)) + 2*(v(sump) - v(xint1.fp)) + 0.4*v(sump)'
eqn1 qn1 0 vol='v(sumn) - v(xdacn.bv) + 16*(v(sumn) - v(xdacn.b16)) + 8*(v(sumn) - v(xdacn.b8))
+ + 4*(v(sumn) - v(xdacn.b4)) + 2*(v(sumn) - v(xdacn.b2)) + v(sumn) - v(xdacn.b1)
+ + 0.5*(v(sumn) - v(xdacn.bg)) + 2*(v(sumn) - v(xdacn.bf)) + 2*(v(sumn) - v(xint1.fn)) + 0.4*v(sumn)'
eq1 q1 0 vol='v(qp1) - v(qn1)'
eq2 q2 0 vol='2*(v(sump) - v(xint1.fp)) - 2*(v(sumn) - v(xint1.fn))'

* temperature of the run
btemp tkelvin 0 v=temper + 273.15

* noise checks: a kit resistor and a fully-on switch, each into 1 pF
vchk chk 0 0.66
xrchk chk rchk 0 rhigh w=0.5e-6 l=60u
cchk rchk 0 1p
xschk chk hi schk 0 sg13_hv_nmos w=0.15u l=0.45u
cschk schk 0 1p

* The shunt gives the floating CMFB and switch nodes a DC path, without which the
* operating point fails at the slow corner
.option reltol=1e-4 rshunt=1e12
.control
set num_threads=1

* core operating points in state A and state B
op
let vbel_a = v(vbel)
let vbeh_a = v(vbeh)
let vhigh = v(vdda)
set vbel_a = "$&vbel_a"
set vbeh_a = "$&vbeh_a"
set vhigh = "$&vhigh"
alter vswap dc = $vhigh
op
let vbel_a = $vbel_a
let vbeh_a = $vbeh_a
let vhigh = $vhigh

* X of the swapped pair and the code that samples it
let vbel_op = (vbel_a + v(vbel)) / 2
let dvbe_op = (vbeh_a + v(vbeh)) / 2 - vbel_op
let x_op = vbel_op / dvbe_op
let tk = v(tkelvin)
let kunits = floor(x_op + 0.5)
if kunits gt 31
  let kunits = 31
end
if kunits lt 1
  let kunits = 1
end
let b4 = floor(kunits / 16)
let b3 = floor(kunits / 8) - 2 * b4
let b2 = floor(kunits / 4) - 2 * floor(kunits / 8)
let b1 = floor(kunits / 2) - 2 * floor(kunits / 4)
let b0 = kunits - 2 * floor(kunits / 2)
let v4 = vhigh * b4
let v3 = vhigh * b3
let v2 = vhigh * b2
let v1 = vhigh * b1
let v0 = vhigh * b0
let w4 = vhigh - v4
let w3 = vhigh - v3
let w2 = vhigh - v2
let w1 = vhigh - v1
let w0 = vhigh - v0
alter vc4 dc = $&v4
alter vc3 dc = $&v3
alter vc2 dc = $&v2
alter vc1 dc = $&v1
alter vc0 dc = $&v0
alter vcb4 dc = $&w4
alter vcb3 dc = $&w3
alter vcb2 dc = $&w2
alter vcb1 dc = $&w1
alter vcb0 dc = $&w0
set vbel_op = "$&vbel_op"
set dvbe_op = "$&dvbe_op"
set x_op = "$&x_op"
set tk = "$&tk"
set kunits = "$&kunits"

* ngspice has no periodic noise analysis, so each sampling instant is a .noise
* run with the switches held as they are when it opens. Auto-zero and the double
* sampling cancel the OTA's noise well below the clock, so every integral starts
* at 20 kHz (from 2 kHz the phase-1 charge grows by 3 % at typical). Each instant
* is integrated to 1 GHz and to 10 GHz to show that the charge does not follow
* the upper limit.

* end of phase 1: PH1 opens with PH1D still high, state A
alter vswap dc = 0
noise v(q1) vph1 dec 20 20k 1e9
let q1_low = onoise_total
set q1_low = "$&q1_low"
noise v(q1) vph1 dec 20 20k 1e10
let q1_high = onoise_total
set q1_high = "$&q1_high"

* End of phase 2: PH2D opens. PH2 has fallen by then, but it stays high here
* because it only parks the CMFB capacitors, which float in the operating point.
alter vph1 dc = 0
alter vph1d dc = 0
alter vph2 dc = $vhigh
alter vph2d dc = $vhigh
alter vswap dc = $vhigh
noise v(q2) vph1 dec 20 20k 1e9
let q2_low = onoise_total
set q2_low = "$&q2_low"
noise v(q2) vph1 dec 20 20k 1e10
let q2_high = onoise_total
set q2_high = "$&q2_high"

* core lines alone, phase 1
alter vph1 dc = $vhigh
alter vph1d dc = $vhigh
alter vph2 dc = 0
alter vph2d dc = 0
alter vswap dc = 0
noise v(vbel) vph1 dec 20 20k 1e10
let vbel_n = onoise_total
set vbel_n = "$&vbel_n"
noise v(vbeh) vph1 dec 20 20k 1e10
let vbeh_n = onoise_total
set vbeh_n = "$&vbeh_n"

* resistor and switch against kT/C
noise v(rchk) vph1 dec 20 1k 1e10
let rchk_n = onoise_total
set rchk_n = "$&rchk_n"
noise v(schk) vph1 dec 20 1k 1e10
let schk_n = onoise_total
set schk_n = "$&schk_n"

* X per sample from the differential charge 2 Cs dVbe per unit of X
let vbel_op = $vbel_op
let dvbe_op = $dvbe_op
let x_op = $x_op
let tk = $tk
let k_units = $kunits
let x1_low = $q1_low / (2 * dvbe_op)
let x1_high = $q1_high / (2 * dvbe_op)
let x2_low = $q2_low / (2 * dvbe_op)
let x2_high = $q2_high / (2 * dvbe_op)

* Decimation: the input carries the weights 129 down to 1 over 8385, and the two
* instants of a cycle are independent, so sqrt(sum of squares) / 8385 = 0.1015.
let x_rms_low = sqrt(x1_low^2 + x2_low^2) * 0.1015
let x_rms = sqrt(x1_high^2 + x2_high^2) * 0.1015

* dX/dT = -X / T * Vg0 / VBEL with Vg0 = 1.17 V
let dxdt = x_op / tk * 1.17 / vbel_op
let temp_rms = x_rms / dxdt
let temp_rms_low = x_rms_low / dxdt
let limit_change_pct = 100 * (temp_rms - temp_rms_low) / temp_rms_low

* kT/C of 1 pF at the run's temperature
let ktc = sqrt(1.380649e-23 * tk / 1e-12)
let rhigh_ktc_ratio = $rchk_n / ktc
let switch_ktc_ratio = $schk_n / ktc

let x_sample1 = x1_high
let x_sample2 = x2_high
let vbel_noise_uv = $vbel_n * 1e6
let vbeh_noise_uv = $vbeh_n * 1e6
echo "k_units = $&k_units"
echo "x_sample1 = $&x_sample1"
echo "x_sample2 = $&x_sample2"
echo "vbel_noise_uv = $&vbel_noise_uv"
echo "vbeh_noise_uv = $&vbeh_noise_uv"
echo "x_rms = $&x_rms"
echo "temp_rms_1ghz_c = $&temp_rms_low"
echo "temp_rms_c = $&temp_rms"
echo "limit_change_pct = $&limit_change_pct"
echo "rhigh_ktc_ratio = $&rhigh_ktc_ratio"
echo "switch_ktc_ratio = $&switch_ktc_ratio"
shell $ROOT/benches/cputime.sh
.endc
.end
