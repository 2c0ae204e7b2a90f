* Ardenz core under the first SAR trial

* supplies and enable
vdda vdda 0 {vdd}
ven en_src 0 pwl(0 0 1u 0 1.005u {vdd})
ren en_src en 1k
cen en 0 200f

* bias and core
xbias vdda 0 en vbp vbpc vbn vbnc vcm bias
xcore vdda 0 en swap vbp vbpc vbel vbeh vdum core

* phases: rest in phase 2, then the first trial's phase 1 from 40 us to 42.5 us
vph1d ph1d_src 0 pwl(0 0 40.06u 0 40.065u {vdd} 42.52u {vdd} 42.525u 0)
rph1d ph1d_src ph1d 200
vph2d ph2d_src 0 pwl(0 {vdd} 40.02u {vdd} 40.025u 0 42.56u 0 42.565u {vdd})
rph2d ph2d_src ph2d 200
vc4 c4_src 0 pwl(0 0 40.04u 0 40.045u {vdd})
rc4 c4_src c4 1k
vc4b c4b_src 0 pwl(0 {vdd} 40.04u {vdd} 40.045u 0)
rc4b c4b_src c4b 1k

* SWAP driven as in the macro, so that the sample holds the swap's transient
* with the DAC load: high through the rest, low from after PH2D falls until
* after PH1D falls. The deck runs without mismatch, so QA and QB are alike and
* the static values of state B stand for state A.
vswap swap_src 0 pwl(0 {vdd} 40.045u {vdd} 40.05u 0 42.535u 0 42.54u {vdd})
rswap swap_src swap 1k
cswap swap 0 30f

* both DAC halves, summing nodes held by a stand-in for the integrator's auto-zero
vtop top 0 1.2
xdacp vbel 0 vbel vbeh vdum 0 top c4 0 0 0 0 c4b vdda vdda vdda vdda 0 vdda 0 vdda 0 vdda ph1d ph2d dachalf
xdacn 0 vbel vbeh vbel vdum 0 top c4 0 0 0 0 c4b vdda vdda vdda vdda 0 vdda 0 vdda 0 vdda ph1d ph2d dachalf

.option method=gear reltol=1e-4
.control
set num_threads=1
save vbel vbeh vdum
tran 20n 43u
echo ""
meas tran vbel_static find v(vbel) at=39.9u
meas tran vbeh_static find v(vbeh) at=39.9u
meas tran vbel_sample find v(vbel) at=42.52u
meas tran vbeh_sample find v(vbeh) at=42.52u
meas tran vbel_min min v(vbel) from=40u to=42.5u
meas tran vbeh_min min v(vbeh) from=40u to=42.5u
let drop_l = 1000 * (vbel_static - vbel_sample)
let drop_h = 1000 * (vbeh_static - vbeh_sample)
let dvbe = vbeh_static - vbel_static
let dip_l = 1000 * (vbel_static - vbel_min)
let dip_h = 1000 * (vbeh_static - vbeh_min)
echo "vbel_dip_mv = $&dip_l"
echo "vbeh_dip_mv = $&dip_h"
let x_shift = vbel_sample / (vbeh_sample - vbel_sample) - vbel_static / dvbe
echo "vbel_drop_mv = $&drop_l"
echo "vbeh_drop_mv = $&drop_h"
echo "x_shift = $&x_shift"
shell $ROOT/benches/cputime.sh
.endc
.end
