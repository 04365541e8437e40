set audit_root [file dirname [file normalize [info script]]]
source [file join $audit_root geometry.tcl]
source [file join $audit_root tables.tcl]
source [file join $audit_root report.tcl]
source [file join $audit_root checks inputs.tcl]
foreach check {grid wells taps lefgds tracks abutment} {
    source [file join $audit_root checks $check.tcl]
}

namespace eval audit {
    variable checks {grid wells taps lefgds tracks abutment}
    variable required {
        name report_only kit layers labels connect metals lef_layers sites row_height wells
        supplies tap_cells pin_access abutment rules
    }
    # keys a check returns beside findings, ran and not_run
    variable returns {tracks rows abutment {junctions junction_rows}}
    # Views are checked where the description names them. The geometry tables need the
    # first three, and no check reads a SPICE netlist or Liberty yet.
    variable files {gds lef technology_lef spice liberty}
    variable needs {gds lef technology_lef}
}

# Any failure to read a description, a view or a tool's output ends here with status 2.
proc audit::cannot_run {message} {
    puts stderr "audit: $message"
    exit 2
}

# description

# A description or rules file runs in an interpreter of its own and leaves a dict in one
# variable. Its exit is hidden there, because an exit in a child interpreter still ends the
# whole audit, with status 0.
proc audit::read_script {path variable what} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$what $path cannot be read"
    }
    if {[file size $path] == 0} {
        error "$what $path is empty"
    }
    set sandbox [interp create]
    interp hide $sandbox exit
    $sandbox eval [list set here [file dirname [file normalize $path]]]
    $sandbox eval [list set $variable {}]
    if {[catch {$sandbox eval [list source $path]} message]} {
        interp delete $sandbox
        error "$what $path is garbled: $message"
    }
    set value [$sandbox eval [list set $variable]]
    interp delete $sandbox
    if {[catch {dict size $value}]} {
        error "$what $path does not leave a dict in $variable"
    }
    return $value
}

proc audit::load_description {path} {
    variable required
    set library [read_script $path library "library description"]
    foreach key $required {
        if {![dict exists $library $key]} {
            error "library description $path has no $key"
        }
    }
    if {[dict get $library report_only] ni {0 1}} {
        error "library description $path: report_only must be 0 or 1, not [dict get $library report_only]"
    }
    dict set library rules [load_rules [dict get $library rules]]
    check_kit $library
    check_files $library $path
    return $library
}

proc audit::load_rules {path} {
    set rules [read_script $path rules "rules file"]
    if {[dict size $rules] == 0} {
        error "rules file $path holds no rules"
    }
    # An enclosure of 0, as ct.4's mcon covered by li1, is a rule; a negative value never is.
    dict for {name rule} $rules {
        if {[catch {dict get $rule value} value] || ![string is double -strict $value]} {
            error "rules file $path: rule $name has no positive value"
        }
        set enclosure [expr {[dict exists $rule kind] && [dict get $rule kind] eq "enclosure"}]
        if {$value < 0 || ($value == 0 && !$enclosure)} {
            if {$enclosure} {
                error "rules file $path: enclosure $name has a negative value"
            }
            error "rules file $path: rule $name has no positive value"
        }
    }
    return $rules
}

proc audit::check_kit {library} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set kit [dict get $library kit]
    if {![file isdirectory [file join $::env(PDK_ROOT) $kit]]} {
        error "kit $kit is not under PDK_ROOT ($::env(PDK_ROOT))"
    }
}

