# Bias mirror layout

source [file join [file dirname [file normalize [info script]]] finish.tcl]
source [file join [file dirname [file normalize [info script]]] draw.tcl]

# Work in a folder of its own, since the cells of another block's run would be read in place of new ones
set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out/ifc_bias
cd $out/ifc_bias

# Clear cells of an earlier run, which Magic would read in place of new ones
foreach old [glob -nocomplain *.mag *.gds] {file delete $old}
load ifc_bias -silent
drc off
snap internal

# Generate a device with its lower left corner at x y
proc place {name device x y args} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::$device $name {*}$args
}

proc place_copy {name def x y orient} {
    box [um $x] [um $y] [um $x] [um $y]
    if {$orient == 0} {getcell $def} else {getcell $def $orient}
    identify $name
}

# Net tracks on metal3 in two bands, one below the small devices and one below the PMOS row
set track_pitch 1.2
set bands [dict create]

proc track_y {band net} {
    global bands track_pitch
    set k [lsearch [dict get $bands $band nets] $net]
    if {$k < 0} {error "no track for $net in band $band"}
    return [expr {[dict get $bands $band y] + $k * $track_pitch}]
}

# Drop a pad down to its net track on metal2. A shift of 0.05 um moves the
# 0.2 um wire to one edge of its via, which keeps a source or drain wire
# 0.21 um clear of the gate via beside it.
proc drop {band x y net lo {shift 0}} {
    set ty [track_y $band $net]
    set wx [expr {$x + $shift}]
    stack $x $y $lo 2
    rect metal2 [expr {$wx - 0.1}] $ty [expr {$wx + 0.1}] $y
    stack $wx $ty 2 3
}

