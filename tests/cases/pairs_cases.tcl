# Inputs of the pair tests: abutment.tsv files from junction rows given here, library
# descriptions over copies of edra's cells, and a stand-in for klayout.

namespace eval pairs_cases {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}
source [file join $pairs_cases::root tests cases audit_tables.tcl]

proc pairs_cases::write {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# An abutment.tsv of the given junction rows, each {KIND CLASS LEFT FLIP RIGHT ORIENT ROWS
# GROUP RULE SPACE}, with its total line and its end line.
proc pairs_cases::abutment {folder rows {total {400 20 0 12}}} {
    set lines [list "abutment 1 dbu 0.001" [join [list total {*}$total] \t]]
    foreach row $rows {
        lappend lines [join [list junction {*}$row] \t]
    }
    lappend lines "end [llength $lines]"
    write [file join $folder abutment.tsv] [join $lines \n]\n
}

# A description of the edra library with some cells' GDS swapped for copies, and one
# abutment group, li1 at li.3, so that a junction's window reaches 0.17 um either side.
proc pairs_cases::description {path {swap {}} {extra {}}} {
    variable root
    set lines [list [list set here [file join $root audit libraries]] \
        [list source [file join $root audit libraries edra.tcl]]]
    lappend lines {dict set library abutment {li1 {layers li1 space li.3}}}
    if {[dict size $swap]} {
        lappend lines [list set swap $swap]
        lappend lines {dict set library gds [lmap path [dict get $library gds] {
            set cell [file rootname [file tail $path]]
            expr {[dict exists $swap $cell] ? [dict get $swap $cell] : $path}
        }]}
    }
    foreach line $extra {
        lappend lines $line
    }
    write $path [join $lines \n]\n
}

# A copy of an edra cell's GDS with an li1 rectangle in um, or layers stripped.
proc pairs_cases::planted {cell output box {strip {}}} {
    variable root
    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    set command [list $python [file join $root tests cases pairs_planted.py] \
        [file join $root build gds $cell.gds] $output]
    if {[llength $box]} {
        lappend command --box {*}$box
    }
    if {[llength $strip]} {
        lappend command --strip {*}$strip
    }
    exec {*}$command
    return $output
}

# A stand-in for klayout in FOLDER that answers the deck's batch call as MODE says:
# garbled writes a report that is no marker database, bare writes one with no
# categories, empty writes an empty file, none writes nothing, and fail ends with
# status 1.
proc pairs_cases::klayout {folder mode} {
    set path [write [file join $folder klayout] [join [list \
        "#!/bin/sh" \
        "# stand-in for klayout in the pair tests, mode $mode" \
        {for argument; do case $argument in report=*) report=${argument#report=};; esac; done} \
        [dict get {
            garbled {echo "no marker database" > "$report"}
            bare {printf '<?xml version="1.0" encoding="utf-8"?>\n<report-database>\n <categories>\n </categories>\n <cells>\n </cells>\n <items>\n </items>\n</report-database>\n' > "$report"}
            none {:}
            empty {: > "$report"}
            fail {echo "deck stopped" >&2; exit 1}
        } $mode] \
        "exit 0"] \n]\n]
    file attributes $path -permissions 0755
    return $path
}

