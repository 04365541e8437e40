# The abutment of one library's cells against another's, in both orders, for libraries
# meant to share rows. It is reported only, since neither library's own run is the place
# to gate the other's frame.

source [file join [file dirname [file normalize [info script]]] edra.tcl]

namespace eval audit::across {}

proc audit::across::main {arguments} {
    if {[llength $arguments] != 3} {
        puts stderr "usage: tclsh audit/across.tcl LIBRARY_DESCRIPTION OTHER_DESCRIPTION OUTPUT_FOLDER"
        exit 2
    }
    lassign $arguments first second folder
    set start [clock milliseconds]

    # both libraries and their tables
    set libraries {}
    set tables {}
    set times {}
    foreach description [list $first $second] {
        if {[catch {audit::load_description $description} library]} {
            audit::cannot_run $library
        }
        set name [dict get $library name]
        if {[dict exists $libraries $name]} {
            audit::cannot_run "both descriptions are of $name"
        }
        set tables_folder [file join $folder $name]
        if {[catch {file mkdir $tables_folder} message]} {
            audit::cannot_run "output folder $tables_folder cannot be made: $message"
        }
        if {[catch {audit::tables $library $tables_folder} result]} {
            audit::cannot_run $result
        }
        lassign $result table steps
        dict for {step milliseconds} $steps {
            dict set times "$step, $name" $milliseconds
        }
        dict set libraries $name $library
        lappend tables $table
    }
    foreach name {report.md findings.tsv abutment.tsv} {
        file delete -force [file join $folder $name]
    }

    # the check
    lassign [dict values $libraries] library_a library_b
    lassign $tables tables_a tables_b
    set check_start [clock milliseconds]
    if {[catch {audit::check::abutment::across $library_a $tables_a $library_b $tables_b} result]} {
        set result [dict create findings {} ran {} not_run {} error $result]
    }
    dict set result milliseconds [expr {[clock milliseconds] - $check_start}]
    dict set times checks [expr {[clock milliseconds] - $start}]
    set results [dict create abutment $result]

    # reports
    set names [dict keys $libraries]
    set report_library [dict create name "[join $names { against }]" report_only 1]
    set run [dict create description "$first and $second" folder $folder times $times]
    if {[catch {
        audit::report::write_findings [file join $folder findings.tsv] $results
        if {![dict exists $result error]} {
            audit::report::write_abutment [file join $folder abutment.tsv] \
                [dict get $result junctions] [dict get $result junction_rows]
        }
        audit::report::write_markdown [file join $folder report.md] $report_library $run $results
        audit::report::check_sections [file join $folder report.md] abutment
    } message]} {
        audit::cannot_run $message
    }

    set seconds [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]]
    set found [llength [dict get $result findings]]
    if {[dict exists $result error]} {
        puts stderr "audit: abutment could not run: [dict get $result error]"
        puts "audit [join $names { against }]: could not run, $seconds s, report in $folder"
        exit 2
    }
    set counts [dict get $result junctions]
    puts "audit [join $names { against }]: [dict get $counts junctions] junctions,\
        [dict get $counts pair_checks] pair checks, $found findings reported only,\
        $seconds s, report in $folder"
    exit 0
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    audit::across::main $argv
}
