Integrator 1 loop gain
.option method=gear reltol=1e-4 rshunt=1e12

* supply and the bias cell, enabled, wired as in the macro
Vdda vdda 0 {vdd}
Xbias vdda 0 vdda vbp vbpc vbn vbnc vcm bias
Vbot bot 0 0.66
Vhi hi 0 {vdd}

* auto-zero state: the cell's own switches are open, and the bench closes the
* unity-gain loop through a copy of the auto-zero switch, broken at the OTA input
Xa vdda 0 ia_p ia_n oa_p oa_n 0 0 0 0 vbn vbnc vbp vbpc vcm 0 integrator1
Xsa_p oa_p hi ra_p 0 sg13_hv_nmos w=0.15u l=0.45u
Xsa_n oa_n hi ra_n 0 sg13_hv_nmos w=0.15u l=0.45u
La_p ra_p ia_p 1e9
La_n ra_n ia_n 1e9
Ca_p acp ia_p 1
Ca_n acn ia_n 1
Xdac_ap ra_p bot cap_cmim w=60u l=60u
Xdac_an ra_n bot cap_cmim w=60u l=60u
Xload_ap oa_p 0 cap_cmim w=8.2u l=8.2u
Xload_an oa_n 0 cap_cmim w=8.2u l=8.2u

* integration state: Cint1 and its output switch are copied on the bench
Xb vdda 0 ib_p ib_n ob_p ob_n 0 hi 0 0 vbn vbnc vbp vbpc vcm 0 integrator1
Lb_p ob_p ib_p 1e9
Lb_n ob_n ib_n 1e9
Cb_p acp ib_p 1
Cb_n acn ib_n 1
Xso_p ob_p hi sb_p 0 sg13_hv_nmos w=0.15u l=0.45u
Xso_n ob_n hi sb_n 0 sg13_hv_nmos w=0.15u l=0.45u
Xint1_bp sb_p fb_p cap_cmim w=10u l=10u
Xint2_bp sb_p fb_p cap_cmim w=10u l=10u
Xint1_bn sb_n fb_n cap_cmim w=10u l=10u
Xint2_bn sb_n fb_n cap_cmim w=10u l=10u
Rf_p fb_p ib_p 1e13
Rf_n fb_n ib_n 1e13
Xdac_bp fb_p bot cap_cmim w=60u l=60u
Xdac_bn fb_n bot cap_cmim w=60u l=60u
Xload_bp ob_p 0 cap_cmim w=8.2u l=8.2u
Xload_bn ob_n 0 cap_cmim w=8.2u l=8.2u

* common-mode loop: equal currents into both outputs, lightest load
Xc vdda 0 ic_p ic_n oc_p oc_n 0 0 0 0 vbn vbnc vbp vbpc vcm 0 integrator1
Lc_p oc_p ic_p 1e9
Lc_n oc_n ic_n 1e9
Xdac_cp ic_p bot cap_cmim w=60u l=60u
Xdac_cn ic_n bot cap_cmim w=60u l=60u
Xload_cp oc_p 0 cap_cmim w=8.2u l=8.2u
Xload_cn oc_n 0 cap_cmim w=8.2u l=8.2u
Icm_p 0 oc_p dc 0 ac 0.5
Icm_n 0 oc_n dc 0 ac 0.5

* SC CMFB charge equilibrium for the operating point only, because the cell's
* CMFB node is reached through capacitors alone; the inductors are open in .ac
Ea cmfb_a 0 vol='v(vbn) + (v(oa_p)+v(oa_n))/2 - v(vcm)'
La cmfb_a xa.cmfb 1e9
Eb cmfb_b 0 vol='v(vbn) + (v(ob_p)+v(ob_n))/2 - v(vcm)'
Lb cmfb_b xb.cmfb 1e9
Ec cmfb_c 0 vol='v(vbn) + (v(oc_p)+v(oc_n))/2 - v(vcm)'
Lc cmfb_c xc.cmfb 1e9

Vac_p acp 0 dc 0 ac 0.5
Vac_n acn 0 dc 0 ac 0.5 180

.control
set num_threads=1
op
echo "vout_cm_v = $&v(oa_p)"
echo "vcm_v = $&v(vcm)"
ac dec 20 10 10g

* loop gains
let taz = -(v(ra_p)-v(ra_n))/(v(ia_p)-v(ia_n))
let tint = -(v(fb_p)-v(fb_n))/(v(ib_p)-v(ib_n))
let zcm = (v(oc_p)+v(oc_n))/2
let c0 = 1/(2*pi*frequency[length(frequency)-1]*abs(zcm[length(zcm)-1]))
let tcm = 1/(2*pi*frequency*j(c0)*zcm) - 1
let taz_db = db(taz)
let taz_ph = 180/pi*cph(taz)
let tint_db = db(tint)
let tint_ph = 180/pi*cph(tint)
let tcm_db = db(tcm)
let tcm_ph = 180/pi*cph(tcm)
let gain_db = taz_db[0]
meas ac f_az when taz_db=0
meas ac ph_az find taz_ph when taz_db=0
meas ac f_int when tint_db=0
meas ac ph_int find tint_ph when tint_db=0
meas ac f_cm when tcm_db=0
meas ac ph_cm find tcm_ph when tcm_db=0
* margins folded into -180 to 180 degrees
let pm_az_deg = 180 + ph_az - 360*floor((ph_az + 360)/360)
let pm_int_deg = 180 + ph_int - 360*floor((ph_int + 360)/360)
let cm_pm_deg = 180 + ph_cm - 360*floor((ph_cm + 360)/360)
let pm_deg = min(pm_az_deg, pm_int_deg)
let ugf_mhz = f_int/1e6
echo "pm_deg = $&pm_deg"
echo "pm_az_deg = $&pm_az_deg"
echo "pm_int_deg = $&pm_int_deg"
echo "gain_db = $&gain_db"
echo "ugf_mhz = $&ugf_mhz"
echo "cm_pm_deg = $&cm_pm_deg"
shell $ROOT/benches/cputime.sh
.endc
.end
