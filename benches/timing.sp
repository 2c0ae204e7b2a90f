* Ardenz clock phases and control latch timing
.option method=gear reltol=1e-4

* supplies
VDDA vdda 0 {vdd}
VDDD vddd 0 {vdd_logic}
VHALF half 0 {vdd/2}
VHALFL halfl 0 {vdd_logic/2}

* bench clock, 200 kHz, first rising edge at 5 us
VCLK clksrc 0 PULSE(0 {vdd_logic} 5u 3n 3n 2.497u 5u)
RCLK clksrc clkin 1k
CCLK clkin 0 200f
XBUFC clka clkin vddd 0 sg13g2_buf_1

* control line, changes on every rising clock edge
VCTL ctlsrc 0 PULSE(0 {vdd_logic} 5u 3n 3n 4.997u 10u)
RCTL ctlsrc ctlin 1k
CCTL ctlin 0 200f
XBUFD ctl ctlin vddd 0 sg13g2_buf_1

* macro side
XLUC vdda vddd 0 clka clkh clkhb levelup
XLUD vdda vddd 0 ctl d db levelup
XPH vdda 0 clkh ph1 ph1d ph2 ph2d strobe phases
XLAT vdda 0 d db ph1 q qb phlatch

* loads: switch gates, the other eight latches, the comparator strobe
XCPH1 ph1 0 cap_cmim w=26u l=26u
XCPH2 ph2 0 cap_cmim w=26u l=26u
XCPH1D ph1d 0 cap_cmim w=36.5u l=36.5u
XCPH2D ph2d 0 cap_cmim w=36.5u l=36.5u
XCSTR strobe 0 cap_cmim w=11.5u l=11.5u
XCQ q 0 cap_cmim w=10u l=10u
XCQB qb 0 cap_cmim w=10u l=10u
XCB clkhb 0 cap_cmim w=5u l=5u
XL1 vdda 0 vdda 0 ph1 q1 qb1 phlatch
XL2 vdda 0 vdda 0 ph1 q2 qb2 phlatch
XL3 vdda 0 vdda 0 ph1 q3 qb3 phlatch
XL4 vdda 0 vdda 0 ph1 q4 qb4 phlatch
XL5 vdda 0 0 vdda ph1 q5 qb5 phlatch
XL6 vdda 0 0 vdda ph1 q6 qb6 phlatch
XL7 vdda 0 0 vdda ph1 q7 qb7 phlatch
XL8 vdda 0 0 vdda ph1 q8 qb8 phlatch

.control
set num_threads=1
save v(half) v(halfl) v(clka) v(clkh) v(ph1) v(ph1d) v(ph2) v(ph2d) v(strobe) v(q)
tran 10n 15.6u
let h = v(half)[0]
let hl = v(halfl)[0]

* end of phi2 at 10 us (q falls) and 15 us (q rises)
meas tran a_ph2 when v(ph2)=$&h fall=1 from=9.9u
meas tran a_str when v(strobe)=$&h rise=1 from=9.9u
meas tran a_ph2d when v(ph2d)=$&h fall=1 from=9.9u
meas tran a_ph1 when v(ph1)=$&h rise=1 from=9.9u
meas tran a_ph1d when v(ph1d)=$&h rise=1 from=9.9u
meas tran a_q when v(q)=$&h fall=1 from=9.9u
meas tran c_ph2d when v(ph2d)=$&h fall=1 from=14.9u
meas tran c_ph1d when v(ph1d)=$&h rise=1 from=14.9u
meas tran c_q when v(q)=$&h rise=1 from=14.9u

* end of phi1 at 12.5 us
meas tran b_ph1 when v(ph1)=$&h fall=1 from=12.4u
meas tran b_ph1d when v(ph1d)=$&h fall=1 from=12.4u
meas tran b_str when v(strobe)=$&h fall=1 from=12.4u
meas tran b_ph2 when v(ph2)=$&h rise=1 from=12.4u
meas tran b_ph2d when v(ph2d)=$&h rise=1 from=12.4u

* level shifter delay, both edges
meas tran lr_in when v(clka)=$&hl rise=1 from=9.9u
meas tran lr_out when v(clkh)=$&h rise=1 from=9.9u
meas tran lf_in when v(clka)=$&hl fall=1 from=12.4u
meas tran lf_out when v(clkh)=$&h fall=1 from=12.4u

* report only when every crossing was found
let found = 0
if length(a_ph2) & length(a_str) & length(a_ph2d) & length(a_ph1) & length(a_ph1d) & length(a_q)
  if length(c_ph2d) & length(c_ph1d) & length(c_q) & length(b_ph1) & length(b_ph1d) & length(b_str)
    if length(b_ph2) & length(b_ph2d) & length(lr_in) & length(lr_out) & length(lf_in) & length(lf_out)
      let found = 1
    end
  end
end
echo "timing_found = $&found"
if found = 1
  let ph2d_to_q_ns = 1e9 * min(a_q - a_ph2d, c_q - c_ph2d)
  let q_to_ph1d_ns = 1e9 * min(a_ph1d - a_q, c_ph1d - c_q)
  let rise_gap = min(min(a_str - a_ph2, a_ph2d - a_str), min(a_ph1 - a_ph2d, a_ph1d - a_ph1))
  let fall_gap = min(min(b_ph1d - b_ph1, b_str - b_ph1d), min(b_ph2 - b_str, b_ph2d - b_ph2))
  let min_gap_ns = 1e9 * min(rise_gap, fall_gap)
  let sequence_ns = 1e9 * max(a_ph1d - a_ph2, b_ph2d - b_ph1)
  let levelup_ns = 1e9 * max(lr_out - lr_in, lf_out - lf_in)
  echo "ph2d_to_q_ns = $&ph2d_to_q_ns"
  echo "q_to_ph1d_ns = $&q_to_ph1d_ns"
  echo "min_gap_ns = $&min_gap_ns"
  echo "sequence_ns = $&sequence_ns"
  echo "levelup_ns = $&levelup_ns"
end

shell $ROOT/benches/cputime.sh
.endc
.end
