source [file join [file dirname [file dirname [file normalize [info script]]]] layout geometry.tcl]

namespace eval char {
    # the frame gives the site, so area is the cell's sites times the site
    variable frame [edra::geom::read_frame \
        [file join [file dirname [file dirname [file normalize [info script]]]] layout frame.tcl]]

    variable time_format %.5f
    variable capacitance_format %.6f
    variable energy_format %.6f
    variable leakage_format %.6f
}

# assembly

# The tables of one arc edge, each the worst over every run of the edge at each point.
proc char::arc_tables {deck figures arc level} {
    set output [dict get $arc output]
    set delays {}
    set slews {}
    set energies {}
    foreach event [dict get $arc edges $level] {
        foreach id [sweep_ids $deck $event] {
            set delay {}
            set slew {}
            set energy {}
            foreach point [sweep_points $deck] {
                set figure [dict get $figures $id $point]
                lappend delay [dict get $figure delay $output]
                lappend slew [dict get $figure slew $output]
                lappend energy [dict get $figure energy]
            }
            lappend delays $delay
            lappend slews $slew
            lappend energies $energy
        }
    }
    dict create delay [worst $delays] slew [worst $slews] energy [worst $energies] runs [llength $delays]
}

# The sweeps of one event, the quick history first.
proc char::sweep_ids {deck event} {
    set ids {}
    foreach run [dict get $deck plan] {
        if {[dict get $run kind] eq "sweep" && [dict get $run event] eq $event} {
            lappend ids [dict get $run id]
        }
    }
    if {![llength $ids]} {
        error "no sweep simulates [event_text $event]"
    }
    return $ids
}

proc char::sweep_points {deck} {
    set points {}
    for {set i 0} {$i < [llength [dict get $deck slews]]} {incr i} {
        for {set j 0} {$j < [llength [dict get $deck loads]]} {incr j} {
            lappend points [list $i $j]
        }
    }
    return $points
}

# Charge over swing at the capacitance point, the largest over the events that move the pin
# that way.
proc char::pin_capacitance {deck figures pin level} {
    set point [capacitance_point [dict get $deck slews]]
    set values {}
    foreach run [dict get $deck plan] {
        if {[dict get $run kind] ni {sweep quiet}} {
            continue
        }
        set event [dict get $run event]
        if {[dict get $event pin] eq $pin && [dict get $event edge] == $level} {
            lappend values [dict get $figures [dict get $run id] $point capacitance]
        }
    }
    if {![llength $values]} {
        error "no event moves $pin to [expr {$level ? "rise" : "fall"}]"
    }
    tcl::mathfunc::max {*}$values
}

