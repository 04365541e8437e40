set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root char liberty_reader.tcl]
source [file join $root char corner.tcl]

namespace eval edra::datasheet {
    # the datasheet's point, the same as the Verilog models'
    variable slew_ns 0.05
    variable load_pf 0.01
}

proc edra::datasheet::at_point {library statement what} {
    variable slew_ns
    variable load_pf
    set table [edra::liberty::table $library $statement $what]
    return [edra::liberty::lookup $table $slew_ns $load_pf $what]
}

# One row per arc and output edge, the slowest where several timing groups share an arc.
proc edra::datasheet::arcs {library cell_group} {
    set name [lindex [dict get $cell_group arguments] 0]
    set found {}
    foreach pin [edra::liberty::groups [dict get $cell_group body] pin] {
        set output [lindex [dict get $pin arguments] 0]
        set pin_body [dict get $pin body]
        foreach timing [edra::liberty::groups $pin_body timing] {
            set body [dict get $timing body]
            set related [string trim [edra::liberty::attribute $body related_pin]]
            foreach edge {rise fall} {
                foreach statement [edra::liberty::groups $body cell_$edge] {
                    set what "$name $related to $output cell_$edge"
                    set delay [at_point $library $statement $what]
                    set slew {}
                    foreach transition [edra::liberty::groups $body ${edge}_transition] {
                        set slew [at_point $library $transition "$name $related to $output ${edge}_transition"]
                    }
                    if {$slew eq ""} {
                        error "datasheet: $name $related to $output has cell_$edge without ${edge}_transition"
                    }
                    set key [list $related $output $edge]
                    if {![dict exists $found $key] || $delay > [lindex [dict get $found $key] 0]} {
                        dict set found $key [list $delay $slew]
                    }
                }
            }
        }
    }
    return $found
}

# Energy of an output edge from its internal_power group with that related pin.
proc edra::datasheet::energies {library cell_group} {
    set name [lindex [dict get $cell_group arguments] 0]
    set found {}
    foreach pin [edra::liberty::groups [dict get $cell_group body] pin] {
        set output [lindex [dict get $pin arguments] 0]
        foreach power [edra::liberty::groups [dict get $pin body] internal_power] {
            set body [dict get $power body]
            set related [string trim [edra::liberty::attribute $body related_pin {}]]
            if {$related eq ""} {
                continue
            }
            foreach edge {rise fall} {
                foreach statement [edra::liberty::groups $body ${edge}_power] {
                    set value [at_point $library $statement "$name $related to $output ${edge}_power"]
                    set key [list $related $output $edge]
                    if {![dict exists $found $key] || $value > [dict get $found $key]} {
                        dict set found $key $value
                    }
                }
            }
        }
    }
    return $found
}

proc edra::datasheet::input_capacitance {cell_group} {
    set largest {}
    foreach pin [edra::liberty::groups [dict get $cell_group body] pin] {
        set body [dict get $pin body]
        if {[string trim [edra::liberty::attribute $body direction {}]] ne "input"} {
            continue
        }
        set value [edra::liberty::attribute $body capacitance]
        if {![string is double -strict $value]} {
            error "datasheet: pin [lindex [dict get $pin arguments] 0] capacitance '$value'"
        }
        if {$largest eq "" || $value > $largest} {
            set largest $value
        }
    }
    return $largest
}

# text

proc edra::datasheet::list_table {header rows} {
    set lines [list ".. list-table::" "   :header-rows: 1" ""]
    foreach row [concat [list $header] $rows] {
        set first 1
        foreach item $row {
            lappend lines [expr {$first ? "   * - $item" : "     - $item"}]
            set first 0
        }
    }
    return $lines
}

proc edra::datasheet::corner_of {path} {
    if {![regexp {edra_(\w+)\.lib$} [file tail $path] -> corner]} {
        error "datasheet: $path is not named edra_CORNER.lib"
    }
    return $corner
}

