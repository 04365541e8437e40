package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests cases audit_tables.tcl]
set scratch [file join $root build tests audit_across]
file delete -force $scratch
file mkdir $scratch

# The test library is an inverter and a tap cell in edra's frame, so its rows are edra's.
set library [audit_case::library [file join $scratch library]]
set edra [file join $root audit libraries edra.tcl]
set entry [file join $root audit across.tcl]

proc write_file {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc across {name args} {
    global entry scratch
    audit_case::run [info nameofexecutable] $entry {*}$args [file join $scratch $name]
}

# both orders

# edra's 10 cells give 20 edges and the test library's 2 cells give 4, so each order
# stands 20 x 4 = 80 junctions, 160 in all, each of one-row cells in one placement. Each
# of the 24 edges is checked once.
test audit-across-counts "edra against the test library covers both orders" -body {
    lassign [across both $edra $library] status output
    set tsv [split [string trim [read_file [file join $scratch both abutment.tsv]]] \n]
    list $status [regexp {^audit edra against audit_case: 160 junctions, \d+ pair checks, \d+ findings reported only} $output] \
        [lrange [split [lindex $tsv 1] \t] 0 2] \
        [regexp {\n## abutment\n} [read_file [file join $scratch both report.md]]]
} -result {0 1 {total 160 24} 1}

# what cannot run

test audit-across-usage "two arguments are a wrong usage" -body {
    audit_case::run [info nameofexecutable] $entry $edra $library
} -result {2 {usage: tclsh audit/across.tcl LIBRARY_DESCRIPTION OTHER_DESCRIPTION OUTPUT_FOLDER}}

test audit-across-same "one library twice exits 2" -body {
    across same $edra $edra
} -result {2 {audit: both descriptions are of edra}}

test audit-across-missing "a missing description exits 2" -body {
    across missing $edra [file join $scratch none.tcl]
} -result [list 2 "audit: library description [file join $scratch none.tcl] cannot be read"]

test audit-across-rows "libraries of unlike rows exit 2" -body {
    set tall [write_file [file join $scratch tall.tcl] \
        "source [list $library]\ndict set library row_height 6.66\n"]
    lassign [across rows $edra $tall] status output
    list $status [string match "*abutment could not run: abutment: the two libraries' rows are 3.330 and 6.660 um high*" $output]
} -result {2 1}

cleanupTests
