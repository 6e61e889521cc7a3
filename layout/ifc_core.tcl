# Integrate-and-fire core layout

source [file join [file dirname [file normalize [info script]]] finish.tcl]
source [file join [file dirname [file normalize [info script]]] draw.tcl]

# Work in a folder of its own, since another block's script clears build/layout
set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out/ifc_core
cd $out/ifc_core

# Device table
# Generator parameters, with w per finger. parts splits a device into equal
# parallel units for common-centroid placement, by fingers where they divide
# and by width otherwise. The schematic's S and D go to the even and odd
# diffusion stripes, so a two-finger device has S outside.
set devices {
    XMrst    sg13_lv_pmos {w 2.3 l 0.18 nf 10} 1 {S vr D vint G rst_gate B vdd}
    XMin     sg13_lv_pmos {w 4 l 0.2 nf 2}     2 {S tail_cmp D pre G vint B tail_cmp}
    XMref    sg13_lv_pmos {w 4 l 0.2 nf 2}     2 {S tail_cmp D dio G vref B tail_cmp}
    XMdio    sg13_lv_nmos {w 2 l 0.13 nf 1}    2 {S vss D dio G dio B vss}
    XMmir    sg13_lv_nmos {w 2 l 0.13 nf 1}    2 {S vss D pre G dio B vss}
    XMoff    sg13_lv_nmos {w 0.3 l 0.13 nf 1}  1 {S vss D pre G ana_en_b B vss}
    XMhold   sg13_lv_pmos {w 0.3 l 0.13 nf 1}  1 {S vdd D cmp_b G ana_en B vdd}
    XMinvn   sg13_lv_nmos {w 1 l 0.13 nf 1}    1 {S vss D cmp_b G pre B vss}
    XMinv_dio sg13_lv_pmos {w 0.5 l 0.13 nf 1} 1 {S vdd D i_inv G i_inv B vdd}
    XMinvp   sg13_lv_pmos {w 2 l 0.13 nf 1}    1 {S vdd D cmp_b G i_inv B vdd}
    XMen_p   sg13_lv_pmos {w 0.5 l 0.13 nf 1}  1 {S vdd D ana_en_b G ana_en B vdd}
    XMen_n   sg13_lv_nmos {w 0.3 l 0.13 nf 1}  1 {S vss D ana_en_b G ana_en B vss}
    XMq_p1   sg13_lv_pmos {w 1 l 0.13 nf 1}    1 {S vdd D q G cmp_b B vdd}
    XMq_p2   sg13_lv_pmos {w 0.5 l 0.13 nf 1}  1 {S vdd D q G qb B vdd}
    XMq_n1   sg13_lv_nmos {w 0.6 l 0.13 nf 1}  1 {S q_x D q G cmp_b B vss}
    XMq_n2   sg13_lv_nmos {w 0.6 l 0.13 nf 1}  1 {S vss D q_x G qb B vss}
    XMqb_p1  sg13_lv_pmos {w 0.3 l 0.13 nf 1}  1 {S vdd D qb G q B vdd}
    XMqb_p2  sg13_lv_pmos {w 0.3 l 0.13 nf 1}  1 {S vdd D qb G done_b B vdd}
    XMqb_p3  sg13_lv_pmos {w 0.3 l 0.13 nf 1}  1 {S vdd D qb G ana_en B vdd}
    XMqb_n1  sg13_lv_nmos {w 0.6 l 0.13 nf 1}  1 {S qb_x1 D qb G q B vss}
    XMqb_n2  sg13_lv_nmos {w 0.6 l 0.13 nf 1}  1 {S qb_x2 D qb_x1 G done_b B vss}
    XMqb_n3  sg13_lv_nmos {w 0.6 l 0.13 nf 1}  1 {S vss D qb_x2 G ana_en B vss}
    XMg_p1   sg13_lv_pmos {w 1.2 l 0.13 nf 1}  1 {S vdd D g_x G q B vdd}
    XMg_p2   sg13_lv_pmos {w 1.2 l 0.13 nf 1}  1 {S g_x D rst_b G ana_en_b B vdd}
    XMg_n1   sg13_lv_nmos {w 1 l 0.13 nf 1}    1 {S vss D rst_b G q B vss}
    XMg_n2   sg13_lv_nmos {w 0.5 l 0.13 nf 1}  1 {S vss D rst_b G ana_en_b B vss}
    XMdly_dio sg13_lv_pmos {w 1 l 1 nf 1}      1 {S vdd D i_dly G i_dly B vdd}
    XMdly_src sg13_lv_pmos {w 3 l 1 nf 1}      1 {S vdd D dly_x G i_dly B vdd}
    XMdly_p  sg13_lv_pmos {w 0.5 l 0.13 nf 1}  1 {S dly_x D dly G rst_b B vdd}
    XMdly_n  sg13_lv_nmos {w 0.5 l 0.13 nf 1}  1 {S vss D dly G rst_b B vss}
    XMdly_off sg13_lv_nmos {w 0.3 l 0.13 nf 1} 1 {S vss D dly G ana_en_b B vss}
    XMdone_p sg13_lv_pmos {w 0.5 l 0.13 nf 1}  1 {S vdd D done_b G dly B vdd}
    XMdone_n sg13_lv_nmos {w 0.3 l 0.13 nf 1}  1 {S vss D done_b G dly B vss}
    XMb1_p   sg13_lv_pmos {w 1 l 0.13 nf 1}    1 {S vdd D rst G rst_b B vdd}
    XMb1_n   sg13_lv_nmos {w 0.6 l 0.13 nf 1}  1 {S vss D rst G rst_b B vss}
    XMb2_p   sg13_lv_pmos {w 2 l 0.13 nf 2}    1 {S vdd D rst_gate G rst B vdd}
    XMb2_n   sg13_lv_nmos {w 1 l 0.13 nf 2}    1 {S vss D rst_gate G rst B vss}
    XMf1_p   sg13_lv_pmos {w 0.5 l 0.13 nf 1}  1 {S vdd D fire_b G q B vdd}
    XMf1_n   sg13_lv_nmos {w 0.3 l 0.13 nf 1}  1 {S vss D fire_b G q B vss}
    XMf2_p   sg13_lv_pmos {w 1 l 0.13 nf 1}    1 {S vdd D fire G fire_b B vdd}
    XMf2_n   sg13_lv_nmos {w 0.5 l 0.13 nf 1}  1 {S vss D fire G fire_b B vss}
}

