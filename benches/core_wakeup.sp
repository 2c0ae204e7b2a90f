* core wakeup: bias and core from enable with a static DAC load, supply steady

* supply and enable
vdda vdda 0 {vdd}
vrep vrep 0 {vdd}
ven enr 0 pwl(0 0 1u 0 1.005u {vdd})
ren enr en 1k
cen en 0 200f

* device under test, resting in state B (SWAP high) as it does while the clock
* is held low
xbias vdda 0 en vbp vbpc vbn vbnc vcm bias
xcore vdda 0 en vdda vbp vbpc vbel vbeh vdum core

* static DAC and bias-line load
xcl vbel 0 cap_cmim w=14.14e-6 l=14.14e-6 m=1
xch vbeh 0 cap_cmim w=14.14e-6 l=14.14e-6 m=1
xcd vdum 0 cap_cmim w=81.65e-6 l=81.65e-6 m=1
xcbp vbp vdda cap_cmim w=18.26e-6 l=18.26e-6 m=1
xcbpc vbpc vdda cap_cmim w=18.26e-6 l=18.26e-6 m=1
xcbn vbn 0 cap_cmim w=18.26e-6 l=18.26e-6 m=1
xcbnc vbnc 0 cap_cmim w=18.26e-6 l=18.26e-6 m=1
xccm vcm 0 cap_cmim w=18.26e-6 l=18.26e-6 m=1

* replica unit source into its own diode, for the unit current
xrp rp1 vbp vrep vrep sg13_hv_pmos w=4u l=2u ng=1 m=1
xrpc rp2 vbpc rp1 vrep sg13_hv_pmos w=4u l=1u ng=1 m=1
virep rp2 rq 0
* Self-heating is off, as in the core. With it on, the replica's thermal node
* met NaN in the operating point at zero current and -40 C.
xrq rq rq 0 0 npn13G2 Nx=1 selft=0

* Give every node a path to ground and raise gmin to the conversion's value.
* Without them the power-down operating point stopped on QA, whose node has
* no current then, at the slow corner at -40 C and at typical at 27 C.
.option method=gear reltol=1e-4 gmin=1e-11 rshunt=1e12
.control
set num_threads=1
save v(vbel) v(vbeh) v(vcm) i(virep) i(vdda)
tran 10n 61u 0 20n
wrdata startup.txt i(virep) v(vbel) v(vbeh)
echo ""

* final values from the last point
let ten = 1u
let last = length(time) - 1
let iunit = i(virep)
let iunitf = iunit[last]
let vbelf = v(vbel)[last]
let vbehf = v(vbeh)[last]
let iddf = -i(vdda)[last]

* last instant outside each band
let outi = abs(iunit - iunitf) gt 0.01 * abs(iunitf)
let outl = abs(v(vbel) - vbelf) gt 0.5m
let outh = abs(v(vbeh) - vbehf) gt 0.5m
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

* report, X of state B alone
let dvbe = (vbehf - vbelf) * 1e3
let xb = vbelf / (vbehf - vbelf)
let iunitua = iunitf * 1e6
let iddua = iddf * 1e6
let vcmf = v(vcm)[last]
echo "bias_settle_us = $&bias_settle"
echo "vbe_settle_us = $&vbe_settle"
echo "vbel_v = $&vbelf"
echo "vbeh_v = $&vbehf"
echo "dvbe_state_b_mv = $&dvbe"
echo "x_state_b = $&xb"
echo "iunit_ua = $&iunitua"
echo "idd_ua = $&iddua"
echo "vcm_v = $&vcmf"
shell $ROOT/benches/cputime.sh
.endc
.end
