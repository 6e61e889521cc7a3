# Drawing helpers of the block scripts, all in um

proc um {value} {format %.3fum $value}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc patch {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# Via between metal lower and the one above, with both metals enclosing it.
# Magic wants each metal 0.005 beyond the 0.29 tile and 0.045 along one axis.
proc via {lower x y {lower_size {0.30 0.52}} {upper_size {0.30 0.52}}} {
    patch metal$lower $x $y {*}$lower_size
    patch metal[expr {$lower + 1}] $x $y {*}$upper_size
    patch via$lower $x $y 0.29 0.29
}

# Full stack from metal lo up to metal hi, as for a single contact point in free space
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
        if {$m == 5} {patch via5 $x $y 0.62 0.62} else {via $m $x $y}
    }
}

proc bounds {name} {
    select cell $name
    set b [box values]
    select clear
    return [lmap value $b {expr {$value}}]
}

# Place of a generator label, at the corner of its box to stay on the 5 nm
# grid. A missing label leaves the box where it was, so the box is parked first.
proc pin {name label} {
    box -1000um -1000um -1000um -1000um
    findlabel $name/$label
    lassign [box values] x1 y1 x2 y2
    if {$x1 < -900 || $x2 - $x1 > 0.05} {error "no label $label in $name"}
    return [list $x1 $y1]
}

proc label_port {name layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    select area label
    port make
    select clear
}


# Place a small device with its lower left corner at x y and drop its
# terminals to the net tracks below it through drop_cmd, a command prefix
# that takes x y net lowest_metal and shift. made_var names the caller's
# dict of generated cells. Returns the device's box with its taps.
proc place_small {name device size nets x y drop_cmd made_var} {
    upvar $made_var made

    # Reuse the cell of an equal device, since the generator names cells by their parameters
    set key "$device $size"
    set short [expr {[dict get $size l] < 0.3}]

    # A wide PMOS gets the generator's n-well guard ring. A narrow or
    # minimum-length one gets its gate pad on top only and its own n-well,
    # since its short stripes leave no room for a via between two gate pads,
    # and the generator draws the ring too close when a pad is left out.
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
        place_copy $name [dict get $made $key] $x $y 0
    } else {
        place $name $device $x $y {*}$size {*}$options conn_gates 1 viasrc 0 viadrn 0 viagate 0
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
        if {[dict get $size w] < 0.5} {
            for {set k 1} {$k < $nf} {incr k} {
                patch metal1 [expr {$lx + $k * ($mx - $lx)}] $ly 0.6 0.2
            }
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
            {*}$drop_cmd $vx $vy [dict get $nets $end] 1 $shift
        } else {
            {*}$drop_cmd $px [expr {$py + ($style eq "well" ? -0.25 : 0.05)}] [dict get $nets $end] 1 $shift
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
        {*}$drop_cmd $jog_x $gy [dict get $nets G] 2
    } else {
        switch $style {
            ring {set gy [expr {$by1 + $by2 - $gy + 0.18}]}
            bare {set gy [expr {$by1 + $by2 - $gy - 0.18}]}
            well {set gy [expr {$gy + 0.18}]}
        }
        {*}$drop_cmd $gx $gy [dict get $nets G] 1
    }

    if {$style eq "well"} {
        # Own n-well with a tap to the left
        rect nwell [expr {$bx1 - 2.3}] [expr {$by1 - 0.4}] [expr {$bx2 + 0.4}] [expr {$by2 + 0.4}]
        rect nsd [expr {$bx1 - 2.0}] [expr {$yc - 0.5}] [expr {$bx1 - 1.0}] [expr {$yc + 0.5}]
        rect metal1 [expr {$bx1 - 1.9}] [expr {$yc - 0.5}] [expr {$bx1 - 1.1}] [expr {$yc + 0.5}]
        rect nsc [expr {$bx1 - 1.9}] [expr {$yc - 0.4}] [expr {$bx1 - 1.1}] [expr {$yc + 0.4}]
        {*}$drop_cmd [expr {$bx1 - 1.5}] $yc [dict get $nets B] 1
        set by2 [expr {$by2 + 0.4}]

        # A long device gets a second tap to the right, since no diffusion may lie 20 um from a tap (LU.a)
        if {$bx2 - $bx1 > 10.0} {
            rect nwell $bx2 [expr {$by1 - 0.4}] [expr {$bx2 + 2.3}] $by2
            rect nsd [expr {$bx2 + 1.0}] [expr {$yc - 0.5}] [expr {$bx2 + 2.0}] [expr {$yc + 0.5}]
            rect metal1 [expr {$bx2 + 1.1}] [expr {$yc - 0.5}] [expr {$bx2 + 1.9}] [expr {$yc + 0.5}]
            rect nsc [expr {$bx2 + 1.1}] [expr {$yc - 0.4}] [expr {$bx2 + 1.9}] [expr {$yc + 0.4}]
            {*}$drop_cmd [expr {$bx2 + 1.5}] $yc [dict get $nets B] 1
            set bx2 [expr {$bx2 + 2.5}]
        }
    } elseif {$style eq "ring"} {
        # Tap the n-well guard ring outside its left side
        set ring_x [expr {$bx1 + 0.38}]
        rect metal1 [expr {$bx1 - 0.6}] [expr {$yc - 0.26}] [expr {$ring_x + 0.16}] [expr {$yc + 0.26}]
        {*}$drop_cmd [expr {$bx1 - 0.35}] $yc [dict get $nets B] 1
    } else {
        # Substrate tap to the left, since an NMOS guard ring leaves no room for the gate via
        rect psd [expr {$bx1 - 2.0}] [expr {$yc - 0.45}] [expr {$bx1 - 1.1}] [expr {$yc + 0.45}]
        rect metal1 [expr {$bx1 - 1.9}] [expr {$yc - 0.45}] [expr {$bx1 - 1.2}] [expr {$yc + 0.45}]
        rect psc [expr {$bx1 - 1.9}] [expr {$yc - 0.35}] [expr {$bx1 - 1.2}] [expr {$yc + 0.35}]
        {*}$drop_cmd [expr {$bx1 - 1.55}] $yc [dict get $nets B] 1

        # A long device gets a tie along its top, joined to the tap, since
        # no part of its diffusion may lie more than 20 um from a substrate tie (LU.b)
        if {$bx2 - $bx1 > 10.0} {
            set sy1 [expr {$by2 + 0.3}]
            set sy2 [expr {$by2 + 0.8}]
            rect psd [expr {$bx1 - 2.0}] [expr {$yc + 0.45}] [expr {$bx1 - 1.1}] $sy2
            rect psd [expr {$bx1 - 2.0}] $sy1 $bx2 $sy2
            rect psc [expr {$bx1 - 1.9}] [expr {$sy1 + 0.1}] [expr {$bx2 - 0.1}] [expr {$sy2 - 0.1}]
            rect metal1 [expr {$bx1 - 1.9}] [expr {$yc + 0.45}] [expr {$bx1 - 1.2}] $sy2
            rect metal1 [expr {$bx1 - 1.9}] $sy1 $bx2 $sy2
            set by2 $sy2
        }
    }
    return [list $bx1 $by1 $bx2 $by2]
}