# Lines "char: CELL CORNER SECONDS s" of the characteriser's log.
proc edra::datasheet::times {path} {
    if {![file exists $path]} {
        error "datasheet: $path: no such file"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set times {}
    set summary {}
    foreach line [split $text \n] {
        if {[regexp {^char: (\S+)\s+(\S+)\s+([0-9.]+) s$} $line -> cell corner seconds]} {
            dict set times $cell $corner $seconds
        } elseif {[regexp {^char: \d+ cells at \d+ corners with (\d+) workers in ([0-9.]+) s$} $line -> workers total]} {
            set summary [list $workers $total]
        }
    }
    if {![dict size $times] || ![llength $summary]} {
        error "datasheet: $path has no time per cell and corner, or no total"
    }
    return [list $times {*}$summary]
}

proc edra::datasheet::text {paths run log} {
    variable slew_ns
    variable load_pf
    set libraries {}
    foreach path $paths {
        dict set libraries [corner_of $path] [edra::liberty::library_body $path]
    }
    set corners [dict keys $libraries]
    set lines [list ".. Generated by char/datasheet.tcl from [join [lmap path $paths {file tail $path}] {, }]; do not edit." ""]
    lappend lines "The figures below come from the Liberty files that $run wrote. Delay, output slew"
    lappend lines "and energy are read off the tables at an input slew of [expr {round($slew_ns * 1000)}] ps and a load of"
    lappend lines "[expr {round($load_pf * 1000)}] fF, between index points by bilinear interpolation, as OpenSTA reads them."
    lappend lines ""

    # cells
    set first [dict get $libraries [lindex $corners 0]]
    set header [list cell "area (um2)"]
    foreach corner $corners {
        lappend header "input cap, $corner (fF)" "leakage, $corner (nW)"
    }
    set rows {}
    foreach cell_group [edra::liberty::groups $first cell] {
        set name [lindex [dict get $cell_group arguments] 0]
        set row [list "``$name``" [format %.4f [edra::liberty::attribute [dict get $cell_group body] area]]]
        foreach corner $corners {
            set group [edra::liberty::group [dict get $libraries $corner] cell $name]
            set capacitance [input_capacitance $group]
            if {$capacitance eq ""} {
                lappend row none
            } else {
                lappend row [format %.2f [expr {$capacitance * 1000}]]
            }
            lappend row [format %.3f [edra::liberty::attribute [dict get $group body] cell_leakage_power]]
        }
        lappend rows $row
    }
    lappend lines {*}[list_table $header $rows] ""

    # time
    lassign [times $log] times workers total
    lappend lines "Characterisation took these times, one ngspice run a cell and corner, with $workers workers"
    lappend lines "and $total s in all:" ""
    set rows {}
    foreach cell_group [edra::liberty::groups $first cell] {
        set name [lindex [dict get $cell_group arguments] 0]
        set row [list "``$name``"]
        foreach corner $corners {
            if {![dict exists $times $name $corner]} {
                error "datasheet: $log has no time for $name at $corner"
            }
            lappend row [dict get $times $name $corner]
        }
        lappend rows $row
    }
    lappend lines {*}[list_table [concat cell [lmap corner $corners {string cat "$corner (s)"}]] $rows] ""

    # arcs
    foreach corner $corners {
        set library [dict get $libraries $corner]
        lappend lines "At $corner:" ""
        set rows {}
        foreach cell_group [edra::liberty::groups $library cell] {
            set name [lindex [dict get $cell_group arguments] 0]
            set arcs [arcs $library $cell_group]
            set energies [energies $library $cell_group]
            foreach key [lsort [dict keys $arcs]] {
                lassign $key related output edge
                lassign [dict get $arcs $key] delay slew
                set energy none
                if {[dict exists $energies $key]} {
                    set energy [format %.2f [expr {[dict get $energies $key] * 1000}]]
                }
                lappend rows [list "``$name``" "$related to $output" "$output $edge" \
                    [format %.1f [expr {$delay * 1000}]] [format %.1f [expr {$slew * 1000}]] $energy]
            }
        }
        lappend lines {*}[list_table {cell arc edge "delay (ps)" "output slew (ps)" "energy (fJ)"} $rows] ""
    }
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 3} {
        puts stderr "usage: tclsh char/datasheet.tcl OUTPUT RUN LOG ?LIBERTY ...?"
        exit 2
    }
    set paths [lassign $argv output run log]
    if {![llength $paths]} {
        set paths [lmap corner $char::corners {file join $root build lib edra_$corner.lib}]
    }
    if {[catch {edra::datasheet::text $paths $run $log} text]} {
        puts stderr $text
        exit 1
    }
    set handle [open $output w]
    puts $handle $text
    close $handle
}
