# Ardenz first integrator layout

# Lengths are in um. The pair's axis is x = 0, the P half (INP, OUTP) lies at x < 0,
# and every instance keeps its schematic name.
set cell integrator1
set pitch 0.9
set track_width 0.38
set pad 0.38
set stub_width 0.26

drc off
random seed 1
load $cell
box 0 0 0 0
snap internal

# Share the drawing helpers with the other layouts
source [file join [file dirname [info script]] procs.tcl]

# Place a MIM capacitor centred on x, y
proc mim {name size x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::cap_cmim $name w $size l $size
    findlabel $name/C1
    set c [box values]
    select cell $name
    shift [expr {$x - [lindex $c 0]}] [expr {$y - [lindex $c 1]}]
    select clear
}

# Join the tracks of one net with a vertical metal3 spine
proc spine {x ids {low ""} {high ""}} {
    global track_width
    set ys {}
    foreach id $ids {
        lappend ys [track_y $id]
        via via2 $x [track_y $id]
        reach $id $x
    }
    if {$low ne ""} {lappend ys $low}
    if {$high ne ""} {lappend ys $high}
    set ys [lsort -real $ys]
    set h [expr {$track_width / 2.0}]
    rect m3 [expr {$x - $h}] [lindex $ys 0] [expr {$x + $h}] [lindex $ys end]
}

# Label a track at its left end
proc label_track {id {is_port 0}} {
    global tracks
    lassign $tracks($id) net y xs
    place_label $net m2 [lindex [lsort -real $xs] 0] $y $is_port
}

# Place two capacitors mirrored about the axis on one bottom plate
proc cap_pair {left right size x y} {
    mim $left $size [expr {-$x}] $y
    mim $right $size $x $y
    set h [expr {$size / 2.0 + 0.6}]
    rect m5 [expr {-$x}] [expr {$y - $h}] $x [expr {$y + $h}]
}

# Bring a bottom plate down to metal3 through a tab
proc bottom_tab {x y_edge y} {
    rect m5 [expr {$x - 0.5}] $y_edge [expr {$x + 0.5}] [expr {$y + 0.5}]
    stack $x $y m3 m5
}

# Bring a top plate out on TopMetal1 and down to metal3
proc top_exit {x_edge y x} {
    rect m6 $x_edge [expr {$y - 0.85}] $x [expr {$y + 0.85}]
    stack $x $y m3 m6
}

# Tie a dummy's gate, drain and source together
proc tie_dummy {name} {
    global pins stub_width
    set h [expr {$stub_width / 2.0}]
    lassign $pins($name,L) xl yl
    lassign $pins($name,R) xr
    lassign $pins($name,G) xg yg
    rect m1 [expr {$xl - $h}] $yl [expr {$xr + $h}] [expr {$yg + 0.13}]
}

# Diode-connect a device on its left pin
proc tie_diode {name} {
    global pins stub_width
    set h [expr {$stub_width / 2.0}]
    lassign $pins($name,L) xl yl
    lassign $pins($name,G) xg yg
    rect m1 [expr {$xl - $h}] $yl [expr {$xg + 0.13}] [expr {$yg + 0.13}]
}

# Mirror a left-half entry list onto the right half
proc mirror {entries from to} {
    set out {}
    foreach entry $entries {
        lassign $entry name x left g right
        regsub "$from\$" $name $to name
        regsub "$from\$" $left $to left
        regsub "$from\$" $right $to right
        lappend out [list $name [expr {-$x}] $right $g $left]
    }
    return $out
}

