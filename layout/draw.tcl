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

