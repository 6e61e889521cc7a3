# Input stage layout

source [file join [file dirname [file normalize [info script]]] finish.tcl]
source [file join [file dirname [file normalize [info script]]] draw.tcl]

# Work in a folder of its own, since another block's script clears build/layout
set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out/ifc_input
cd $out/ifc_input

# Rows, top to bottom
# Each row faces its channel of metal3 lanes and has its rail on the other
# side. A row above its channel drops its pins on metal2, a row below it
# rises on metal4. Units are name, generator, size (w per finger), turn and
# nets. An upright unit (turn 0) lists its diffusion stripes left to right
# and has its gate pad on the channel side. A unit turned by 90 degrees lists
# its bottom and top stripes, and its gate bars are joined to the
# neighbours on the same gate. The last word of each unit is its gate.
set rows {
    keeper_p {type p rail vdd channel a wire 2 units {
        XMkd  sg13_lv_pmos {w 10 l 8 nf 1}  0  {vdd i_kp}         i_kp
        XMkr  sg13_lv_pmos {w 4 l 10 nf 1}  90 {kr_s1 vdd}        i_kp
        XMkm  sg13_lv_pmos {w 4 l 10 nf 1}  90 {km_s1 vdd}        i_kp
        XMpr  sg13_lv_pmos {w 4 l 10 nf 1}  90 {pr_s1 vdd}        i_kp
        XMpr2 sg13_lv_pmos {w 4 l 10 nf 1}  90 {pr_s2 pr_s1}      i_kp
        XMkr2 sg13_lv_pmos {w 4 l 10 nf 1}  90 {kr_s2 kr_s1}      i_kp
        XMkm2 sg13_lv_pmos {w 4 l 10 nf 1}  90 {km_s2 km_s1}      i_kp
        XMkm3 sg13_lv_pmos {w 4 l 10 nf 1}  90 {kn_top km_s2}     i_kp
        XMpr3 sg13_lv_pmos {w 4 l 10 nf 1}  90 {pre pr_s2}        i_kp
        XMkr3 sg13_lv_pmos {w 4 l 10 nf 1}  90 {vint kr_s2}       i_kp
    }}
    cascode {type n rail vss channel a wire 4 units {
        XMnd   sg13_lv_nmos {w 4 l 10 nf 1}  90 {vss nd_s1}      kn_g
        XMkb   sg13_lv_nmos {w 4 l 10 nf 1}  90 {vss kb_s1}      kn_g
        XMnd2  sg13_lv_nmos {w 4 l 10 nf 1}  90 {nd_s2 nd_s1}    kn_g
        XMkb2  sg13_lv_nmos {w 4 l 10 nf 1}  90 {kb_s2 kb_s1}    kn_g
        XMnd3  sg13_lv_nmos {w 4 l 10 nf 1}  90 {nd_s2 kn_g}     kn_g
        XMkb3  sg13_lv_nmos {w 4 l 10 nf 1}  90 {kb_s2 kb_mid}   kn_g
        XMrepb sg13_lv_nmos {w 10 l 4 nf 1}  0  {vbl rep_mid}    pre
        XMrep  sg13_lv_nmos {w 10 l 1 nf 4}  0  {rep_mid pre rep_mid pre rep_mid} pre
        XMcasb sg13_lv_nmos {w 10 l 4 nf 1}  0  {bl cas_mid}     gate
        XMcas  sg13_lv_nmos {w 10 l 1 nf 4}  0  {cas_mid vint cas_mid vint cas_mid} gate
    }}
    ota_p {type p rail vdd channel b wire 2 units {
        XMinp.1  sg13_lv_pmos {w 2 l 4 nf 1}     0 {tail_ota pd_mid}  vbl
        XMinn.1  sg13_lv_pmos {w 2 l 4 nf 1}     0 {tail_ota pn_mid}  bl_sense
        XMinn.2  sg13_lv_pmos {w 2 l 4 nf 1}     0 {tail_ota pn_mid}  bl_sense
        XMinp.2  sg13_lv_pmos {w 2 l 4 nf 1}     0 {tail_ota pd_mid}  vbl
        XMinpc.1 sg13_lv_pmos {w 8 l 1 nf 1}     0 {pd_mid dm}    vbl
        XMinnc.1 sg13_lv_pmos {w 8 l 1 nf 1}     0 {pn_mid gate}  bl_sense
        XMinnc.2 sg13_lv_pmos {w 8 l 1 nf 1}     0 {pn_mid gate}  bl_sense
        XMinpc.2 sg13_lv_pmos {w 8 l 1 nf 1}     0 {pd_mid dm}    vbl
        XMsp     sg13_lv_pmos {w 1 l 0.13 nf 1}  0 {pre gate}     ana_en
        XMeip    sg13_lv_pmos {w 0.5 l 0.13 nf 1} 0 {vdd en_b}    ana_en
    }}
    ota_n {type n rail vss channel b wire 4 units {
        XMks     sg13_lv_nmos {w 1 l 10 nf 1}    90 {kn_g ks_s1}   kn_top
        XMkc     sg13_lv_nmos {w 1 l 10 nf 1}    90 {kb_mid kc_s1} kn_top
        XMkc2    sg13_lv_nmos {w 1 l 10 nf 1}    90 {kc_s1 bl}     kn_top
        XMks2    sg13_lv_nmos {w 1 l 10 nf 1}    90 {ks_s1 kn_top} kn_top
        XMld.1   sg13_lv_nmos {w 1 l 8 nf 1}     90 {vss ld_mid}   dm
        XMlo.1   sg13_lv_nmos {w 1 l 8 nf 1}     90 {vss lo_mid}   dm
        XMldc    sg13_lv_nmos {w 8 l 1 nf 1}     0  {ld_mid dm}    dm
        XMloc    sg13_lv_nmos {w 8 l 1 nf 1}     0  {lo_mid gate}  dm
        XMlo.2   sg13_lv_nmos {w 1 l 8 nf 1}     90 {vss lo_mid}   dm
        XMld.2   sg13_lv_nmos {w 1 l 8 nf 1}     90 {vss ld_mid}   dm
        XMsn     sg13_lv_nmos {w 1 l 0.13 nf 1}  0  {pre gate}     en_b
        XMein    sg13_lv_nmos {w 0.3 l 0.13 nf 1} 0 {vss en_b}     ana_en
    }}
}

