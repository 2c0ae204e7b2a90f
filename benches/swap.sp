* swap: core outputs at every sampling instant with the pair swapped each phase

* supplies; the analog one ramps up from zero in short pieces, as in the
* conversion, because the core has no operating point at zero current
vdda vdda 0 pwl(0 0
+ 0.1u {vdd*0.0250} 0.2u {vdd*0.0500} 0.3u {vdd*0.0750} 0.4u {vdd*0.1000} 0.5u {vdd*0.1250} 0.6u
+ {vdd*0.1500} 0.7u {vdd*0.1750} 0.8u {vdd*0.2000} 0.9u {vdd*0.2250} 1u {vdd*0.2500} 1.1u {vdd*0.2750}
+ 1.2u {vdd*0.3000} 1.3u {vdd*0.3250} 1.4u {vdd*0.3500} 1.5u {vdd*0.3750} 1.6u {vdd*0.4000} 1.7u
+ {vdd*0.4250} 1.8u {vdd*0.4500} 1.9u {vdd*0.4750} 2u {vdd*0.5000} 2.1u {vdd*0.5250} 2.2u {vdd*0.5500}
+ 2.3u {vdd*0.5750} 2.4u {vdd*0.6000} 2.5u {vdd*0.6250} 2.6u {vdd*0.6500} 2.7u {vdd*0.6750} 2.8u
+ {vdd*0.7000} 2.9u {vdd*0.7250} 3u {vdd*0.7500} 3.1u {vdd*0.7750} 3.2u {vdd*0.8000} 3.3u {vdd*0.8250}
+ 3.4u {vdd*0.8500} 3.5u {vdd*0.8750} 3.6u {vdd*0.9000} 3.7u {vdd*0.9250} 3.8u {vdd*0.9500} 3.9u
+ {vdd*0.9750} 4u {vdd*1.0000})
vddd vddd 0 {vdd_logic}
ven en_src 0 pwl(0 0 6u 0 6.005u {vdd})
ren en_src en 1k
cen en 0 200f

* bias and core first, so they draw the same mismatch as in the macro
xbias vdda 0 en vbp vbpc vbn vbnc vcm bias
xcore vdda 0 en swap vbp vbpc vbel vbeh vdum core

* clock held low for the wake-up wait, 20 periods, then one long period whose
* phases end on the settled outputs of each state
vclk clk_src 0 pwl(
+ 0 0 30u 0 30.004u {vdd_logic} 32.5u {vdd_logic} 32.504u 0 35u 0 35.004u {vdd_logic} 37.5u {vdd_logic}
+ 37.504u 0 40u 0 40.004u {vdd_logic} 42.5u {vdd_logic} 42.504u 0 45u 0 45.004u {vdd_logic} 47.5u {vdd_logic}
+ 47.504u 0 50u 0 50.004u {vdd_logic} 52.5u {vdd_logic} 52.504u 0 55u 0 55.004u {vdd_logic} 57.5u {vdd_logic}
+ 57.504u 0 60u 0 60.004u {vdd_logic} 62.5u {vdd_logic} 62.504u 0 65u 0 65.004u {vdd_logic} 67.5u {vdd_logic}
+ 67.504u 0 70u 0 70.004u {vdd_logic} 72.5u {vdd_logic} 72.504u 0 75u 0 75.004u {vdd_logic} 77.5u {vdd_logic}
+ 77.504u 0 80u 0 80.004u {vdd_logic} 82.5u {vdd_logic} 82.504u 0 85u 0 85.004u {vdd_logic} 87.5u {vdd_logic}
+ 87.504u 0 90u 0 90.004u {vdd_logic} 92.5u {vdd_logic} 92.504u 0 95u 0 95.004u {vdd_logic} 97.5u {vdd_logic}
+ 97.504u 0 100u 0 100.004u {vdd_logic} 102.5u {vdd_logic} 102.504u 0 105u 0 105.004u {vdd_logic} 107.5u {vdd_logic}
+ 107.504u 0 110u 0 110.004u {vdd_logic} 112.5u {vdd_logic} 112.504u 0 115u 0 115.004u {vdd_logic} 117.5u {vdd_logic}
+ 117.504u 0 120u 0 120.004u {vdd_logic} 122.5u {vdd_logic} 122.504u 0 125u 0 125.004u {vdd_logic} 127.5u {vdd_logic}
+ 127.504u 0 130u 0 130.004u {vdd_logic} 160u {vdd_logic} 160.004u 0 190u 0 190.004u {vdd_logic})
rclk clk_src clk_r 1k
cclk clk_r 0 200f
xlu_clk vdda vddd 0 clk_r clk_h clk_hb levelup
xphases vdda 0 clk_h ph1 ph1d ph2 ph2d strobe swap phases

