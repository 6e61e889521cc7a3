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

# Net tracks on metal3 in bands below each row. Nets listed together in
# one entry share a track, each drawn only over the span of its own vias,
# so their spans must not overlap.
set track_pitch 0.8
set bands [dict create]
set spans [dict create]
set landings [dict create]

proc track_y {band net} {
    global bands track_pitch
    set k 0
    foreach entry [dict get $bands $band nets] {
        if {$net in $entry} {return [expr {[dict get $bands $band y] + $k * $track_pitch}]}
        incr k
    }
    error "no track for $net in band $band"
}

proc band_top {band} {
    global bands track_pitch
    return [expr {[dict get $bands $band y] + ([llength [dict get $bands $band nets]] - 1) * $track_pitch}]
}

# Widen a net's span on its track to reach x
proc reach {band net x} {
    global spans
    set key [list $band $net]
    if {[dict exists $spans $key]} {
        lassign [dict get $spans $key] x1 x2
        dict set spans $key [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
    } else {
        dict set spans $key [list $x $x]
    }
}

# Drop a pad down to its net track on metal2. A shift of 0.05 um moves the
# 0.2 um wire to one edge of its via, which keeps a source or drain wire
# 0.21 um clear of the gate via beside it.
# A drop that lands within 0.6 um of another via on the same track joins
# that via on metal2, since two cuts so close break the via spacing.
proc drop {band x y net lo {shift 0}} {
    global landings
    set ty [track_y $band $net]
    set wx [expr {$x + $shift}]
    stack $x $y $lo 2
    rect metal2 [expr {$wx - 0.1}] $ty [expr {$wx + 0.1}] $y
    set key [list $band $net]
    if {[dict exists $landings $key]} {
        foreach other [dict get $landings $key] {
            if {abs($other - $wx) < 0.6} {
                rect metal2 [expr {min($wx, $other) - 0.1}] [expr {$ty - 0.15}] [expr {max($wx, $other) + 0.1}] [expr {$ty + 0.15}]
                return
            }
        }
    }
    dict lappend landings $key $wx
    stack $wx $ty 2 3
    reach $band $net $wx
}

# Vertical metal4 riser joining a net's tracks in several bands, or a track and a pad
proc riser {net x y1 y2} {
    rect metal4 [expr {$x - 0.3}] [expr {min($y1, $y2)}] [expr {$x + 0.3}] [expr {max($y1, $y2)}]
}

proc join_bands {net x args} {
    set ys {}
    foreach band $args {
        set y [track_y $band $net]
        stack $x $y 3 4
        reach $band $net $x
        lappend ys $y
    }
    riser $net $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}

# Any Tcl error must fail the make target, which Magic's own exit status would hide
if {[catch {

# NMOS row
# The reference unit on vbn stands at the left, three 10 um segments on one
# gate, turned so that the drain faces up. Right of it the local mirror is a
# row of single 2u/10u segments, drain up, between end dummies: the diode,
# the two sinks and the five keeper segments are placed about one centre, and
# the cascode's bias diode sits at the end next to a dummy.
set rail_y -3.0
set local_pitch 3.6
set unit_pitch 6.4
set columns {
    ref   unit {vss nref vbn}
    ndum1 seg  dummy
    cdio  seg  {vss ncas ncas}
    kp1   kseg {vss kp1 nbn}
    inv1  sink {vss ninv nbn}
    nd1   seg  {vss nbn nbn}
    dly1  sink {vss ndly nbn}
    kp2   kseg {kp1 kp2 nbn}
    kp3   kseg {kp2 kp3 nbn}
    kp4   kseg {kp3 kp4 nbn}
    dly2  sink {vss ndly nbn}
    nd2   seg  {vss nbn nbn}
    inv2  sink {vss ninv nbn}
    kp5   kseg {kp4 nkp nbn}
    ndum2 seg  dummy
}

# Create each column cell once, then place turned copies
foreach {kind w nf} {unit 4.6 3 seg 2.0 1 sink 2.0 1 kseg 2.04 1} {
    place ${kind}_proto sg13_lv_nmos 0 0 w $w l 10 nf $nf m 1 guard 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0
    dict set protos $kind [instance list celldef ${kind}_proto]
    dict set widths $kind [expr {$w + 0.74}]
    select cell ${kind}_proto
    delete
}

set x 0.0
set risers {}
set gate_starts [dict create]
set gate_ends [dict create]
foreach {name kind nets} $columns {
    set w [dict get $widths $kind]
    set pitch [expr {$kind eq "unit" ? $unit_pitch : $local_pitch}]
    set xc [expr {$x + $pitch / 2.0}]
    set x0 [expr {round(($xc - $w / 2.0) / 0.005) * 0.005}]
    set xc [expr {$x0 + $w / 2.0}]
    place_copy $name [dict get $protos $kind] $x0 0 90
    lassign [bounds $name] - - - top
    set drain [expr {$kind eq "unit" ? "D0" : "D"}]
    lassign [pin $name $drain] dx dy
    if {abs($dy - ($top - 0.15)) > 0.02} {error "$name drain is not at the top ($dx $dy, top $top)"}
    dict set centres $name $xc
    dict set lefts $name $x
    dict set heights $name $top
    set x [expr {$x + $pitch}]

    if {$nets eq "dummy"} {
        # Tie drain, gate bars and source of a dummy to the rail
        rect metal1 [expr {$x0 + 0.07}] [expr {$top - 0.28}] [expr {$x0 + $w - 0.07}] [expr {$top + 0.4}]
        rect metal1 [expr {$x0 + 0.07}] $rail_y [expr {$x0 + $w - 0.07}] 0.28
        continue
    }
    lassign $nets source drain gate
    set via_top [expr {$top + 1.2}]

    # Source down to the rail, or to its own via for a keeper link
    if {$source eq "vss"} {
        rect metal1 [expr {$xc - 0.7}] $rail_y [expr {$xc + 0.7}] 0.28
    } else {
        rect metal1 [expr {$xc - 0.5}] -1.5 [expr {$xc + 0.5}] 0.28
        stack $xc -1.2 1 2
    }

    # Drain stub
    rect metal1 [expr {$xc - 0.5}] [expr {$top - 0.28}] [expr {$xc + 0.5}] [expr {$via_top + 0.3}]
    if {[string match kp? $drain] || $kind eq "unit"} {
        stack $xc $via_top 1 2
        if {$kind eq "unit"} {lappend risers $drain $xc $via_top}
    } else {
        stack $xc $via_top 1 4
        lappend risers $drain $xc $via_top
    }

    # Gate bars onto their strap, or onto the drain for the bias diode
    set gate_y [expr {$kind eq "unit" ? 2.0 : $top / 2.0}]
    if {$gate eq "ncas"} {
        rect metal1 [expr {$x0 + 0.07}] [expr {$top - 0.28}] [expr {$x0 + $w - 0.07}] [expr {$top + 0.4}]
    } else {
        stack [expr {$x0 + 0.15}] $gate_y 1 3
        stack [expr {$x0 + $w - 0.15}] $gate_y 1 3
        dict set gate_ends $gate [list $x0 [expr {$x0 + $w}] $gate_y]
        if {![dict exists $gate_starts $gate]} {dict set gate_starts $gate $x0}
    }
}
set array_w $x
set seg_h [dict get $heights nd1]
set via_top [expr {$seg_h + 1.2}]
set cross_y [expr {$seg_h + 2.2}]

# Keeper links, from each drain at the top down a gap to the next source.
# A link that passes other columns runs on metal3 above their drains.
for {set k 1} {$k < 5} {incr k} {
    set from [dict get $centres kp$k]
    set to [dict get $centres kp[expr {$k + 1}]]
    set gap [dict get $lefts kp[expr {$k + 1}]]
    if {$to - $from > $local_pitch + 0.1} {
        rect metal2 [expr {$from - 0.15}] $via_top [expr {$from + 0.15}] $cross_y
        stack $from $cross_y 2 3
        rect metal3 $from [expr {$cross_y - 0.15}] $gap [expr {$cross_y + 0.15}]
        stack $gap $cross_y 2 3
        set top $cross_y
    } else {
        rect metal2 $from [expr {$via_top - 0.15}] $gap [expr {$via_top + 0.15}]
        set top $via_top
    }
    rect metal2 [expr {$gap - 0.15}] -1.2 [expr {$gap + 0.15}] $top
    rect metal2 $gap -1.35 $to -1.05
}

# Block edges
set x_left -1.2
set x_right [expr {$array_w + 1.2}]

# vbn strap from the reference's gate bars out to the left edge, nbn strap across the local row
lassign [dict get $gate_ends vbn] - vbn_right vbn_y
rect metal3 $x_left [expr {$vbn_y - 0.25}] [expr {$vbn_right + 0.11}] [expr {$vbn_y + 0.25}]
lassign [dict get $gate_ends nbn] - nbn_right nbn_y
rect metal3 [expr {[dict get $gate_starts nbn] - 0.11}] [expr {$nbn_y - 0.25}] [expr {$nbn_right + 0.11}] [expr {$nbn_y + 0.25}]

# Substrate tie and vss rail under the row
rect metal1 $x_left [expr {$rail_y - 0.6}] $x_right [expr {$rail_y + 0.6}]
rect psd -0.3 [expr {$rail_y - 0.7}] [expr {$array_w + 0.3}] [expr {$rail_y + 0.7}]
rect psc -0.2 [expr {$rail_y - 0.6}] [expr {$array_w + 0.2}] [expr {$rail_y + 0.6}]

# Small devices in two rows, each above its band, gates at the bottom
dict set bands 1 [dict create y [expr {$cross_y + 1.4}] nets {
    vss {vbp i_kp} {nref i_inv} {vcas nkp} {ncas vdd} {en_b i_dly} nbn vcasn ninv ndly
}]
set row1 {
    cas     sg13_lv_nmos {w 2 l 0.5 nf 1}    {S nref D vbp G vcas B vss}
    crep    sg13_lv_nmos {w 2 l 1 nf 1}      {S vcas D ncas G vcas B vss}
    nrep    sg13_lv_nmos {w 2 l 0.5 nf 1}    {S vcasn D nbn G vcasn B vss}
    kpc     sg13_lv_nmos {w 2 l 0.5 nf 1}    {S nkp D i_kp G vcasn B vss}
    invsw   sg13_lv_nmos {w 2 l 0.5 nf 1}    {S ninv D i_inv G vcasn B vss}
    invdump sg13_lv_nmos {w 2 l 0.5 nf 1}    {S ninv D vdd G en_b B vss}
    dlydump sg13_lv_nmos {w 2 l 0.5 nf 1}    {S ndly D vdd G en_b B vss}
    dlysw   sg13_lv_nmos {w 2 l 0.5 nf 1}    {S ndly D i_dly G vcasn B vss}
}
dict set bands 2 [dict create y 0 nets {
    vss en_b ana_en vdd vbpo vbp vcas
}]
set row2 {
    invn    sg13_lv_nmos {w 0.5 l 0.13 nf 1} {S vss D en_b G ana_en B vss}
    invp    sg13_lv_pmos {w 1 l 0.13 nf 1}   {S vdd D en_b G ana_en B vdd}
    pu      sg13_lv_pmos {w 0.5 l 0.13 nf 1} {S vdd D vbpo G ana_en B vdd}
    tgp     sg13_lv_pmos {w 1 l 0.13 nf 1}   {S vbp D vbpo G en_b B vdd}
    tgn     sg13_lv_nmos {w 1 l 0.13 nf 1}   {S vbp D vbpo G ana_en B vss}
    csrc    sg13_lv_pmos {w 0.3 l 10 nf 2}   {left vdd right vcas G vss B vdd}
}
set made [dict create]
set row_start [expr {$unit_pitch + 2.0}]
set rails [dict create]
foreach {band row} [list 1 $row1 2 $row2] {
    if {$band == 2} {dict set bands 2 y [expr {$small_top + 2.4}]}
    set device_x [expr {$band == 1 ? $row_start : $unit_pitch + 0.4}]
    set device_y [expr {[band_top $band] + 2.6}]
    set small_top 0
    foreach {name device size nets} $row {
        lassign [place_small $name $device $size $nets $device_x $device_y [list drop $band] made] bx1 by1 bx2 by2
        set device_x [expr {$bx2 + 4.0}]
        set small_top [expr {max($small_top, $by2)}]
    }
    if {$device_x - 4.0 > $x_right} {error "row $band reaches [format %.2f [expr {$device_x - 4.0}]] um, past the edge at $x_right um"}
}

# PMOS rows
# Every output unit is a stack of two 10u/1u fingers, with its inner
# diffusion left unconnected, in cells that share their diffusion. Each cell
# lists its fingers per unit and the nets of the diffusions between units,
# so a unit with both ends on vdd is a dummy. The diode and its copy, two
# strings of three 7.3u/1u fingers each, sit in the middle of the lower row
# as P F F P, the OTA tail in the middle of the upper row, and the
# comparator's units around them, with a dummy at each end.
set p_rows {
    3 {
        cmpa  vbpo 10  2 {vdd vdd tail_cmp vdd tail_cmp vdd tail_cmp}
        diode vbp  7.3 3 {vbp vdd vcasn vdd vbp}
        cmpb  vbpo 10  2 {tail_cmp vdd tail_cmp vdd tail_cmp vdd vdd}
    }
    4 {
        cmpc  vbpo 10  2 {vdd vdd tail_cmp vdd tail_cmp vdd tail_cmp vdd tail_cmp}
        ota   vbpo 10  2 {vdd tail_ota}
        cmpd  vbpo 10  2 {vdd tail_cmp vdd tail_cmp vdd tail_cmp vdd tail_cmp vdd vdd}
    }
}
dict set bands 3 [dict create y [expr {$small_top + 2.4}] nets {vbp vcasn vbpo tail_cmp}]
dict set bands 4 [dict create y 0 nets {vbpo tail_ota tail_cmp}]
set p_gap 1.6
set p_pitch 1.38
set p_made [dict create]
foreach {band cells} $p_rows {
    if {$band == 4} {dict set bands 4 y [expr {$p_rail + 1.6}]}
    set p_y [expr {[band_top $band] + 1.6}]
    set p_width 0
    foreach {name gate w per diffusions} $cells {
        set p_width [expr {$p_width + $per * ([llength $diffusions] - 1) * $p_pitch + 0.92 + $p_gap}]
    }
    set x [expr {round(($array_w - $p_width + $p_gap) / 2.0 / 0.005) * 0.005}]
    set p_rail [expr {$p_y + 10.68 + 0.9}]
    set p_x1 $x
    foreach {name gate w per diffusions} $cells {
        set nf [expr {$per * ([llength $diffusions] - 1)}]
        set key "$nf $w"
        if {[dict exists $p_made $key]} {
            place_copy $name [dict get $p_made $key] $x $p_y 0
        } else {
            place $name sg13_lv_pmos $x $p_y w $w l 1 nf $nf m 1 guard 0 conn_gates 1 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0
            dict set p_made $key [instance list celldef $name]
        }
        lassign [bounds $name] bx1 by1 bx2 by2
        if {abs($by1 - $p_y) > 0.01 || abs($bx1 - $x) > 0.01} {error "$name is placed at $bx1 $by1"}
        lassign [pin $name D0] sx sy

        # vdd diffusions up to the rail, outputs down to their track, inner diffusions float
        set k 0
        foreach net $diffusions {
            set px [expr {$sx + $k * $p_pitch}]
            if {$net eq "vdd"} {
                rect metal1 [expr {$px - 0.13}] $sy [expr {$px + 0.13}] $p_rail
            } else {
                set vy [expr {$by1 + 0.97}]
                via 1 $px $vy {0.30 0.38}
                rect metal2 [expr {$px - 0.1}] [track_y $band $net] [expr {$px + 0.1}] $vy
                stack $px [track_y $band $net] 2 3
                reach $band $net $px
            }
            incr k $per
        }

        # Gate from the bottom bar, extended left of the first diffusion
        lassign [pin $name G] gx gy
        set vx [expr {$sx - 0.55}]
        rect metal1 [expr {$vx - 0.15}] [expr {$gy - 0.08}] [expr {$gx + 0.15}] [expr {$gy + 0.08}]
        via 1 $vx $gy {0.38 0.30}
        rect metal2 [expr {$vx - 0.1}] [track_y $band $gate] [expr {$vx + 0.1}] $gy
        stack $vx [track_y $band $gate] 2 3
        reach $band $gate $vx

        set x [expr {$bx2 + $p_gap}]
    }
    set p_x2 [expr {$x - $p_gap}]

    # n-well, n-tap strip and the vdd rail above the row
    set top_edge [expr {$p_rail + 0.85}]
    rect nwell [expr {$p_x1 - 1.0}] [expr {$p_y + 0.06}] [expr {$p_x2 + 1.0}] $top_edge
    rect nsd [expr {$p_x1 - 0.7}] [expr {$p_rail - 0.45}] [expr {$p_x2 + 0.7}] [expr {$p_rail + 0.45}]
    rect nsc [expr {$p_x1 - 0.6}] [expr {$p_rail - 0.35}] [expr {$p_x2 + 0.6}] [expr {$p_rail + 0.35}]
    rect metal1 $x_left [expr {$p_rail - 0.4}] $x_right [expr {$p_rail + 0.4}]
    dict set rails $band $p_rail
}

# Nets between bands and rails, on metal4 risers over the devices, clear of the local drains
foreach {net x bands_of_net} [list \
    vbp 1.0 {1 2 3} vbpo 5.7 {2 3 4} tail_cmp [expr {$array_w - 1.0}] {3 4} \
    vcasn 13.6 {1 3} vcas 16.6 {1 2} en_b 38.0 {1 2} vss 10.0 {1 2}] {
    join_bands $net $x {*}$bands_of_net
}
stack 5.7 $rail_y 1 4
stack 5.7 [track_y 1 vss] 3 4
reach 1 vss 5.7
riser vss 5.7 $rail_y [track_y 1 vss]
set vdd_x [expr {$array_w + 0.4}]
foreach band {1 2} {
    stack $vdd_x [track_y $band vdd] 3 4
    reach $band vdd $vdd_x
}
foreach band {3 4} {
    stack $vdd_x [dict get $rails $band] 1 4
}
riser vdd $vdd_x [track_y 1 vdd] [dict get $rails 4]

# Local drains up to their tracks on metal4, the reference's drain down to its track on metal2
foreach {net x y} $risers {
    if {$net eq "nref"} {
        rect metal2 [expr {$x - 0.15}] [track_y 1 nref] [expr {$x + 0.15}] $y
        stack $x [track_y 1 nref] 2 3
        reach 1 nref $x
        continue
    }
    if {$net eq "nbn"} {
        # Join the diode's drain to the strap of the gates on the way up
        stack $x $nbn_y 3 4
        set y $nbn_y
    }
    riser $net $x $y [track_y 1 $net]
    stack $x [track_y 1 $net] 3 4
    reach 1 $net $x
}

# Ports on the tracks at the right edge, and i_kp and tail_ota up to the top edge on metal4
set x_port [expr {$x_right - 0.3}]
foreach {band net} {1 i_inv 1 i_dly 2 ana_en 4 tail_cmp} {
    reach $band $net $x_right
}
set top_edge [expr {[dict get $rails 4] + 0.85}]
foreach {band net x} {1 i_kp 30.0 4 tail_ota 33.0} {
    stack $x [track_y $band $net] 3 4
    reach $band $net $x
    riser $net $x [track_y $band $net] $top_edge
    dict set top_ports $net $x
}

# Net tracks over the span of their vias
dict for {key span} $spans {
    lassign $key band net
    lassign $span x1 x2
    set y [track_y $band $net]
    rect metal3 [expr {$x1 - 0.3}] [expr {$y - 0.26}] [expr {$x2 + 0.3}] [expr {$y + 0.26}]
}

# Nets that share a track must not meet
dict for {band spec} $bands {
    foreach entry [dict get $spec nets] {
        set taken {}
        foreach net $entry {
            if {![dict exists $spans [list $band $net]]} continue
            lassign [dict get $spans [list $band $net]] x1 x2
            foreach {a b other} $taken {
                if {$x1 < $b + 1.0 && $a < $x2 + 1.0} {error "$net ([format %.2f $x1] to [format %.2f $x2]) and $other ([format %.2f $a] to [format %.2f $b]) meet on their track in band $band"}
            }
            lappend taken $x1 $x2 $net
        }
    }
}

label_port vdd metal1 [expr {$x_right - 0.3}] [dict get $rails 4]
label_port vss metal1 [expr {$x_right - 0.3}] $rail_y
label_port vbn metal3 [expr {$x_left + 0.3}] $vbn_y
foreach {band net} {1 i_inv 1 i_dly 2 ana_en 4 tail_cmp} {
    label_port $net metal3 $x_port [track_y $band $net]
}
dict for {net x} $top_ports {
    label_port $net metal4 $x [expr {$top_edge - 0.3}]
}

} message]} {
    puts "ifc_bias: $message"
    exit 2
}

finish ifc_bias ../ifc_bias.gds
