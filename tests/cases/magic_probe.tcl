# Sourced first by the scripts that tests/magic.test hands to Magic. Each probe step
# prints one line, the Tcl list {edra-test KEY ok|error VALUE}, which the test reads back.

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root layout magic.tcl]

proc probe {key script} {
    if {[catch {uplevel #0 $script} result]} {
        puts [list edra-test $key error $result]
    } else {
        puts [list edra-test $key ok $result]
    }
    flush stdout
}

# bounding box of one layer anywhere in the cell, subcells included, in um
proc measure {layer} {
    magic::select top cell
    set area [magic::box values]
    magic::select clear
    magic::box values {*}$area
    magic::select area $layer
    set found [magic::select bbox]
    magic::select clear
    if {[llength $found] != 4} {
        error "the cell has no $layer"
    }
    return [lmap value $found {edra::geom::to_um $value}]
}

# Magic goes on to read commands from its terminal after the script, so every
# probe script ends here with an explicit exit.
proc probe_end {} {
    puts [list edra-test done ok {}]
    flush stdout
    exit 0
}

# same setup as layout/build.tcl
probe frame {edra::load_frame [file join $root layout frame.tcl]}
drc off
units internal
snap internal
