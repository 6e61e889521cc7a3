# Channel top layout

source [file join [file dirname [file normalize [info script]]] finish.tcl]
source [file join [file dirname [file normalize [info script]]] draw.tcl]

# Work in a folder of its own, beside the drawn blocks that it places
set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out/ifc_channel
cd $out/ifc_channel
foreach old [glob -nocomplain *.mag *.gds] {file delete $old}

# Read the blocks as their GDS, read-only, so that the implant layers added after Magic survive
gds readonly true
set blocks {ifc_ical ifc_bias ifc_input ifc_core}
foreach block $blocks {
    if {![file exists ../$block.gds]} {
        puts "ifc_channel: ../$block.gds is missing, build the blocks first"
        exit 2
    }
    gds read ../$block.gds
}

# Bounding box of each block in its own coordinates
set local [dict create]
foreach block $blocks {
    load $block -silent
    select top cell
    dict set local $block [lmap value [box values] {expr {$value}}]
}

load ifc_channel -silent
drc off
snap internal

# Horizontal wire on metal3 and vertical wire on metal4, width w
proc hwire {y x1 x2 {w 0.3}} {rect metal3 $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}]}
proc vwire {x y1 y2 {w 0.3}} {rect metal4 [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2}

# Junction of a metal3 track and a metal4 trunk
proc junction {x y} {via 3 $x $y {0.38 0.38} {0.38 0.38}}

# Place a block with its lower left corner at x y, mirrored left to right if asked
proc place_block {name cell x y {mirror 0}} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell
    identify $name
    if {$mirror} {
        select cell $name
        sideways
        move to [um $x] [um $y]
        select clear
    }
    return [bounds $name]
}

