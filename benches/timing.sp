* Ardenz clock phases with their real loads, and control latch timing
* Give every node a path to ground. Without it the supply ramp stopped with
* "timestep too small" on vcm, at ff_cold or at slow depending on how the SWAP
* load was drawn.
.option method=gear reltol=1e-4 rshunt=1e12

* Supplies and bench stand-ins ramp up from zero, so the operating point is
* trivial at every corner.
VDDA vdda 0 pwl(0 0 1u {vdd})
VDDD vddd 0 pwl(0 0 1u {vdd_logic})
* VDDPH feeds only the phase generator, to read its own current
VDDPH vddph 0 pwl(0 0 1u {vdd})
VHALF half 0 {vdd/2}
VHALFL halfl 0 {vdd_logic/2}

* common-mode and core lines at typical levels; the core lines through about
* the core's output resistance
Vcm vcmsrc 0 pwl(0 0 1u 1.14)
Rcm vcmsrc vcm 1k
Vvbel vbelsrc 0 pwl(0 0 1u 0.66)
Rvbel vbelsrc vbel 25k
Vvbeh vbehsrc 0 pwl(0 0 1u 0.70)
Rvbeh vbehsrc vbeh 25k
Vvdum vdumsrc 0 pwl(0 0 1u 0.66)
Rvdum vdumsrc vdum 25k

* Comparator inputs, 20 mV one way and then the other, changing in the middle
* of phase 2, so that the comparator and its feedback latch always decide
Vcin1 cin1src vcm pulse(20m -20m 6.75u 1n 1n 5u 10u)
Rcin1p cin1src cin1p 1k
Ccin1p cin1p 0 200f
Rcin1n vcm cin1n 1k
Ccin1n cin1n 0 200f
Rcin2p vcm cin2p 1k
Ccin2p cin2p 0 200f
Rcin2n vcm cin2n 1k
Ccin2n cin2n 0 200f

* precharge until the clock starts, as the logic does
VPRE presrc 0 pwl(0 0 1u {vdd_logic} 2.5u {vdd_logic} 2.504u 0)
RPRE presrc prein 1k
CPRE prein 0 200f
XBPRE pre prein vddd 0 sg13g2_buf_1

* bench clock, 200 kHz, first rising edge at 3 us
VCLK clksrc 0 pulse(0 {vdd_logic} 3u 4n 4n 2.496u 5u)
RCLK clksrc clkin 1k
CCLK clkin 0 200f
XBCLK clka clkin vddd 0 sg13g2_buf_1

* latched controls toggle on each rising clock edge, half of them each way
VCTL ctlsrc 0 pulse(0 {vdd_logic} 3u 4n 4n 4.996u 10u)
RCTL ctlsrc ctlin 1k
CCTL ctlin 0 200f
XBCTL ctl ctlin vddd 0 sg13g2_buf_1
VCTLB ctlbsrc 0 pulse({vdd_logic} 0 3u 4n 4n 4.996u 10u)
RCTLB ctlbsrc ctlbin 1k
CCTLB ctlbin 0 200f
XBCTLB ctlb ctlbin vddd 0 sg13g2_buf_1

* level shifters and phases, wired as in the macro
XLU_CLK vdda vddd 0 clka clk_h clk_hb levelup
XLU_PRE vdda vddd 0 pre pre_h pre_hb levelup
XLU_RST1 vdda vddd 0 ctl rst1_h rst1_hb levelup
XLU_RST2 vdda vddd 0 ctlb rst2_h rst2_hb levelup
XLU_C4 vdda vddd 0 ctl c4_h c4_hb levelup
XLU_C3 vdda vddd 0 ctlb c3_h c3_hb levelup
XLU_C2 vdda vddd 0 ctl c2_h c2_hb levelup
XLU_C1 vdda vddd 0 ctlb c1_h c1_hb levelup
XLU_C0 vdda vddd 0 ctl c0_h c0_hb levelup
XLU_GUARD vdda vddd 0 ctlb guard_h guard_hb levelup
XLU_FINE vdda vddd 0 ctl fine_h fine_hb levelup
XPHASES vddph 0 clk_h ph1 ph1d ph2 ph2d strobe swap phases