# Place the switch row with its gates down, so that the phase lines run under it
# and INP and INN stay above it
set y_switch 0.0
set switches_left {
    {XSXP  -19.8 FP   RST1 OUTP}
    {XSOP  -17.6 FP   PH2D OUTP}
    {XSPIP -15.4 INP  PRE  OUTP}
    {XSAP  -13.2 INP  PH1  OUTP}
    {XSROP -11.0 RP   PH1  OUTP}
    {XSRRP  -8.8 RP   PH2  VCM}
    {XSPOP  -6.6 OUTP PRE  VCM}
}
set switches_right [mirror $switches_left P N]
set switches_centre {
    {XSPC  -2.2 VBN  PRE CMFB}
    {XSROC  0.0 CMFB PH1 CMS}
    {XSRRC  2.2 CMS  PH2 VBN}
}
set wide_switches {XSROP XSRRP XSXP XSPOP XSRON XSRRN XSXN XSPON XSROC XSRRC XSPC}
foreach entry [concat $switches_left $switches_centre $switches_right] {
    lassign $entry name x left g right
    if {[lsearch $wide_switches $name] >= 0} {set w 0.3} else {set w 0.15}
    device_row sg13_hv_nmos $w 0.45 [expr {$y_switch + (0.3 - $w) / 2.0}] bottom [list $entry]
}
foreach {name x} {TSW1 -22.0 TSW2 -4.4 TSW3 4.4 TSW4 22.0} {
    tap $name p $x [expr {$y_switch - 0.2}] [expr {$y_switch + 0.5}]
    set nets($name) {VSS - VSS}
}

# Run the phase lines under the switch row
set y_gate [lindex $pins(XSAP,G) 1]
set k 1
foreach net {PH1 PH2 PH2D RST1 PRE} {
    track $net $net [expr {$y_gate - $pitch * $k}]
    incr k
}

# Stack the switch channel's tracks above the switch row
set y_top [expr {$y_switch + 0.3}]
set k 1
foreach {id net} {
    SW_VSS VSS  SW_VCM VCM  SW_OUTP OUTP  SW_RP RP  SW_FP FP  SW_INP INP
} {
    track $id $net [expr {$y_top + $pitch * $k}]
    incr k
}
foreach {id net like} {SW_OUTN OUTN SW_OUTP SW_RN RN SW_RP SW_FN FN SW_FP SW_INN INN SW_INP} {
    track $id $net [track_y $like]
}
foreach {id net like} {SW_CMFB CMFB SW_OUTP SW_CMS CMS SW_RP SW_VBN VBN SW_FP} {
    track $id $net [track_y $like]
}

set sw_sd [dict create VSS SW_VSS VCM SW_VCM]
set left_ids {XSXP XSOP XSPIP XSAP XSROP XSRRP XSPOP TSW1 TSW2}
set right_ids {XSXN XSON XSPIN XSAN XSRON XSRRN XSPON TSW3 TSW4}
route_row $left_ids [dict merge $sw_sd {OUTP SW_OUTP RP SW_RP FP SW_FP INP SW_INP}] \
    {PH1 PH1 PH2 PH2 PH2D PH2D RST1 RST1 PRE PRE}
route_row $right_ids [dict merge $sw_sd {OUTN SW_OUTN RN SW_RN FN SW_FN INN SW_INN}] \
    {PH1 PH1 PH2 PH2 PH2D PH2D RST1 RST1 PRE PRE}
route_row {XSPC XSROC XSRRC} {CMFB SW_CMFB CMS SW_CMS VBN SW_VBN} \
    {PH1 PH1 PH2 PH2 PRE PRE}

# Place the tail row with the cascode-bias diode on the axis
set y_tail [expr {[track_y SW_INP] + 4.5}]
device_row sg13_hv_nmos 4.5 2 $y_tail top {
    {XMTAIL_D1 -13.5 VSS  VSS  VSS}
    {XMTAIL_1  -10.0 VSS  CMFB TAIL}
    {XMTAIL_2   -6.5 VSS  CMFB TAIL}
    {XMTAIL_3    6.5 TAIL CMFB VSS}
    {XMTAIL_4   10.0 TAIL CMFB VSS}
    {XMTAIL_D2  13.5 VSS  VSS  VSS}
}
device_row sg13_hv_nmos 1 8 $y_tail top {
    {XMCD 0 CASN CASN TAIL}
}
tie_diode XMCD
foreach {name x} {TT1 -16.0 TT2 16.0} {
    tap $name p $x $y_tail [expr {$y_tail + 4.5}]
    set nets($name) {VSS - VSS}
}
track CH0_TAIL TAIL [expr {$y_tail - $pitch}]
track CH0_VSS VSS [expr {$y_tail - 2 * $pitch}]
set y_gate [lindex $pins(XMTAIL_1,G) 1]
track CH1_CMFB CMFB [expr {$y_gate + $pitch}]
track CH1_CASN CASN [expr {$y_gate + 2 * $pitch}]
route_row {XMTAIL_D1 XMTAIL_1 XMTAIL_2 XMTAIL_3 XMTAIL_4 XMTAIL_D2 TT1 TT2} \
    {TAIL CH0_TAIL VSS CH0_VSS} {CMFB CH1_CMFB}