# Source rails of another net than the body
# The reset switch sits in the vdd well to cut its off-leakage, while its
# sources stay on vr. Its rail is plain metal1 with no tap beneath it.
set source_rails {XMrst vr}

# Capacitors and their plates, top first
set capacitors {
    XCint {w 22 l 22}   vint  vss
    XCvr  {w 18 l 18}   vr    vss
    XCdly {w 2.1 l 2.1} dly   vss
    XCinv {w 10 l 10}   i_inv vdd
}

# Columns, left to right, PMOS then NMOS
# Units of a split device are NAME.1, NAME.2, and - leaves a place empty. A
# PMOS whose body differs from its left neighbour's starts its own n-well,
# and one whose source rail differs starts its own strap in the same well.
# stack:NET leaves the NMOS place free for the stack from NET's lane up to
# its capacitor's top plate.
set columns {
    XMrst     -
    XMen_p    XMen_n
    XMb2_p    XMb2_n
    XMb1_p    XMb1_n
    XMg_p2    XMg_n2
    XMg_p1    XMg_n1
    XMdly_p   XMdly_n
    XMdly_src XMdly_off
    XMdly_dio stack:dly
    XMdone_p  XMdone_n
    XMqb_p2   XMqb_n2
    XMqb_p3   XMqb_n3
    XMqb_p1   XMqb_n1
    XMf2_p    XMf2_n
    XMf1_p    XMf1_n
    XMq_p2    XMq_n2
    XMq_p1    XMq_n1
    XMhold    XMoff
    XMinvp    XMinvn
    XMinv_dio -
    XMref.1   XMdio.1
    XMin.1    XMmir.1
    XMin.2    XMmir.2
    XMref.2   XMdio.2
}

