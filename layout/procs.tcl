# Ardenz layout helpers

# Set the box to a rectangle
proc boxto {x1 y1 x2 y2} {
    if {$x1 > $x2} {set t $x1; set x1 $x2; set x2 $t}
    if {$y1 > $y2} {set t $y1; set y1 $y2; set y2 $t}
    box values ${x1}um ${y1}um ${x2}um ${y2}um
}

proc rect {layer x1 y1 x2 y2} {
    boxto $x1 $y1 $x2 $y2
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Metal below and above each cut
array set cut_metals {
    via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5}
}

proc via {cut x y} {
    global cut_metals pad
    foreach metal $cut_metals($cut) {square $metal $x $y $pad}
    square $cut $x $y 0.26
}

# Stack cuts from one metal up to another
proc stack {x y from to} {
    set order {m1 m2 m3 m4 m5 m6}
    set cuts {via1 via2 via3 via4 via5}
    set i [lsearch $order $from]
    set j [lsearch $order $to]
    for {set k $i} {$k < $j} {incr k} {
        set cut [lindex $cuts $k]
        if {$cut eq "via5"} {
            # TopVia1 needs a wide landing and TopMetal1 a 1.64 um minimum width
            square m5 $x $y 1.2
            square m6 $x $y 1.8
            square via5 $x $y 0.9
        } else {
            via $cut $x $y
        }
    }
}

proc place_label {net layer x y {is_port 0}} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $net c $layer
    if {$is_port} {
        select area label
        port make
        select clear
    }
}

# Move the selection by dx, dy
proc shift {dx dy} {
    if {$dx > 0} {move e ${dx}um} elseif {$dx < 0} {move w [expr {-$dx}]um}
    if {$dy > 0} {move n ${dy}um} elseif {$dy < 0} {move s [expr {-$dy}]um}
}

# Place a transistor with its gate centred on x and its diffusion starting at y.
# The generator's own vias are left out because their pads break Metal2's minimum area.
proc mos {name model w l x y {gate top}} {
    global pins
    if {$gate eq "top"} {set contacts {topc 1 botc 0}} else {set contacts {topc 0 botc 1}}
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$model $name w $w l $l nf 1 m 1 guard 0 \
        viasrc 0 viadrn 0 viagate 0 {*}$contacts
    findlabel $name/G
    set gx [lindex [box values] 0]
    findlabel $name/D
    set dy [lindex [box values] 1]
    select cell $name
    shift [expr {$x - $gx}] [expr {$y - ($dy - $w / 2.0)}]
    select clear
    foreach {pin label} {L D R S G G} {
        findlabel $name/$label
        set pins($name,$pin) [lrange [box values] 0 1]
    }
}

# Declare a metal2 track, drawn once every pin and spine has reached it
proc track {id net y} {
    global tracks
    set tracks($id) [list $net $y {}]
}

proc track_y {id} {
    global tracks
    return [lindex $tracks($id) 1]
}

proc reach {id x} {
    global tracks
    lset tracks($id) 2 end+1 $x
}

# Drop a metal1 stub from a device pin onto a track
proc stub {name pin id} {
    global pins stub_width
    lassign $pins($name,$pin) x y
    set ty [track_y $id]
    set h [expr {$stub_width / 2.0}]
    rect m1 [expr {$x - $h}] $y [expr {$x + $h}] $ty
    via via1 $x $ty
    reach $id $x
}

proc draw_tracks {} {
    global tracks track_width pad
    foreach id [array names tracks] {
        lassign $tracks($id) net y xs
        if {[llength $xs] == 0} continue
        set xs [lsort -real $xs]
        set h [expr {$pad / 2.0}]
        set w [expr {$track_width / 2.0}]
        rect m2 [expr {[lindex $xs 0] - $h}] [expr {$y - $w}] [expr {[lindex $xs end] + $h}] [expr {$y + $w}]
    }
}

# Draw a substrate or well tap column with its pin at the centre
proc tap {name kind x y1 y2} {
    global pins
    if {$kind eq "p"} {set diff hvpsd; set cont hvpsc} else {set diff hvnsd; set cont hvnsc}
    rect $diff [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
    rect m1 [expr {$x - 0.2}] [expr {$y1 + 0.1}] [expr {$x + 0.2}] [expr {$y2 - 0.1}]
    rect $cont [expr {$x - 0.15}] [expr {$y1 + 0.15}] [expr {$x + 0.15}] [expr {$y2 - 0.15}]
    set pins($name,L) [list $x [expr {($y1 + $y2) / 2.0}]]
    set pins($name,R) $pins($name,L)
}

# Place a row of devices, each entry giving name, x and the nets of left pin, gate and right pin
proc device_row {model w l y gate entries} {
    global nets
    foreach entry $entries {
        lassign $entry name x left g right
        mos $name $model $w $l $x $y $gate
        set nets($name) [list $left $g $right]
    }
}

# Route every pin of a row onto the tracks named for its nets
proc route_row {names sd_tracks gate_tracks} {
    global nets
    foreach name $names {
        lassign $nets($name) left g right
        if {$left eq $g && $g eq $right} {tie_dummy $name}
        if {[dict exists $sd_tracks $left]} {stub $name L [dict get $sd_tracks $left]}
        if {[dict exists $sd_tracks $right]} {stub $name R [dict get $sd_tracks $right]}
        if {[dict exists $gate_tracks $g] && !($left eq $g && $g eq $right)} {
            stub $name G [dict get $gate_tracks $g]
        }
    }
}
