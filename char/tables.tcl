namespace eval char {
    # thresholds and slew derate as the kit's sky130_fd_sc_hs Liberty states them
    variable delay_threshold 0.5
    variable slew_lower 0.2
    variable slew_upper 0.8
    variable slew_derate 1.0

    # index, in the kit's units (ns and pF)
    variable slew_first 0.01
    variable slew_last 1.5
    variable load_first 0.0005
    variable load_per_drive 0.1
    variable points 7

    # Edges that only lead up to a measurement have the slew signoff gives them.
    variable quick_slew 0.05

    # Pin capacitance is taken at the index slew nearest this and the lightest load.
    variable capacitance_slew 0.05
}

# index

proc char::geometric {first last count digits} {
    set values {}
    for {set at 0} {$at < $count} {incr at} {
        set value [expr {$first * pow($last / $first, double($at) / ($count - 1))}]
        lappend values [format %.${digits}f $value]
    }
    return $values
}

proc char::slew_index {} {
    variable slew_first
    variable slew_last
    variable points
    geometric $slew_first $slew_last $points 5
}

# The largest load is the cell's max_load (pF) where its description gives one, else
# load_per_drive times its drive.
proc char::load_index {cell} {
    variable load_first
    variable load_per_drive
    variable points
    if {[dict exists $cell max_load]} {
        set last [dict get $cell max_load]
    } else {
        set last [expr {$load_per_drive * [drive $cell]}]
    }
    if {![string is double -strict $last] || $last <= $load_first} {
        error "[dict get $cell name]: the largest load $last pF is not above $load_first pF"
    }
    geometric $load_first $last $points 6
}

proc char::capacitance_point {slews} {
    variable capacitance_slew
    set best 0
    for {set at 0} {$at < [llength $slews]} {incr at} {
        if {abs([lindex $slews $at] - $capacitance_slew) < abs([lindex $slews $best] - $capacitance_slew)} {
            set best $at
        }
    }
    list $best 0
}

# edges and thresholds

# An input edge is a straight rail-to-rail ramp, whose 20 % to 80 % time is the slew.
proc char::ramp {slew} {
    variable slew_lower
    variable slew_upper
    variable slew_derate
    expr {$slew * $slew_derate / ($slew_upper - $slew_lower)}
}

proc char::threshold_volts {voltage} {
    variable delay_threshold
    variable slew_lower
    variable slew_upper
    dict create middle [expr {$delay_threshold * $voltage}] \
        lower [expr {$slew_lower * $voltage}] upper [expr {$slew_upper * $voltage}]
}

# The delay runs from the input's 50 % point, which a ramp starting at start reaches halfway.
proc char::delay {start ramp crossing} {
    variable delay_threshold
    expr {$crossing - ($start + $delay_threshold * $ramp)}
}

proc char::slew {lower upper} {
    variable slew_derate
    expr {abs($upper - $lower) / $slew_derate}
}

# side states

# Each run of an arc edge, one for each side state and history, gives a value at every index
# point. The table takes the largest at each point, so delay, slew and energy each hold their
# worst case, whichever run it comes from.
proc char::worst {runs} {
    set count [llength [lindex $runs 0]]
    set found {}
    for {set at 0} {$at < $count} {incr at} {
        set most [lindex $runs 0 $at]
        foreach values [lrange $runs 1 end] {
            if {[llength $values] != $count} {
                error "runs of one arc edge have [llength [lindex $runs 0]] and [llength $values] values"
            }
            set most [expr {max($most, [lindex $values $at])}]
        }
        lappend found $most
    }
    return $found
}

# tables

# Values come slew by slew, each with its loads, as Liberty's values() rows.
proc char::table_rows {values slews loads format} {
    if {[llength $values] != [llength $slews] * [llength $loads]} {
        error "a table of [llength $slews] by [llength $loads] has [llength $values] values"
    }
    set rows {}
    set at 0
    foreach slew $slews {
        set row {}
        foreach load $loads {
            lappend row [number $format [lindex $values $at]]
            incr at
        }
        lappend rows [join $row ", "]
    }
    return $rows
}

# Fixed formats keep the tables stable. A value that rounds to zero is written without a sign.
proc char::number {format value} {
    if {![string is double -strict $value]} {
        error "\"$value\" is not a number"
    }
    set text [format $format $value]
    if {[regexp {^-0\.?0*$} $text]} {
        set text [string range $text 1 end]
    }
    return $text
}