# Routing
# Every fF on the fast nets adds to the dead time, so they alone use the main
# channel between the rows, at a wide pitch. They take lanes in the order of
# their effect, each nearest the row that holds most of its pins.
# Quiet nets run above the PMOS row, and below the NMOS row for their NMOS
# pins. The NMOS pins of a net in the top list alone, and one of each net in
# both, are joined straight across the main channel to a PMOS pin above them.
# A gate via goes beside a rail or quiet stripe rather than a fast one.
set fast_order {dly done_b cmp_b pre rst_b q qb}
set fast_pitch 1.2
set top_nets {vint vref i_dly i_inv ana_en ana_en_b rst_gate fire fire_b g_x dly_x}
set bottom_nets {ana_en ana_en_b q_x qb_x1 qb_x2}
set quiet_nets [concat $top_nets $bottom_nets tail_cmp]

# Ports labelled on their own wire
set ports {vdd vss vint vref vr ana_en tail_cmp i_inv i_dly fire}

# Geometry, um
set device_space 0.25
set well_space 2.0
set lane_pitch 0.55
set stack_width 2.4
set gate_reach 0.55
set lane_width 0.2
set top_pitch 0.8

# The switch's drains reach vint on wider metal, for the reset current
set vint_width 0.5

# Clear cells of an earlier run, which Magic would read in place of new ones
foreach old [glob -nocomplain *.mag *.gds] {file delete $old}
load ifc_core -silent
drc off
snap internal

# Place a device with its box corner at x y; the generator places it off the box, so move it after
set made [dict create]
proc place {name device size options x y} {
    global made
    set key "$device $size $options"
    box [um $x] [um $y] [um $x] [um $y]
    if {[dict exists $made $key]} {
        getcell [dict get $made $key]
        identify $name
    } else {
        magic::gencell sg13g2::$device $name {*}$size {*}$options
        dict set made $key [instance list celldef $name]
    }
    select cell $name
    move to [um $x] [um $y]
    select clear
    return [bounds $name]
}

# Type, unit size and nets of one placed unit
proc unit_size {name} {
    global devices
    regexp {^(.*)\.([0-9]+)$} $name -> name part
    foreach {device type size parts nets} $devices {
        if {$device ne $name} continue
        set nf [dict get $size nf]
        if {$nf % $parts == 0} {
            dict set size nf [expr {$nf / $parts}]
        } else {
            dict set size w [expr {[dict get $size w] / double($parts)}]
        }
        return [list $type $size $nets]
    }
    error "no device $name in the table"
}

# Net of the strap that a PMOS's source stripes go to
proc rail_of {name nets} {
    global source_rails
    regexp {^(.*)\.([0-9]+)$} $name -> name part
    if {[dict exists $source_rails $name]} {return [dict get $source_rails $name]}
    return [dict get $nets B]
}

# Left edge of the next device, with the gate via of this one and a space to the next stripe via
proc next_x {b size} {
    global device_space gate_reach
    set pitch [expr {[dict get $size l] + 0.38}]
    return [expr {[lindex $b 0] + [dict get $size nf] * $pitch + 0.40 + $gate_reach + $device_space}]
}

# Diffusion stripes of a placed device, each as {net x y_center height}
proc stripes {name size nets} {
    set nf [dict get $size nf]
    set pitch [expr {[dict get $size l] + 0.38}]
    lassign [pin $name [expr {$nf == 1 ? "D" : "D0"}]] x0 yc
    lassign [pin $name [expr {$nf == 1 ? "S" : "S1"}]] x1 -
    if {abs($x1 - $x0 - $pitch) > 0.01} {error "$name stripe pitch [expr {$x1 - $x0}] is not $pitch"}
    set result {}
    for {set k 0} {$k <= $nf} {incr k} {
        set net [dict get $nets [expr {$k % 2 == 0 ? "S" : "D"}]]
        lappend result [list $net [expr {$x0 + $k * $pitch}] $yc [expr {[dict get $size w] - 0.14}]]
    }
    return $result
}

# Pins of a placed device: stripes on the strap net go to the rail, the rest and the gate to the channel
proc device_pins {name size nets strap_net} {
    global gate_reach quiet_nets
    set result {}
    set list [stripes $name $size $nets]
    foreach stripe $list {
        lassign $stripe net x yc h
        lappend result [list [expr {$net eq $strap_net ? "rail" : "drop"}] $net $x $yc $h]
    }

    # Gate via on the gate bar facing the channel, beside the rail stripe or
    # a quiet one, so that the gate's drop does not run next to a fast drain
    lassign [pin $name G] gx gy
    set first [lindex $list 0 0]
    if {$first eq $strap_net || $first in $quiet_nets} {
        set gate_x [expr {[lindex $list 0 1] - $gate_reach}]
    } else {
        set gate_x [expr {[lindex $list end 1] + $gate_reach}]
    }
    lappend result [list gate [dict get $nets G] $gate_x $gy $gx]
    return $result
}