* the cells that the phase lines drive
XPL_RST1 vdda 0 rst1_h rst1_hb ph1 pre_h rst1_q rst1_qb phlatch
XPL_RST2 vdda 0 rst2_h rst2_hb ph1 pre_h rst2_q rst2_qb phlatch
XPL_C4 vdda 0 c4_h c4_hb ph1 pre_h c4_q c4_qb phlatch
XPL_C3 vdda 0 c3_h c3_hb ph1 pre_h c3_q c3_qb phlatch
XPL_C2 vdda 0 c2_h c2_hb ph1 pre_h c2_q c2_qb phlatch
XPL_C1 vdda 0 c1_h c1_hb ph1 pre_h c1_q c1_qb phlatch
XPL_C0 vdda 0 c0_h c0_hb ph1 pre_h c0_q c0_qb phlatch
XPL_GUARD vdda 0 guard_h guard_hb ph1 pre_h guard_q guard_qb phlatch
XPL_FINE vdda 0 fine_h fine_hb ph1 pre_h fine_q fine_qb phlatch
XDACP vbel 0 vbel vbeh vdum 0 sump
+ c4_q c3_q c2_q c1_q c0_q c4_qb c3_qb c2_qb c1_qb c0_qb
+ guard_q guard_qb fine_q fine_qb bsd bsdb ph1d ph2d dachalf
XDACN 0 vbel vbeh vbel vdum 0 sumn
+ c4_q c3_q c2_q c1_q c0_q c4_qb c3_qb c2_qb c1_qb c0_qb
+ guard_q guard_qb fine_q fine_qb bsd bsdb ph1d ph2d dachalf
XCMP vdda vddd 0 cin1p cin1n cin2p cin2n strobe ph1 ph2 bsd bsdb dout comparator
XBDOUT doutbuf dout vddd 0 sg13g2_buf_1

* The integrators are represented by their switch gates, one device a line with
* the summed width of the cells' switches (integrator1 1.2, 0.9 and 0.3 um and
* integrator2 2.7 and 2.1 um on PH1, PH2 and PH2D), source and drain on the
* common mode. Their OTAs, kicked by the switches, stop the transient with
* "timestep too small" at some corners, and a gap moves by less than 0.1 ns
* with them in place where they do run.
XLOAD_PH1 vcm ph1 vcm 0 sg13_hv_nmos w=3.9u l=0.45u
XLOAD_PH2 vcm ph2 vcm 0 sg13_hv_nmos w=3.0u l=0.45u
XLOAD_PH2D vcm ph2d vcm 0 sg13_hv_nmos w=0.3u l=0.45u

* SWAP comes from the phase generator, as in the macro, and drives only the
* core's input gates. They stand in for the core, sized as in the cell, with
* source and drain on their rails.
XLOAD_SWAP_P1 vdda swap vdda vdda sg13_hv_pmos w=0.5u l=1u
XLOAD_SWAP_N1 0 swap 0 0 sg13_hv_nmos w=0.5u l=1u
XLOAD_SWAP_P2 vdda swap vdda vdda sg13_hv_pmos w=0.5u l=2u
XLOAD_SWAP_N2 0 swap 0 0 sg13_hv_nmos w=0.5u l=4u
Rsump sump vcm 1meg
Rsumn sumn vcm 1meg

* wire load estimates of the macro (spice/ardenz.spice) on the lines
cw_sump sump 0 43f
cw_sumn sumn 0 42f
cw_vbel vbel 0 150f
cw_vbeh vbeh 0 100f
cw_vdum vdum 0 150f
cw_ph1 ph1 0 95f
cw_ph2 ph2 0 55f
cw_ph1d ph1d 0 120f
cw_ph2d ph2d 0 113f
cw_bsd bsd 0 40f
cw_bsdb bsdb 0 40f
cw_swap swap 0 30f

.control
set num_threads=1
save half halfl clka clk_h ph1 ph1d ph2 ph2d strobe swap
+ rst1_q rst2_q c4_q c3_q c2_q c1_q c0_q guard_q fine_q i(vddph)
tran 20n 8.6u
let h = v(half)[0]
let hl = v(halfl)[0]
set wr_singlescale
set wr_vecnames
wrdata phases.txt v(ph1) v(ph1d) v(ph2) v(ph2d) v(strobe) v(swap)

* end of phase 2 at 8 us
meas tran a_ph2 when v(ph2)=$&h fall=1 from=7.9u
meas tran a_str when v(strobe)=$&h rise=1 from=7.9u
meas tran a_ph2d when v(ph2d)=$&h fall=1 from=7.9u
meas tran a_ph1 when v(ph1)=$&h rise=1 from=7.9u
meas tran a_swap when v(swap)=$&h fall=1 from=7.9u
meas tran a_ph1d when v(ph1d)=$&h rise=1 from=7.9u

* end of phase 1 at 5.5 us
meas tran b_ph1 when v(ph1)=$&h fall=1 from=5.4u
meas tran b_ph1d when v(ph1d)=$&h fall=1 from=5.4u
meas tran b_ph2 when v(ph2)=$&h rise=1 from=5.4u
meas tran b_swap when v(swap)=$&h rise=1 from=5.4u
meas tran b_ph2d when v(ph2d)=$&h rise=1 from=5.4u

