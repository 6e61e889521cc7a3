# I_cal mirror layout

source [file join [file dirname [file normalize [info script]]] finish.tcl]
source [file join [file dirname [file normalize [info script]]] draw.tcl]

# Work in a folder of its own, since the cells of another block's run would be read in place of new ones
set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out/ifc_ical
cd $out/ifc_ical

# Clear cells of an earlier run, which Magic would read in place of new ones
foreach old [glob -nocomplain *.mag *.gds] {file delete $old}
load ifc_ical -silent
drc off
snap internal

# Drawing helpers, all in um
proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc patch {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# Stack vias from metal lo up to metal hi
proc stack {x y lo hi} {
    for {set m $lo} {$m <= $hi} {incr m} {
        switch $m {
            1 - 2 {patch metal$m $x $y 0.31 0.52}
            3 - 4 {patch metal$m $x $y 0.52 0.52}
            5 {patch metal5 $x $y 1.5 1.5}
            6 {patch metal6 $x $y 2.0 2.0}
        }
    }
    for {set m $lo} {$m < $hi} {incr m} {
        patch via$m $x $y [expr {$m == 5 ? 0.62 : 0.29}] [expr {$m == 5 ? 0.62 : 0.29}]
    }
}

# Place a generator cell with its lower left corner at x y
proc place {name device x y args} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    magic::gencell sg13g2::$device $name {*}$args
}

proc place_copy {name def x y orient} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    if {$orient == 0} {getcell $def} else {getcell $def $orient}
    identify $name
}

proc bounds {name} {
    select cell $name
    set b [box values]
    select clear
    return $b
}


# Place of a generator's port label, at its lower left corner to stay on
# the 5 nm grid. findlabel falls back to the whole
# cell when the label is missing, so a wide answer is an error.
proc pin {name label} {
    findlabel $name/$label
    lassign [box values] x1 y1 x2 y2
    if {$x2 - $x1 > 0.05} {error "no label $label in $name"}
    return [list $x1 $y1]
}

proc label_port {name layer x y} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c $layer
    select area label
    port make
    select clear
}

# Net tracks on metal3, one bundle below each row of small devices
set bands {
    1 {y 122.0 row 133.0 nets {vss vdd ibias nref ndiode vbn vbl vpa sense}}
    2 {y 142.0 row 157.5 nets {vss vdd nout vbn vbl cal cal_b nsteer nsg vsp bl}}
}
set band 1
set track_pitch 1.2
set track_x1 36.5

proc track_y {net} {
    global bands band track_pitch
    set k [lsearch [dict get $bands $band nets] $net]
    if {$k < 0} {error "no track for $net in band $band"}
    return [expr {[dict get $bands $band y] + $k * $track_pitch}]
}

# Drop a pad down to its net track on metal2. A shift of 0.05 um moves the
# 0.2 um wire to one edge of its via, which keeps a source or drain wire
# 0.21 um clear of the gate via beside it.
proc drop {x y net lo {shift 0}} {
    set ty [track_y $net]
    set wx [expr {$x + $shift}]
    stack $x $y $lo 2
    rect metal2 [expr {$wx - 0.1}] $ty [expr {$wx + 0.1}] $y
    stack $wx $ty 2 3
}