# Vias from a pin up to metal top; returns the via's y. A stripe's via sits at
# the end towards its lane (near the main channel, or far from it), and a gate
# gets its bar extended to the via.
proc pin_via {kind x y extra row top {end near}} {
    if {$kind eq "gate"} {
        rect metal1 [expr {min($extra, $x - 0.15)}] [expr {$y - 0.08}] [expr {max($extra, $x + 0.15)}] [expr {$y + 0.08}]
        set first {0.38 0.30}
    } else {
        set reach [expr {0.19 - $extra / 2.0}]
        if {$end eq "far"} {set reach [expr {max($reach, -$reach)}]}
        set y [expr {$row eq "p" ? $y + $reach : $y - $reach}]
        set first {0.30 0.38}
    }
    via 1 $x $y $first
    for {set m 2} {$m < $top} {incr m} {via $m $x $y}
    return $y
}

# Channel lanes by the left-edge rule; returns {net lane}
proc assign_lanes {spans} {
    set ends {}
    set lanes {}
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net x1 x2
        set lane 0
        while {$lane < [llength $ends] && [lindex $ends $lane] > $x1 - 0.6} {incr lane}
        if {$lane == [llength $ends]} {lappend ends $x2} else {lset ends $lane $x2}
        lappend lanes $net $lane
    }
    return $lanes
}

# Lanes for nets taken in the given order, each on the free lane nearest its
# side (0 for the NMOS side, 1 for the PMOS side) among count lanes, to keep
# the drops of most of its pins short. Returns {net lane}.
proc place_lanes {spans order count sides} {
    set used {}
    for {set k 0} {$k < $count} {incr k} {lappend used {}}
    set rest [lmap span $spans {expr {[lindex $span 0] in $order ? [continue] : [lindex $span 0]}}]
    set lanes {}
    foreach net [concat $order $rest] {
        set span [lsearch -inline -index 0 $spans $net]
        if {$span eq {}} continue
        lassign $span - x1 x2
        set target [expr {[dict get $sides $net] * ($count - 1)}]
        set best -1
        for {set k 0} {$k < [llength $used]} {incr k} {
            set free 1
            foreach taken [lindex $used $k] {
                if {$x1 < [lindex $taken 1] + 0.6 && [lindex $taken 0] < $x2 + 0.6} {set free 0; break}
            }
            if {$free && ($best < 0 || abs($k - $target) < abs($best - $target))} {set best $k}
        }
        if {$best < 0} {
            set best [llength $used]
            lappend used {}
        }
        lset used $best [concat [lindex $used $best] [list [list $x1 $x2]]]
        lappend lanes $net $best
    }
    return $lanes
}

# Stack from a channel lane up to TopMetal1, kept inside the lane's height on metal3
proc lane_stack {x y} {
    via 3 $x $y {0.52 0.30} {0.52 0.52}
    via 4 $x $y
    patch metal5 $x $y 1.5 1.5
    patch via5 $x $y 0.62 0.62
    patch metal6 $x $y 2.0 2.0
}