# Leakage of each state by its `when`. States that the pins cannot tell apart are averaged.
proc char::leakage_states {cell deck figures} {
    set sums {}
    foreach run [dict get $deck plan] {
        if {[dict get $run kind] ne "leakage"} {
            continue
        }
        set when [when_text $cell {*}[dict get $run state]]
        dict lappend sums $when [dict get $figures [dict get $run id] {0 0} leakage]
    }
    set found {}
    dict for {when values} $sums {
        dict set found $when [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
    }
    return $found
}

# text

proc char::quote {text} {
    return "\"$text\""
}

proc char::table_text {kind template slews loads values format indent} {
    set pad [string repeat " " $indent]
    set lines [list "$pad$kind ([quote $template]) \{"]
    lappend lines "$pad    index_1 ([quote [join $slews {, }]]);"
    lappend lines "$pad    index_2 ([quote [join $loads {, }]]);"
    set rows [lmap row [table_rows $values $slews $loads $format] {quote $row}]
    lappend lines "$pad    values ([join $rows ", \\\n$pad        "]);"
    lappend lines "$pad\}"
    join $lines \n
}

proc char::header {corner} {
    variable delay_threshold
    variable slew_lower
    variable slew_upper
    variable slew_derate
    set name [dict get $corner name]
    set voltage [format %.2f [dict get $corner voltage]]
    set temperature [format %.1f [dict get $corner temperature]]
    set lines [list \
        "library ([quote edra_$name]) \{" \
        "    technology (\"cmos\");" \
        "    delay_model : \"table_lookup\";" \
        "    time_unit : \"1ns\";" \
        "    voltage_unit : \"1V\";" \
        "    current_unit : \"1mA\";" \
        "    pulling_resistance_unit : \"1kohm\";" \
        "    leakage_power_unit : \"1nW\";" \
        "    capacitive_load_unit (1.0, \"pf\");" \
        "    default_cell_leakage_power : 0.0;" \
        "    default_fanout_load : 1.0;" \
        "    default_inout_pin_cap : 0.0;" \
        "    default_input_pin_cap : 0.0;" \
        "    default_output_pin_cap : 0.0;" \
        "    default_max_transition : [format %.2f $::char::slew_last];" \
        "    nom_process : 1.0;" \
        "    nom_temperature : $temperature;" \
        "    nom_voltage : $voltage;" \
        "    default_operating_conditions : [quote $name];" \
        "    operating_conditions ([quote $name]) \{" \
        "        process : 1.0;" \
        "        temperature : $temperature;" \
        "        voltage : $voltage;" \
        "        tree_type : \"balanced_tree\";" \
        "    \}" \
        "    voltage_map (\"VPWR\", $voltage);" \
        "    voltage_map (\"VPB\", $voltage);" \
        "    voltage_map (\"VNB\", 0.00);" \
        "    voltage_map (\"VGND\", 0.00);"]
    foreach edge {rise fall} {
        lappend lines "    input_threshold_pct_$edge : [format %.1f [expr {100 * $delay_threshold}]];"
        lappend lines "    output_threshold_pct_$edge : [format %.1f [expr {100 * $delay_threshold}]];"
        lappend lines "    slew_lower_threshold_pct_$edge : [format %.1f [expr {100 * $slew_lower}]];"
        lappend lines "    slew_upper_threshold_pct_$edge : [format %.1f [expr {100 * $slew_upper}]];"
    }
    lappend lines "    slew_derate_from_library : [format %.1f $slew_derate];"
    # Liberty names the input slew of a power table input_transition_time, and OpenSTA's
    # report_power stops on a power table indexed by input_net_transition.
    foreach {kind template slew} {
        lu_table_template edra_delay input_net_transition
        power_lut_template edra_power input_transition_time
    } {
        lappend lines "    $kind ($template) \{" \
            "        variable_1 : $slew;" \
            "        variable_2 : total_output_net_capacitance;" \
            "        index_1 (\"1, 2, 3, 4, 5, 6, 7\");" \
            "        index_2 (\"1, 2, 3, 4, 5, 6, 7\");" \
            "    \}"
    }
    join $lines \n
}

proc char::statetable_text {cell} {
    set table [dict get $cell statetable]
    set count [llength [dict get $table internal]]
    set rows {}
    foreach row [dict get $table rows] {
        set inputs [lrange $row 0 end-[expr {2 * $count}]]
        set current [lrange $row end-[expr {2 * $count - 1}] end-$count]
        set next [lrange $row end-[expr {$count - 1}] end]
        lappend rows "[join $inputs] : [join $current] : [join $next]"
    }
    set lines [list "        statetable ([quote [join [dict get $table inputs]]], [quote [join [dict get $table internal]]]) \{"]
    lappend lines "            table : \"[join $rows ", \\\n                     "]\";"
    lappend lines "        \}"
    join $lines \n
}

proc char::cell_text {cell corner deck figures} {
    variable frame
    variable time_format
    variable capacitance_format
    variable energy_format
    variable leakage_format
    set name [dict get $cell name]
    set inputs [pins $cell input]
    set outputs [pins $cell output]
    set supplies [supplies $cell]
    set slews [dict get $deck slews]
    set loads [dict get $deck loads]
    set area [expr {[edra::geom::width $frame [dict get $cell sites]] * [edra::geom::number $frame site height]}]

    set lines [list "    cell ([quote $name]) \{" "        area : [format %.6f $area];"]

    # leakage
    set states [leakage_states $cell $deck $figures]
    set total 0.0
    dict for {when value} $states {
        set total [expr {$total + $value}]
    }
    lappend lines "        cell_leakage_power : [number $leakage_format [expr {$total / [dict size $states]}]];"
    if {[llength $inputs]} {
        dict for {when value} $states {
            lappend lines "        leakage_power () \{" \
                "            value : [number $leakage_format $value];" \
                "            when : [quote $when];" \
                "        \}"
        }
    }

    # supplies, in the kit's order
    foreach port [lsort [dict keys $supplies]] {
        set kind [expr {[dict get $supplies $port] eq "power" ? "primary_power" : "primary_ground"}]
        lappend lines "        pg_pin ([quote $port]) \{" \
            "            pg_type : [quote $kind];" \
            "            voltage_name : [quote $port];" \
            "        \}"
    }

    if {[stores $cell]} {
        lappend lines [statetable_text $cell]
    }

    foreach pin $inputs {
        set rise [pin_capacitance $deck $figures $pin 1]
        set fall [pin_capacitance $deck $figures $pin 0]
        lappend lines "        pin ([quote $pin]) \{" \
            "            direction : \"input\";" \
            "            capacitance : [number $capacitance_format [expr {($rise + $fall) / 2}]];" \
            "            rise_capacitance : [number $capacitance_format $rise];" \
            "            fall_capacitance : [number $capacitance_format $fall];" \
            "            max_transition : [format %.2f $::char::slew_last];" \
            "            related_ground_pin : \"VGND\";" \
            "            related_power_pin : \"VPWR\";" \
            "        \}"
    }

    set arcs [arcs $cell [dict get [dict get $deck model] events]]
    foreach pin $outputs {
        lappend lines "        pin ([quote $pin]) \{" \
            "            direction : \"output\";" \
            "            function : [quote [dict get $cell pin $pin function]];" \
            "            max_capacitance : [lindex $loads end];" \
            "            related_ground_pin : \"VGND\";" \
            "            related_power_pin : \"VPWR\";"
        foreach input $inputs {
            if {![dict exists $arcs [list $pin $input]]} {
                continue
            }
            set arc [dict get $arcs [list $pin $input]]
            set timing {}
            set power {}
            foreach level {1 0} edge {rise fall} {
                if {![dict exists $arc edges $level]} {
                    continue
                }
                set tables [arc_tables $deck $figures $arc $level]
                lappend timing [table_text cell_$edge edra_delay $slews $loads [dict get $tables delay] $time_format 16]
                lappend timing [table_text ${edge}_transition edra_delay $slews $loads [dict get $tables slew] $time_format 16]
                lappend power [table_text ${edge}_power edra_power $slews $loads [dict get $tables energy] $energy_format 16]
            }
            lappend lines "            internal_power () \{" \
                "                related_pin : [quote $input];" {*}$power "            \}"
            lappend lines "            timing () \{" \
                "                related_pin : [quote $input];" \
                "                timing_sense : [quote [dict get $arc sense]];" \
                "                timing_type : \"combinational\";" {*}$timing "            \}"
        }
        lappend lines "        \}"
    }
    lappend lines "    \}"
    join $lines \n
}

proc char::liberty {corner cells} {
    set parts [list "/* written by char/characterise.tcl */" [header $corner]]
    foreach entry $cells {
        lassign $entry cell deck figures
        lappend parts "" [cell_text $cell $corner $deck $figures]
    }
    lappend parts "\}"
    return "[join $parts \n]\n"
}
