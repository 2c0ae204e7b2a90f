* Ardenz comparator decision, delay and offset
.option method=gear reltol=1e-4

* supplies and references
VDDA vdda 0 {vdd}
VDDD vddd 0 {vdd_logic}
VCM cm 0 1.25
VHALF half 0 {vdd/2}
VHALFL halfl 0 {vdd_logic/2}

* input 1, offset search source plus a step per 100 ns cycle
VBASE a1 cm DC 0
VSTEP1 b1 a1 PWL(0 0 101n 0 102n 2m 201n 2m 202n 0 301n 0 302n 10m 401n 10m 402n -10m 501n -10m 502n 0
+ 701n 0 702n 30m 801n 30m 802n -20m 901n -20m 902n 20m 1001n 20m 1002n -30m)
R1P b1 in1p 1k
C1P in1p 0 200f
R1N cm in1n 1k
C1N in1n 0 200f

* input 2
VSTEP2 b2 cm PWL(0 0 501n 0 502n 10m 601n 10m 602n -10m 701n -10m 702n -20m 801n -20m 802n 30m
+ 901n 30m 902n -30m 1001n -30m 1002n 20m)
R2P b2 in2p 1k
C2P in2p 0 200f
R2N cm in2n 1k
C2N in2n 0 200f

* strobe and phases 1 and 2, each cycle 100 ns; the inputs are held from PH2 falling
VSTR strsrc 0 PULSE(0 {vdd} 20n 3n 3n 47n 100n)
RSTR strsrc strobe 1k
CSTR strobe 0 200f
VPH1 ph1src 0 PULSE(0 {vdd} 35n 3n 3n 30n 100n)
RPH1 ph1src ph1 1k
CPH1 ph1 0 200f
VPH2 ph2src 0 PULSE({vdd} 0 10n 3n 3n 62n 100n)
RPH2 ph2src ph2 1k
CPH2 ph2 0 200f

XCMP vdda vddd 0 in1p in1n in2p in2n strobe ph1 ph2 bsd bsdb dout comparator

* loads: feedback switch gates and a logic input
XCBSD bsd 0 cap_cmim w=10u l=10u
XCBSDB bsdb 0 cap_cmim w=10u l=10u
XBUF doutbuf dout vddd 0 sg13g2_buf_1

.control
set num_threads=1
save v(half) v(halfl) v(strobe) v(dout) v(bsd)

* find the offset on input 1 by bisection, one strobe per run
* An offset beyond 20 mV pins the result to the end of the range. Compare with gt,
* because > redirects output inside a control block.
set lo = -20e-3
set hi = 20e-3
repeat 12
  let mid = ($lo + $hi) / 2
  set mid = "$&mid"
  alter vbase dc = $mid
  tran 0.5n 90n
  let hl = v(halfl)[0]
  meas tran dmid find v(dout) at=85n
  if dmid gt hl
    set hi = $mid
  else
    set lo = $mid
  end
  destroy all
end
let vos_mv = 1e3 * ($lo + $hi) / 2
echo "vos_mv = $&vos_mv"

* delay for 1 mV either side of the offset
let base = $lo - 1e-3
set base = "$&base"
alter vbase dc = $base
tran 0.5n 300n
let h = v(half)[0]
let hl = v(halfl)[0]
meas tran s_rise when v(strobe)=$&h rise=2
meas tran d_rise when v(dout)=$&hl rise=1 from=110n
meas tran s_fall when v(strobe)=$&h rise=3
meas tran d_fall when v(dout)=$&hl fall=1 from=210n
let delay_ns = 1e9 * max(d_rise - s_rise, d_fall - s_fall)
echo "delay_ns = $&delay_ns"

* decisions with no offset applied
alter vbase dc = 0
tran 0.5n 1100n
let hl = v(halfl)[0]
let h = v(half)[0]
meas tran o_in1_pos find v(dout) at=395n
meas tran o_in1_neg find v(dout) at=495n
meas tran o_in2_pos find v(dout) at=595n
meas tran o_in2_neg find v(dout) at=695n
meas tran o_sum_pos_a find v(dout) at=795n
meas tran o_sum_pos_b find v(dout) at=895n
meas tran o_sum_neg_a find v(dout) at=995n
meas tran o_sum_neg_b find v(dout) at=1095n
meas tran b_pos find v(bsd) at=395n
meas tran b_neg find v(bsd) at=495n

let dout_in1_pos = o_in1_pos gt hl
let dout_in1_neg = o_in1_neg gt hl
let dout_in2_pos = o_in2_pos gt hl
let dout_in2_neg = o_in2_neg gt hl
let dout_sum_pos_a = o_sum_pos_a gt hl
let dout_sum_pos_b = o_sum_pos_b gt hl
let dout_sum_neg_a = o_sum_neg_a gt hl
let dout_sum_neg_b = o_sum_neg_b gt hl
let bsd_pos = b_pos gt h
let bsd_neg = b_neg gt h
echo "dout_in1_pos = $&dout_in1_pos"
echo "dout_in1_neg = $&dout_in1_neg"
echo "dout_in2_pos = $&dout_in2_pos"
echo "dout_in2_neg = $&dout_in2_neg"
echo "dout_sum_pos_a = $&dout_sum_pos_a"
echo "dout_sum_pos_b = $&dout_sum_pos_b"
echo "dout_sum_neg_a = $&dout_sum_neg_a"
echo "dout_sum_neg_b = $&dout_sum_neg_b"
echo "bsd_pos = $&bsd_pos"
echo "bsd_neg = $&bsd_neg"

shell $ROOT/benches/cputime.sh
.endc
.end
