namespace eval audit::report {
    variable columns {cell check item measured limit x0 y0 x1 y1}
    variable track_columns {
        cell pin placement horizontal vertical count horizontal_tracks vertical_tracks
    }
}

# Tabs and line ends inside a field would shift the columns of findings.tsv, so they
# become spaces.
proc audit::report::field {text} {
    return [string map {\t " " \n " " \r " "} $text]
}

proc audit::report::sorted {findings} {
    return [lsort -command audit::report::compare $findings]
}

proc audit::report::compare {a b} {
    foreach key {cell item} {
        set order [string compare [dict get $a $key] [dict get $b $key]]
        if {$order != 0} {
            return $order
        }
    }
    return [string compare [dict get $a place] [dict get $b place]]
}

# findings.tsv

proc audit::report::write_findings {path results} {
    variable columns
    set handle [open $path w]
    puts $handle [join $columns \t]
    dict for {check result} $results {
        foreach finding [sorted [dict get $result findings]] {
            set row {}
            foreach key {cell check item measured limit} {
                lappend row [field [dict get $finding $key]]
            }
            set place [dict get $finding place]
            if {[llength $place] != 4} {
                close $handle
                error "a $check finding of [dict get $finding cell] has no place: $place"
            }
            lappend row {*}$place
            puts $handle [join $row \t]
        }
    }
    close $handle
}

# tracks.tsv

# One line a pin and placement of the tracks check, for the pin-access second opinion
# to read. The track lists are space separated within their field.
proc audit::report::write_tracks {path rows} {
    variable track_columns
    set handle [open $path w]
    puts $handle [join $track_columns \t]
    foreach row $rows {
        if {[llength $row] != [llength $track_columns]} {
            close $handle
            error "a tracks row has [llength $row] fields, not [llength $track_columns]: $row"
        }
        lassign $row cell pin placement horizontal vertical count lines columns
        puts $handle [join [list [field $cell] [field $pin] $placement $horizontal $vertical $count \
            [join $lines " "] [join $columns " "]] \t]
    }
    close $handle
}

# abutment.tsv

# The abutment check's failing junctions and its draw of clean ones, for the second method
# to build as real pairs. The header gives the format's version and the database unit, and
# the last line counts the lines before it.
proc audit::report::write_abutment {path junctions rows} {
    foreach key {dbu junctions edge_checks pair_checks milliseconds} {
        if {![dict exists $junctions $key]} {
            error "the abutment check's counts have no $key"
        }
    }
    set lines [list "abutment 1 dbu [dict get $junctions dbu]"]
    lappend lines [join [list total [dict get $junctions junctions] [dict get $junctions edge_checks] \
        [dict get $junctions pair_checks] [dict get $junctions milliseconds]] \t]
    foreach row $rows {
        if {[llength $row] != 11 || [lindex $row 0] ne "junction" || [lindex $row 1] ni {fail clean}} {
            error "an abutment row is not a junction line of 11 fields: $row"
        }
        lappend lines [join [lmap value $row {field $value}] \t]
    }
    lappend lines "end [llength $lines]"
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# report.md

proc audit::report::cell_text {text} {
    return [string map {| \\| \n " "} $text]
}

proc audit::report::seconds {milliseconds} {
    return [format %.1f [expr {$milliseconds / 1000.0}]]
}

proc audit::report::write_markdown {path library run results} {
    set name [dict get $library name]
    set lines {}
    lappend lines "# Audit of $name" ""
    lappend lines "Description `[dict get $run description]`, output `[dict get $run folder]`."
    if {[dict get $library report_only]} {
        lappend lines "The description sets report_only, so findings are reported and do not gate."
    } else {
        lappend lines "Findings gate: the audit exits 1 when any check has one."
    }
    lappend lines ""

    # summary
    lappend lines "| check | findings | cells with findings | time (s) | state |" "|---|---|---|---|---|"
    dict for {check result} $results {
        set cells {}
        foreach finding [dict get $result findings] {
            dict set cells [dict get $finding cell] 1
        }
        set state ran
        if {[dict exists $result error]} {
            set state "could not run"
        }
        lappend lines "| $check | [llength [dict get $result findings]] | [dict size $cells] |\
            [seconds [dict get $result milliseconds]] | $state |"
    }
    lappend lines ""
    lappend lines "| step | time (s) |" "|---|---|"
    dict for {step milliseconds} [dict get $run times] {
        if {$step eq "checks"} {
            set step "whole run to the checks' end"
        }
        lappend lines "| $step | [seconds $milliseconds] |"
    }
    lappend lines ""

    dict for {check result} $results {
        lappend lines "## $check" ""
        lappend lines "### Run" ""
        if {[dict exists $result error]} {
            lappend lines "The check could not run: [dict get $result error]"
        }
        foreach sentence [dict get $result ran] {
            lappend lines "- $sentence"
        }
        if {[dict exists $result junctions]} {
            lappend lines {*}[abutment_counts [dict get $result junctions]]
        }
        lappend lines "" "### Found" ""
        set findings [sorted [dict get $result findings]]
        if {[llength $findings] == 0} {
            if {[dict exists $result error]} {
                lappend lines "Nothing, since the check did not finish."
            } else {
                lappend lines "No findings."
            }
        } else {
            set kinds {}
            foreach finding $findings {
                regsub { \(instance [^)]*\)$} [dict get $finding item] {} kind
                regsub {^pin \S+} $kind pin kind
                regsub {^(\S+ \S+) \S+ \| .*$} $kind {\1} kind
                dict incr kinds $kind
            }
            lappend lines "| item | findings |" "|---|---|"
            foreach kind [lsort [dict keys $kinds]] {
                lappend lines "| [cell_text $kind] | [dict get $kinds $kind] |"
            }
            lappend lines ""
            # Junctions of the abutment check come by class below, the rest one a line.
            set junctions {}
            if {[dict exists $result classes]} {
                set others {}
                foreach finding $findings {
                    if {[string first " | " [dict get $finding item]] >= 0} {
                        lappend junctions $finding
                    } else {
                        lappend others $finding
                    }
                }
                set findings $others
            }
            if {[llength $findings]} {
                lappend lines "" "| cell | item | measured | limit | place (um) |" "|---|---|---|---|---|"
            }
            foreach finding $findings {
                set row {}
                foreach key {cell item measured limit} {
                    lappend row [cell_text [dict get $finding $key]]
                }
                lappend row [join [dict get $finding place] " "]
                lappend lines "| [join $row { | }] |"
            }
            if {[llength $junctions]} {
                lappend lines {*}[abutment_classes [dict get $result classes]]
            }
        }
        lappend lines "" "### Not run" ""
        if {[llength [dict get $result not_run]] == 0} {
            lappend lines "Everything the check covers was run."
        }
        foreach sentence [dict get $result not_run] {
            lappend lines "- $sentence"
        }
        lappend lines ""
    }

    set handle [open $path w]
    puts -nonewline $handle [join $lines \n]
    close $handle
}