stub XMCD R CH0_TAIL
stub XMCD G CH1_CASN

# Place the input pair as ABBA ABBA with a dummy at each end
set y_pair [expr {[track_y CH1_CASN] + 4.5}]
device_row sg13_hv_nmos 4 1 $y_pair top {
    {XM1_D1 -13.5 VSS VSS VSS}
    {XM1P_1 -10.5 DP  INP TAIL}
    {XM1N_1  -7.5 DN  INN TAIL}
    {XM1N_2  -4.5 DN  INN TAIL}
    {XM1P_2  -1.5 DP  INP TAIL}
    {XM1P_3   1.5 TAIL INP DP}
    {XM1N_3   4.5 TAIL INN DN}
    {XM1N_4   7.5 TAIL INN DN}
    {XM1P_4  10.5 TAIL INP DP}
    {XM1_D2  13.5 VSS VSS VSS}
}
foreach {name x} {TP1 -16.0 TP2 16.0} {
    tap $name p $x $y_pair [expr {$y_pair + 4.0}]
    set nets($name) {VSS - VSS}
}
track CH1_TAIL TAIL [expr {$y_pair - $pitch}]
track CH1_DP DP [expr {$y_pair - 2 * $pitch}]
track CH1_DN DN [expr {$y_pair - 3 * $pitch}]
track CH1_VSS VSS [expr {$y_pair - 4 * $pitch}]
set y_gate [lindex $pins(XM1P_1,G) 1]
track CH2_INP INP [expr {$y_gate + $pitch}]
track CH2_INN INN [expr {$y_gate + 2 * $pitch}]
route_row {XM1_D1 XM1P_1 XM1N_1 XM1N_2 XM1P_2 XM1P_3 XM1N_3 XM1N_4 XM1P_4 XM1_D2 TP1 TP2} \
    {TAIL CH1_TAIL DP CH1_DP DN CH1_DN VSS CH1_VSS} {INP CH2_INP INN CH2_INN}

# Place the NMOS cascodes
set y_casc [expr {[track_y CH2_INN] + 4 * $pitch}]
device_row sg13_hv_nmos 4 1 $y_casc top {
    {XM3_D1 -7.5 VSS  VSS  VSS}
    {XM3P_1 -4.5 OUTP CASN DP}
    {XM3P_2 -1.5 OUTP CASN DP}
    {XM3N_2  1.5 DN   CASN OUTN}
    {XM3N_1  4.5 DN   CASN OUTN}
    {XM3_D2  7.5 VSS  VSS  VSS}
}
foreach {name x} {TC1 -10.0 TC2 10.0} {
    tap $name p $x $y_casc [expr {$y_casc + 4.0}]
    set nets($name) {VSS - VSS}
}
track CH2_DP DP [expr {$y_casc - $pitch}]
track CH2_DN DN [expr {$y_casc - $pitch}]
track CH2_OUTP OUTP [expr {$y_casc - 2 * $pitch}]
track CH2_OUTN OUTN [expr {$y_casc - 2 * $pitch}]
track CH2_VSSL VSS [expr {$y_casc - 3 * $pitch}]
track CH2_VSSR VSS [expr {$y_casc - 3 * $pitch}]
set y_gate [lindex $pins(XM3P_1,G) 1]
track CH3_CASN CASN [expr {$y_gate + $pitch}]
route_row {XM3_D1 XM3P_1 XM3P_2 TC1} {OUTP CH2_OUTP DP CH2_DP VSS CH2_VSSL} {CASN CH3_CASN}
route_row {XM3_D2 XM3N_1 XM3N_2 TC2} {OUTN CH2_OUTN DN CH2_DN VSS CH2_VSSR} {CASN CH3_CASN}

