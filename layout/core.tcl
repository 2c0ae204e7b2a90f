# Ardenz bipolar core layout

# Lengths are in um. Unit columns run left to right at x = 0, 7.5, ... 60, the
# current flows up from the sources to the HBT row, and every instance keeps its
# schematic name.
set cell core
set pitch 0.9
set column 7.5
set track_width 0.38
set pad 0.38
set stub_width 0.26

drc off
random seed 1

# Read the kit's npn13G2 as drawn, because Magic's own generator gives GDS
# that the DRC deck refuses
gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds

load $cell
box 0 0 0 0
snap internal

# Share the drawing helpers with the other layouts
source [file join [file dirname [info script]] procs.tcl]

# Place a MIM capacitor centred on x, y. The generator clips a side to 30 um
# unless its limits are raised, though the DRC deck allows 75 um.
proc mim {name size x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::cap_cmim $name w $size l $size wmax $size lmax $size
    findlabel $name/C1
    set c [box values]
    select cell $name
    shift [expr {$x - [lindex $c 0]}] [expr {$y - [lindex $c 1]}]
    select clear
}

# Place the kit's npn13G2 with its emitter on x, y, mirrored if asked.
# C and B leave on one side through a Metal1 bar, the emitter rises on Metal2.
proc npn {name x y side {mirrored 0}} {
    global pins
    box values ${x}um ${y}um ${x}um ${y}um
    getcell npn13G2
    identify $name
    if {$mirrored} {sideways}
    findlabel $name/E
    set e [box values]
    select cell $name
    shift [expr {$x - [lindex $e 0]}] [expr {$y - [lindex $e 1] - 0.005}]
    select clear
    set xb [expr {$x + $side * 0.78}]
    rect m1 [expr {$xb - 0.13}] [expr {$y - 1.26}] [expr {$xb + 0.13}] [expr {$y + 1.25}]
    set pins($name,B) [list $xb [expr {$y - 1.14}]]
    set pins($name,E) [list $x $y]
}

# Join the tracks of one net with a vertical metal3 spine, reaching also to any
# further heights given
proc spine {x ids args} {
    global track_width
    set ys $args
    foreach id $ids {
        lappend ys [track_y $id]
        via via2 $x [track_y $id]
        reach $id $x
    }
    set ys [lsort -real $ys]
    set h [expr {$track_width / 2.0}]
    rect m3 [expr {$x - $h}] [lindex $ys 0] [expr {$x + $h}] [lindex $ys end]
}

# Label a track just right of its left end, off the via there
proc label_track {id {is_port 0}} {
    global tracks
    lassign $tracks($id) net y xs
    place_label $net m2 [expr {[lindex [lsort -real $xs] 0] + 0.6}] $y $is_port
}

# Tie a dummy's gate, drain and source together
proc tie_dummy {name} {
    global pins stub_width
    set h [expr {$stub_width / 2.0}]
    lassign $pins($name,L) xl yl
    lassign $pins($name,R) xr
    lassign $pins($name,G) xg yg
    if {$yg > $yl} {set edge [expr {$yg + 0.13}]} else {set edge [expr {$yg - 0.13}]}
    rect m1 [expr {$xl - $h}] $yl [expr {$xr + $h}] $edge
}

# Join two pins in one column with a Metal1 strap that bends out by dx, clear of the gate contacts
proc strap {from to dx} {
    global pins stub_width
    set h [expr {$stub_width / 2.0}]
    lassign $pins($from) x1 y1
    lassign $pins($to) x2 y2
    set xs [expr {$x1 + $dx}]
    rect m1 $x1 [expr {$y1 - $h}] $xs [expr {$y1 + $h}]
    rect m1 [expr {$xs - $h}] $y1 [expr {$xs + $h}] $y2
    rect m1 $x2 [expr {$y2 - $h}] $xs [expr {$y2 + $h}]
}

# Centre x of each item laid side by side with a fixed gap between them,
# each item given as name and length
proc side_by_side {x gap items} {
    set out {}
    set previous ""
    foreach item $items {
        lassign $item name length
        if {$previous ne ""} {set x [expr {$x + $previous / 2.0 + $gap + $length / 2.0}]}
        lappend out $name $x
        set previous $length
    }
    return $out
}