# Ports on their lanes at the block's edge, vint, bl and the OTA's bl_sense on
# the right towards the core and the mirror, the bias inputs on the left towards ifc_bias. The
# plate net feeds the capacitor's top plate.
set lane_ports {vint {a right} bl {a right} bl_sense {b right} i_kp {a left} tail_ota {b left} vbl {b left} ana_en {b left}}
set plate_net {gate b}

# Geometry, um
set unit_gap 1.2
set turned_gap 1.3
set group_gap 2.5
set gate_reach 0.55
set stub_reach 0.75
set jog 1.2
set lane_pitch 0.6
set lane_width 0.3
set lane_margin 0.9
set rail_space 0.9
set mid_rail_space 4.0
set edge_margin 1.5

# Clear cells of an earlier run, which Magic would read in place of new ones
foreach old [glob -nocomplain *.mag *.gds] {file delete $old}
load ifc_input -silent
drc off
snap internal

# Place a unit with its lower left corner at x y. The generator runs once
# for each size and its cell is copied, turned where asked.
set made [dict create]
proc place {name device size options turn x y} {
    global made
    set key "$device $size $options"
    if {![dict exists $made $key]} {
        box 0um 0um 0um 0um
        magic::gencell sg13g2::$device proto_[dict size $made] {*}$size {*}$options
        set def [instance list celldef proto_[dict size $made]]
        select cell proto_[dict size $made]
        delete
        dict set made $key $def
    }
    box [um $x] [um $y] [um $x] [um $y]
    if {$turn == 0} {getcell [dict get $made $key]} else {getcell [dict get $made $key] $turn}
    identify $name
    select cell $name
    move to [um $x] [um $y]
    select clear
    return [bounds $name]
}

proc shift {name dx dy} {
    lassign [bounds $name] x1 y1
    select cell $name
    move to [um [expr {$x1 + $dx}]] [um [expr {$y1 + $dy}]]
    select clear
}

