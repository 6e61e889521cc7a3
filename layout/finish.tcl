# Layout check and output

# Run Magic's DRC on the top cell, write its GDS and LEF and exit non-zero on any error
proc finish {name gds} {
    select top cell
    drc on
    drc check
    drc catchup
    set errors [drc list count total]
    puts "$name: Magic DRC errors $errors"
    if {$errors > 0} {
        foreach {message places} [drc listall why] {
            puts "  $message: [llength $places] at [lrange $places 0 3]"
        }
    }
    select top cell
    lassign [box values] x1 y1 x2 y2
    puts [format "$name: %.2f x %.2f um" [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
    gds write $gds

    # Write the abstract beside the GDS, every metal under obstruction but the port labels
    lef write [file rootname $gds].lef -hide
    writeall force
    if {$errors > 0} {exit 1}
    quit -noprompt
}