* phase-line loads of the macro
cph1 ph1 0 600f
cph2 ph2 0 300f
cph1d ph1d 0 120f
cph2d ph2d 0 200f
cstrobe strobe 0 100f
cswap swap 0 30f

* both DAC halves at their heaviest code, guard and feedback group on; the
* summing nodes sit on a stand-in for integrator 1's virtual ground
vtop top 0 1.2
xdacp vbel 0 vbel vbeh vdum 0 top vdda vdda vdda vdda vdda 0 0 0 0 0 vdda 0 vdda 0 vdda 0 ph1d ph2d dachalf
xdacn 0 vbel vbeh vbel vdum 0 top vdda vdda vdda vdda vdda 0 0 0 0 0 vdda 0 vdda 0 vdda 0 ph1d ph2d dachalf

* wire loads of the core lines
cw_vbel vbel 0 150f
cw_vbeh vbeh 0 100f
cw_vdum vdum 0 150f

.option method=gear reltol=1e-6 vntol=1e-9 abstol=1e-14 gmin=1e-11
.control
set num_threads=1
save vdda vbel vbeh ph1d ph2d swap xcore.na
tran 20n 190.5u uic
echo ""

* settled values at the ends of the long phases, 1 ns before the clock edge
* that starts each phase's closing sequence, while every plate is still on
meas tran vbel_a find v(vbel) at=159.999u
meas tran vbeh_a find v(vbeh) at=159.999u
meas tran vbel_b find v(vbel) at=189.999u
meas tran vbeh_b find v(vbeh) at=189.999u

* QA's own node at the same instants, VBE at I in state A and at 5I in state B
meas tran na_a find v(xcore.na) at=159.999u
meas tran na_b find v(xcore.na) at=189.999u

* largest residue at the same instant of each of the 20 periods
let worst = 0
let k = 0
while k lt 20
  let t1 = 32.499e-6 + k * 5e-6
  let t2 = 34.999e-6 + k * 5e-6
  meas tran l1 find v(vbel) at=$&t1
  meas tran h1 find v(vbeh) at=$&t1
  meas tran l2 find v(vbel) at=$&t2
  meas tran h2 find v(vbeh) at=$&t2
  let r = abs(l1 - vbel_a)
  let r = r + (abs(h1 - vbeh_a) - r) * (abs(h1 - vbeh_a) gt r)
  let r = r + (abs(l2 - vbel_b) - r) * (abs(l2 - vbel_b) gt r)
  let r = r + (abs(h2 - vbeh_b) - r) * (abs(h2 - vbeh_b) gt r)
  if r gt worst
    let worst = r
  end
  let k = k + 1
end

* report
let settle_uv = worst * 1e6
let xa = vbel_a / (vbeh_a - vbel_a)
let xb = vbel_b / (vbeh_b - vbel_b)
let xsw = (vbel_a + vbel_b) / (vbeh_a - vbel_a + vbeh_b - vbel_b)
let swap_swing = (na_b - na_a) / ((vbeh_a - vbel_a + vbeh_b - vbel_b) / 2)
echo "settle_uv = $&settle_uv"
echo "vbel_a = $&vbel_a"
echo "vbeh_a = $&vbeh_a"
echo "vbel_b = $&vbel_b"
echo "vbeh_b = $&vbeh_b"
echo "x_a = $&xa"
echo "x_b = $&xb"
echo "x_swapped = $&xsw"
echo "na_a = $&na_a"
echo "na_b = $&na_b"
echo "swap_swing = $&swap_swing"
shell $ROOT/benches/cputime.sh
.endc
.end