# Bring a capacitor's top plate out on TopMetal1 to the left and down to a Metal4 run
proc top_exit {x_edge y x} {
    rect m6 $x_edge [expr {$y - 0.85}] $x [expr {$y + 0.85}]
    stack $x $y m4 m6
}

proc m4_run {x_spine x_exit y} {
    global track_width
    set h [expr {$track_width / 2.0}]
    rect m4 $x_spine [expr {$y - $h}] $x_exit [expr {$y + $h}]
    via via3 $x_spine $y
}

# Place the unit sources with the single source at the centroid of the five
set y_min -1.0
track C0_VDDA VDDA 0.0
set y_source 1.2
set units {
    {MSDUM1 VDDA VDDA  VDDA VDDA}
    {MPF1   SF1  DF1   MPCF1 NB}
    {MPF2   SF2  DF2   MPCF2 NB}
    {MPU    SU   DU    MPCU  NA}
    {MPF3   SF3  DF3   MPCF3 NB}
    {MPF4   SF4  DF4   MPCF4 NB}
    {MPF5   SF5  DF5   MPCF5 NB}
    {MPD    SD   VDUM  MPCD  -}
    {MSDUM2 VDDA VDDA  VDDA VDDA}
}
set k 0
set source_names {}
foreach unit $units {
    lassign $unit name source drain cascode
    set x($name) [expr {$k * $column}]
    if {$source eq "VDDA"} {set entry [list $name $x($name) VDDA VDDA VDDA]} else {
        set entry [list $name $x($name) VDDA VBP $source]
    }
    device_row sg13_hv_pmos 8 2 $y_source top [list $entry]
    lappend source_names $name
    incr k
}
set y_gate [lindex $pins(MPU,G) 1]
track C1_VBP VBP [expr {$y_gate + $pitch}]
track C1_VBPC VBPC [expr {$y_gate + 2 * $pitch}]

# Place each cascode above its source, gate down so that its drain leaves upwards
set y_cascode [expr {[track_y C1_VBPC] + $pitch + 0.22}]
set cascode_names {}
foreach unit $units {
    lassign $unit name source drain cascode
    if {$source eq "VDDA"} {
        regsub SDUM $name CDUM cascode
        set entry [list $cascode $x($name) VDDA VDDA VDDA]
    } else {
        set entry [list $cascode $x($name) $drain VBPC $source]
    }
    device_row sg13_hv_pmos 8 1 $y_cascode bottom [list $entry]
    lappend cascode_names $cascode
    strap $name,R $cascode,R 0.6
}

# Tap the source well at both ends and in the middle
set y_well_top [expr {$y_cascode + 8.0}]
foreach {name x_tap} {TW1 -3.2 TW2 26.25 TW3 63.2} {
    tap $name n $x_tap $y_source $y_well_top
    set nets($name) {VDDA - VDDA}
}
route_row [concat $source_names TW1 TW2 TW3] {VDDA C0_VDDA} {VBP C1_VBP}
route_row $cascode_names {} {VBPC C1_VBPC}
rect nwell -4.2 [expr {$y_source - 0.7}] 64.2 [expr {$y_well_top + 0.62}]

