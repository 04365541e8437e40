package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root audit geometry.tcl]

# shapes

test audit-geometry-groups-edge "rectangles sharing an edge are one shape, a corner is not" -body {
    audit::geom::groups {{0 0 10 10} {10 10 20 20} {10 0 20 5}}
} -result {{0 2} 1}

test audit-geometry-groups-chain "a shape joined through a later rectangle takes the first one's place" -body {
    audit::geom::groups {{0 0 10 10} {30 0 40 10} {20 0 30 10} {10 0 20 10}}
} -result {{0 1 2 3}}

test audit-geometry-groups-overlap "overlapping rectangles are one shape in either order" -body {
    list [audit::geom::groups {{0 0 10 10} {5 5 15 15}}] [audit::geom::groups {{5 5 15 15} {0 0 10 10}}]
} -result {{{0 1}} {{0 1}}}

# booleans

test audit-geometry-not "a rectangle less an overlapping one keeps the rest" -body {
    audit::geom::area [audit::geom::not {{0 0 10 10}} {{5 5 15 15}}]
} -result 75

test audit-geometry-shapes-garbled "a rectangle of three numbers is refused" -body {
    audit::geom::shapes {{0 0 10}}
} -returnCodes error -result {a rectangle needs four numbers, not '0 0 10'}

test audit-geometry-shapes-empty "an empty rectangle is refused" -body {
    audit::geom::shapes {{0 0 0 10}}
} -returnCodes error -result {rectangle 0 0 0 10 is empty}

test audit-geometry-distance "the gap between rectangles is Euclidean" -body {
    audit::geom::distance {0 0 10 10} {13 14 20 20}
} -result 5.0

cleanupTests
