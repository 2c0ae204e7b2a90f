Integrator 2 loop gain
.option method=gear reltol=1e-4 rshunt=1e12

* supply and the bias cell, enabled, wired as in the macro
Vdda vdda 0 {vdd}
Xbias vdda 0 vdda vbp vbpc vbn vbnc vcm bias
Vhi hi 0 {vdd}

* integrator 1's output, held at VCM by its CMFB
Ey1 y1 0 vcm 0 1
Ry1 y1 y1r 1k

* transfer (PH1) and hold (PH2) states, each beside a copy whose input-pair
* drains are grounded for AC, which leaves the output impedance with the loop dead
Xa vdda 0 y1r y1r oa_p oa_n hi 0 0 vbn vbnc vbp vbpc vcm 0 integrator2
Xak vdda 0 y1r y1r oak_p oak_n hi 0 0 vbn vbnc vbp vbpc vcm 0 integrator2
Xb vdda 0 y1r y1r ob_p ob_n 0 hi 0 vbn vbnc vbp vbpc vcm 0 integrator2
Xbk vdda 0 y1r y1r obk_p obk_n 0 hi 0 vbn vbnc vbp vbpc vcm 0 integrator2
Cak_p xak.dp 0 1
Cak_n xak.dn 0 1
Cbk_p xbk.dp 0 1
Cbk_n xbk.dn 0 1

* common-mode loop in the hold state
Xc vdda 0 y1r y1r oc_p oc_n 0 hi 0 vbn vbnc vbp vbpc vcm 0 integrator2

* open-loop gain: summing nodes driven through large capacitors
Xg vdda 0 y1r y1r og_p og_n 0 hi 0 vbn vbnc vbp vbpc vcm 0 integrator2
Cg_p acp xg.sp 1
Cg_n acn xg.sn 1
Vac_p acp 0 dc 0 ac 0.5
Vac_n acn 0 dc 0 ac 0.5 180

* test currents into the outputs
Ia_p 0 oa_p dc 0 ac 0.5
Ia_n 0 oa_n dc 0 ac 0.5 180
Iak_p 0 oak_p dc 0 ac 0.5
Iak_n 0 oak_n dc 0 ac 0.5 180
Ib_p 0 ob_p dc 0 ac 0.5
Ib_n 0 ob_n dc 0 ac 0.5 180
Ibk_p 0 obk_p dc 0 ac 0.5
Ibk_n 0 obk_n dc 0 ac 0.5 180
Ic_p 0 oc_p dc 0 ac 0.5
Ic_n 0 oc_n dc 0 ac 0.5

* comparator inputs as the load
Xla_p oa_p 0 cap_cmim w=5.8u l=5.8u
Xla_n oa_n 0 cap_cmim w=5.8u l=5.8u
Xlak_p oak_p 0 cap_cmim w=5.8u l=5.8u
Xlak_n oak_n 0 cap_cmim w=5.8u l=5.8u
Xlb_p ob_p 0 cap_cmim w=5.8u l=5.8u
Xlb_n ob_n 0 cap_cmim w=5.8u l=5.8u
Xlbk_p obk_p 0 cap_cmim w=5.8u l=5.8u
Xlbk_n obk_n 0 cap_cmim w=5.8u l=5.8u
Xlc_p oc_p 0 cap_cmim w=5.8u l=5.8u
Xlc_n oc_n 0 cap_cmim w=5.8u l=5.8u
Xlg_p og_p 0 cap_cmim w=5.8u l=5.8u
Xlg_n og_n 0 cap_cmim w=5.8u l=5.8u

* DC paths for the operating point only: unity gain on each summing node and the
* SC CMFB charge equilibrium, through inductors that are open in .ac
La_p oa_p xa.sp 1e9
La_n oa_n xa.sn 1e9
Lak_p oak_p xak.sp 1e9
Lak_n oak_n xak.sn 1e9
Lb_p ob_p xb.sp 1e9
Lb_n ob_n xb.sn 1e9
Lbk_p obk_p xbk.sp 1e9
Lbk_n obk_n xbk.sn 1e9
Lc_p oc_p xc.sp 1e9
Lc_n oc_n xc.sn 1e9
Lg_p og_p xg.sp 1e9
Lg_n og_n xg.sn 1e9
Ea cmfb_a 0 vol='v(vbn) + (v(oa_p)+v(oa_n))/2 - v(vcm)'
La cmfb_a xa.cmfb 1e9
Eak cmfb_ak 0 vol='v(vbn) + (v(oak_p)+v(oak_n))/2 - v(vcm)'
Lak cmfb_ak xak.cmfb 1e9
Eb cmfb_b 0 vol='v(vbn) + (v(ob_p)+v(ob_n))/2 - v(vcm)'
Lb cmfb_b xb.cmfb 1e9
Ebk cmfb_bk 0 vol='v(vbn) + (v(obk_p)+v(obk_n))/2 - v(vcm)'
Lbk cmfb_bk xbk.cmfb 1e9
Ec cmfb_c 0 vol='v(vbn) + (v(oc_p)+v(oc_n))/2 - v(vcm)'
Lc cmfb_c xc.cmfb 1e9
Eg cmfb_g 0 vol='v(vbn) + (v(og_p)+v(og_n))/2 - v(vcm)'
Lg cmfb_g xg.cmfb 1e9