# Any Tcl error must fail the make target, which Magic's own exit status would hide
if {[catch {

# Columns, PMOS above NMOS; an NMOS sits 0.31 um right so that equal stripes line up
set mos_options {guard 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0}
set p_base 40.0
set x 0.0
set groups {}
set group {}
set n_placed {}
set n_x1 {}
set n_bottom 0.0
set gaps {}
foreach {p_name n_name} $columns {
    set next $x

    # Start a new n-well where the body changes
    if {$p_name ne "-"} {
        lassign [unit_size $p_name] type size nets
        set body [dict get $nets B]
        set rail [rail_of $p_name $nets]
        if {$group ne {} && [lindex $group 0] ne $body} {
            lappend groups $group
            set group {}
            set x [expr {$x + $well_space}]
            set next $x
        }
        if {$group eq {}} {set group [list $body $x $x $p_base {} {}]}
        set b [place $p_name $type $size [concat $mos_options {topc 0 botc 1}] [expr {$x + $gate_reach}] $p_base]
        set right [expr {[next_x $b $size] - $device_space}]
        lset group 2 $right
        lset group 3 [expr {max([lindex $group 3], [lindex $b 3])}]
        lset group 4 [concat [lindex $group 4] [list [list $p_name $size $nets]]]

        # Extend the strap, or start one where the source rail changes
        set segments [lindex $group 5]
        if {$segments eq {} || [lindex $segments end 0] ne $rail} {
            lappend segments [list $rail $x $right]
        } else {
            lset segments end 2 $right
        }
        lset group 5 $segments
        set next [next_x $b $size]
    }

    if {[regexp {^stack:(.*)$} $n_name -> net]} {
        dict set gaps $net [list $x [expr {$x + $stack_width}]]
        set next [expr {max($next, $x + $stack_width)}]
    } elseif {$n_name ne "-"} {
        lassign [unit_size $n_name] type size nets
        set nx [expr {$x + $gate_reach + 0.31}]
        set b [place $n_name $type $size [concat $mos_options {topc 1 botc 0}] $nx 0]
        select cell $n_name
        move to [um $nx] [um [expr {[lindex $b 1] - [lindex $b 3]}]]
        select clear
        set b [bounds $n_name]
        lappend n_placed [list $n_name $size $nets]
        if {$n_x1 eq {}} {set n_x1 $nx}
        set n_bottom [expr {min($n_bottom, [lindex $b 1])}]
        set next [expr {max($next, [next_x $b $size] - 0.31)}]
    }
    set x $next
}
lappend groups $group
set groups [lmap group $groups {lset group 3 [expr {[lindex $group 3] - $p_base}]; set group}]
set n_x2 [expr {$x - $device_space}]

# Collect pins, with the stacks to the capacitors as pins of their nets
set p_pins {}
set n_pins {}
foreach group $groups {
    foreach device [lindex $group 4] {
        lassign $device name size nets
        set rail [rail_of $name $nets]
        foreach item [device_pins $name $size $nets $rail] {lappend p_pins [concat $item [list $rail]]}
    }
}
foreach device $n_placed {
    lassign $device name size nets
    foreach item [device_pins $name $size $nets vss] {lappend n_pins $item}
}

# Channel of a pin: the PMOS pins of a top net go up, the NMOS pins of a bottom net go down
proc channel_of {row net} {
    global top_nets bottom_nets
    if {$row eq "p" && $net in $top_nets} {return top}
    if {$row eq "n" && $net in $bottom_nets} {return bottom}
    if {$row eq "n" && $net in $top_nets} {return joint}
    return main
}

# Extent of each net in each channel
set spans [dict create]
proc widen {channel net x} {
    global spans
    set key [list $channel $net]
    if {[dict exists $spans $key]} {
        lassign [dict get $spans $key] x1 x2
        dict set spans $key [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
    } else {
        dict set spans $key [list $x $x]
    }
}
dict for {net gap} $gaps {
    set x [expr {([lindex $gap 0] + [lindex $gap 1]) / 2.0}]
    dict set stack_x $net $x
    widen main $net $x
}
foreach row {p n} {
    foreach item [set ${row}_pins] {
        lassign $item kind net x
        set channel [channel_of $row $net]
        if {$kind ne "rail" && $channel ne "joint"} {widen $channel $net $x}
    }
}
proc spans_of {channel} {
    global spans
    set result {}
    dict for {key span} $spans {
        lassign $key this net
        if {$this eq $channel} {lappend result [list $net [expr {[lindex $span 0] - 0.3}] [expr {[lindex $span 1] + 0.3}]]}
    }
    return $result
}

# Main channel lanes
set main_spans [spans_of main]
set lane_ys [dict create]
set sides [dict create]
foreach row {p n} {
    foreach item [set ${row}_pins] {
        lassign $item kind net
        if {$kind ne "rail"} {dict lappend sides $net $row}
    }
}
set sides [dict map {net rows} $sides {expr {[llength [lsearch -all $rows p]] / double([llength $rows])}}]
set fast_count [expr {[tcl::mathfunc::max {*}[dict values [assign_lanes $main_spans]]] + 1}]
dict for {net lane} [place_lanes $main_spans $fast_order $fast_count $sides] {
    dict set lane_ys [list main $net] [expr {0.6 + $lane * $fast_pitch}]
}
proc lane_y {net {channel main}} {
    global lane_ys
    return [dict get $lane_ys [list $channel $net]]
}
set channel_top [tcl::mathfunc::max {*}[dict values $lane_ys]]
puts [format "ifc_core: %d lanes in the main channel, %.2f um" $fast_count $channel_top]

# Lower the PMOS row onto the channel
set p_y [expr {$channel_top + $lane_pitch}]
set shift [expr {$p_base - $p_y}]
foreach group $groups {
    foreach device [lindex $group 4] {
        set name [lindex $device 0]
        lassign [bounds $name] bx1 by1
        select cell $name
        move to [um $bx1] [um [expr {$by1 - $shift}]]
        select clear
    }
}
set p_pins [lmap item $p_pins {lset item 3 [expr {[lindex $item 3] - $shift}]; set item}]

# Straps, over n-tap strips where they carry the body, and the n-wells
set strap_top 0.0
set straps [dict create]
foreach group $groups {
    lassign $group body gx1 gx2 height - segments
    set rail_y [expr {$p_y + $height + 0.9}]
    rect nwell [expr {$gx1}] [expr {$p_y + 0.06}] [expr {$gx2}] [expr {$rail_y + 0.85}]
    foreach segment $segments {
        lassign $segment strap_net sx1 sx2
        if {$strap_net eq $body} {
            rect nsd [expr {$sx1 + 0.3}] [expr {$rail_y - 0.45}] [expr {$sx2 - 0.3}] [expr {$rail_y + 0.45}]
            rect nsc [expr {$sx1 + 0.4}] [expr {$rail_y - 0.35}] [expr {$sx2 - 0.4}] [expr {$rail_y + 0.35}]
        }
        rect metal1 [expr {$sx1 + 0.3}] [expr {$rail_y - 0.4}] [expr {$sx2 - 0.3}] [expr {$rail_y + 0.4}]
        if {[dict exists $straps $strap_net]} {error "second strap of $strap_net"}
        dict set straps $strap_net [list $sx1 $sx2 $rail_y]
    }
    if {![dict exists $straps $body]} {error "the $body well has no tap"}
    set strap_top [expr {max($strap_top, $rail_y)}]
}

# Substrate ties under the vss rail
set n_rail_y [expr {$n_bottom - 0.9}]
rect psd [expr {$n_x1 - 0.5}] [expr {$n_rail_y - 0.45}] [expr {$n_x2 + 0.5}] [expr {$n_rail_y + 0.45}]
rect psc [expr {$n_x1 - 0.4}] [expr {$n_rail_y - 0.35}] [expr {$n_x2 + 0.4}] [expr {$n_rail_y + 0.35}]
rect metal1 0.0 [expr {$n_rail_y - 0.4}] [expr {$n_x2 + 0.5}] [expr {$n_rail_y + 0.4}]

# Top and bottom channels, clear of the stacks on the straps and the rail
set top_base [expr {$strap_top + 0.9}]
dict for {net lane} [assign_lanes [spans_of top]] {
    dict set lane_ys [list top $net] [expr {$top_base + $lane * $top_pitch}]
}
set bottom_base [expr {$n_rail_y - 0.9}]
dict for {net lane} [assign_lanes [spans_of bottom]] {
    dict set lane_ys [list bottom $net] [expr {$bottom_base - $lane * $lane_pitch}]
}
set top_edge [tcl::mathfunc::max {*}[lmap {key y} $lane_ys {expr {[lindex $key 0] eq "top" ? $y : $top_base}}]]
set bottom_edge [tcl::mathfunc::min {*}[lmap {key y} $lane_ys {expr {[lindex $key 0] eq "bottom" ? $y : $bottom_base}}]]
dict for {key span} $spans {
    lassign $key channel net
    puts [format "ifc_core:   %-6s %-9s at %6.2f um, %5.1f um long" $channel $net [lane_y $net $channel] [expr {[lindex $span 1] - [lindex $span 0]}]]
}

# Tracks on metal3
dict for {key span} $spans {
    lassign $key channel net
    lassign $span x1 x2
    set y [lane_y $net $channel]
    set half [expr {($net eq "vint" ? $vint_width : $lane_width) / 2.0}]
    rect metal3 [expr {$x1 - 0.3}] [expr {$y - $half}] [expr {$x2 + 0.3}] [expr {$y + $half}]
}

# PMOS wiring: rails up on metal1, pins to their lanes on metal2
set vias [dict create]
set risers {}
foreach item $p_pins {
    lassign $item kind net x y extra strap_net
    lassign [dict get $straps $strap_net] - - rail_y
    if {$kind eq "rail"} {
        rect metal1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $rail_y
        continue
    }
    set channel [channel_of p $net]
    set y [pin_via $kind $x $y $extra p 1 [expr {$channel eq "top" ? "far" : "near"}]]
    dict set vias [list p $x] $y
    set ty [lane_y $net $channel]
    set half [expr {$net eq "vint" && $kind eq "drop" ? $vint_width / 2.0 : 0.1}]
    rect metal2 [expr {$x - $half}] [expr {min($y, $ty)}] [expr {$x + $half}] [expr {max($y, $ty)}]
    via 2 $x $ty {0.30 0.38} {0.38 0.30}
    if {$channel eq "top"} {lappend risers $x}
}

# NMOS wiring: sources down to the rail on metal1, pins to their lanes on metal4
set sinkers {}
foreach item $n_pins {
    lassign $item kind net x y extra
    if {$kind eq "rail"} {
        rect metal1 [expr {$x - 0.13}] $n_rail_y [expr {$x + 0.13}] $y
        continue
    }
    set channel [channel_of n $net]
    if {$channel eq "joint"} {
        dict set vias [list n $x] [pin_via $kind $x $y $extra n 2]
        continue
    }
    set y [pin_via $kind $x $y $extra n 4 [expr {$channel eq "bottom" ? "far" : "near"}]]
    dict set vias [list n $x] $y
    set ty [lane_y $net $channel]
    rect metal4 [expr {$x - 0.1}] [expr {min($y, $ty)}] [expr {$x + 0.1}] [expr {max($y, $ty)}]
    via 3 $x $ty {0.38 0.30} {0.30 0.38}
    if {$channel eq "bottom"} {lappend sinkers $x}
}

# Join the NMOS pins of a top net, and one pin of each split net, to the PMOS
# pin of the same net that lines up with it, straight across the main channel
proc joint {net x} {
    global p_pins
    foreach item $p_pins {
        lassign $item kind this px
        if {$kind ne "rail" && $this eq $net && abs($px - $x) < 0.01} {return $px}
    }
    return {}
}
set joints {}
foreach item $n_pins {
    lassign $item kind net x
    if {$kind eq "rail" || $net ni $top_nets} continue
    if {$net in $bottom_nets && [dict exists $joints $net]} continue
    set px [joint $net $x]
    if {$px eq {}} {
        if {$net in $bottom_nets} continue
        error "NMOS pin of $net at $x has no PMOS pin above it"
    }
    dict set joints $net $x
    rect metal2 [expr {$x - 0.1}] [dict get $vias [list n $x]] [expr {$x + 0.1}] [dict get $vias [list p $px]]
}
foreach net $bottom_nets {
    if {$net in $top_nets && ![dict exists $joints $net]} {error "no PMOS and NMOS pins of $net line up to join its halves"}
}

puts "ifc_core: wired [llength $p_pins] PMOS and [llength $n_pins] NMOS pins"

# Capacitor sizes, cells are 1.2 um larger than the plate
foreach {name size top bottom} $capacitors {
    dict set cap_size $name [expr {[dict get $size w] + 1.2}]
    dict set cap_args $name $size
}

# Stack from a lane up to TopMetal1 and a strap to the capacitor's top plate
proc top_plate {net channel x box} {
    set y [lane_y $net $channel]
    lane_stack $x $y
    lassign $box x1 y1 x2 y2
    rect metal6 [expr {$x - 1.0}] [expr {min($y, ($y1 + $y2) / 2.0)}] [expr {$x + 1.0}] [expr {max($y, ($y1 + $y2) / 2.0)}]
}

# Tie a bottom plate from a rail at x, through a stack, on metal5
proc bottom_plate {x rail_y box} {
    lassign $box x1 y1 x2 y2
    stack $x $rail_y 1 5
    if {$rail_y > $y2} {
        rect metal5 [expr {$x - 0.75}] [expr {$y2 - 1.0}] [expr {$x + 0.75}] $rail_y
    } else {
        rect metal5 [expr {$x - 0.75}] $rail_y [expr {$x + 0.75}] [expr {$y1 + 1.0}]
    }
}

# Place in x1..x2 at least clear from every x in taken
proc clear_x {x1 x2 taken clear} {
    for {set x $x1} {$x <= $x2} {set x [expr {$x + 0.05}]} {
        set ok 1
        foreach other $taken {if {abs($other - $x) < $clear} {set ok 0; break}}
        if {$ok} {return $x}
    }
    error "no place clear of the wires between $x1 and $x2"
}

# Integrating capacitor above the switch, fed from its top lane at the left
set cap_left -8.0
set int_box [place XCint cap_cmim [dict get $cap_args XCint] {} $cap_left [expr {$top_edge + 1.2}]]
top_plate vint top [lindex [dict get $spans {top vint}] 0] $int_box

# vr decoupling below the rows, fed from the switch's vr rail clear of the drains' risers
lassign [dict get $straps vr] sx1 sx2 sy
set vr_box [place XCvr cap_cmim [dict get $cap_args XCvr] {} $cap_left [expr {$bottom_edge - 1.2 - [dict get $cap_size XCvr]}]]
set vr_x [clear_x [expr {$sx2 - 2.0}] $sx2 $risers 0.6]
stack $vr_x $sy 1 6
rect metal6 [expr {$vr_x - 1.0}] [expr {([lindex $vr_box 1] + [lindex $vr_box 3]) / 2.0}] [expr {$vr_x + 1.0}] $sy
bottom_plate [clear_x 1.0 [expr {$sx2 - 3.0}] $sinkers 0.6] $n_rail_y $vr_box

# Tie the two plates together along the left edge
rect metal5 $cap_left [expr {[lindex $vr_box 3] - 1.0}] [expr {$cap_left + 1.5}] [expr {[lindex $int_box 1] + 1.0}]

# Delay capacitor below its stack
set x [dict get $stack_x dly]
set size [dict get $cap_size XCdly]
set box [place XCdly cap_cmim [dict get $cap_args XCdly] {} [expr {$x - $size / 2.0}] [expr {$bottom_edge - 1.2 - $size}]]
bottom_plate [clear_x [expr {$x + 2.0}] [expr {$x + 2.6}] $sinkers 0.6] $n_rail_y $box
top_plate dly main $x $box

# Inverter load decoupling above the top channel, its plate on the vdd strap
lassign [dict get $straps vdd] sx1 sx2 sy
lassign [dict get $spans {top i_inv}] ix1 ix2
set size [dict get $cap_size XCinv]
set box [place XCinv cap_cmim [dict get $cap_args XCinv] {} [expr {$ix1 - 6.0}] [expr {$top_edge + 1.2}]]
top_plate i_inv top $ix1 $box
bottom_plate [clear_x [expr {[lindex $box 0] + 0.8}] [expr {$ix1 - 2.0}] $risers 0.6] $sy $box

# Ports
label_port vdd metal1 [expr {$sx2 - 0.6}] $sy
label_port vss metal1 [expr {$n_x2}] $n_rail_y
lassign [dict get $straps vr] sx1 sx2 sy
label_port vr metal1 [expr {$sx1 + 0.6}] $sy
lassign [dict get $straps tail_cmp] sx1 sx2 sy
label_port tail_cmp metal1 [expr {$sx1 + 0.6}] $sy
foreach net $ports {
    if {$net in {vdd vss vr tail_cmp}} continue
    set found 0
    foreach channel {main top bottom} {
        if {![dict exists $spans [list $channel $net]]} continue
        label_port $net metal3 [expr {[lindex [dict get $spans [list $channel $net]] 1] + 0.2}] [lane_y $net $channel]
        set found 1
        break
    }
    if {!$found} {error "port $net has no wire"}
}

} message]} {
    puts "ifc_core: $message"
    exit 2
}

finish ifc_core ../ifc_core.gds