# Place the steering pairs above the cascode drains, A and B mirrored about a
# well tap on the drain, each pair in its own well
set y_steer [expr {$y_well_top + 0.62 + 1.9 + 0.62}]
track C2_GA GA [expr {$y_steer - 0.22 - 2 * $pitch}]
track C2_GB GB [expr {$y_steer - 0.22 - $pitch}]
track C3_NA NA [expr {$y_steer + 2.0 + $pitch}]
track C3_NB NB [expr {$y_steer + 2.0 + 2 * $pitch}]
track C3_VDUM VDUM [expr {$y_steer + 2.0 + 3 * $pitch}]
set steer_names {}
foreach unit $units {
    lassign $unit name source drain cascode here
    if {![string match N? $here]} continue
    set x_tap [lindex $pins($cascode,L) 0]
    regsub {^MP} $name {} unit_name
    if {$here eq "NA"} {set other NB} else {set other NA}
    device_row sg13_hv_pmos 2 0.5 $y_steer bottom [list \
        [list MS${unit_name}A [expr {$x_tap - 1.6}] $here GA $drain] \
        [list MS${unit_name}B [expr {$x_tap + 1.6}] $drain GB $other]]
    tap T$unit_name n $x_tap $y_steer [expr {$y_steer + 2.0}]
    set y_pin [lindex $pins(MS${unit_name}A,R) 1]
    rect m1 [lindex $pins(MS${unit_name}A,R) 0] [expr {$y_pin - 0.13}] \
        [lindex $pins(MS${unit_name}B,L) 0] [expr {$y_pin + 0.13}]
    rect m1 [expr {$x_tap - 0.13}] [lindex $pins($cascode,L) 1] [expr {$x_tap + 0.13}] $y_pin
    rect nwell [expr {$x_tap - 2.81}] [expr {$y_steer - 0.62}] [expr {$x_tap + 2.81}] [expr {$y_steer + 2.62}]
    lappend steer_names MS${unit_name}A MS${unit_name}B
}
route_row $steer_names {NA C3_NA NB C3_NB} {GA C2_GA GB C2_GB}
stub MPCD L C3_VDUM

# Place QA, QB and QD with a dummy at each end, QB mirrored onto QA.
# The side bars keep every C3 stub clear of the steering drains below.
set y_hbt [expr {[track_y C3_VDUM] + 2.1}]
set hbts {
    {QDUM1 10.58 -1 0 VSS}
    {QA    18.08 -1 0 NA}
    {QB    25.58  1 1 NB}
    {QD    33.08 -1 0 VDUM}
    {QDUM2 40.58  1 1 VSS}
}
set y_strap [expr {$y_hbt + 4.8}]
track HB_VSS VSS $y_strap
foreach hbt $hbts {
    lassign $hbt name x_hbt side mirrored net
    npn $name $x_hbt $y_hbt $side $mirrored
    rect m2 [expr {$x_hbt - 0.3}] $y_hbt [expr {$x_hbt + 0.3}] [expr {$y_strap + 0.6}]
    reach HB_VSS $x_hbt
    if {$net eq "VSS"} {
        via via1 $x_hbt [expr {$y_hbt + 1.2}]
    } else {
        stub $name B C3_$net
    }
}

# Return the emitters of the row on one wide strap
foreach {name x_tap} {TH1 6.08 TH2 45.08} {
    tap $name p $x_tap [expr {$y_hbt - 2.0}] [expr {$y_hbt + 2.0}]
    stub $name L HB_VSS
}
rect m2 6.08 [expr {$y_strap - 0.6}] 45.08 [expr {$y_strap + 0.6}]

# Stack the NMOS row's source and drain tracks above the strap
set k 1
foreach net {VSS VBEH VBEL NA NB VDUM ENB GA GB SWB SWD SWDB} {
    track C4_$net $net [expr {$y_strap + 0.6 + $pitch * $k}]
    incr k
}
set y_nmos [expr {[track_y C4_SWDB] + $pitch}]

# Place the sense switches and clamps, then the gate drivers with the EN inverter
set nmos_items {
    {TN1 0.6} {MLA 0.45} {MLB 0.45} {MHA 0.45} {MHB 0.45} {MDL 2} {MDH 2} {MDD 2} {TN2 0.6}
    {MNI 1} {MNW1 1} {MNW2 16} {MNW3 1} {MNA1 4} {MNA2 4} {TN3 0.6} {MNB1 4} {MNB2 4} {TN4 0.6}
}
array set nmos_x [side_by_side -3.2 2.2 $nmos_items]
array set nmos_devices {
    MLA  {2 0.45 NA GB VBEL}
    MLB  {2 0.45 VBEL GA NB}
    MHA  {2 0.45 NB GB VBEH}
    MHB  {2 0.45 VBEH GA NA}
    MDL  {0.5 2 VBEL ENB VSS}
    MDH  {0.5 2 VBEH ENB VSS}
    MDD  {0.5 2 VDUM ENB VSS}
    MNI  {0.5 1 ENB EN VSS}
    MNW1 {0.5 1 SWB SWAP VSS}
    MNW2 {0.5 16 SWD SWB VSS}
    MNW3 {0.5 1 SWDB SWD VSS}
    MNA1 {0.5 4 GA SWB VSS}
    MNA2 {0.5 4 VSS SWDB GA}
    MNB1 {0.5 4 GB SWAP VSS}
    MNB2 {0.5 4 VSS SWD GB}
}
set nmos_names {}
foreach item $nmos_items {
    set name [lindex $item 0]
    if {[string match TN? $name]} {
        tap $name p $nmos_x($name) $y_nmos [expr {$y_nmos + 2.0}]
        set nets($name) {VSS - VSS}
    } else {
        lassign $nmos_devices($name) w l left g right
        device_row sg13_hv_nmos $w $l $y_nmos top [list [list $name $nmos_x($name) $left $g $right]]
    }
    lappend nmos_names $name
}