proc audit::check_files {library path} {
    variable checks
    variable files
    variable needs
    foreach key $needs {
        if {![dict exists $library $key]} {
            error "[join $checks {, }] not run: the library description $path names no $key files"
        }
    }
    foreach key $files {
        if {![dict exists $library $key]} {
            continue
        }
        set names [dict get $library $key]
        if {[llength $names] == 0} {
            error "library description $path names no $key file"
        }
        foreach name $names {
            if {![file isfile $name] || ![file readable $name]} {
                error "$key file $name cannot be read"
            }
            if {[file size $name] == 0} {
                error "$key file $name is empty"
            }
        }
    }
    if {[dict exists $library placed]} {
        foreach name [dict get $library placed] {
            if {![file isfile $name] || ![file readable $name]} {
                error "placed DEF $name cannot be read"
            }
        }
    }
}

# A whole text file that must hold something, for the second opinions' readers.
proc audit::read_text {path what} {
    if {![file isfile $path]} {
        error "$what $path is missing"
    }
    if {[catch {open $path r} handle]} {
        error "$what $path cannot be read: $handle"
    }
    set text [read $handle]
    close $handle
    if {[string trim $text] eq ""} {
        error "$what $path is empty"
    }
    return $text
}

# geometry tables

proc audit::python {} {
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
        return $::env(PYTHON_EXE)
    }
    return python3
}

proc audit::run_tool {what command log} {
    if {[catch {exec {*}$command >& $log} message options]} {
        set text ""
        if {[file exists $log]} {
            set handle [open $log r]
            set text [string trim [read $handle]]
            close $handle
        }
        set last [lindex [split $text \n] end]
        if {$last eq ""} {
            set last $message
        }
        error "$what failed: $last (log $log)"
    }
}

proc audit::shapes_command {library output} {
    set command [list [python] [file join $::audit_root klayout shapes.py] --output $output \
        --grid [dict get $library rules x.1b value]]
    lappend command --layers
    dict for {name spec} [dict get $library layers] {
        lappend command $name=$spec
    }
    lappend command --labels
    dict for {spec name} [dict get $library labels] {
        lappend command $spec=$name
    }
    lappend command --connect
    foreach pair [dict get $library connect] {
        lappend command [join $pair :]
    }

    # A description that forgets its resistors would join every tie cell's output to its
    # rail, so the key must be there, though it may be empty.
    if {![dict exists $library resistors]} {
        error "the library description has no resistors"
    }
    if {[llength [dict get $library resistors]] % 2} {
        error "the library description's resistors are garbled: [dict get $library resistors]"
    }
    set resistors {}
    dict for {conductor markers} [dict get $library resistors] {
        foreach marker $markers {
            lappend resistors $conductor:$marker
        }
    }
    if {[llength $resistors]} {
        lappend command --resistors {*}$resistors
    }

    lappend command --gds {*}[dict get $library gds]
    lappend command --lef {*}[dict get $library lef]
    lappend command --technology-lef {*}[dict get $library technology_lef]
    if {[dict exists $library placed] && [llength [dict get $library placed]]} {
        lappend command --def {*}[dict get $library placed]
    }
    return $command
}

proc audit::tables {library folder} {
    set command [shapes_command $library [file join $folder shapes.tables]]
    if {[llength [dict get $library gds]] > 1} {
        lappend command --merged-gds [file join $folder library.gds]
    }

    set start [clock milliseconds]
    run_tool "KLayout tables" $command [file join $folder shapes.log]
    set shapes_ms [expr {[clock milliseconds] - $start}]

    set start [clock milliseconds]
    set ::env(AUDIT_TECHNOLOGY_LEF) [dict get $library technology_lef]
    set ::env(AUDIT_LEF) [dict get $library lef]
    set ::env(AUDIT_OUTPUT) [file join $folder macros.tables]
    run_tool "OpenROAD LEF reader" [list openroad -no_init -no_splash -exit \
        [file join $::audit_root openroad macros.tcl]] [file join $folder macros.log]
    set macros_ms [expr {[clock milliseconds] - $start}]

    set start [clock milliseconds]
    set tables [audit::tables::read [file join $folder shapes.tables] [file join $folder macros.tables]]
    set read_ms [expr {[clock milliseconds] - $start}]
    return [list $tables [list "KLayout tables" $shapes_ms "OpenROAD LEF reader" $macros_ms \
        "table reader" $read_ms]]
}

