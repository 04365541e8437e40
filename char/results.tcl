namespace eval char {}

# reading ngspice output

# Returns the values printed as "name = value", the failed measures, and the other error
# lines, each with the run that was going when it came.
proc char::read_output {text} {
    set values {}
    set failed {}
    set errors {}
    set run ""

    # ngspice ends its progress lines with a carriage return alone.
    foreach line [split [string map {\r \n} $text] \n] {
        if {[regexp {^char: run (\S+)$} $line -> run]} {
            continue
        }
        if {[regexp {^\s*Error: measure\s+(\S+)} $line -> name]} {
            dict set failed [string tolower $name] $line
        } elseif {[regexp {^\s*\.?meas(?:ure)?\s+\S+\s+(\S+).*failed!} $line -> name]} {
            dict set failed [string tolower $name] $line
        } elseif {[regexp -nocase {^\s*(error|fatal)\y|simulation\(s\) aborted|timestep too small|no such command|unable to open|is not a valid|^\s*too (few|many) parameters} $line]} {
            lappend errors [list $run [string trim $line]]
        } elseif {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S*)} $line -> name value]} {
            set name [string tolower $name]
            if {[dict exists $values $name]} {
                dict lappend values $name $value
            } else {
                dict set values $name [list $value]
            }
        }
    }
    dict create values $values failed $failed errors $errors
}

# naming

proc char::run_text {cell run} {
    switch -- [dict get $run kind] {
        quiet {return [event_text [dict get $run event]]}
        sweep {
            set text [event_text [dict get $run event]]
            if {[dict get $run history] eq "settled"} {
                append text ", settled"
            }
            return $text
        }
        leakage {
            set text [when_text $cell {*}[dict get $run state]]
            return "leakage at [expr {$text eq {} ? {power-up} : $text}]"
        }
    }
}

proc char::place {cell corner run point} {
    set text "[dict get $cell name] [dict get $corner name]: [run_text $cell $run]"
    if {[dict get $run kind] ne "leakage"} {
        append text " (slew [dict get $point slew] ns, load [dict get $point load] pF)"
    }
    return $text
}

# values

# Each measure must be printed once, as a finite number. Anything else stops the build, naming
# the cell, the corner and the arc.
proc char::measures {cell corner deck output} {
    set runs {}
    foreach run [dict get $deck plan] {
        dict set runs [dict get $run id] $run
    }
    set first [dict get $runs [dict get [lindex [dict get $deck points] 0] id]]
    if {[string trim $output] eq ""} {
        error "[dict get $cell name] [dict get $corner name]: [run_text $cell $first]: ngspice gave no output"
    }
    set read [read_output $output]
    foreach item [dict get $read errors] {
        lassign $item id line
        set where [expr {[dict exists $runs $id] ? [run_text $cell [dict get $runs $id]] : [run_text $cell $first]}]
        error "[dict get $cell name] [dict get $corner name]: $where: ngspice says \"$line\""
    }
    set found {}
    foreach point [dict get $deck points] {
        set run [dict get $runs [dict get $point id]]
        foreach measure [dict get $point measures] {
            set name [dict get $point prefix]_$measure
            set where [place $cell $corner $run $point]
            if {[dict exists $read failed $name]} {
                error "$where: measure $measure failed: [string trim [dict get $read failed $name]]"
            }
            if {![dict exists $read values $name]} {
                error "$where: measure $measure is missing from the ngspice output"
            }
            set values [dict get $read values $name]
            if {[llength $values] != 1} {
                error "$where: measure $measure was printed [llength $values] times"
            }
            set value [lindex $values 0]
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value] || abs($value) > 1e30} {
                error "$where: measure $measure reads \"$value\", which is no finite number"
            }
            dict set found [dict get $point prefix] $measure $value
        }
    }
    return $found
}

# The ngspice output of one deck, from its run folder.
proc char::collect {cell corner deck folder} {
    set path [file join $folder ngspice.log]
    if {![file exists $path]} {
        set first [lindex [dict get $deck plan] 0]
        error "[dict get $cell name] [dict get $corner name]: [run_text $cell $first]: no ngspice output in $path"
    }
    set handle [open $path r]
    set output [read $handle]
    close $handle
    measures $cell $corner $deck $output
}

# The figures of each point: delay and slew of each output that switches (ns), the energy
# of the event (pJ), the charge into the moving input over its swing (pF), and leakage (nW).
proc char::figures {cell corner deck found} {
    set voltage [dict get $corner voltage]
    set outputs [pins $cell output]
    set supplies [supplies $cell]
    variable settled
    set runs {}
    foreach run [dict get $deck plan] {
        dict set runs [dict get $run id] $run
    }
    set figures {}
    foreach point [dict get $deck points] {
        set run [dict get $runs [dict get $point id]]
        set values [dict get $found [dict get $point prefix]]
        set where [place $cell $corner $run $point]
        set start [expr {[dict get $point start] * 1e-9}]
        set end [expr {[dict get $point end] * 1e-9}]
        set figure {}

        # levels
        set at 0
        foreach pin $outputs {
            set want [dict get $point expected $pin]
            set final [dict get $values o${at}f]
            if {abs($final - $want * $voltage) > $settled * $voltage} {
                error "$where: $pin ends at [format %.3f $final] V, not at the rail for $want"
            }
            if {[dict get $run kind] ne "leakage"} {
                set was [dict get $run event outputs $pin]
                set initial [dict get $values o${at}s]
                if {abs($initial - $was * $voltage) > $settled * $voltage} {
                    error "$where: $pin starts at [format %.3f $initial] V, not settled at the rail for $was"
                }
            }
            incr at
        }

        # supply power, in ngspice's sign: a source that delivers current reads negative
        set standing 0.0
        set charge 0.0
        dict for {port kind} $supplies {
            if {$kind eq "power"} {
                set standing [expr {$standing - [dict get $values i[node $port]]}]
                if {[dict get $run kind] ne "leakage"} {
                    set charge [expr {$charge - [dict get $values q[node $port]]}]
                }
            }
        }
        if {[dict get $run kind] eq "leakage"} {
            dict set figure leakage [expr {$standing * $voltage * 1e9}]
            dict set figures [dict get $point id] [dict get $point point] $figure
            continue
        }

        # timing
        set event [dict get $run event]
        set switched [dict get $event switched]
        set at 0
        foreach pin $outputs {
            if {[dict get $run kind] eq "sweep" && [dict exists $switched $pin]} {
                set ramp [expr {[dict get $point ramp] * 1e-9}]
                dict set figure delay $pin [expr {[delay $start $ramp [dict get $values o${at}m]] * 1e9}]
                dict set figure slew $pin [expr {[slew [dict get $values o${at}l] [dict get $values o${at}u]] * 1e9}]
            }
            incr at
        }

        # The event's energy is the supply charge beyond leakage, less what the load keeps
        # where the cell charges it. Outputs that switch together share it.
        set energy [expr {($charge - $standing * ($end - $start)) * $voltage}]
        dict for {pin level} $switched {
            if {$level} {
                set energy [expr {$energy - [dict get $point load] * 1e-12 * $voltage * $voltage}]
            }
        }
        if {[dict size $switched]} {
            dict set figure energy [expr {$energy / [dict size $switched] * 1e12}]
        }
        set input [expr {[dict get $values qin] - [dict get $values iin] * ($end - $start)}]
        dict set figure capacitance [expr {abs($input) / $voltage * 1e12}]
        dict set figures [dict get $point id] [dict get $point point] $figure
    }
    return $figures
}
