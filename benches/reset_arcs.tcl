set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {liberty_reader deck results} {
    source [file join $root char $part.tcl]
}

namespace eval reset_arcs {
    variable cell edra_c2r_1

    # input slew (ns) and load (pF), on the grid and between its points
    variable points {
        {1.5 0.0005}
        {0.65074 0.0005}
        {1.5 0.001209}
        {0.12247 0.007071}
        {0.05 0.01}
    }

    # A and B for each state that holds Y = 1 before RESET_B falls
    variable sides {{1 1} {1 0} {0 1}}

    # The allowance on a table entry is the larger of these, as for signoff's arcs.
    variable share 0.05
    variable least 2e-12

    # Inputs step this far apart with edges of this length (s), and a run goes this far past its edge.
    variable step 2e-9
    variable quick 5e-11
    variable settle 3e-9
}

# Liberty

# The four tables of RESET_B to Y, keyed by their Liberty names.
proc reset_arcs::tables {path} {
    variable cell
    set library [edra::liberty::library_body $path]
    set body [dict get [edra::liberty::group $library cell $cell] body]
    set pin [dict get [edra::liberty::group $body pin Y] body]
    set found {}
    foreach timing [edra::liberty::groups $pin timing] {
        if {[edra::liberty::attribute [dict get $timing body] related_pin ""] ne "RESET_B"} {
            continue
        }
        foreach statement [dict get $timing body] {
            set name [dict get $statement name]
            if {[dict get $statement kind] eq "group" && $name in {cell_fall fall_transition cell_rise rise_transition}} {
                dict set found $name [edra::liberty::table $library $statement "$path $cell $name"]
            }
        }
    }
    foreach name {cell_fall fall_transition cell_rise rise_transition} {
        if {![dict exists $found $name]} {
            error "reset_arcs: $path has no $name from RESET_B to Y of $cell"
        }
    }
    return $found
}

# comparison

# The allowance scales with the slowest state, and the figure is the table's distance from
# it in allowances, so 1 is the edge of what passes.
proc reset_arcs::allowance {value} {
    variable share
    variable least
    expr {max($share * abs($value), $least)}
}

proc reset_arcs::distance {table values} {
    if {![llength $values]} {
        error "reset_arcs: no simulated value to set against the table's [format %.4g $table]"
    }
    set worst [tcl::mathfunc::max {*}$values]
    expr {abs($table - $worst) / [allowance $worst]}
}

# deck

proc reset_arcs::seconds {value} {
    format %.6e $value
}

# a straight ramp whose 20 % to 80 % time is the slew, as the characteriser drives
proc reset_arcs::ramp {slew} {
    expr {$slew * 1e-9 / 0.6}
}

# PWL pairs of time (s) and level (V)
proc reset_arcs::pwl {points} {
    return "\[ [join [lmap value $points {format %.6e $value}]] \]"
}

# The runs of one corner, each a dict of its edge, side state, point, source waveforms and
# the time its RESET_B edge starts.
proc reset_arcs::runs {voltage} {
    variable points
    variable sides
    variable step
    variable quick
    set runs {}
    foreach point $points {
        lassign $point slew load
        set ramp [ramp $slew]

        # Y = 1 from A = B = 1, then A or B falls, then RESET_B
        foreach side $sides {
            lassign $side a b
            set edge [expr {2 * $step}]
            set waves {}
            foreach pin {a b} level [list $a $b] {
                if {$level} {
                    dict set waves $pin [list 0 $voltage]
                } else {
                    dict set waves $pin [list 0 $voltage $step $voltage [expr {$step + $quick}] 0]
                }
            }
            dict set waves reset_b [list 0 $voltage $edge $voltage [expr {$edge + $ramp}] 0]
            lappend runs [dict create kind fall side $side slew $slew load $load waves $waves edge $edge ramp $ramp]
        }

        # Y = 0 from the operating point under reset, which is where a long reset ends
        set edge $step
        set waves [dict create a [list 0 $voltage] b [list 0 $voltage] \
            reset_b [list 0 0 $edge 0 [expr {$edge + $ramp}] $voltage]]
        lappend runs [dict create kind rise side {1 1} slew $slew load $load waves $waves edge $edge ramp $ramp]
    }
    return $runs
}

proc reset_arcs::run_name {run} {
    lassign [dict get $run side] a b
    format "%s A=%d B=%d slew %s ns load %s pF" [dict get $run kind] $a $b [dict get $run slew] [dict get $run load]
}

# The subcircuit's ports in order, from the netlist ngspice reads.
proc reset_arcs::ports {netlist} {
    variable cell
    if {[catch {string tolower [char::netlist_ports $netlist $cell]} ports]} {
        error "reset_arcs: $ports"
    }
    return $ports
}