* every latched control changes once after 8 us
let found = 1
let q_early = 1
let q_late = -1
foreach q rst1_q rst2_q c4_q c3_q c2_q c1_q c0_q guard_q fine_q
  meas tran qc when v($q)=$&h cross=1 from=7.9u
  if length(qc)
    let q_early = min(q_early, qc - a_ph2d)
    let q_late = max(q_late, qc - a_ph1d)
  else
    let found = 0
  end
  unlet qc
end

* phase generator supply over one period
meas tran phases_avg avg i(vddph) from=3.4u to=8.4u

* level shifter delay, both edges
meas tran lr_in when v(clka)=$&hl rise=1 from=7.9u
meas tran lr_out when v(clk_h)=$&h rise=1 from=7.9u
meas tran lf_in when v(clka)=$&hl fall=1 from=5.4u
meas tran lf_out when v(clk_h)=$&h fall=1 from=5.4u

* report only when every crossing was found
let crossings = length(a_ph2) * length(a_str) * length(a_ph2d) * length(a_ph1) * length(a_swap) * length(a_ph1d)
let crossings = crossings * length(b_ph1) * length(b_ph1d) * length(b_ph2) * length(b_swap) * length(b_ph2d)
let crossings = crossings * length(lr_in) * length(lr_out) * length(lf_in) * length(lf_out)
let crossings = crossings * length(phases_avg)
if crossings = 0
  let found = 0
end
echo "timing_found = $&found"
if found = 1
  let end2_ph2_strobe_ns = 1e9 * (a_str - a_ph2)
  let end2_strobe_ph2d_ns = 1e9 * (a_ph2d - a_str)
  let end2_ph2d_ph1_ns = 1e9 * (a_ph1 - a_ph2d)
  let end2_ph1_swap_ns = 1e9 * (a_swap - a_ph1)
  let end2_swap_ph1d_ns = 1e9 * (a_ph1d - a_swap)
  let end1_ph1_ph1d_ns = 1e9 * (b_ph1d - b_ph1)
  let end1_ph1d_ph2_ns = 1e9 * (b_ph2 - b_ph1d)
  let end1_ph2_swap_ns = 1e9 * (b_swap - b_ph2)
  let end1_swap_ph2d_ns = 1e9 * (b_ph2d - b_swap)
  let end2_sequence_ns = 1e9 * (a_ph1d - a_ph2)
  let end1_sequence_ns = 1e9 * (b_ph2d - b_ph1)
  let min_gap_ns = min(min(end2_ph2_strobe_ns, end2_strobe_ph2d_ns), min(end2_ph2d_ph1_ns, end2_ph1_swap_ns))
  let min_gap_ns = min(min(min_gap_ns, end2_swap_ph1d_ns), min(end1_ph1_ph1d_ns, end1_ph1d_ph2_ns))
  let min_gap_ns = min(min_gap_ns, min(end1_ph2_swap_ns, end1_swap_ph2d_ns))
  let sequence_ns = max(end2_sequence_ns, end1_sequence_ns)
  let ph2d_to_q_ns = 1e9 * q_early
  let q_to_ph1d_ns = -1e9 * q_late
  let levelup_ns = 1e9 * max(lr_out - lr_in, lf_out - lf_in)
  let phases_ua = -1e6 * phases_avg
  echo "end2_ph2_strobe_ns = $&end2_ph2_strobe_ns"
  echo "end2_strobe_ph2d_ns = $&end2_strobe_ph2d_ns"
  echo "end2_ph2d_ph1_ns = $&end2_ph2d_ph1_ns"
  echo "end2_ph1_swap_ns = $&end2_ph1_swap_ns"
  echo "end2_swap_ph1d_ns = $&end2_swap_ph1d_ns"
  echo "end1_ph1_ph1d_ns = $&end1_ph1_ph1d_ns"
  echo "end1_ph1d_ph2_ns = $&end1_ph1d_ph2_ns"
  echo "end1_ph2_swap_ns = $&end1_ph2_swap_ns"
  echo "end1_swap_ph2d_ns = $&end1_swap_ph2d_ns"
  echo "end2_sequence_ns = $&end2_sequence_ns"
  echo "end1_sequence_ns = $&end1_sequence_ns"
  echo "min_gap_ns = $&min_gap_ns"
  echo "sequence_ns = $&sequence_ns"
  echo "ph2d_to_q_ns = $&ph2d_to_q_ns"
  echo "q_to_ph1d_ns = $&q_to_ph1d_ns"
  echo "levelup_ns = $&levelup_ns"
  echo "phases_ua = $&phases_ua"
end

shell $ROOT/benches/cputime.sh
.endc
.end