# checks

proc audit::run_checks {library tables} {
    variable checks
    variable returns
    set results {}
    foreach check $checks {
        set start [clock milliseconds]
        if {[catch {audit::check::$check $library $tables} result]} {
            set result [dict create findings {} ran {} not_run {} error $result]
        } else {
            set keys {findings ran not_run}
            if {[dict exists $returns $check]} {
                lappend keys {*}[dict get $returns $check]
            }
            foreach key $keys {
                if {![dict exists $result $key]} {
                    dict set result error "the $check check returned no $key list"
                }
            }
            foreach finding [dict get $result findings] {
                foreach key {cell check item measured limit place} {
                    if {![dict exists $finding $key]} {
                        dict set result error "the $check check returned a finding without $key"
                    }
                }
            }
        }
        dict set result milliseconds [expr {[clock milliseconds] - $start}]
        dict set results $check $result
    }
    return $results
}

# main

proc audit::main {arguments} {
    variable checks
    if {[llength $arguments] != 2} {
        puts stderr "usage: tclsh audit/edra.tcl LIBRARY_DESCRIPTION OUTPUT_FOLDER"
        exit 2
    }
    lassign $arguments description folder
    set start [clock milliseconds]
    if {[catch {load_description $description} library]} {
        cannot_run $library
    }
    if {[catch {file mkdir $folder} message]} {
        cannot_run "output folder $folder cannot be made: $message"
    }
    foreach name {report.md findings.tsv tracks.tsv abutment.tsv markers.lyrdb} {
        file delete -force [file join $folder $name]
    }
    if {[catch {tables $library $folder} result]} {
        cannot_run $result
    }
    lassign $result tables times
    set results [run_checks $library $tables]
    dict set times checks [expr {[clock milliseconds] - $start}]

    set failed 0
    set findings 0
    dict for {check result} $results {
        if {[dict exists $result error]} {
            puts stderr "audit: $check could not run: [dict get $result error]"
            set failed 1
        }
        incr findings [llength [dict get $result findings]]
    }

    set run [dict create description $description folder $folder times $times]
    if {[catch {
        audit::report::write_findings [file join $folder findings.tsv] $results
        if {![dict exists $results tracks error]} {
            audit::report::write_tracks [file join $folder tracks.tsv] [dict get $results tracks rows]
        }
        if {![dict exists $results abutment error]} {
            audit::report::write_abutment [file join $folder abutment.tsv] \
                [dict get $results abutment junctions] [dict get $results abutment junction_rows]
        }
        audit::report::write_markdown [file join $folder report.md] $library $run $results
        audit::report::check_sections [file join $folder report.md] $checks
        audit::report::write_markers $library $folder $checks
    } message]} {
        cannot_run $message
    }

    # A gating run names every finding, a report-only run counts them by check.
    dict for {check result} $results {
        set found [dict get $result findings]
        if {[dict get $library report_only]} {
            if {[llength $found]} {
                puts "audit: $check: [llength $found] findings"
            }
            continue
        }
        foreach finding [audit::report::sorted $found] {
            puts "audit: $check [dict get $finding cell] [dict get $finding item]:\
                [dict get $finding measured] (limit [dict get $finding limit])"
        }
    }

    set name [dict get $library name]
    set seconds [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]]
    if {$failed} {
        puts "audit $name: could not run every check, $findings findings, $seconds s, report in $folder"
        exit 2
    }
    if {$findings && ![dict get $library report_only]} {
        puts "audit $name: $findings findings, $seconds s, report in $folder"
        exit 1
    }
    if {$findings} {
        puts "audit $name: $findings findings reported only, $seconds s, report in $folder"
    } else {
        puts "audit $name: no findings, $seconds s, report in $folder"
    }
    exit 0
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    audit::main $argv
}