proc reset_arcs::deck {header netlist voltage runs} {
    variable cell
    variable settle
    set lines [list "* $cell RESET_B to Y, written by benches/reset_arcs.tcl" \
        ".include \"$header\"" ".include \"$netlist\"" \
        ".option method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"]
    set ports [ports $netlist]
    foreach port {a b reset_b y vpwr vgnd} {
        if {$port ni $ports} {
            error "reset_arcs: $cell in $netlist has no port [string toupper $port]"
        }
    }
    foreach port $ports {
        switch -- $port {
            vpwr - vpb {lappend lines "v$port $port 0 $voltage"}
            vgnd - vnb {lappend lines "v$port $port 0 0"}
            y {lappend lines "cy y 0 1f"}
            a - b - reset_b {lappend lines "v$port $port 0 pwl(0 0 1 0)"}
            default {error "reset_arcs: $cell has a port $port that the bench does not drive"}
        }
    }
    lappend lines "xdut $ports $cell" .control "set num_threads=1"

    set half [expr {$voltage / 2}]
    set low [expr {0.2 * $voltage}]
    set high [expr {0.8 * $voltage}]
    set number 0
    foreach run $runs {
        set prefix r$number
        set way [dict get $run kind]
        set edge [dict get $run edge]
        dict for {pin points} [dict get $run waves] {
            lappend lines "alter @v$pin\[pwl\] = [pwl $points]"
        }
        lappend lines "alter cy = [dict get $run load]p"
        lappend lines "tran 1e-13 [seconds [expr {$edge + [dict get $run ramp] + $settle}]] 0 1e-12"
        lappend lines "meas tran ${prefix}_before find v(y) at=[seconds $edge]"
        lappend lines "meas tran ${prefix}_delay trig v(reset_b) val=$half $way=1 targ v(y) val=$half $way=1"
        if {$way eq "fall"} {
            lappend lines "meas tran ${prefix}_slew trig v(y) val=$high fall=1 targ v(y) val=$low fall=1"
        } else {
            lappend lines "meas tran ${prefix}_slew trig v(y) val=$low rise=1 targ v(y) val=$high rise=1"
        }
        lappend lines "destroy all"
        incr number
    }
    lappend lines quit .endc .end
    return "[join $lines \n]\n"
}

# ngspice output

# Each run's level of Y before its edge, delay and slew (s). A failed or missing measure,
# an error line or a Y that was not at the rail before the edge stops the bench.
proc reset_arcs::results {output runs voltage} {
    set read [char::read_output $output]
    foreach item [dict get $read errors] {
        error "reset_arcs: ngspice says \"[lindex $item 1]\""
    }
    dict for {name line} [dict get $read failed] {
        error "reset_arcs: ngspice says \"[string trim $line]\""
    }
    set values [dict get $read values]
    set found {}
    set number 0
    foreach run $runs {
        set name [run_name $run]
        foreach measure {before delay slew} {
            set key r${number}_$measure
            if {![dict exists $values $key]} {
                error "reset_arcs: $name: measure $measure is missing from the ngspice output"
            }
            set value [dict get $values $key]
            if {[llength $value] != 1 || ![string is double -strict $value] || $value != $value || abs($value) > 1e30} {
                error "reset_arcs: $name: measure $measure reads \"$value\""
            }
            dict set found $number $measure $value
        }
        set want [expr {[dict get $run kind] eq "fall" ? $voltage : 0.0}]
        if {abs([dict get $found $number before] - $want) > 0.05 * $voltage} {
            error "reset_arcs: $name: Y is at [format %.3f [dict get $found $number before]] V before the edge"
        }
        incr number
    }
    return $found
}

# figures

# For each arc table, its distance in allowances from the slowest state at each point, the
# greatest over the points, with a line for each run.
proc reset_arcs::figures {tables runs found} {
    set names {
        fall {delay cell_fall slew fall_transition}
        rise {delay cell_rise slew rise_transition}
    }
    set lines {}
    set gathered {}
    set number 0
    foreach run $runs {
        set point [list [dict get $run slew] [dict get $run load]]
        dict for {measure kind} [dict get $names [dict get $run kind]] {
            dict lappend gathered [list $kind $point] [dict get $found $number $measure]
        }
        lappend lines [format "reset_arcs: %s: delay %.1f ps, slew %.1f ps" [run_name $run] \
            [expr {[dict get $found $number delay] * 1e12}] [expr {[dict get $found $number slew] * 1e12}]]
        incr number
    }
    set figures {}
    dict for {key values} $gathered {
        lassign $key kind point
        lassign $point slew load
        set table [expr {[edra::liberty::lookup [dict get $tables $kind] $slew $load $kind] * 1e-9}]
        set distance [distance $table $values]
        lappend lines [format "reset_arcs: %s at %s ns, %s pF: table %.1f ps, slowest state %.1f ps, %.2f allowances" \
            $kind $slew $load [expr {$table * 1e12}] [expr {[tcl::mathfunc::max {*}$values] * 1e12}] $distance]
        set name [dict get {cell_fall fall_delay fall_transition fall_slew cell_rise rise_delay rise_transition rise_slew} $kind]
        if {![dict exists $figures $name] || $distance > [dict get $figures $name]} {
            dict set figures $name $distance
        }
    }
    list $figures $lines
}

# main

proc reset_arcs::main {} {
    global env root
    foreach name {SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists env($name)]} {
            error "reset_arcs: $name is not set; signoff runs this bench"
        }
    }
    set voltage $env(SIGNOFF_VDD)
    set tables [tables [file join $root lib edra_$env(SIGNOFF_CORNER).lib]]
    set runs [runs $voltage]
    set folder $env(SIGNOFF_DIR)
    set handle [open [file join $folder reset_arcs.sp] w]
    puts -nonewline $handle [deck $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $voltage $runs]
    close $handle
    if {[catch {exec ngspice -b [file join $folder reset_arcs.sp] 2>@1} output]} {
        set handle [open [file join $folder reset_arcs.log] w]
        puts -nonewline $handle $output
        close $handle
        error "reset_arcs: ngspice failed, see [file join $folder reset_arcs.log]"
    }
    lassign [figures $tables $runs [results $output $runs $voltage]] figures lines
    puts [join $lines \n]
    dict for {name value} $figures {
        puts [format "%s = %.4f" $name $value]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch reset_arcs::main message]} {
        puts stderr $message
        exit 1
    }
}