# Share the gate tracks between the NMOS row and the PMOS drivers above it
set k 1
foreach net {ENB GA GB EN SWAP SWB SWD SWDB} {
    track C5_$net $net [expr {$y_nmos + 2.22 + $pitch * $k}]
    incr k
}
set c4 {}
foreach net {VSS VBEH VBEL NA NB VDUM ENB GA GB SWB SWD SWDB} {lappend c4 $net C4_$net}
set c5 {}
foreach net {ENB GA GB EN SWAP SWB SWD SWDB} {lappend c5 $net C5_$net}
route_row $nmos_names $c4 $c5

# Place each driver PMOS above the NMOS that shares its gate
set y_pmos [expr {[track_y C5_SWDB] + $pitch + 0.22}]
array set pmos_devices {
    MPI  {MNI  1 ENB EN VDDA}
    MPW1 {MNW1 1 SWB SWAP VDDA}
    MPW2 {MNW2 8 SWD SWB VDDA}
    MPW3 {MNW3 1 SWDB SWD VDDA}
    MPA1 {MNA1 2 GAX SWB VDDA}
    MPA2 {MNA2 2 GA SWDB GAX}
    MPB1 {MNB1 2 GBX SWAP VDDA}
    MPB2 {MNB2 2 GB SWD GBX}
}
set pmos_names {}
foreach name {MPI MPW1 MPW2 MPW3 MPA1 MPA2 MPB1 MPB2} {
    lassign $pmos_devices($name) below l left g right
    device_row sg13_hv_pmos 0.5 $l $y_pmos bottom [list [list $name $nmos_x($below) $left $g $right]]
    lappend pmos_names $name
}

# Tap the driver well at both ends and beside the long MPW2, which keeps
# every P+ diffusion within 20 um of a tie
set x_first [expr {$nmos_x(MNI) - 2.5}]
set x_last [expr {$nmos_x(MNB2) + 4.0}]
set x_before [expr {$nmos_x(MNW2) - 5.5}]
set x_after [expr {$nmos_x(MNW2) + 5.5}]
foreach {name x_tap} [list TP1 $x_first TP2 $x_before TP3 $x_after TP4 $nmos_x(TN3) TP5 $x_last] {
    tap $name n $x_tap [expr {$y_pmos - 0.25}] [expr {$y_pmos + 0.75}]
    set nets($name) {VDDA - VDDA}
    lappend pmos_names $name
}
rect nwell [expr {$x_first - 1.0}] [expr {$y_pmos - 1.25}] [expr {$x_last + 1.0}] [expr {$y_pmos + 1.75}]
set k 1
foreach net {VDDA ENB GA GB GAX GBX SWB SWD SWDB} {
    track C6_$net $net [expr {$y_pmos + 0.75 + $pitch * $k}]
    incr k
}
set c6 {}
foreach net {VDDA ENB GA GB GAX GBX SWB SWD SWDB} {lappend c6 $net C6_$net}
route_row $pmos_names $c6 $c5

