namespace eval char {
    # Each vector of the way to a state is held this long, plus the settling of the load.
    variable hold_base 2.0
    variable hold_per_load 60.0

    # A leakage state is held this long, so that stacks and floating nodes reach their DC levels.
    variable leakage_hold 1e6

    # tolerances as signoff's arcs check simulates
    variable options "klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"

    # An output counts as settled within this share of the supply of its rail.
    variable settled 0.05
}

# Time for one vector to settle at this load, in ns.
proc char::hold {load} {
    variable hold_base
    variable hold_per_load
    expr {$hold_base + $hold_per_load * $load}
}

proc char::seconds {ns} {
    format %.9e [expr {$ns * 1e-9}]
}

proc char::volts {value} {
    format %.6f $value
}

proc char::node {port} {
    string tolower $port
}

proc char::has_devices {netlist} {
    set handle [open $netlist r]
    set text [read $handle]
    close $handle
    regexp -line -nocase {^\s*[xm]\S*\s} $text
}

proc char::netlist_ports {netlist name} {
    set handle [open $netlist r]
    set text [read $handle]
    close $handle
    if {![regexp -line -nocase "^\\.subckt\\s+$name\\s+(.*)$" $text -> ports]} {
        error "$netlist has no .subckt $name"
    }
    return $ports
}

# The PWL points of one input along a run of vectors. Vector k is applied at k holds with a
# quick edge, and the last one, the measured edge, at start with a ramp for the slew.
proc char::pwl {pin path hold start ramp voltage} {
    variable quick_slew
    set quick [ramp $quick_slew]
    set level [dict get [lindex $path 0] $pin]
    set points [list 0 [volts [expr {$level * $voltage}]]]
    set last [expr {[llength $path] - 1}]
    for {set at 1} {$at <= $last} {incr at} {
        set next [dict get [lindex $path $at] $pin]
        if {$next == $level} {
            continue
        }
        if {$at == $last} {
            set begin $start
            set length $ramp
        } else {
            set begin [expr {$at * $hold}]
            set length $quick
        }
        lappend points [seconds $begin] [volts [expr {$level * $voltage}]] \
            [seconds [expr {$begin + $length}]] [volts [expr {$next * $voltage}]]
        set level $next
    }
    return $points
}