* starting guesses, because Newton alone misses the high-gain loops
.nodeset v(vbn)=0.75 v(vbp)=2.4
+ v(oa_p)=1.2 v(oa_n)=1.2 v(xa.sp)=1.2 v(xa.sn)=1.2 v(xa.cmfb)=0.75 v(xa.tail)=0.4 v(xa.casn)=1.55
+ v(oak_p)=1.2 v(oak_n)=1.2 v(xak.sp)=1.2 v(xak.sn)=1.2 v(xak.cmfb)=0.75 v(xak.tail)=0.4 v(xak.casn)=1.55
+ v(ob_p)=1.2 v(ob_n)=1.2 v(xb.sp)=1.2 v(xb.sn)=1.2 v(xb.cmfb)=0.75 v(xb.tail)=0.4 v(xb.casn)=1.55
+ v(obk_p)=1.2 v(obk_n)=1.2 v(xbk.sp)=1.2 v(xbk.sn)=1.2 v(xbk.cmfb)=0.75 v(xbk.tail)=0.4 v(xbk.casn)=1.55
+ v(oc_p)=1.2 v(oc_n)=1.2 v(xc.sp)=1.2 v(xc.sn)=1.2 v(xc.cmfb)=0.75 v(xc.tail)=0.4 v(xc.casn)=1.55
+ v(og_p)=1.2 v(og_n)=1.2 v(xg.sp)=1.2 v(xg.sn)=1.2 v(xg.cmfb)=0.75 v(xg.tail)=0.4 v(xg.casn)=1.55

.control
set num_threads=1
op
echo "vout_cm_v = $&v(ob_p)"
echo "vcm_v = $&v(vcm)"
ac dec 20 10 10g

* differential loop gain from Z = Z0/(1+T), with Z0 from the dead-loop copy
let ta = (v(oak_p) - v(oak_n))/(v(oa_p) - v(oa_n)) - 1
let tb = (v(obk_p) - v(obk_n))/(v(ob_p) - v(ob_n)) - 1

* common-mode loop gain the same way, Z0 taken as the capacitance seen at the
* top of the sweep, where the loop has died away
let last = length(frequency) - 1
let zc = (v(oc_p) + v(oc_n))/2
let cc = 1/(2*pi*frequency[last]*abs(zc[last]))
let tc = 1/(2*pi*frequency*j(cc)*zc) - 1

let ta_db = db(ta)
let tb_db = db(tb)
let tc_db = db(tc)
let ta_ph = 180/pi*cph(ta)
let tb_ph = 180/pi*cph(tb)
let tc_ph = 180/pi*cph(tc)
let ag = -(v(og_p) - v(og_n))/(v(xg.sp) - v(xg.sn))
let gain_db = db(ag[0])
meas ac f_a when ta_db=0
meas ac ph_a find ta_ph when ta_db=0
meas ac f_b when tb_db=0
meas ac ph_b find tb_ph when tb_db=0
meas ac f_c when tc_db=0
meas ac ph_c find tc_ph when tc_db=0

* margins folded into -180 to 180 degrees
let pm_transfer_deg = 180 + ph_a - 360*floor((ph_a + 360)/360)
let pm_hold_deg = 180 + ph_b - 360*floor((ph_b + 360)/360)
let cm_pm_deg = 180 + ph_c - 360*floor((ph_c + 360)/360)
let pm_deg = min(pm_transfer_deg, pm_hold_deg)
echo "pm_deg = $&pm_deg"
echo "pm_transfer_deg = $&pm_transfer_deg"
echo "pm_hold_deg = $&pm_hold_deg"
echo "gain_db = $&gain_db"
echo "cm_pm_deg = $&cm_pm_deg"
shell $ROOT/benches/cputime.sh
.endc
.end