# Any Tcl error must fail the make target, which Magic's own exit status would hide
if {[catch {

# NMOS array
# Every column is a stack of three 10 um segments on one gate, turned so that
# the drain faces up. The inner diffusions keep the generator's contacts and
# stay unconnected. The keeper is ten such columns in series, five on each side
# of the reference, so that it shares the reference's centroid, and the two
# output sinks sit between the two reference columns.
set unit_args {l 10 nf 3 m 1 guard 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0}
set pitch 6.4
set unit_h 31.44
set gate_y 15.72
set rail_y -3.0
set via_top [expr {$unit_h + 1.2}]
set via_bottom -1.2
set cross_y [expr {$unit_h + 2.2}]

set columns {
    ndum1 unit dummy
    kp1   unit {vss kp1 vbn}
    kp2   unit {kp1 kp2 vbn}
    kp3   unit {kp2 kp3 vbn}
    kp4   unit {kp3 kp4 vbn}
    kp5   unit {kp4 kp5 vbn}
    nref1 unit {vss nref vbn}
    inv   sink {vss ninv vbn}
    dly   sink {vss ndly vbn}
    nref2 unit {vss nref vbn}
    kp6   unit {kp5 kp6 vbn}
    kp7   unit {kp6 kp7 vbn}
    kp8   unit {kp7 kp8 vbn}
    kp9   unit {kp8 kp9 vbn}
    kp10  unit {kp9 i_kp vbn}
    cdio  unit {vss ncas ncas}
    ndum2 unit dummy
}

# Create each column cell once, then place turned copies
foreach {kind w} {unit 4.6 sink 4.5} {
    place ${kind}_proto sg13_lv_nmos 0 0 w $w {*}$unit_args
    dict set protos $kind [instance list celldef ${kind}_proto]
    dict set widths $kind [expr {$w + 0.74}]
    select cell ${kind}_proto
    delete
}

set column 0
set risers {}
set vbn_right 0
foreach {name kind nets} $columns {
    set w [dict get $widths $kind]
    set xc [expr {($column + 0.5) * $pitch}]
    set x0 [expr {$xc - $w / 2.0}]
    place_copy $name [dict get $protos $kind] $x0 0 90
    lassign [pin $name D0] dx dy
    if {abs($dy - ($unit_h - 0.15)) > 0.02} {error "$name drain is not at the top ($dx $dy)"}
    dict set centres $name $xc
    dict set slots $name $column
    incr column

    if {$nets eq "dummy"} {
        # Tie drain, gate bars and source of a dummy to the rail
        rect metal1 [expr {$x0 + 0.07}] [expr {$unit_h - 0.28}] [expr {$x0 + $w - 0.07}] [expr {$unit_h + 0.4}]
        rect metal1 [expr {$x0 + 0.07}] $rail_y [expr {$x0 + $w - 0.07}] 0.28
        continue
    }
    lassign $nets source drain gate

    # Source down to the rail, or to its own via for a keeper link
    if {$source eq "vss"} {
        rect metal1 [expr {$xc - 1.5}] $rail_y [expr {$xc + 1.5}] 0.28
    } else {
        rect metal1 [expr {$xc - 0.5}] [expr {$via_bottom - 0.3}] [expr {$xc + 0.5}] 0.28
        stack $xc $via_bottom 1 2
    }

    # Drain stub
    rect metal1 [expr {$xc - 0.5}] [expr {$unit_h - 0.28}] [expr {$xc + 0.5}] [expr {$via_top + 0.3}]
    if {[string match kp? $drain]} {
        stack $xc $via_top 1 2
    } else {
        stack $xc $via_top 1 4
        lappend risers $drain $xc
    }

    # Gate bars onto the vbn strap, or onto the drain for the diode
    if {$gate eq "vbn"} {
        stack [expr {$x0 + 0.15}] $gate_y 1 3
        stack [expr {$x0 + $w - 0.15}] $gate_y 1 3
        set vbn_right [expr {$x0 + $w + 0.11}]
    } else {
        rect metal1 [expr {$x0 + 0.07}] [expr {$unit_h - 0.28}] [expr {$x0 + $w - 0.07}] [expr {$unit_h + 0.4}]
    }
}
set array_w [expr {$column * $pitch}]

# Keeper links, from each drain at the top down a gap to the next source.
# The link across the middle runs on metal3 above the other drains.
for {set k 1} {$k < 10} {incr k} {
    set from [dict get $centres kp$k]
    set to [dict get $centres kp[expr {$k + 1}]]
    if {$k == 5} {
        set gap [expr {[dict get $slots kp6] * $pitch}]
        rect metal2 [expr {$from - 0.15}] $via_top [expr {$from + 0.15}] $cross_y
        stack $from $cross_y 2 3
        rect metal3 $from [expr {$cross_y - 0.15}] $gap [expr {$cross_y + 0.15}]
        stack $gap $cross_y 2 3
        set top $cross_y
    } else {
        set gap [expr {([dict get $slots kp$k] + 1) * $pitch}]
        rect metal2 $from [expr {$via_top - 0.15}] $gap [expr {$via_top + 0.15}]
        set top $via_top
    }
    rect metal2 [expr {$gap - 0.15}] $via_bottom [expr {$gap + 0.15}] $top
    rect metal2 $gap [expr {$via_bottom - 0.15}] $to [expr {$via_bottom + 0.15}]
}

# Block edges, with room for the risers at both ends
set x_left -6.0
set x_right [expr {$array_w + 6.0}]

# vbn strap across the gate bars, out to the left edge
rect metal3 $x_left [expr {$gate_y - 0.25}] $vbn_right [expr {$gate_y + 0.25}]

# Substrate tie and vss rail under the array
rect metal1 $x_left [expr {$rail_y - 0.6}] $x_right [expr {$rail_y + 0.6}]
rect psd -0.3 [expr {$rail_y - 0.7}] [expr {$array_w + 0.3}] [expr {$rail_y + 0.7}]
rect psc -0.2 [expr {$rail_y - 0.6}] [expr {$array_w + 0.2}] [expr {$rail_y + 0.6}]

# Small devices in one row above the first band, gates at the bottom
dict set bands 1 [dict create y [expr {$cross_y + 1.4}] nets {nref ninv ndly ncas vcas vbp vbpo vss en_b ana_en vdd i_inv i_dly}]
set row_y [expr {[track_y 1 i_dly] + 2.6}]
set small {
    invn    sg13_lv_nmos {w 0.5 l 0.13 nf 1} {S vss D en_b G ana_en B vss}
    invp    sg13_lv_pmos {w 1 l 0.13 nf 1}   {S vdd D en_b G ana_en B vdd}
    pu      sg13_lv_pmos {w 0.5 l 0.13 nf 1} {S vdd D vbpo G ana_en B vdd}
    tgp     sg13_lv_pmos {w 1 l 0.13 nf 1}   {S vbp D vbpo G en_b B vdd}
    tgn     sg13_lv_nmos {w 1 l 0.13 nf 1}   {S vbp D vbpo G ana_en B vss}
    cas     sg13_lv_nmos {w 4 l 1 nf 1}      {S nref D vbp G vcas B vss}
    crep    sg13_lv_nmos {w 1 l 1 nf 1}      {S ncas D vcas G vcas B vss}
    csrc    sg13_lv_pmos {w 0.3 l 10 nf 2}   {left vdd right vcas G vss B vdd}
    invsw   sg13_lv_nmos {w 2 l 0.5 nf 1}    {S ninv D i_inv G ana_en B vss}
    invdump sg13_lv_nmos {w 2 l 0.5 nf 1}    {S ninv D vdd G en_b B vss}
    dlysw   sg13_lv_nmos {w 2 l 0.5 nf 1}    {S ndly D i_dly G ana_en B vss}
    dlydump sg13_lv_nmos {w 2 l 0.5 nf 1}    {S ndly D vdd G en_b B vss}
}
set made [dict create]
set device_x 2.0
set small_top 0
foreach {name device size nets} $small {
    # Reuse the cell of an equal device, since the generator names cells by their parameters
    set key "$device $size"
    set short [expr {[dict get $size l] < 0.3}]

    # A wide PMOS gets the generator's n-well guard ring. A narrow or
    # minimum-length one gets its gate pad on top only and its own n-well,
    # since its short stripes leave no room for a via between two gate pads.
    # A minimum-length NMOS also keeps the top pad only, so that its drain
    # and source can be reached from below.
    if {![string match *pmos $device]} {
        set style bare
        set options [list guard 0 topc 1 botc [expr {!$short}]]
    } elseif {[dict get $size w] < 1 || $short} {
        set style well
        set options {guard 0 topc 1 botc 0}
    } else {
        set style ring
        set options {guard 1 topc 1 botc 1}
    }
    if {[dict exists $made $key]} {
        place_copy $name [dict get $made $key] $device_x $row_y 0
    } else {
        place $name $device $device_x $row_y {*}$size {*}$options conn_gates 1 viasrc 0 viadrn 0 viagate 0
        dict set made $key [instance list celldef $name]
    }
    lassign [bounds $name] bx1 by1 bx2 by2
    set xc [expr {($bx1 + $bx2) / 2.0}]
    set yc [expr {($by1 + $by2) / 2.0}]

    # Sources and drains, between the gate pads or below the single one.
    # A finger stack is reached at its two ends only.
    set nf [dict get $size nf]
    if {$nf == 1} {
        set ends [list S [pin $name S] D [pin $name D]]
    } else {
        lassign [pin $name D0] lx ly
        lassign [pin $name S1] mx my
        set ends [list left [list $lx $ly] right [list [expr {$lx + $nf * ($mx - $lx)}] $ly]]

        # Widen the metal of a narrow inner diffusion, which alone is under Metal1's minimum area
        for {set k 1} {$k < $nf} {incr k} {
            patch metal1 [expr {$lx + $k * ($mx - $lx)}] $ly 0.6 0.2
        }
    }
    foreach {end xy} $ends {
        lassign $xy px py
        set shift [expr {$px < $xc ? -0.05 : 0.05}]
        if {$short} {
            # Bring the contact strip out below the diffusion, with its via
            # moved outwards, since the pads of two vias 0.51 um apart would touch
            set vx [expr {$px + 2.0 * $shift}]
            set vy [expr {$py - 0.45}]
            rect metal1 [expr {min($px, $vx) - 0.13}] [expr {$vy - 0.26}] [expr {max($px, $vx) + 0.13}] [expr {$py + 0.08}]
            drop 1 $vx $vy [dict get $nets $end] 1 $shift
        } else {
            drop 1 $px [expr {$py + ($style eq "well" ? -0.25 : 0.05)}] [dict get $nets $end] 1 $shift
        }
    }

    # Gate from its lower pad, the mirror of the labelled upper one. The
    # via goes 0.18 um inside a guard ring, or outside a bare pad. A
    # minimum-length gate leaves from its top pad and turns right on
    # Metal2, because the source and drain wires leave no room below it.
    lassign [pin $name G] gx gy
    if {$short} {
        set gy [expr {$gy + 0.18}]
        set jog_x [expr {$bx2 + 0.8}]
        stack $gx $gy 1 2
        rect metal2 $gx [expr {$gy - 0.15}] $jog_x [expr {$gy + 0.15}]
        drop 1 $jog_x $gy [dict get $nets G] 2
    } else {
        switch $style {
            ring {set gy [expr {$by1 + $by2 - $gy + 0.18}]}
            bare {set gy [expr {$by1 + $by2 - $gy - 0.18}]}
            well {set gy [expr {$gy + 0.18}]}
        }
        drop 1 $gx $gy [dict get $nets G] 1
    }

    if {$style eq "well"} {
        # Own n-well with a tap to the left
        rect nwell [expr {$bx1 - 2.3}] [expr {$by1 - 0.4}] [expr {$bx2 + 0.4}] [expr {$by2 + 0.4}]
        rect nsd [expr {$bx1 - 2.0}] [expr {$yc - 0.5}] [expr {$bx1 - 1.0}] [expr {$yc + 0.5}]
        rect metal1 [expr {$bx1 - 1.9}] [expr {$yc - 0.5}] [expr {$bx1 - 1.1}] [expr {$yc + 0.5}]
        rect nsc [expr {$bx1 - 1.9}] [expr {$yc - 0.4}] [expr {$bx1 - 1.1}] [expr {$yc + 0.4}]
        drop 1 [expr {$bx1 - 1.5}] $yc [dict get $nets B] 1
        set by2 [expr {$by2 + 0.4}]

        # A long device gets a second tap to the right, since no diffusion may lie 20 um from a tap (LU.a)
        if {$bx2 - $bx1 > 10.0} {
            rect nwell $bx2 [expr {$by1 - 0.4}] [expr {$bx2 + 2.3}] $by2
            rect nsd [expr {$bx2 + 1.0}] [expr {$yc - 0.5}] [expr {$bx2 + 2.0}] [expr {$yc + 0.5}]
            rect metal1 [expr {$bx2 + 1.1}] [expr {$yc - 0.5}] [expr {$bx2 + 1.9}] [expr {$yc + 0.5}]
            rect nsc [expr {$bx2 + 1.1}] [expr {$yc - 0.4}] [expr {$bx2 + 1.9}] [expr {$yc + 0.4}]
            drop 1 [expr {$bx2 + 1.5}] $yc [dict get $nets B] 1
            set bx2 [expr {$bx2 + 2.5}]
        }
    } elseif {$style eq "ring"} {
        # Tap the n-well guard ring outside its left side
        set ring_x [expr {$bx1 + 0.38}]
        rect metal1 [expr {$bx1 - 0.6}] [expr {$yc - 0.26}] [expr {$ring_x + 0.16}] [expr {$yc + 0.26}]
        drop 1 [expr {$bx1 - 0.35}] $yc [dict get $nets B] 1
    } else {
        # Substrate tap to the left, since an NMOS guard ring leaves no room for the gate via
        rect psd [expr {$bx1 - 2.0}] [expr {$yc - 0.45}] [expr {$bx1 - 1.1}] [expr {$yc + 0.45}]
        rect metal1 [expr {$bx1 - 1.9}] [expr {$yc - 0.45}] [expr {$bx1 - 1.2}] [expr {$yc + 0.45}]
        rect psc [expr {$bx1 - 1.9}] [expr {$yc - 0.35}] [expr {$bx1 - 1.2}] [expr {$yc + 0.35}]
        drop 1 [expr {$bx1 - 1.55}] $yc [dict get $nets B] 1
    }

    set device_x [expr {$bx2 + 4.0}]
    set small_top [expr {max($small_top, $by2)}]
}
if {$device_x > $array_w} {error "small devices reach [format %.2f $device_x] um, past the array's $array_w um"}

# PMOS row
# Every unit is a stack of two 10u/1u fingers, with its inner diffusion left
# unconnected, in cells that share their diffusion: diffusion 4k is vdd,
# 4k + 2 the output, odd ones float. The diode sits on both sides of the OTA
# unit in the middle, with the comparator's units on both sides of them.
dict set bands 2 [dict create y [expr {$small_top + 2.4}] nets {vdd vbp vbpo tail_ota tail_cmp}]
set p_y [expr {[track_y 2 tail_cmp] + 1.6}]
set p_cells {
    pdum1 2  vdd
    cmpa  24 {vbpo tail_cmp}
    p0a   2  {vbp vbp}
    ota   2  {vbpo tail_ota}
    p0b   2  {vbp vbp}
    cmpb  26 {vbpo tail_cmp}
    pdum2 2  vdd
}
set p_args {w 10 l 1 m 1 guard 0 conn_gates 1 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0}
set p_gap 1.6
set p_pitch 1.38
set p_width 0
foreach {name nf nets} $p_cells {
    set p_width [expr {$p_width + $nf * $p_pitch + 0.92 + $p_gap}]
}
set x [expr {round(($array_w - $p_width + $p_gap) / 2.0 / 0.005) * 0.005}]
set p_made [dict create]
set p_rail [expr {$p_y + 10.68 + 0.9}]
set p_x1 $x
foreach {name nf nets} $p_cells {
    if {[dict exists $p_made $nf]} {
        place_copy $name [dict get $p_made $nf] $x $p_y 0
    } else {
        place $name sg13_lv_pmos $x $p_y nf $nf {*}$p_args
        dict set p_made $nf [instance list celldef $name]
    }
    lassign [bounds $name] bx1 by1 bx2 by2
    if {abs($by1 - $p_y) > 0.01 || abs($bx1 - $x) > 0.01} {error "$name is placed at $bx1 $by1"}
    lassign [pin $name D0] sx sy
    if {$nets eq "vdd"} {
        set gate vdd
        set output vdd
    } else {
        lassign $nets gate output
    }

    # Sources up to the rail, outputs down to their track, odd diffusions float
    for {set k 0} {$k <= $nf} {incr k 2} {
        set px [expr {$sx + $k * $p_pitch}]
        if {$k % 4 == 0 || $output eq "vdd"} {
            rect metal1 [expr {$px - 0.13}] $sy [expr {$px + 0.13}] $p_rail
        } else {
            set vy [expr {$sy - 4.4}]
            via 1 $px $vy {0.30 0.38}
            rect metal2 [expr {$px - 0.1}] [track_y 2 $output] [expr {$px + 0.1}] $vy
            stack $px [track_y 2 $output] 2 3
        }
    }

    # Gate from the bottom bar, extended left of the first diffusion
    lassign [pin $name G] gx gy
    set vx [expr {$sx - 0.55}]
    rect metal1 [expr {$vx - 0.15}] [expr {$gy - 0.08}] [expr {$gx + 0.15}] [expr {$gy + 0.08}]
    via 1 $vx $gy {0.38 0.30}
    rect metal2 [expr {$vx - 0.1}] [track_y 2 $gate] [expr {$vx + 0.1}] $gy
    stack $vx [track_y 2 $gate] 2 3

    set x [expr {$bx2 + $p_gap}]
}
set p_x2 [expr {$x - $p_gap}]

# n-well, n-tap strip and the vdd rail along the top edge
set top_edge [expr {$p_rail + 0.85}]
rect nwell [expr {$p_x1 - 1.0}] [expr {$p_y + 0.06}] [expr {$p_x2 + 1.0}] $top_edge
rect nsd [expr {$p_x1 - 0.7}] [expr {$p_rail - 0.45}] [expr {$p_x2 + 0.7}] [expr {$p_rail + 0.45}]
rect nsc [expr {$p_x1 - 0.6}] [expr {$p_rail - 0.35}] [expr {$p_x2 + 0.6}] [expr {$p_rail + 0.35}]
rect metal1 $x_left [expr {$p_rail - 0.4}] $x_right [expr {$p_rail + 0.4}]

# Net tracks across the block
dict for {band spec} $bands {
    foreach net [dict get $spec nets] {
        set y [track_y $band $net]
        rect metal3 $x_left [expr {$y - 0.25}] $x_right [expr {$y + 0.25}]
    }
}

# Array drains up to their tracks on metal4
foreach {net x} $risers {
    if {$net eq "i_kp"} continue
    set y [track_y 1 $net]
    rect metal4 [expr {$x - 0.3}] $via_top [expr {$x + 0.3}] $y
    stack $x $y 3 4
}

# Risers on metal4 at the block's ends: vss down to the rail, vbp and vbpo
# between the bands, vdd up to the rail
set vss_x [expr {$x_left + 1.0}]
stack $vss_x $rail_y 1 4
stack $vss_x [track_y 1 vss] 3 4
rect metal4 [expr {$vss_x - 0.3}] $rail_y [expr {$vss_x + 0.3}] [track_y 1 vss]
foreach {net x} [list vbp [expr {$x_left + 2.5}] vbpo [expr {$x_left + 4.0}]] {
    stack $x [track_y 1 $net] 3 4
    stack $x [track_y 2 $net] 3 4
    rect metal4 [expr {$x - 0.3}] [track_y 1 $net] [expr {$x + 0.3}] [track_y 2 $net]
}
set vdd_x [expr {$x_right - 1.0}]
stack $vdd_x [track_y 1 vdd] 3 4
stack $vdd_x [track_y 2 vdd] 3 4
stack $vdd_x $p_rail 1 4
rect metal4 [expr {$vdd_x - 0.3}] [track_y 1 vdd] [expr {$vdd_x + 0.3}] $p_rail

# i_kp straight up from the keeper's drain, tail_ota up from its track, both to the top edge
set kp_x [dict get $centres kp10]
rect metal4 [expr {$kp_x - 0.3}] $via_top [expr {$kp_x + 0.3}] $top_edge
set ota_x [expr {$x_right - 2.5}]
stack $ota_x [track_y 2 tail_ota] 3 4
rect metal4 [expr {$ota_x - 0.3}] [track_y 2 tail_ota] [expr {$ota_x + 0.3}] $top_edge

# Ports
label_port vdd metal1 [expr {$x_right - 0.3}] $p_rail
label_port vss metal1 [expr {$x_right - 0.3}] $rail_y
label_port vbn metal3 [expr {$x_left + 0.3}] $gate_y
label_port tail_ota metal4 $ota_x [expr {$top_edge - 0.3}]
label_port i_kp metal4 $kp_x [expr {$top_edge - 0.3}]
foreach {band net} {1 ana_en 1 i_inv 1 i_dly 2 tail_cmp} {
    label_port $net metal3 [expr {$x_right - 0.3}] [track_y $band $net]
}

} message]} {
    puts "ifc_bias: $message"
    exit 2
}

finish ifc_bias ../ifc_bias.gds