# Any Tcl error must fail the make target, which Magic's own exit status would hide
if {[catch {

# Blocks
# The mirror sits at the left. The bias block stands beside it below the
# input stage, and the core right of the input stage, mirrored so that its
# lane ends face the input stage.
set gap_left 205.0
set ical [place_block xical ifc_ical 0 0]
set bias [place_block xbias ifc_bias $gap_left 111.0]
set input_y [expr {[lindex $bias 3] + 7.4}]
set input [place_block xinput ifc_input $gap_left $input_y]
set core_x [expr {[lindex $input 2] + 6.2}]
set core [place_block xcore ifc_core $core_x $input_y 1]
lassign [dict get $local ifc_core] core_lx1 core_ly1 core_lx2 core_ly2

# Point of the core given in its own coordinates
proc core_point {x y} {
    global core core_lx2 core_ly1
    return [list [expr {[lindex $core 0] + $core_lx2 - $x}] [expr {[lindex $core 1] + $y - $core_ly1}]]
}

puts [format "ifc_channel: mirror %.1f x %.1f, bias at %.2f %.2f, input at %.2f %.2f, core at %.2f %.2f" \
    [expr {[lindex $ical 2] - [lindex $ical 0]}] [expr {[lindex $ical 3] - [lindex $ical 1]}] \
    [lindex $bias 0] [lindex $bias 1] [lindex $input 0] [lindex $input 1] [lindex $core 0] [lindex $core 1]]

# Trunks on metal4 between the mirror and the blocks beside it, left to right
set trunk [dict create jumper 190.0 vss 191.5 vdd 193.0 ibias 194.4 vbl 195.6 cal 196.8 bl 198.0 ana_en 199.2 tail_ota 200.4 i_kp 201.6]
proc tx {net} {global trunk; dict get $trunk $net}

# Tracks on metal3 below the input stage and core (h1), above them (h2), and at the bottom (h0)
set h1 [dict create i_kp 194.0 tail_ota 195.2 bl 196.4 vss 197.6]
foreach net {i_kp tail_ota bl vss} {dict set h1 $net [expr {[lindex $bias 3] + 1.4 + 1.2 * [lsearch {i_kp tail_ota bl vss} $net]}]}
set h2_base [expr {max([lindex $input 3], [lindex $core 3]) + 1.8}]
set h2 [dict create]
foreach net {vdd ana_en i_inv i_dly tail_cmp vref fire vr} {dict set h2 $net [expr {$h2_base + 1.2 * [dict size $h2]}]}
set h0 [dict create vss 8.0]

# Trunks right of the blocks
set g3_base [expr {max([lindex $core 2], [lindex $bias 2]) + 4.0}]
set right [dict create]
foreach net {ana_en i_inv i_dly tail_cmp vdd vref} {dict set right $net [expr {$g3_base + 1.2 * [dict size $right]}]}
set port_x [expr {[dict get $right vref] + 4.0}]

# Mirror pins out to their trunks
foreach net {vss vdd ibias vbl cal bl} {
    lassign [pin xical $net] px py
    hwire $py [expr {$px - 0.2}] [tx $net] 0.5
    junction [tx $net] $py
}
lassign [pin xical nref] px nref_y
hwire $nref_y [expr {$px - 0.2}] [tx jumper] 0.5
junction [tx jumper] $nref_y
lassign [pin xical sense] px sense_y
hwire $sense_y [expr {$px - 0.2}] [tx jumper] 0.5
junction [tx jumper] $sense_y

# Join the amplifier's input to nref right at the mirror's edge, which keeps the loop's node small
vwire [tx jumper] $nref_y $sense_y

# vbn across to the bias block, down to its pin between the trunks and the block
lassign [pin xical vbn] x1 y1
lassign [pin xbias vbn] x2 y2
set vbn_x [expr {[tx i_kp] + 1.6}]
hwire $y1 [expr {$x1 - 0.2}] $vbn_x 0.5
junction $vbn_x $y1
vwire $vbn_x $y2 $y1 0.5
junction $vbn_x $y2
hwire $y2 $vbn_x [expr {$x2 + 0.2}] 0.5

# Input stage's left pins out to their trunks
foreach net {ana_en vbl tail_ota i_kp} {
    lassign [pin xinput $net] px py
    hwire $py [tx $net] [expr {$px + 0.2}]
    junction [tx $net] $py
}

# Bias block's top pins up to their tracks below the input stage
foreach net {i_kp tail_ota} {
    lassign [pin xbias $net] px py
    set ty [dict get $h1 $net]
    vwire $px [expr {$py - 0.2}] $ty 0.6
    junction $px $ty
    hwire $ty [tx $net] $px
    junction [tx $net] $ty
}
vwire [tx i_kp] [dict get $h1 i_kp] [lindex [pin xinput i_kp] 1]
vwire [tx tail_ota] [dict get $h1 tail_ota] [lindex [pin xinput tail_ota] 1]

# Bitline from the input stage's right edge down between the input stage and the core,
# joined there to the OTA's input
lassign [pin xinput bl] px bl_y
set bl_x [expr {[lindex $input 2] + 1.2}]
hwire $bl_y [expr {$px - 0.2}] $bl_x
junction $bl_x $bl_y
lassign [pin xinput bl_sense] px sense_y
hwire $sense_y [expr {$px - 0.2}] $bl_x
junction $bl_x $sense_y
vwire $bl_x [dict get $h1 bl] [expr {max($bl_y, $sense_y)}]
junction $bl_x [dict get $h1 bl]
hwire [dict get $h1 bl] [tx bl] $bl_x
junction [tx bl] [dict get $h1 bl]

# Integrating node straight across to the core's lane
lassign [pin xinput vint] px vint_y
lassign [pin xcore vint] lx ly
set stub_x [expr {$lx + 0.25}]
hwire $vint_y [expr {$px - 0.2}] $stub_x
junction $stub_x $vint_y
vwire $stub_x $ly $vint_y
junction $stub_x $ly

# Core's lane ports up to their tracks above the blocks
foreach net {vref i_inv ana_en fire i_dly} {
    lassign [pin xcore $net] lx ly
    set x [expr {$lx + 0.25}]
    set ty [dict get $h2 $net]
    junction $x $ly
    vwire $x $ly $ty
    junction $x $ty
    dict set stubs $net $x
}

# Core's rails up to their tracks, at places clear of the PMOS row's risers
foreach {net lx} {vdd 30.0 tail_cmp 56.2} {
    lassign [pin xcore $net] - ly
    lassign [core_point $lx 0] x -
    stack $x $ly 1 4
    set ty [dict get $h2 $net]
    vwire $x $ly $ty
    junction $x $ty
    dict set stubs $net $x
}

# vr from the core's own stack down to its capacitor, which already reaches metal4
lassign [pin xcore vr] - ly
lassign [core_point 6.7 0] x -
set ty [dict get $h2 vr]
vwire $x $ly $ty
junction $x $ty
dict set stubs vr $x

# Core's vss from the end of its rail, down between the input stage and the core
lassign [pin xcore vss] px py
set vss_x [expr {[lindex $core 0] - 2.5}]
rect metal1 $vss_x [expr {$py - 0.35}] [expr {$px + 0.2}] [expr {$py + 0.35}]
stack $vss_x $py 1 4
vwire $vss_x [dict get $h1 vss] $py 0.6
junction $vss_x [dict get $h1 vss]
hwire [dict get $h1 vss] [tx vss] $vss_x 0.6
junction [tx vss] [dict get $h1 vss]

# Input stage's supplies from the ends of its rails
foreach net {vss vdd} {
    lassign [pin xinput $net] px py
    set x [expr {[lindex $input 0] - 0.9}]
    rect metal1 [expr {$x - 0.3}] [expr {$py - 0.35}] [expr {$px + 0.2}] [expr {$py + 0.35}]
    stack $x $py 1 3
    hwire $py [tx $net] $x 0.5
    junction [tx $net] $py
}

# Bias block's right pins out to the trunks right of the blocks
foreach net {ana_en i_inv i_dly tail_cmp} {
    lassign [pin xbias $net] px py
    hwire $py [expr {$px - 0.2}] [dict get $right $net]
    junction [dict get $right $net] $py
    vwire [dict get $right $net] $py [dict get $h2 $net]
    junction [dict get $right $net] [dict get $h2 $net]
}

# Bias block's supplies from the ends of its rails
lassign [pin xbias vdd] px py
set x [expr {[lindex $bias 2] + 1.2}]
rect metal1 [expr {$px - 0.2}] [expr {$py - 0.35}] [expr {$x + 0.3}] [expr {$py + 0.35}]
stack $x $py 1 3
hwire $py $x [dict get $right vdd] 0.5
junction [dict get $right vdd] $py
vwire [dict get $right vdd] $py [dict get $h2 vdd] 0.6
junction [dict get $right vdd] [dict get $h2 vdd]
lassign [pin xbias vss] px py
set y [expr {[lindex $bias 1] - 1.2}]
rect metal1 [expr {$px - 0.35}] [expr {$y - 0.3}] [expr {$px + 0.35}] [expr {$py + 0.2}]
stack $px $y 1 4
vwire $px [dict get $h0 vss] $y 0.6
junction $px [dict get $h0 vss]

# Tracks above the blocks
foreach net {vdd ana_en} {
    set y [dict get $h2 $net]
    hwire $y [tx $net] [dict get $right $net] [expr {$net eq "vdd" ? 0.5 : 0.3}]
    junction [tx $net] $y
}
foreach net {i_inv i_dly tail_cmp} {
    hwire [dict get $h2 $net] [dict get $stubs $net] [dict get $right $net]
}
foreach net {vref fire vr} {
    hwire [dict get $h2 $net] [dict get $stubs $net] $port_x
}

# Bottom track for vss, to the capacitors and the bias block
hwire [dict get $h0 vss] [tx vss] $port_x 0.6
junction [tx vss] [dict get $h0 vss]

# Trunks of the mirror side, from the bottom edge up to their last pin
set top_of [dict create \
    vss [dict get $h1 vss] vdd [dict get $h2 vdd] ibias [lindex [pin xical ibias] 1] \
    vbl [lindex [pin xinput vbl] 1] cal [lindex [pin xical cal] 1] bl [dict get $h1 bl] \
    ana_en [dict get $h2 ana_en]]
dict for {net y} $top_of {
    vwire [tx $net] 0.0 $y [expr {$net in {vss vdd} ? 0.6 : 0.3}]
}
if {[lindex [pin xinput vss] 1] > [dict get $h1 vss]} {
    vwire [tx vss] [dict get $h1 vss] [lindex [pin xinput vss] 1] 0.6
}

# Capacitors
# Each cap_cmim has its bottom plate on vss from the bottom track, and its top plate
# reached on TopMetal1 from a stack beside it.
proc capacitor {name w x y top_x top_y} {
    global h0
    magic::gencell sg13g2::cap_cmim $name w $w l $w
    box [um $x] [um $y] [um $x] [um $y]
    set b [bounds $name]
    select cell $name
    move to [um $x] [um $y]
    select clear
    set b [bounds $name]
    lassign $b x1 y1 x2 y2
    set xc [expr {($x1 + $x2) / 2.0}]
    set yc [expr {($y1 + $y2) / 2.0}]

    # Bottom plate from the vss track
    set vy [dict get $h0 vss]
    stack $xc $vy 3 5
    rect metal5 [expr {$xc - 0.75}] $vy [expr {$xc + 0.75}] [expr {$y1 + 1.0}]

    # Top plate from the stack on TopMetal1
    stack $top_x $top_y 4 6
    rect metal6 [expr {min($top_x, $xc) - 1.0}] [expr {$top_y - 1.0}] [expr {max($top_x, $xc) + 1.0}] [expr {$top_y + 1.0}]
    rect metal6 [expr {$xc - 1.0}] [expr {min($top_y, $yc)}] [expr {$xc + 1.0}] [expr {max($top_y, $yc)}]
    return $b
}

# vref decoupling under the bias block, fed from the trunk right of the blocks
set vref_x [dict get $right vref]
set cap_y 14.0
set vref_box [capacitor XCvref 30 [expr {$vref_x - 40.0}] $cap_y $vref_x [expr {$cap_y + 40.0}]]
vwire $vref_x [expr {$cap_y + 40.0}] [dict get $h2 vref]
junction $vref_x [dict get $h2 vref]

# vbl decoupling behind its series resistor, fed from the vbl trunk
set res_x [expr {[tx i_kp] + 8.0}]
set res_y 60.0
magic::gencell sg13g2::rppd XRvbl w 1 l 2.5 guard 0 bar 0
select cell XRvbl
move to [um $res_x] [um $res_y]
select clear
box -1000um -1000um -1000um -1000um
findlabel XRvbl/R1
lassign [box values] r1x r1y
findlabel XRvbl/R2
lassign [box values] r2x r2y
if {$r1y > $r2y} {lassign [list $r1x $r1y $r2x $r2y] r2x r2y r1x r1y}
puts [format "ifc_channel: XRvbl ends at %.2f %.2f and %.2f %.2f, cell [bounds XRvbl]" $r1x $r1y $r2x $r2y]

# Reach each end on metal1 beyond the resistor's cell, since a via over its contact overlaps the cell
set low_y [expr {$r1y - 1.2}]
set high_y [expr {$r2y + 1.2}]
rect metal1 [expr {$r1x - 0.26}] $low_y [expr {$r1x + 0.26}] $r1y
rect metal1 [expr {$r2x - 0.26}] $r2y [expr {$r2x + 0.26}] $high_y
stack $r1x $low_y 1 3
hwire $low_y [tx vbl] $r1x
junction [tx vbl] $low_y
set decap_x [expr {$res_x + 4.0}]
stack $r2x $high_y 1 3
capacitor XCvbl 30 $decap_x $cap_y $r2x [expr {$high_y + 2.0}]
rect metal3 [expr {$r2x - 0.26}] $high_y [expr {$r2x + 0.26}] [expr {$high_y + 2.0}]
junction $r2x [expr {$high_y + 2.0}]

# Ports
foreach net {vss vdd ibias vbl cal bl ana_en} {
    label_port $net metal4 [tx $net] 0.3
}
foreach net {vref fire vr} {
    label_port $net metal3 [expr {$port_x - 0.2}] [dict get $h2 $net]
}

} message]} {
    puts "ifc_channel: $message"
    exit 2
}

finish ifc_channel ../ifc_channel.gds