# Place the PMOS cascodes
set y_pcas [expr {[track_y CH3_CASN] + 5.0}]
device_row sg13_hv_pmos 8 1 $y_pcas top {
    {XM5_D1 -10.0 VDDA VDDA VDDA}
    {XM5P_1  -6.0 OUTP VBPC PP}
    {XM5P_2  -2.0 OUTP VBPC PP}
    {XM5N_2   2.0 PN   VBPC OUTN}
    {XM5N_1   6.0 PN   VBPC OUTN}
    {XM5_D2  10.0 VDDA VDDA VDDA}
}
foreach {name x} {TN1 -12.5 TN2 12.5} {
    tap $name n $x $y_pcas [expr {$y_pcas + 8.0}]
    set nets($name) {VDDA - VDDA}
}
track CH3_OUTP OUTP [expr {$y_pcas - $pitch}]
track CH3_OUTN OUTN [expr {$y_pcas - $pitch}]
track CH3_PP PP [expr {$y_pcas - 2 * $pitch}]
track CH3_PN PN [expr {$y_pcas - 2 * $pitch}]
track CH3_VDDAL VDDA [expr {$y_pcas - 3 * $pitch}]
track CH3_VDDAR VDDA [expr {$y_pcas - 3 * $pitch}]
set y_gate [lindex $pins(XM5P_1,G) 1]
track CH4_VBPC VBPC [expr {$y_gate + $pitch}]
route_row {XM5_D1 XM5P_1 XM5P_2 TN1} {OUTP CH3_OUTP PP CH3_PP VDDA CH3_VDDAL} {VBPC CH4_VBPC}
route_row {XM5_D2 XM5N_1 XM5N_2 TN2} {OUTN CH3_OUTN PN CH3_PN VDDA CH3_VDDAR} {VBPC CH4_VBPC}

# Place the PMOS sources with the cascode-bias source on the axis
set y_load [expr {[track_y CH4_VBPC] + 4 * $pitch}]
device_row sg13_hv_pmos 8 2 $y_load top {
    {XM7_D1 -15.0 VDDA VDDA VDDA}
    {XM7P_1 -10.0 VDDA VBP  PP}
    {XM7P_2  -5.0 VDDA VBP  PP}
    {XM7N_2   5.0 PN   VBP  VDDA}
    {XM7N_1  10.0 PN   VBP  VDDA}
    {XM7_D2  15.0 VDDA VDDA VDDA}
}
device_row sg13_hv_pmos 4 2 $y_load top {
    {XMCB 0 CASN VBP VDDA}
}
foreach {name x} {TN3 -17.5 TN4 17.5} {
    tap $name n $x $y_load [expr {$y_load + 8.0}]
    set nets($name) {VDDA - VDDA}
}
track CH4_PP PP [expr {$y_load - $pitch}]
track CH4_PN PN [expr {$y_load - $pitch}]
track CH4_VDDA VDDA [expr {$y_load - 2 * $pitch}]
track CH4_CASN CASN [expr {$y_load - 3 * $pitch}]
set y_gate [lindex $pins(XM7P_1,G) 1]
track CH5_VBP VBP [expr {$y_gate + $pitch}]
route_row {XM7_D1 XM7P_1 XM7P_2 XMCB XM7N_2 XM7N_1 XM7_D2 TN3 TN4} \
    {VDDA CH4_VDDA PP CH4_PP PN CH4_PN CASN CH4_CASN} {VBP CH5_VBP}

# Cover both PMOS rows with one n-well
rect nwell -18.6 [expr {$y_pcas - 1.0}] 18.6 [expr {$y_load + 9.0}]

# Join the core's tracks
spine  0.0 {CH1_CASN CH3_CASN CH4_CASN}
spine -4.75 {CH0_TAIL CH1_TAIL}
spine  4.75 {CH0_TAIL CH1_TAIL}
spine -3.0 {CH1_DP CH2_DP}
spine  3.0 {CH1_DN CH2_DN}
spine -4.0 {CH3_PP CH4_PP}
spine  4.0 {CH3_PN CH4_PN}
spine -17.5 {SW_VSS CH0_VSS CH1_VSS CH2_VSSL}
spine  17.5 {SW_VSS CH0_VSS CH1_VSS CH2_VSSR}
spine -19.5 {CH3_VDDAL CH4_VDDA}
spine  19.5 {CH3_VDDAR CH4_VDDA}

