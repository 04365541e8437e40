namespace eval char {
    # Each vector of the way to a state is held this long, plus the settling of the load.
    variable hold_base 2.0
    variable hold_per_load 60.0

    # A leakage state is held this long, so that stacks and floating nodes reach their DC levels.
    variable leakage_hold 1e6

    # tolerances as signoff's arcs check simulates
    variable options "klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"

    # An output has settled once it is within this share of the supply from its rail.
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

# The ports of a subcircuit as a list, continuation lines joined.
proc char::netlist_ports {netlist name} {
    set handle [open $netlist r]
    set text [regsub -all {\n\+} [read $handle] " "]
    close $handle
    if {![regexp -line -nocase "^\\.subckt\\s+$name\\s+(.*)$" $text -> ports]} {
        error "$netlist has no .subckt $name"
    }
    regexp -all -inline {\S+} $ports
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

# The runs of a deck: a sweep of each switching event over every index point, one point of
# each event that moves no output (for the pin capacitance), and each leakage state.
#
# A sweep reaches the state before its edge by quick steps from power-up, which can leave
# floating inner nodes far from where a long stay takes them. So an event from a state that
# its inputs fix alone is swept a second time from that state settled: the run starts in it,
# and the operating point that ngspice solves first is where an endless stay ends.
proc char::plan {cell model slews loads} {
    set plan {}
    set events [dict get $model events]
    set every {}
    for {set i 0} {$i < [llength $slews]} {incr i} {
        for {set j 0} {$j < [llength $loads]} {incr j} {
            lappend every [list $i $j]
        }
    }
    set number 0
    foreach event $events {
        if {[dict size [dict get $event switched]]} {
            set path [dict get $event path]
            lappend plan [dict create kind sweep id e$number event $event history quick \
                path $path points $every]
            if {[llength $path] > 2 && [fixed_by_inputs $cell [dict get $event vector]]} {
                lappend plan [dict create kind sweep id h$number event $event history settled \
                    path [lrange $path end-1 end] points $every]
            }
        }
        incr number
    }
    set number 0
    foreach event [quiet_events $cell $events] {
        lappend plan [dict create kind quiet id q$number event $event path [dict get $event path] \
            points [list [capacitance_point $slews]]]
        incr number
    }
    set number 0
    foreach state [dict get $model states] {
        lappend plan [dict create kind leakage id s$number state $state \
            path [dict get $model paths $state] points {{0 0}}]
        incr number
    }
    return $plan
}

# Whether the statetable gives every stored level from these inputs alone, as it does with
# no statetable. Only then is the operating point of the inputs a single state. Where the
# rows for these inputs all name the stored levels, none fits unknown ones.
proc char::fixed_by_inputs {cell vector} {
    if {![stores $cell]} {
        return 1
    }
    set unknown {}
    foreach node [dict get $cell statetable internal] {
        dict set unknown $node x
    }
    if {[catch {settle $cell $vector $unknown} state]} {
        return 0
    }
    expr {"x" ni [dict values $state]}
}

# The timing of one point of a run, in ns: when its last vector starts, how long its edge
# lasts, when its measures end, and the output levels expected at the end.
proc char::point_times {cell run slew load} {
    variable quick_slew
    variable leakage_hold
    set hold [hold $load]
    if {[dict get $run kind] eq "leakage"} {
        set path [dict get $run path]
        set ramp [ramp $quick_slew]
        set tail $leakage_hold
        set expected [outputs_of $cell {*}[dict get $run state]]
    } else {
        set path [dict get $run path]
        set ramp [ramp $slew]
        set tail $hold
        set expected [dict get $run event after_outputs]
    }
    set start [expr {([llength $path] - 1) * $hold}]
    dict create path $path hold $hold start $start ramp $ramp \
        end [expr {$start + $ramp + $tail}] expected $expected
}

# The lines of one point: the sources and loads, the transient and its measures.
proc char::point_lines {cell corner run point times prefix} {
    set voltage [dict get $corner voltage]
    set supplies [supplies $cell]
    set kind [dict get $run kind]
    set start [dict get $times start]
    set end [dict get $times end]
    set lines {}
    set measures {}
    foreach pin [pins $cell input] {
        lappend lines "alter @v[node $pin]\[pwl\] = \[ [pwl $pin [dict get $times path] [dict get $times hold] \
            $start [dict get $times ramp] $voltage] \]"
    }
    foreach pin [pins $cell output] {
        lappend lines "alter c[node $pin] = [dict get $point load]p"
    }

    # The step follows the input edge. A run goes on a little past its last measure, which
    # ngspice cannot take at the very end.
    if {$kind eq "leakage"} {
        set most [expr {$::char::leakage_hold / 100}]
        set tail $most
    } else {
        set most [expr {min(0.1, max(0.01, [dict get $times ramp]))}]
        set tail 0.01
    }
    lappend lines "tran [seconds [expr {$most / 10}]] [seconds [expr {$end + $tail}]] 0 [seconds $most]"

    # levels before and after
    set at 0
    foreach pin [pins $cell output] {
        if {$kind ne "leakage"} {
            lappend lines "meas tran ${prefix}_o${at}s find v([node $pin]) at=[seconds $start]"
            lappend measures o${at}s
        }
        lappend lines "meas tran ${prefix}_o${at}f find v([node $pin]) at=[seconds $end]"
        lappend measures o${at}f
        incr at
    }

    # crossings of the outputs that switch
    if {$kind eq "sweep"} {
        set thresholds [threshold_volts $voltage]
        set at 0
        foreach pin [pins $cell output] {
            if {[dict exists $run event switched $pin]} {
                set way [edge_name [dict get $run event switched $pin]]
                foreach {field mark} {m middle l lower u upper} {
                    lappend lines "meas tran ${prefix}_o$at$field when v([node $pin])=[volts [dict get $thresholds $mark]]\
                        $way=1 td=[seconds $start]"
                    lappend measures o$at$field
                }
            }
            incr at
        }
    }

    # charge from the supplies and into the input that moves, and the current left at the end
    dict for {port role} $supplies {
        if {$role eq "power" && $kind ne "leakage"} {
            lappend lines "meas tran ${prefix}_q[node $port] integ i(v[node $port]) from=[seconds $start] to=[seconds $end]"
            lappend measures q[node $port]
        }
    }
    if {$kind ne "leakage"} {
        set pin [node [dict get $run event pin]]
        lappend lines "meas tran ${prefix}_qin integ i(v$pin) from=[seconds $start] to=[seconds $end]"
        lappend lines "meas tran ${prefix}_iin find i(v$pin) at=[seconds $end]"
        lappend measures qin iin
    }
    dict for {port role} $supplies {
        if {$role eq "power"} {
            lappend lines "meas tran ${prefix}_i[node $port] find i(v[node $port]) at=[seconds $end]"
            lappend measures i[node $port]
        }
    }
    lappend lines "destroy all"
    list $lines $measures
}

# The deck for one cell at one corner, with its plan and, for each point, the names of its
# measures and its times.
proc char::deck {cell model corner netlist models} {
    set name [dict get $cell name]
    set inputs [pins $cell input]
    set outputs [pins $cell output]
    set slews [slew_index]
    set loads [expr {[llength $outputs] ? [load_index $cell] : [list $::char::load_first]}]

    set wanted [string tolower [dict get $cell ports]]
    if {[string tolower [netlist_ports $netlist $name]] ne $wanted} {
        error "$name: the ports of $netlist are not [dict get $cell ports]"
    }

    # circuit
    set lines [list "* $name at [dict get $corner name], written by char/characterise.tcl"]
    if {[has_devices $netlist]} {
        lappend lines ".lib \"$models\" [dict get $corner section]"
    }
    lappend lines ".include \"$netlist\"" ".temp [dict get $corner temperature]" \
        ".option $::char::options"
    dict for {port role} [supplies $cell] {
        set level [expr {$role eq "power" ? [dict get $corner voltage] : 0}]
        lappend lines "v[node $port] [node $port] 0 [volts $level]"
    }
    foreach pin $inputs {
        lappend lines "v[node $pin] [node $pin] 0 pwl(0 0 1 0)"
    }
    foreach pin $outputs {
        lappend lines "c[node $pin] [node $pin] 0 [lindex $loads 0]p"
    }
    lappend lines "xdut [join [lmap port [dict get $cell ports] {node $port}]] $name"

    # control
    lappend lines .control "set num_threads=1"
    set probes {}
    foreach pin [concat $inputs $outputs] {
        lappend probes "v([node $pin])"
    }
    foreach port [concat [dict keys [supplies $cell]] $inputs] {
        lappend probes "i(v[node $port])"
    }
    lappend lines "save [join $probes]"

    set plan [plan $cell $model $slews $loads]
    set points {}
    foreach run $plan {
        lappend lines "echo \"char: run [dict get $run id]\""
        foreach point [dict get $run points] {
            lassign $point i j
            set prefix [dict get $run id]_${i}_$j
            set where [dict create slew [lindex $slews $i] load [lindex $loads $j]]
            set times [point_times $cell $run [dict get $where slew] [dict get $where load]]
            lassign [point_lines $cell $corner $run $where $times $prefix] more measures
            lappend lines {*}$more
            lappend points [dict merge $times $where [dict create id [dict get $run id] point $point \
                prefix $prefix measures $measures]]
        }
    }
    lappend lines quit .endc .end
    dict create text "[join $lines \n]\n" plan $plan points $points slews $slews loads $loads model $model
}

# run folder

# ngspice reads .spiceinit at start-up, before the deck, which is where the thread count
# and the kit's compatibility mode must be set.
proc char::write_folder {folder deck} {
    file delete -force $folder
    file mkdir $folder
    set handle [open [file join $folder deck.sp] w]
    puts -nonewline $handle [dict get $deck text]
    close $handle
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa"
    close $handle
}