proc audit::report::abutment_counts {junctions} {
    set lines [list "" "| count | value |" "|---|---|"]
    foreach {key text} {
        junctions "junctions covered" edges edges edge_checks "edge checks"
        breaking "edges breaking a keep-out" pair_checks "pair checks"
        top_bottom_checks "top and bottom checks" failing "failing junctions"
        classes "failing classes" milliseconds "time (ms)"
    } {
        if {[dict exists $junctions $key]} {
            lappend lines "| $text | [dict get $junctions $key] |"
        }
    }
    return $lines
}

# one line a failing class, with its junctions as A FLIP | B ORIENT and the row offset
proc audit::report::abutment_classes {classes} {
    set lines [list "" "| class | junctions | group | rule | least (um) |" "|---|---|---|---|---|"]
    dict for {number members} $classes {
        set pairs {}
        set rules {}
        set least {}
        foreach member $members {
            lassign $member left flip right orient k group rule value
            set pair "$left $flip \| $right $orient"
            if {$k != 0} {
                append pair " row $k"
            }
            dict set pairs $pair 1
            dict set rules "$group $rule" 1
            if {$least eq "" || $value < $least} {
                set least $value
            }
        }
        set groups [lsort -unique [lmap key [dict keys $rules] {lindex $key 0}]]
        set names [lsort -unique [lmap key [dict keys $rules] {lindex $key 1}]]
        lappend lines "| $number | [join [dict keys $pairs] {, }] | [join $groups {, }] |\
            [join $names {, }] | $least |"
    }
    return $lines
}

# A report that lost a check's section, or one of its three parts, is a failed run.
proc audit::report::check_sections {path checks} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    foreach check $checks {
        set start [string first "\n## $check\n" $text]
        if {$start < 0} {
            error "report $path has no section for $check"
        }
        set next [string first "\n## " $text [expr {$start + 1}]]
        if {$next < 0} {
            set next [string length $text]
        }
        set section [string range $text $start $next]
        foreach part {Run Found {Not run}} {
            if {[string first "\n### $part\n" $section] < 0} {
                error "report $path: the $check section has no $part part"
            }
        }
    }
}

# markers.lyrdb

proc audit::report::write_markers {library folder checks} {
    set gds [file join $folder library.gds]
    if {![file exists $gds]} {
        set gds [lindex [dict get $library gds] 0]
    }
    set command [list [audit::python] [file join $::audit_root klayout markers.py] \
        --findings [file join $folder findings.tsv] --output [file join $folder markers.lyrdb] \
        --gds $gds --top [dict get $library name]]
    lappend command --checks {*}$checks
    audit::run_tool "marker database" $command [file join $folder markers.log]
}