# The deck for one cell at one corner, and the plan that names each of its measures.
# The plan is a list of runs: a sweep of one switching event over every index point, one
# point of an event that moves no output (for the pin capacitance), or one leakage state.
proc char::deck {cell model corner netlist models} {
    set name [dict get $cell name]
    set voltage [dict get $corner voltage]
    set inputs [pins $cell input]
    set outputs [pins $cell output]
    set supplies [supplies $cell]
    set slews [slew_index]
    set loads [expr {[llength $outputs] ? [load_index $cell] : [list $::char::load_first]}]

    set wanted [string tolower [dict get $cell ports]]
    if {[string tolower [netlist_ports $netlist $name]] ne $wanted} {
        error "$name: the ports of $netlist are not [dict get $cell ports]"
    }

    set lines [list "* $name at [dict get $corner name], written by char/characterise.tcl"]
    if {[has_devices $netlist]} {
        lappend lines ".lib \"$models\" [dict get $corner section]"
    }
    lappend lines ".include \"$netlist\"" ".temp [dict get $corner temperature]" \
        ".option $::char::options"
    dict for {port kind} $supplies {
        set level [expr {$kind eq "power" ? $voltage : 0}]
        lappend lines "v[node $port] [node $port] 0 [volts $level]"
    }
    foreach pin $inputs {
        lappend lines "v[node $pin] [node $pin] 0 pwl(0 0 1 0)"
    }
    foreach pin $outputs {
        lappend lines "c[node $pin] [node $pin] 0 [lindex $loads 0]p"
    }
    lappend lines "xdut [join [lmap port [dict get $cell ports] {node $port}]] $name"
    lappend lines .control "set num_threads=1"

    set probes {}
    foreach pin [concat $inputs $outputs] {
        lappend probes "v([node $pin])"
    }
    foreach port [concat [dict keys $supplies] $inputs] {
        lappend probes "i(v[node $port])"
    }
    lappend lines "save [join $probes]"

    set plan {}
    set events [dict get $model events]
    set number 0
    foreach event $events {
        if {[dict size [dict get $event switched]]} {
            set points {}
            for {set i 0} {$i < [llength $slews]} {incr i} {
                for {set j 0} {$j < [llength $loads]} {incr j} {
                    lappend points [list $i $j]
                }
            }
            lappend plan [dict create kind sweep id e$number event $event points $points]
        }
        incr number
    }
    set number 0
    foreach event [quiet_events $cell $events] {
        lappend plan [dict create kind quiet id q$number event $event points [list [capacitance_point $slews]]]
        incr number
    }
    set number 0
    foreach state [dict get $model states] {
        lappend plan [dict create kind leakage id s$number state $state \
            path [dict get $model paths $state] points {{0 0}}]
        incr number
    }

    set thresholds [threshold_volts $voltage]
    set runs {}
    foreach run $plan {
        lappend lines "echo \"char: run [dict get $run id]\""
        foreach point [dict get $run points] {
            lassign $point i j
            set slew [lindex $slews $i]
            set load [lindex $loads $j]
            set prefix [dict get $run id]_${i}_$j
            set hold [hold $load]
            set measures {}
            if {[dict get $run kind] eq "leakage"} {
                set path [dict get $run path]
                set start [expr {([llength $path] - 1) * $hold}]
                set ramp [ramp $::char::quick_slew]
                set end [expr {$start + $ramp + $::char::leakage_hold}]
                set expected [outputs_of $cell {*}[dict get $run state]]
            } else {
                set event [dict get $run event]
                set path [dict get $event path]
                set start [expr {([llength $path] - 1) * $hold}]
                set ramp [ramp $slew]
                set end [expr {$start + $ramp + $hold}]
                set expected [dict get $event after_outputs]
            }
            foreach pin $inputs {
                lappend lines "alter @v[node $pin]\[pwl\] = \[ [pwl $pin $path $hold $start $ramp $voltage] \]"
            }
            foreach pin $outputs {
                lappend lines "alter c[node $pin] = ${load}p"
            }
            # The run goes on a little past its last measure, which ngspice cannot take at the very end.
            if {[dict get $run kind] eq "leakage"} {
                set most [expr {$::char::leakage_hold / 100}]
                set tail $most
            } else {
                set most [expr {min(0.1, max(0.01, $ramp))}]
                set tail 0.01
            }
            lappend lines "tran [seconds [expr {$most / 10}]] [seconds [expr {$end + $tail}]] 0 [seconds $most]"

            # levels before and after
            set at 0
            foreach pin $outputs {
                if {[dict get $run kind] ne "leakage"} {
                    lappend lines "meas tran ${prefix}_o${at}s find v([node $pin]) at=[seconds $start]"
                    lappend measures o${at}s
                }
                lappend lines "meas tran ${prefix}_o${at}f find v([node $pin]) at=[seconds $end]"
                lappend measures o${at}f
                incr at
            }

            # crossings of the outputs that switch
            if {[dict get $run kind] eq "sweep"} {
                set at 0
                foreach pin $outputs {
                    if {[dict exists $event switched $pin]} {
                        set way [edge_name [dict get $event switched $pin]]
                        foreach {field mark} {m middle l lower u upper} {
                            lappend lines "meas tran ${prefix}_o$at$field when v([node $pin])=[volts [dict get $thresholds $mark]] $way=1 td=[seconds $start]"
                            lappend measures o$at$field
                        }
                    }
                    incr at
                }
            }

            # charge from the supplies, and into the input that moves
            if {[dict get $run kind] ne "leakage"} {
                foreach port [dict keys $supplies] {
                    if {[dict get $supplies $port] eq "power"} {
                        lappend lines "meas tran ${prefix}_q[node $port] integ i(v[node $port]) from=[seconds $start] to=[seconds $end]"
                        lappend measures q[node $port]
                    }
                }
                set pin [dict get $event pin]
                lappend lines "meas tran ${prefix}_qin integ i(v[node $pin]) from=[seconds $start] to=[seconds $end]"
                lappend lines "meas tran ${prefix}_iin find i(v[node $pin]) at=[seconds $end]"
                lappend measures qin iin
            }
            foreach port [dict keys $supplies] {
                if {[dict get $supplies $port] eq "power"} {
                    lappend lines "meas tran ${prefix}_i[node $port] find i(v[node $port]) at=[seconds $end]"
                    lappend measures i[node $port]
                }
            }
            lappend lines "destroy all"
            lappend runs [dict create id [dict get $run id] point $point prefix $prefix \
                measures $measures start $start end $end ramp $ramp slew $slew load $load expected $expected]
        }
    }
    lappend lines quit .endc .end
    dict create text "[join $lines \n]\n" plan $plan points $runs slews $slews loads $loads model $model
}