# Any Tcl error must fail the make target, which Magic's own exit status would hide
if {[catch {

# Place every row from x = 0, its channel side on y = 0
set placed {}
foreach {row spec} $rows {
    set below [expr {[dict get $spec type] eq "p"}]
    set x 0.0
    set previous_gate {}
    set previous_turn -1
    set top 0.0
    foreach {name device size turn nets gate} [dict get $spec units] {
        if {$turn == 0} {
            set options [list guard 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0 topc [expr {!$below}] botc $below]
        } else {
            set options {guard 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0 topc 1 botc 1}
        }

        # Turned units on one gate sit close, a new gate group starts further off
        if {$previous_turn >= 0} {
            if {$turn != 0 && $previous_turn != 0 && $gate eq $previous_gate} {
                set x [expr {$x + $turned_gap}]
            } elseif {$turn != 0 || $previous_turn != 0} {
                set x [expr {$x + $group_gap}]
            } else {
                set x [expr {$x + $unit_gap}]
            }
        }
        lassign [place $name $device $size $options $turn $x 0] bx1 by1 bx2 by2
        set height [expr {$by2 - $by1}]
        if {!$below} {shift $name 0 [expr {-$height}]}
        set top [expr {max($top, $height)}]
        lappend placed [list $row $name $size $turn $nets $gate]
        set x $bx2
        set previous_gate $gate
        set previous_turn $turn
    }
    dict set row_width $row $x
    dict set row_height $row $top
}

# Align the keeper and cascode rows on the right, so that XMcas sits under
# XMkr3 and vint stays short, and the OTA rows on the left
set right [expr {max([dict get $row_width keeper_p], [dict get $row_width cascode])}]
foreach {row spec} $rows {
    dict set row_dx $row [expr {$row in {keeper_p cascode} ? $right - [dict get $row_width $row] : 0.0}]
}
foreach unit $placed {
    lassign $unit row name
    shift $name [dict get $row_dx $row] 0
}
set block_x1 [expr {-$edge_margin}]
set block_x2 [expr {$right + $edge_margin}]
puts [format "ifc_input: rows %s" [join [lmap {row spec} $rows {format "%s %.1f um" $row [dict get $row_width $row]}] ", "]]

# Pins of every unit, each as {row net kind x y more}
#   rail: metal1 from x y to the rail, more = half width
#   drop: via at x y, more = size of its metal1 pad
#   gate: via at x y, with the gate bar extended from more
#   jog: metal2 from more to x at y, then as a drop
set pins {}
proc add_pin {row net kind x y more} {
    global pins
    lappend pins [list $row $net $kind $x $y $more]
}
set rail_net [dict create]
foreach {row spec} $rows {dict set rail_net $row [dict get $spec rail]}

set jumpers {}
set previous {}
foreach unit $placed {
    lassign $unit row name size turn nets gate
    set below [expr {[dict get $rows $row type] eq "p"}]
    set toward [expr {$below ? -1 : 1}]
    set rail [dict get $rail_net $row]
    set w [dict get $size w]
    set half [expr {($w - 0.14) / 2.0}]
    lassign [bounds $name] bx1 by1 bx2 by2

    if {$turn == 0} {
        # Upright: stripes from the first diffusion label at the finger pitch
        set nf [dict get $size nf]
        set pitch [expr {[dict get $size l] + 0.38}]
        lassign [pin $name [expr {$nf == 1 ? "D" : "D0"}]] x0 yc
        lassign [pin $name [expr {$nf == 1 ? "S" : "S1"}]] x1 -
        if {abs($x1 - $x0 - $pitch) > 0.01} {error "$name stripe pitch [expr {$x1 - $x0}] is not $pitch"}
        if {[llength $nets] != $nf + 1} {error "$name has [llength $nets] nets for $nf fingers"}
        for {set k 0} {$k <= $nf} {incr k} {
            set net [lindex $nets $k]
            set x [expr {$x0 + $k * $pitch}]
            if {$net eq $rail} {
                add_pin $row $net rail $x $yc 0.13
            } else {
                add_pin $row $net drop $x [expr {$yc + $toward * ($half - 0.19)}] {0.30 0.38}
            }
        }
        lassign [pin $name G] gx gy
        add_pin $row $gate gate [expr {$x0 - $::gate_reach}] $gy $gx
        set previous {}
        continue
    }

    # Turned: stripes at the bottom and top, gate bars at both sides
    lassign [pin $name D] dx dy
    lassign [pin $name S] sx sy
    set xc $dx
    set yc [expr {($dy + $sy) / 2.0}]
    set y_bottom [expr {min($dy, $sy)}]
    set y_top [expr {max($dy, $sy)}]
    lassign [pin $name G] gx -
    set bar [expr {abs($gx - $xc)}]
    lassign $nets net_bottom net_top
    set near_y [expr {$below ? $y_bottom : $y_top}]
    set far_y [expr {$below ? $y_top : $y_bottom}]
    set near_net [expr {$below ? $net_bottom : $net_top}]
    set far_net [expr {$below ? $net_top : $net_bottom}]
    set wide [expr {$half > 1.2}]
    foreach {net y side} [list $near_net $near_y near $far_net $far_y far] {
        if {$net eq $rail} {
            if {$side eq "near"} {error "$name has its rail net $net on the channel side"}
            add_pin $row $net rail $xc $y [expr {min(1.5, $half)}]
        } elseif {$wide} {
            add_pin $row $net drop [expr {$side eq "near" ? $xc + 1.0 : $xc - 1.0}] $y {0.38 0.30}
        } elseif {$side eq "near"} {
            add_pin $row $net drop $xc $y {0.38 0.30}
        } else {
            add_pin $row $net jog [expr {$xc + $::jog}] $y $xc
        }
    }

    # Join the gate bar to the neighbour on the same gate, or leave the group's gate on a stub
    if {$previous ne {} && [lindex $previous 0] eq $gate && [lindex $previous 1] eq $row} {
        lassign $previous - - left_xc left_bar left_yc
        if {abs($left_yc - $yc) > 0.01} {error "$name is not level with its neighbour"}
        lappend jumpers [list $row [expr {$left_xc + $left_bar - 0.08}] [expr {$xc - $bar + 0.08}] $yc]
    } else {
        set stub_x [expr {$xc - $bar - $::stub_reach}]
        lappend jumpers [list $row [expr {$stub_x - 0.19}] [expr {$xc - $bar + 0.08}] $yc]
        add_pin $row $gate drop $stub_x $yc {0.38 0.30}
    }
    set previous [list $gate $row $xc $bar $yc]
}

# Nets in each channel; a net with a single pin and no port is left unwired
set channel_of [dict create]
foreach {row spec} $rows {dict set channel_of $row [dict get $spec channel]}
set pin_count [dict create]
foreach item $pins {
    lassign $item row net kind
    if {$kind eq "rail"} continue
    dict incr pin_count $net
}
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
foreach item $pins {
    lassign $item row net kind x
    if {$kind eq "rail"} continue
    if {[dict get $pin_count $net] < 2 && ![dict exists $lane_ports $net]} continue
    widen [dict get $channel_of $row] $net $x
}
dict for {net place} $lane_ports {
    lassign $place channel side
    widen $channel $net [expr {$side eq "left" ? $block_x1 : $block_x2}]
}

# Risers on metal4 for nets in both channels, clear of every metal4 pin wire
set taken {}
foreach item $pins {
    lassign $item row net kind x
    if {$kind ne "rail" && [dict get $rows $row wire] == 4} {lappend taken $x}
}
proc clear_of {x taken clear} {
    foreach other $taken {if {abs($other - $x) < $clear} {return 0}}
    return 1
}
set risers [dict create]
foreach net [lsort [dict keys $pin_count]] {
    if {!([dict exists $spans [list a $net]] && [dict exists $spans [list b $net]])} continue
    lassign [dict get $spans [list a $net]] a1 a2
    lassign [dict get $spans [list b $net]] b1 b2
    set goal [expr {(max($a1, $b1) + min($a2, $b2)) / 2.0}]
    set found {}
    for {set step 0} {$step < 2000} {incr step} {
        foreach x [list [expr {$goal + $step * 0.05}] [expr {$goal - $step * 0.05}]] {
            if {[clear_of $x $taken 0.8]} {set found $x; break}
        }
        if {$found ne {}} break
    }
    if {$found eq {}} {error "no place for the riser of $net"}
    dict set risers $net $found
    lappend taken $found
    widen a $net $found
    widen b $net $found
}

# Lanes by the left-edge rule, nets apart by 0.6 um along a lane
proc assign_lanes {spans_list} {
    set ends {}
    set lanes {}
    foreach span [lsort -real -index 1 $spans_list] {
        lassign $span net x1 x2
        set lane 0
        while {$lane < [llength $ends] && [lindex $ends $lane] > $x1 - 0.9} {incr lane}
        if {$lane == [llength $ends]} {lappend ends $x2} else {lset ends $lane $x2}
        lappend lanes $net $lane
    }
    return $lanes
}
foreach channel {a b} {
    set list {}
    dict for {key span} $spans {
        lassign $key this net
        if {$this eq $channel} {lappend list [list $net [expr {[lindex $span 0] - 0.3}] [expr {[lindex $span 1] + 0.3}]]}
    }
    set lanes($channel) [assign_lanes $list]
    set count($channel) [expr {[tcl::mathfunc::max {*}[dict values $lanes($channel)]] + 1}]
    puts "ifc_input: channel $channel holds $count($channel) lanes for [llength $list] nets"
}

# Heights, top down: rail, keeper row, channel a, cascode row, vss rail, vdd
# rail, OTA PMOS row, channel b, OTA NMOS row, vss rail
set h1 [dict get $row_height keeper_p]
set h2 [dict get $row_height cascode]
set h3 [dict get $row_height ota_p]
set h4 [dict get $row_height ota_n]
set height_a [expr {2 * $lane_margin + ($count(a) - 1) * $lane_pitch}]
set height_b [expr {2 * $lane_margin + ($count(b) - 1) * $lane_pitch}]
set row_y [dict create]
set y4 0.0
set rail_y(ota_n) [expr {$y4 - $h4 - $rail_space}]
set y3 [expr {$y4 + $height_b}]
set rail_y(ota_p) [expr {$y3 + $h3 + $rail_space}]
set rail_y(cascode) [expr {$rail_y(ota_p) + $mid_rail_space}]
set y2 [expr {$rail_y(cascode) + $rail_space + $h2}]
set y1 [expr {$y2 + $height_a}]
set rail_y(keeper_p) [expr {$y1 + $h1 + $rail_space}]
dict set row_y keeper_p $y1
dict set row_y cascode $y2
dict set row_y ota_p $y3
dict set row_y ota_n $y4
foreach channel {a b} top [list $y1 $y3] {
    dict for {net lane} $lanes($channel) {
        dict set lane_y [list $channel $net] [expr {$top - $lane_margin - $lane * $lane_pitch}]
    }
}
proc lane_y {channel net} {
    global lane_y
    return [dict get $lane_y [list $channel $net]]
}

# Move the rows into place
foreach unit $placed {
    lassign $unit row name
    shift $name 0 [dict get $row_y $row]
}
set pins [lmap item $pins {lset item 4 [expr {[lindex $item 4] + [dict get $row_y [lindex $item 0]]}]; set item}]

# Gate bars of turned units, joined to their neighbours or to a stub
foreach jumper $jumpers {
    lassign $jumper row x1 x2 y
    set y [expr {$y + [dict get $row_y $row]}]
    rect metal1 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

# Rails: n-tap strips for the PMOS rows in their n-well, substrate ties for the NMOS rows
foreach {row spec} $rows {
    set y $rail_y($row)
    set x1 [expr {$block_x1 + 0.3}]
    set x2 [expr {$block_x2 - 0.3}]
    set unit_x1 [expr {[dict get $row_dx $row] - 0.2}]
    set unit_x2 [expr {[dict get $row_dx $row] + [dict get $row_width $row] + 0.2}]
    if {[dict get $spec type] eq "p"} {
        set ry [dict get $row_y $row]
        rect nwell [expr {$unit_x1 - 0.5}] [expr {$ry - 0.2}] [expr {$unit_x2 + 0.5}] [expr {$y + 0.85}]
        rect nsd $unit_x1 [expr {$y - 0.45}] $unit_x2 [expr {$y + 0.45}]
        rect nsc [expr {$unit_x1 + 0.1}] [expr {$y - 0.35}] [expr {$unit_x2 - 0.1}] [expr {$y + 0.35}]
    } else {
        rect psd $unit_x1 [expr {$y - 0.45}] $unit_x2 [expr {$y + 0.45}]
        rect psc [expr {$unit_x1 + 0.1}] [expr {$y - 0.35}] [expr {$unit_x2 - 0.1}] [expr {$y + 0.35}]
    }
    rect metal1 $x1 [expr {$y - 0.4}] $x2 [expr {$y + 0.4}]
}

# Pins to the rails and lanes
foreach item $pins {
    lassign $item row net kind x y more
    set channel [dict get $channel_of $row]
    set wire [dict get $rows $row wire]
    if {$kind eq "rail"} {
        rect metal1 [expr {$x - $more}] $y [expr {$x + $more}] $rail_y($row)
        continue
    }
    if {![dict exists $lane_y [list $channel $net]]} continue
    set ty [lane_y $channel $net]
    switch $kind {
        drop {via 1 $x $y $more}
        gate {
            rect metal1 [expr {min($more, $x - 0.15)}] [expr {$y - 0.08}] [expr {max($more, $x + 0.15)}] [expr {$y + 0.08}]
            via 1 $x $y {0.38 0.30}
        }
        jog {
            via 1 $more $y {0.38 0.30} {0.38 0.30}
            rect metal2 $more [expr {$y - 0.15}] $x [expr {$y + 0.15}]
            patch metal2 $x $y 0.30 0.30
        }
    }
    if {$wire == 2} {
        rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $ty
        via 2 $x $ty {0.30 0.38} {0.38 0.30}
    } else {
        for {set m 2} {$m < 4} {incr m} {via $m $x $y}
        rect metal4 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $ty
        via 3 $x $ty {0.38 0.30} {0.30 0.38}
    }
}

# Lanes on metal3, and the risers between the channels
dict for {key span} $spans {
    lassign $key channel net
    lassign $span x1 x2
    set y [lane_y $channel $net]
    rect metal3 [expr {$x1 - 0.3}] [expr {$y - $lane_width / 2.0}] [expr {$x2 + 0.3}] [expr {$y + $lane_width / 2.0}]
    puts [format "ifc_input:   %s %-8s at %6.2f um, %5.1f um long" $channel $net $y [expr {$x2 - $x1}]]
}
dict for {net x} $risers {
    set ya [lane_y a $net]
    set yb [lane_y b $net]
    rect metal4 [expr {$x - 0.15}] $yb [expr {$x + 0.15}] $ya
    via 3 $x $ya {0.38 0.30} {0.30 0.38}
    via 3 $x $yb {0.38 0.30} {0.30 0.38}
}

# Supplies: the inner rails join the edge rails by metal2 straps at the sides
set vdd_x [expr {$block_x1 + 0.5}]
rect metal2 [expr {$vdd_x - 0.25}] $rail_y(ota_p) [expr {$vdd_x + 0.25}] $rail_y(keeper_p)
set vss_x [expr {$block_x2 - 0.5}]
rect metal2 [expr {$vss_x - 0.25}] $rail_y(ota_n) [expr {$vss_x + 0.25}] $rail_y(cascode)
foreach {x y} [list $vdd_x $rail_y(ota_p) $vdd_x $rail_y(keeper_p) $vss_x $rail_y(ota_n) $vss_x $rail_y(cascode)] {
    via 1 $x $y {0.52 0.30} {0.52 0.30}
}

# Compensation capacitor over the rows, its top plate fed from the plate
# net's lane on its right
lassign $plate_net net channel
set cap_x [expr {$block_x1 - 0.2}]
set cap_y [expr {$rail_y(ota_n) - 1.2}]
set cap_box [place XCc cap_cmim {w 65 l 65 wmax 120 lmax 120} {} 0 $cap_x $cap_y]
lassign $cap_box cx1 cy1 cx2 cy2
set plate_x [expr {$cx2 + 1.5}]
set plate_y [lane_y $channel $net]
lassign [dict get $spans [list $channel $net]] x1 x2
rect metal3 [expr {$x2}] [expr {$plate_y - $lane_width / 2.0}] [expr {$plate_x + 0.3}] [expr {$plate_y + $lane_width / 2.0}]
via 3 $plate_x $plate_y {0.52 0.30} {0.52 0.52}
via 4 $plate_x $plate_y
patch metal5 $plate_x $plate_y 1.5 1.5
patch via5 $plate_x $plate_y 0.62 0.62
patch metal6 $plate_x $plate_y 2.0 2.0
rect metal6 [expr {$plate_x + 1.0}] [expr {$plate_y - 1.0}] [expr {($cx1 + $cx2) / 2.0}] [expr {$plate_y + 1.0}]
# Via4 must keep 0.81 um from the MIM, so the bottom plate is tied on
# metal5 bridges from the vss strap beside the capacitor
foreach row {cascode ota_n} {
    stack $vss_x $rail_y($row) 1 5
    rect metal5 $vss_x [expr {$rail_y($row) - 0.75}] [expr {$cx2 - 1.0}] [expr {$rail_y($row) + 0.75}]
}

# Ports: signals on their lanes at the edge, supplies on the edge rails
dict for {net place} $lane_ports {
    lassign $place channel side
    label_port $net metal3 [expr {$side eq "left" ? $block_x1 - 0.1 : $block_x2 - 0.4}] [lane_y $channel $net]
}
label_port vdd metal1 [expr {$block_x1 + 1.0}] $rail_y(keeper_p)
label_port vss metal1 [expr {$block_x1 + 1.0}] $rail_y(ota_n)

# Name the cascode gate, which the benches probe
box [um [expr {$plate_x - 0.1}]] [um $plate_y] [um [expr {$plate_x - 0.1}]] [um $plate_y]
label gate c metal3

} message]} {
    puts "ifc_input: $message"
    exit 2
}

finish ifc_input ../ifc_input.gds
