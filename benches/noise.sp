* Ardenz noise per conversion, estimated from .noise

* supply, bias and core enabled
vdda vdda 0 {vdd}
xbias vdda 0 vdda vbp vbpc vbn vbnc vcm bias
xcore vdda 0 vdda vbp vbpc vbel vbeh vdum core

* phase 1 held: auto-zero closed, Cint1 cut from the output, 16 units sampling
vph1 ph1 0 {vdd} ac 1
vph2 ph2 0 0
vph2d ph2d 0 0
vph1d ph1d 0 {vdd}
vrst rst1 0 0
vhi hi 0 {vdd}
xdacp vbel 0 vbel vbeh vdum 0 sump hi 0 0 0 0 0 hi hi hi hi 0 hi 0 hi 0 hi ph1d ph2d dachalf
xdacn 0 vbel vbeh vbel vdum 0 sumn hi 0 0 0 0 0 hi hi hi hi 0 hi 0 hi 0 hi ph1d ph2d dachalf
xint1 vdda 0 sump sumn y1p y1n ph1 ph2 ph2d rst1 vbn vbnc vbp vbpc vcm integrator1

* next stages: integrator 2's sampling capacitors and the comparator's gates
xlp y1p 0 cap_cmim w=10e-6 l=10e-6 m=1
xln y1n 0 cap_cmim w=10e-6 l=10e-6 m=1

* operating point only: the CMFB node is reached through capacitors alone, so
* an E source holds it at its charge balance through an inductor open in .noise
ehold cmhold 0 vol='v(vbn) + (v(y1p) + v(y1n)) / 2 - v(vcm)'
lhold cmhold xint1.cmfb 1e12

.option reltol=1e-4
.control
set num_threads=1
op
let vbel_op = v(vbel)
let dvbe_op = v(vbeh) - v(vbel)
set vbel_op = "$&vbel_op"
set dvbe_op = "$&dvbe_op"

* Auto-zero cancels what lies well below the clock, so integrate from 20 kHz
noise v(sump, sumn) vph1 dec 20 20k 1e10
setplot noise2
let vn = onoise_total
let vbel_op = $vbel_op
let dvbe_op = $dvbe_op

* Charge frozen on the summing nodes when PH1 opens, in units of X per sample.
* The summing node carries 35.5 units of 150 fF a side plus wiring (5.4 pF, estimate).
let csum = 5.4e-12
let cs = 150e-15
let per_sample = csum * vn / (2 * cs * dvbe_op)

* Two samples a cycle (phase 1 and phase 2) of equal noise, weighted 1 to 129 and
* normalised by 8385 through the incremental decimation: sqrt(sum k^2) / 8385 = 0.1015.
let x_rms = sqrt(2) * per_sample * 0.1015

* dX/dT = -X / T * Vg0 / VBE, with T from dVbe = n k T / q ln 5 (n = 1.027, Vg0 = 1.17 V)
let tkelvin = dvbe_op / (8.617e-5 * 1.6094 * 1.027)
let x_op = vbel_op / dvbe_op
let dxdt = x_op / tkelvin * 1.17 / vbel_op
let temp_rms = x_rms / dxdt
let vn_uv = vn * 1e6
echo "vn_uv = $&vn_uv"
echo "x_rms = $&x_rms"
echo "temp_rms_c = $&temp_rms"
shell $ROOT/benches/cputime.sh
.endc
.end