# Any Tcl error must fail the make target, which Magic's own exit status would hide
if {[catch {

# Mirror units
# Every unit is one stack of ten 4u/10u segments on one gate. The inner
# diffusions keep the generator's contacts and stay unconnected.
set unit_args {w 4 l 10 nf 10 m 1 guard 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0}
set pitch 6.0
set unit_w 4.74
set unit_h 104.1
set rows {{0.0 {dummy d o o d dummy}} {110.0 {dummy o d d o dummy}}}
set array_w [expr {5 * $pitch + $unit_w}]

# Vertical metal4 risers beside the array
set riser_x [dict create vbn 37.0 ndiode 38.5 nout 40.0 vss 41.5]
set riser_y1 -2.3
set riser_y2 217.6

# Create the unit once, then place rotated copies so that every drain faces up
place unit_proto sg13_lv_nmos 0 0 {*}$unit_args
set unit_def [instance list celldef unit_proto]
select cell unit_proto
delete

set unit_count 0
foreach row $rows {
    lassign $row y0 pattern
    set column 0
    foreach kind $pattern {
        incr unit_count
        set x0 [expr {$column * $pitch}]
        set name "unit$unit_count"
        place_copy $name $unit_def $x0 $y0 90
        lassign [pin $name D0] dx dy
        if {abs($dy - ($y0 + $unit_h - 0.15)) > 0.02} {error "$name drain is not at the top ($dx $dy)"}
        set xc [expr {$x0 + $unit_w / 2.0}]
        set bar_left [expr {$x0 + 0.15}]
        set bar_right [expr {$x0 + $unit_w - 0.15}]

        if {$kind eq "dummy"} {
            # Tie drain, gate bars and source of a dummy to the rail
            rect metal1 [expr {$x0 + 0.07}] [expr {$y0 + $unit_h - 0.28}] [expr {$x0 + $unit_w - 0.07}] [expr {$y0 + $unit_h + 0.4}]
            rect metal1 [expr {$x0 + 0.07}] [expr {$y0 - 1.5}] [expr {$x0 + $unit_w - 0.07}] [expr {$y0 + 0.28}]
        } else {
            # Source down to the rail
            rect metal1 [expr {$xc - 1.5}] [expr {$y0 - 1.5}] [expr {$xc + 1.5}] [expr {$y0 + 0.28}]

            # Drain stub, the same for diode and output units, with its via on its own track
            rect metal1 [expr {$xc - 0.5}] [expr {$y0 + $unit_h - 0.28}] [expr {$xc + 0.5}] [expr {$y0 + 107.35}]
            if {$kind eq "d"} {
                stack $xc [expr {$y0 + 105.5}] 1 2
            } else {
                stack $xc [expr {$y0 + 106.9}] 1 2
            }

            # Both gate bars onto the vbn strap
            stack $bar_left [expr {$y0 + 46.86}] 1 2
            stack $bar_right [expr {$y0 + 46.86}] 1 2
        }
        incr column
    }

    # Drain tracks and gate strap on metal2, up to their risers
    rect metal2 -0.2 [expr {$y0 + 105.2}] [expr {[dict get $riser_x ndiode] + 0.3}] [expr {$y0 + 105.8}]
    stack [dict get $riser_x ndiode] [expr {$y0 + 105.5}] 2 4
    rect metal2 -0.2 [expr {$y0 + 106.6}] [expr {[dict get $riser_x nout] + 0.3}] [expr {$y0 + 107.2}]
    stack [dict get $riser_x nout] [expr {$y0 + 106.9}] 2 4
    rect metal2 -0.2 [expr {$y0 + 46.61}] [expr {[dict get $riser_x vbn] + 0.3}] [expr {$y0 + 47.11}]
    stack [dict get $riser_x vbn] [expr {$y0 + 46.86}] 2 4

    # Substrate tie and source rail under the row
    rect metal1 -0.3 [expr {$y0 - 2.2}] [expr {[dict get $riser_x vss] + 0.3}] [expr {$y0 - 1.0}]
    rect psd -0.3 [expr {$y0 - 2.3}] [expr {$array_w + 0.3}] [expr {$y0 - 0.9}]
    rect psc -0.2 [expr {$y0 - 2.2}] [expr {$array_w + 0.2}] [expr {$y0 - 1.0}]
    stack [dict get $riser_x vss] [expr {$y0 - 1.6}] 1 4

    # A tie up every gap between units, from the row's tie to the top of
    # the stacks, since no part of a 104 um stack may lie more than 20 um from a
    # substrate tie (LU.b). The 1.26 um gap holds a 0.4 um strip 0.43 um
    # clear of the gate poly on either side.
    for {set k 1} {$k < [llength $pattern]} {incr k} {
        set gx [expr {$k * $pitch - ($pitch - $unit_w) / 2.0}]
        rect psd [expr {$gx - 0.2}] [expr {$y0 - 1.0}] [expr {$gx + 0.2}] [expr {$y0 + $unit_h}]
        rect psc [expr {$gx - 0.1}] [expr {$y0 - 1.0}] [expr {$gx + 0.1}] [expr {$y0 + $unit_h - 0.1}]
        rect metal1 [expr {$gx - 0.2}] [expr {$y0 - 1.1}] [expr {$gx + 0.2}] [expr {$y0 + $unit_h}]
    }
}

dict for {net x} $riser_x {
    rect metal4 [expr {$x - 0.3}] $riser_y1 [expr {$x + 0.3}] $riser_y2
}

# Loop zero capacitor, four plates in a square with their bottom plates on vss
set cap_x 47.0
set cap_pitch 58.7
place cz_proto cap_cmim 0 0 w 56.5 l 56.5 wmax 120 lmax 120
set cap_def [instance list celldef cz_proto]
select cell cz_proto
delete
set cap_names {}
foreach {column row} {0 0 1 0 0 1 1 1} {
    set name "cz[expr {[llength $cap_names] + 1}]"
    place_copy $name $cap_def [expr {$cap_x + $column * $cap_pitch}] [expr {$row * $cap_pitch}] 0
    lappend cap_names $name
}
lassign [bounds cz1] cx1 cy1 cx2 cy2
lassign [bounds cz4] - - cx4 cy4
set cap_size [expr {$cx2 - $cx1}]

# Fill the gaps between bottom plates and tie them to the vss riser
rect metal5 $cx2 $cy1 [expr {$cx1 + $cap_pitch}] $cy4
rect metal5 $cx1 $cy2 $cx4 [expr {$cy1 + $cap_pitch}]
rect metal5 [expr {[dict get $riser_x vss] - 0.5}] 85.0 [expr {$cx1 + 1.0}] 87.0
stack [dict get $riser_x vss] 86.0 4 5

# Strap the top plates on TopMetal1
set plate_c1 [expr {$cx1 + $cap_size / 2.0}]
set plate_c2 [expr {$plate_c1 + $cap_pitch}]
set plate_r1 [expr {$cy1 + $cap_size / 2.0}]
set plate_r2 [expr {$plate_r1 + $cap_pitch}]
foreach y [list $plate_r1 $plate_r2] {
    rect metal6 [expr {$plate_c1 - 1.0}] [expr {$y - 1.0}] [expr {$plate_c2 + 1.0}] [expr {$y + 1.0}]
}
foreach x [list $plate_c1 $plate_c2] {
    rect metal6 [expr {$x - 1.0}] [expr {$plate_r1 - 1.0}] [expr {$x + 1.0}] [expr {$plate_r2 + 1.0}]
}

# Loop zero resistor, two upright segments in series between the risers and
# the capacitor, joined at the top, since the whole length is taller than the array
set res_x 43.5
set res_pitch 2.5
set res_y [expr {$plate_r1 - 0.15}]
place rz1 rhigh $res_x $res_y w 0.5 l 138 guard 0 bar 0 vias 0
place_copy rz2 [instance list celldef rz1] [expr {$res_x + $res_pitch}] $res_y 0

# Ends of a segment, the lower one first
proc res_ends {name} {
    lassign [pin $name R1] ax ay
    lassign [pin $name R2] bx by
    if {$ay < $by} {return [list $ax $ay $bx $by]}
    return [list $bx $by $ax $ay]
}
lassign [res_ends rz1] zx zy top1x top1y
lassign [res_ends rz2] rx ry top2x top2y
rect metal1 [expr {$top1x - 0.2}] [expr {$top1y - 0.15}] [expr {$top2x + 0.2}] [expr {$top2y + 0.15}]

# Resistor to the top plates on TopMetal1
stack $zx $zy 1 6
rect metal6 [expr {$zx - 1.0}] [expr {$zy - 1.0}] [expr {$plate_c1 + 1.0}] [expr {$zy + 1.0}]
drop $rx $ry nref 1

# Small devices in two rows above their tracks, gates at the bottom
set rows_small {
    1 {
        cg     sg13_lv_pmos {w 2 l 1 nf 1}     {S ibias D nref G vss B ibias}
        rep    sg13_lv_nmos {w 2 l 0.5 nf 1}   {S ndiode D nref G vdd B vss}
        amp_b  sg13_lv_nmos {w 2 l 10 nf 2}    {left vss right vpa G sense B vss}
        amp_a  sg13_lv_nmos {w 2 l 10 nf 2}    {left vss right vbn G vbl B vss}
        amp_pb sg13_lv_pmos {w 1 l 10 nf 2}    {left vdd right vpa G vpa B vdd}
        amp_pa sg13_lv_pmos {w 1 l 10 nf 2}    {left vdd right vbn G vpa B vdd}
    }
    2 {
        cal    sg13_lv_nmos {w 2 l 0.5 nf 1}   {S bl D nout G cal B vss}
        steer  sg13_lv_nmos {w 2 l 0.5 nf 1}   {S nsteer D nout G cal_b B vss}
        cal_n  sg13_lv_nmos {w 0.3 l 0.13 nf 1} {S vss D cal_b G cal B vss}
        cal_p  sg13_lv_pmos {w 0.5 l 0.13 nf 1} {S vdd D cal_b G cal B vdd}
        sr     sg13_lv_nmos {w 1 l 1 nf 1}     {S vbl D nsg G nsg B vss}
        sf     sg13_lv_nmos {w 3 l 1 nf 1}     {S nsteer D vdd G nsg B vss}
        spd    sg13_lv_pmos {w 1 l 2 nf 1}     {S vdd D vsp G vsp B vdd}
        spm    sg13_lv_pmos {w 1 l 2 nf 1}     {S vdd D nsg G vsp B vdd}
        sk1    sg13_lv_nmos {w 1 l 10 nf 4}    {left vss right vsp G vbn B vss}
        sk2    sg13_lv_nmos {w 1 l 10 nf 4}    {left vss right nsteer G vbn B vss}
    }
}
set made [dict create]
set device_right 0
foreach {band small} $rows_small {
    set device_y [dict get $bands $band row]
    set device_x 50.0
    foreach {name device size nets} $small {
        lassign [place_small $name $device $size $nets $device_x $device_y drop made] bx1 by1 bx2 by2
        set device_x [expr {$bx2 + 4.0}]
        set device_right [expr {max($device_right, $bx2)}]
    }
}

# Net tracks, tied to the array risers
set track_x2 [expr {$device_right + 3.5}]
dict for {band spec} $bands {
    foreach net [dict get $spec nets] {
        set y [track_y $net]
        rect metal3 $track_x1 [expr {$y - 0.25}] $track_x2 [expr {$y + 0.25}]
        if {[dict exists $riser_x $net]} {
            stack [dict get $riser_x $net] $y 3 4
        }
    }
}

# Join the two bundles where a net has no riser
foreach {net x} [list vdd [expr {$track_x2 - 1.0}] vbl [expr {$track_x2 - 2.5}]] {
    set band 1
    set y1 [track_y $net]
    set band 2
    set y2 [track_y $net]
    stack $x $y1 3 4
    stack $x $y2 3 4
    rect metal4 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
}

# Ports on the metal3 tracks
foreach {band net} {1 vdd 1 vss 1 ibias 1 vbn 1 vbl 1 nref 1 sense 2 bl 2 cal} {
    label_port $net metal3 [expr {$track_x2 - 0.3}] [track_y $net]
}

} message]} {
    puts "ifc_ical: $message"
    exit 2
}

finish ifc_ical ../ifc_ical.gds