# Place the decoupling capacitors in two columns right of the spines, bottom
# plates joined on Metal5. The plates sit 0.6 um apart, because abutting plates
# leave the top plates 1.6 um apart, under TopMetal1's 1.64 um spacing.
set x_inner [expr {$x_last + 2.0}]
set x_bank [expr {$x_inner + 8 * $pitch + 1.0}]
set x_plates [expr {$x_bank + 8 * $pitch + 4.5}]
set x_second [expr {$x_plates + 37.2 + 5.0}]
set caps [list \
    CDH 36 [expr {$x_plates + 18.6}] [expr {$y_min + 18.6}] $x_plates \
    CDL 36 [expr {$x_plates + 18.6}] [expr {$y_min + 56.4}] $x_plates \
    CDD 25 [expr {$x_second + 13.1}] [expr {$y_min + 13.1}] $x_second \
    CNA 11.4 [expr {$x_second + 6.3}] [expr {$y_min + 33.1}] $x_second \
    CNB 11.4 [expr {$x_second + 6.3}] [expr {$y_min + 46.3}] $x_second]
foreach {name size x_cap y_cap x_left} $caps {
    set cap_name X$name
    mim $cap_name $size $x_cap $y_cap
    set x_exit($name) [expr {$x_left - 2.5}]
    set y_exit($name) $y_cap
    top_exit [expr {$x_cap - $size / 2.0 + 0.2}] $y_cap $x_exit($name)
}
rect m5 $x_plates $y_min [expr {$x_plates + 37.2}] [expr {$y_min + 75.0}]
rect m5 $x_second $y_min [expr {$x_second + 26.2}] [expr {$y_min + 52.6}]
rect m5 $x_plates $y_min [expr {$x_second + 26.2}] [expr {$y_min + 1.2}]

# Join the inner nets on spines right of the rows
set inner {
    NA   {C3_NA C4_NA}
    NB   {C3_NB C4_NB}
    GA   {C2_GA C4_GA C5_GA C6_GA}
    GB   {C2_GB C4_GB C5_GB C6_GB}
    ENB  {C4_ENB C5_ENB C6_ENB}
    SWB  {C4_SWB C5_SWB C6_SWB}
    SWD  {C4_SWD C5_SWD C6_SWD}
    SWDB {C4_SWDB C5_SWDB C6_SWDB}
}
set k 0
foreach {net ids} $inner {
    set x_spine($net) [expr {$x_inner + $k * $pitch}]
    set extra {}
    if {[info exists y_exit(C$net)]} {lappend extra $y_exit(C$net)}
    spine $x_spine($net) $ids {*}$extra
    incr k
}

# Run the ports down to the bottom edge in the order of the macro's wiring
set ports {
    VDDA {C0_VDDA C6_VDDA}
    VSS  {HB_VSS C4_VSS}
    EN   {C5_EN}
    SWAP {C5_SWAP}
    VBP  {C1_VBP}
    VBPC {C1_VBPC}
    VBEL {C4_VBEL}
    VBEH {C4_VBEH}
    VDUM {C3_VDUM C4_VDUM}
}
set port_caps {VBEL CDL VBEH CDH VDUM CDD}
set k 0
foreach {net ids} $ports {
    set x_spine($net) [expr {$x_bank + $k * $pitch}]
    set extra [list $y_min]
    if {[dict exists $port_caps $net]} {lappend extra $y_exit([dict get $port_caps $net])}
    spine $x_spine($net) $ids {*}$extra
    incr k
}

# Bring each top plate to its spine on Metal4
foreach {name net} {CDH VBEH CDL VBEL CDD VDUM CNA NA CNB NB} {
    m4_run $x_spine($net) $x_exit($name) $y_exit($name)
}

# Tie the bottom plates to the VSS spine
rect m5 [expr {$x_spine(VSS) - 0.6}] $y_min $x_plates [expr {$y_min + 1.2}]
stack $x_spine(VSS) [expr {$y_min + 0.6}] m3 m5
draw_tracks

# Label the ports, then the steered nets for probing
foreach net {VDDA VSS EN SWAP VBP VBPC VBEL VBEH VDUM} {
    place_label $net m3 $x_spine($net) [expr {$y_min + 0.2}] 1
}
foreach id {C3_NA C3_NB} {label_track $id}
gds write $cell.gds
puts "core: wrote $cell.gds"
quit -noprompt