# Place the CMFB capacitors under the phase lines
set y_upper [expr {[track_y PRE] - 6.5}]
set y_lower [expr {$y_upper - 11.2}]
cap_pair XCCP XCCN 7 5.1 $y_upper
cap_pair XCRP XCRN 7 5.1 $y_lower
bottom_tab 0.0 [expr {$y_upper + 4.1}] [expr {$y_upper + 5.0}]
bottom_tab -1.1 [expr {$y_lower + 4.1}] [expr {$y_lower + 5.0}]
bottom_tab 1.1 [expr {$y_lower + 4.1}] [expr {$y_lower + 5.0}]
foreach side {-1 1} {
    top_exit [expr {$side * 8.4}] $y_upper [expr {$side * 11.0}]
    rect m4 [expr {$side * 11.0}] [expr {$y_upper - 0.19}] [expr {$side * 23.0}] [expr {$y_upper + 0.19}]
    via via3 [expr {$side * 23.0}] $y_upper
    top_exit [expr {$side * 8.4}] $y_lower [expr {$side * 12.5}]
}

# Place Cint, two units a side. TopMetal1 must keep 0.6 um from MIM, so the
# top plates leave through a 3 um gap between the units.
set y_cint [expr {[track_y SW_INP] + 4.0}]
set y_join [expr {$y_cint + 6.5}]
set y_fp [expr {$y_cint - 3.0}]
foreach {side first second} {-1 XCI1P XCI2P 1 XCI1N XCI2N} {
    set x [expr {$side * 32.5}]
    mim $second 10 $x $y_cint
    mim $first 10 $x [expr {$y_cint + 13.0}]
    rect m5 [expr {$x - 5.6}] [expr {$y_cint - 5.6}] [expr {$x + 5.6}] [expr {$y_cint + 18.6}]
    rect m6 [expr {$x - 4.8}] [expr {$y_cint + 4.0}] [expr {$x + 4.8}] [expr {$y_cint + 9.0}]
    top_exit [expr {$side * 27.7}] $y_join [expr {$side * 21.0}]
    stack [expr {$side * 21.0}] $y_join m3 m4
    rect m5 [expr {$side * 27.0}] [expr {$y_fp - 0.5}] [expr {$side * 24.5}] [expr {$y_fp + 0.5}]
    stack [expr {$side * 25.0}] $y_fp m3 m5
}

# Join switches, capacitors and core
spine -21.0 {SW_INP CH2_INP}
spine  21.0 {SW_INN CH2_INN}

# Give the pair's INN track the mirror extent of its INP track
reach CH2_INN -10.5
spine -23.0 {SW_OUTP CH2_OUTP CH3_OUTP} $y_upper
spine  23.0 {SW_OUTN CH2_OUTN CH3_OUTN} $y_upper
spine -25.0 {SW_FP} $y_fp
spine  25.0 {SW_FN} $y_fp
spine -12.5 {SW_RP} $y_lower
spine  12.5 {SW_RN} $y_lower
spine  0.0 {CH1_CMFB SW_CMFB} [expr {$y_upper + 5.0}]
spine -1.1 {SW_CMS} [expr {$y_lower + 5.0}]
spine  1.1 {SW_CMS} [expr {$y_lower + 5.0}]
draw_tracks

# Label the ports in schematic order, then the inner nets
foreach id {CH4_VDDA CH0_VSS CH2_INP CH2_INN SW_OUTP SW_OUTN PH1 PH2 PH2D RST1 SW_VBN} {
    label_track $id 1
}
rect m2 -5.3 [expr {[track_y SW_FP] - 0.3}] -4.7 [expr {[track_y SW_FP] + 0.3}]
place_label VBNC m2 -5.0 [track_y SW_FP] 1
foreach id {CH5_VBP CH4_VBPC SW_VCM PRE} {label_track $id 1}
foreach id {CH0_TAIL CH1_CMFB CH1_CASN CH1_DP CH1_DN CH3_PP CH3_PN SW_RP SW_RN SW_CMS SW_FP SW_FN} {
    label_track $id
}
gds write $cell.gds
puts "integrator1: wrote $cell.gds"
quit -noprompt
