package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
foreach part {corner model tables deck results liberty pool} {
    source [file join $root char $part.tcl]
}
set cases [file join $root tests cases]
set fixtures [file join $root tests fixtures]
set scratch [file join $root build tests char]
file mkdir $scratch

# Library cells are read from their own descriptions, test cells from the cases.
proc case_cell {name} {
    global cases root
    set library [file join $root cells $name cell.tcl]
    if {[string match edra_* $name] && [file exists $library]} {
        return [char::read_cell $library]
    }
    char::read_cell [file join $cases char_$name.tcl]
}

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# The [[corner]] tables of a TOML file, as dicts of their plain keys.
proc toml_corners {path} {
    set corners {}
    set inside 0
    foreach line [split [read_text $path] \n] {
        set line [string trim [regsub {#.*$} $line ""]]
        if {[string match {\[*} $line]} {
            if {$inside} {
                lappend corners $current
            }
            set inside [expr {$line eq "\[\[corner\]\]"}]
            set current {}
        } elseif {$inside && [regexp {^(\w+)\s*=\s*"?([^"]*)"?$} $line -> key value]} {
            dict set current $key $value
        }
    }
    if {$inside} {
        lappend corners $current
    }
    return $corners
}

# corners

test char-corner-names "the three corners give the kit's conditions" -body {
    lmap name {tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95} {
        set corner [char::corner $name]
        list [dict get $corner process] [dict get $corner temperature] [dict get $corner voltage] [dict get $corner section]
    }
} -result {{tt 25 1.8 tt} {ss 100 1.6 ss} {ff -40 1.95 ff}}

test char-corner-limits {the corners equal the locked [[corner]] entries} -body {
    set found {}
    foreach entry [toml_corners [file join $root signoff edra.limits.toml]] {
        set corner [char::corner [dict get $entry name]]
        lappend found [expr {[dict get $entry process] eq [dict get $corner process]
            && [dict get $entry temp] == [dict get $corner temperature]
            && [dict get $entry vdd] == [dict get $corner voltage]}]
    }
    list [llength $found] $found
} -result {3 {1 1 1}}

test char-corner-wrong "names that are no kit corner fail" -body {
    lmap name {nokit_025C_1v80 tt_25C_1v8 tt_025C_1v8 ff_n040C_1v95 tt_025C xx_025C_1v80 {}} {
        catch {char::corner $name}
    }
} -result {1 1 1 1 1 1 1}

# thresholds and edges

test char-threshold-volts "thresholds sit at 50, 20 and 80 % of the supply" -body {
    set volts [char::threshold_volts 1.8]
    lmap key {middle lower upper} {format %.3f [dict get $volts $key]}
} -result {0.900 0.360 1.440}

test char-threshold-ramp "a ramp lasts its slew over the 20 to 80 % span" -body {
    list [format %.4f [char::ramp 0.06]] [format %.4f [char::ramp 1.5]]
} -result {0.1000 2.5000}

test char-threshold-delay "delay runs from the input's 50 % point" -body {
    format %.4f [char::delay 2.0 0.1 2.3]
} -result 0.2500

test char-threshold-slew "slew is the time between 20 and 80 % whichever comes first" -body {
    list [format %.3f [char::slew 1.0 1.4]] [format %.3f [char::slew 1.4 1.0]]
} -result {0.400 0.400}

# The ramp response of a resistor into the load, solved by bisection: the value that the
# deck's measures must match.
proc rc_level {t ramp tau} {
    if {$t <= 0} {
        return 0.0
    }
    if {$t <= $ramp} {
        return [expr {($t - $tau * (1 - exp(-$t / $tau))) / $ramp}]
    }
    expr {1 - $tau / $ramp * (exp($ramp / $tau) - 1) * exp(-$t / $tau)}
}

proc rc_crossing {share ramp tau} {
    set low 0.0
    set high [expr {$ramp + 40 * $tau}]
    for {set at 0} {$at < 80} {incr at} {
        set middle [expr {($low + $high) / 2}]
        if {[rc_level $middle $ramp $tau] < $share} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

# Runs the characteriser on the cases' resistor cell, which needs no device models.
proc run_rc {out workers corners} {
    global root scratch
    set folder [file join $scratch $out]
    file delete -force $folder
    catch {exec tclsh [file join $root char characterise.tcl] -cells char_rc_1 -workers $workers \
        -corners $corners -description tests/cases/{cell}.tcl -netlist tests/cases/{cell}.spice \
        -out [file join build tests char $out] 2>@1} output
    list $output [file join $folder lib]
}

proc liberty_values {text cell pin kind} {
    set start [string first "cell (\"$cell\")" $text]
    set start [string first "pin (\"$pin\")" $text $start]
    set start [string first "$kind (" $text $start]
    regexp -start $start {values \(([^;]*)\);} $text -> values
    regexp -all -inline {[-0-9.]+} $values
}

# ngspice's linear reading between time points puts the slews of the fastest edges up to 0.8 %
# below the closed form, so the bound is 1.5 %, which still tells 20 to 80 % from any other span.
test char-threshold-rc "an RC cell's delays and slews match its ramp response at every point" -body {
    lassign [run_rc rc 2 tt_025C_1v80] output folder
    set text [read_text [file join $folder edra_tt_025C_1v80.lib]]
    set delays [liberty_values $text char_rc_1 Y cell_rise]
    set slews [liberty_values $text char_rc_1 Y rise_transition]
    set cell [case_cell rc_1]
    set worst 0.0
    set at 0
    foreach slew [char::slew_index] {
        foreach load [char::load_index $cell] {
            # the kit's 20 to 80 % slew over a straight ramp, written here apart from char::ramp
            set ramp [expr {$slew / 0.6}]
            set tau [expr {1e5 * $load * 1e-3}]
            set delay [expr {[rc_crossing 0.5 $ramp $tau] - $ramp / 2}]
            set edge [expr {[rc_crossing 0.8 $ramp $tau] - [rc_crossing 0.2 $ramp $tau]}]
            foreach want [list $delay $edge] got [list [lindex $delays $at] [lindex $slews $at]] {
                set worst [expr {max($worst, abs($got - $want) / $want)}]
            }
            incr at
        }
    }
    list $at [expr {$worst < 0.015}]
} -result {49 1}

test char-threshold-rc-charge "the RC cell's capacitance is its load and its rise energy the load's CV2" -body {
    lassign [run_rc rc 2 tt_025C_1v80] output folder
    set text [read_text [file join $folder edra_tt_025C_1v80.lib]]
    regexp {pin \("A"\) \{[^\}]*rise_capacitance : ([0-9.]+);[^\}]*fall_capacitance : ([0-9.]+);} $text -> rise fall
    set load [lindex [char::load_index [case_cell rc_1]] 0]
    set cv2 [expr {$load * 1.8 * 1.8}]
    set rises [liberty_values $text char_rc_1 Y rise_power]
    set falls [liberty_values $text char_rc_1 Y fall_power]
    list [expr {abs($rise / $load - 1) < 0.02}] [expr {abs($fall / $load - 1) < 0.02}] \
        [expr {abs([lindex $rises 0] / -$cv2 - 1) < 0.02}] [expr {abs([lindex $falls 0]) < 0.02 * $cv2}]
} -result {1 1 1 1}

# index and tables

test char-index-slews "seven slews from 0.01 to 1.5 ns in even steps of their ratio" -body {
    set slews [char::slew_index]
    set ratio [expr {pow(150.0, 1.0 / 6)}]
    set worst 0.0
    foreach a [lrange $slews 0 end-1] b [lrange $slews 1 end] {
        set worst [expr {max($worst, abs($b / $a / $ratio - 1))}]
    }
    list [llength $slews] [lindex $slews 0] [lindex $slews end] [expr {$worst < 0.001}]
} -result {7 0.01000 1.50000 1}

test char-index-loads "loads run from 0.5 fF to the drive's maximum or the cell's own" -body {
    set cell [case_cell edra_mutex_1]
    set default [char::load_index $cell]
    dict set cell max_load 0.05
    set own [char::load_index $cell]
    dict set cell drive 4
    dict unset cell max_load
    set driven [char::load_index $cell]
    list [lindex $default 0] [lindex $default end] [lindex $own end] [lindex $driven end]
} -result {0.000500 0.100000 0.050000 0.400000}

test char-index-load-limit "a largest load just past the first one fails" -body {
    set cell [case_cell edra_mutex_1]
    dict set cell max_load 0.0005
    set at [catch {char::load_index $cell} message]
    dict set cell max_load 0.00051
    list $at $message [catch {char::load_index $cell}]
} -result {1 {edra_mutex_1: the largest load 0.0005 pF is not above 0.0005 pF} 0}

test char-index-drive "a cell with no drive and no number at the end of its name fails" -body {
    set cell [dict create name edra_odd sites 1 ports {}]
    list [catch {char::drive $cell} message] $message
} -result {1 {edra_odd: no drive, and the name ends in no drive number}}

test char-table-rows "values are written slew by slew in a fixed format" -body {
    char::table_rows {1 2 3 4 5 6} {0.1 0.2} {1 2 3} %.2f
} -result {{1.00, 2.00, 3.00} {4.00, 5.00, 6.00}}

test char-table-count "a table with a value missing fails" -body {
    list [catch {char::table_rows {1 2 3 4 5} {0.1 0.2} {1 2 3} %.2f} message] $message
} -result {1 {a table of 2 by 3 has 5 values}}

test char-table-numbers "a value that rounds to zero has no sign, and a non-number fails" -body {
    list [char::number %.5f -0.000001] [char::number %.5f -0.00001] [catch {char::number %.5f nan}]
} -result {0.00000 -0.00001 1}

# side states

test char-worst-order "each point takes the largest of the runs, in either order" -body {
    list [char::worst {{1.0 5.0 2.0} {2.0 3.0 2.5}}] [char::worst {{2.0 3.0 2.5} {1.0 5.0 2.0}}]
} -result {{2.0 5.0 2.5} {2.0 5.0 2.5}}

test char-worst-length "runs of one edge with different counts of points fail" -body {
    list [catch {char::worst {{1.0 2.0} {1.0}}} message] $message
} -result {1 {runs of one arc edge have 2 and 1 values}}

# Two side states of one edge, the second with a settled run: the quick run of the
# first state is slowest, the settled run of the second falls slowest and takes most.
proc worst_deck {} {
    set first [dict create pin A edge 0 vector {A 1 B 1}]
    set second [dict create pin A edge 0 vector {A 1 B 0}]
    set deck [dict create slews {0.1 1.0} loads {0.001} plan [list \
        [dict create kind sweep id e0 event $first history quick] \
        [dict create kind sweep id e1 event $second history quick] \
        [dict create kind sweep id h1 event $second history settled]]]
    set figures {}
    foreach id {e0 e1 h1} delays {{0.30 0.50} {0.28 0.45} {0.29 0.52}} slews {{0.05 0.20} {0.07 0.18} {0.09 0.17}} \
        energies {{0.010 0.020} {0.012 0.019} {0.011 0.021}} {
        foreach point {{0 0} {1 0}} delay $delays slew $slews energy $energies {
            dict set figures $id $point [dict create delay [dict create Y $delay] slew [dict create Y $slew] energy $energy]
        }
    }
    list $deck $figures $first $second
}

test char-worst-tables "delay, slew and energy each take their own worst run" -body {
    lassign [worst_deck] deck figures first second
    set tables [char::arc_tables $deck $figures [dict create output Y edges [dict create 0 [list $first $second]]] 0]
    list [dict get $tables delay] [dict get $tables slew] [dict get $tables energy] [dict get $tables runs]
} -result {{0.3 0.52} {0.09 0.2} {0.012 0.021} 3}

test char-worst-tables-order "the tables are the same with the side states in the other order" -body {
    lassign [worst_deck] deck figures first second
    set arc [dict create output Y edges [dict create 0 [list $second $first]]]
    set tables [char::arc_tables $deck $figures $arc 0]
    list [dict get $tables delay] [dict get $tables slew] [dict get $tables energy]
} -result {{0.3 0.52} {0.09 0.2} {0.012 0.021}}

test char-sweep-ids "an event's sweeps are its quick run, then its settled one" -body {
    lassign [worst_deck] deck figures first second
    list [char::sweep_ids $deck $second] [catch {char::sweep_ids $deck {pin B edge 1 vector {}}}]
} -result {{e1 h1} 1}

# settled runs

test char-fixed-inputs "a state is fixed by its inputs alone only where the statetable names it" -body {
    set c2r [case_cell edra_c2r_1]
    set mutex [case_cell edra_mutex_1]
    list [char::fixed_by_inputs $c2r {A 1 B 1 RESET_B 0}] [char::fixed_by_inputs $c2r {A 1 B 1 RESET_B 1}] \
        [char::fixed_by_inputs $c2r {A 1 B 0 RESET_B 1}] [char::fixed_by_inputs $mutex {R1 1 R2 0}] \
        [char::fixed_by_inputs $mutex {R1 1 R2 1}] \
        [char::fixed_by_inputs [char::read_cell [file join $root cells edra_inv_1 cell.tcl]] {A 1}]
} -result {1 1 0 1 0 1}

test char-plan-settled "edra_c2r_1 sweeps RESET_B from A = B = 1 settled as well, and no state the keeper holds" -body {
    set cell [case_cell edra_c2r_1]
    set plan [char::plan $cell [char::explore $cell] {0.01 1.5} {0.001 0.1}]
    lmap run $plan {
        if {[dict get $run kind] ne "sweep" || [dict get $run history] ne "settled"} {
            continue
        }
        list [dict get $run id] [char::event_text [dict get $run event]] \
            [lmap vector [dict get $run path] {join [dict values $vector] ""}]
    }
} -result {{h14 {RESET_B rise to Y rise from A=1 B=1 Y=0} {110 111}} {h23 {RESET_B fall to Y fall from A=1 B=1 Y=1} {111 110}}}

test char-plan-settled-power-up "an edge from power-up has no settled run, since it starts settled" -body {
    set cell [char::read_cell [file join $root cells edra_inv_1 cell.tcl]]
    set plan [char::plan $cell [char::explore $cell] {0.01} {0.001}]
    lmap run $plan {list [dict get $run id] [expr {[dict exists $run history] ? [dict get $run history] : ""}]}
} -result {{e0 quick} {e1 quick} {h1 settled} {s0 {}} {s1 {}}}

test char-deck-settled "a settled run starts at the state before its edge and moves one hold later" -body {
    set saved $char::points
    set char::points 2
    set cell [case_cell edra_c2r_1]
    set deck [char::deck $cell [char::explore $cell] [char::corner tt_025C_1v80] \
        [file join $cases char_edra_c2r_1.spice] models.spice]
    set char::points $saved
    set text [dict get $deck text]
    set at [string first "char: run h14" $text]
    set lines [lrange [split [string range $text $at end] \n] 1 3]
    set settled {}
    foreach point [dict get $deck points] {
        if {[dict get $point prefix] eq "h14_0_0"} {
            set settled $point
        }
    }
    list $lines [expr {abs([dict get $settled start] - [char::hold 0.0005]) < 1e-9}]
} -result {{{alter @va[pwl] = [ 0 1.800000 ]} {alter @vb[pwl] = [ 0 1.800000 ]} {alter @vreset_b[pwl] = [ 0 0.000000 2.030000000e-09 0.000000 2.046666667e-09 1.800000 ]}} 1}

# arcs and side states of the cells

proc arc_summary {cell} {
    set model [char::explore $cell]
    set lines {}
    dict for {key arc} [char::arcs $cell [dict get $model events]] {
        foreach level {1 0} {
            if {[dict exists $arc edges $level]} {
                set sides [lmap event [dict get $arc edges $level] {char::side_text $event}]
                lappend lines "[join $key <-] [char::edge_name $level] [dict get $arc sense]: [join $sides { | }]"
            }
        }
    }
    return $lines
}

test char-arcs-c2 "edra_c2_1 moves Y with each input, from the other input's level that lets it" -body {
    arc_summary [char::read_cell [file join $root cells edra_c2_1 cell.tcl]]
} -result {{Y<-A rise positive_unate: B=1 Y=0} {Y<-A fall positive_unate: B=0 Y=1} {Y<-B rise positive_unate: A=1 Y=0} {Y<-B fall positive_unate: A=0 Y=1}}

test char-arcs-c2r "edra_c2r_1 falls on RESET_B from every input pair that holds Y = 1" -body {
    arc_summary [case_cell edra_c2r_1]
} -result {{Y<-A rise positive_unate: B=1 RESET_B=1 Y=0} {Y<-A fall positive_unate: B=0 RESET_B=1 Y=1} {Y<-B rise positive_unate: A=1 RESET_B=1 Y=0} {Y<-B fall positive_unate: A=0 RESET_B=1 Y=1} {Y<-RESET_B rise positive_unate: A=1 B=1 Y=0} {Y<-RESET_B fall positive_unate: A=1 B=1 Y=1 | A=0 B=1 Y=1 | A=1 B=0 Y=1}}

test char-arcs-ac2 "edra_ac2_1 rises on A with B at either level and falls on B only with A low" -body {
    arc_summary [case_cell edra_ac2_1]
} -result {{Y<-A rise positive_unate: B=0 Y=0 | B=1 Y=0} {Y<-A fall positive_unate: B=0 Y=1} {Y<-B fall positive_unate: A=0 Y=1}}

test char-arcs-ac2-quiet "B rising never moves edra_ac2_1, so its capacitance has a run of its own" -body {
    set cell [case_cell edra_ac2_1]
    lmap event [char::quiet_events $cell [dict get [char::explore $cell] events]] {char::event_text $event}
} -result {{B rise with no output moving from A=0 Y=0}}

test char-arcs-mutex "the mutex grants each request alone and the waiting one when the other falls" -body {
    arc_summary [case_cell edra_mutex_1]
} -result {{G1<-R1 rise positive_unate: R2=0 G1=0 G2=0} {G1<-R1 fall positive_unate: R2=0 G1=1 G2=0 | R2=1 G1=1 G2=0} {G1<-R2 rise negative_unate: R1=1 G1=0 G2=1} {G2<-R1 rise negative_unate: R2=1 G1=1 G2=0} {G2<-R2 rise positive_unate: R1=0 G1=0 G2=0} {G2<-R2 fall positive_unate: R1=0 G1=0 G2=1 | R1=1 G1=0 G2=1}}

test char-arcs-paths "held states are reached by moves from every input low" -body {
    set cell [case_cell edra_mutex_1]
    set model [char::explore $cell]
    lmap state [dict get $model states] {
        lmap vector [dict get $model paths $state] {join [dict values $vector] ""}
    }
} -result {00 {00 10} {00 01} {00 10 11} {00 01 11}}

test char-arcs-inverter "edra_inv_1 is negative unate with no state" -body {
    arc_summary [char::read_cell [file join $root cells edra_inv_1 cell.tcl]]
} -result {{Y<-A rise negative_unate: Y=0} {Y<-A fall negative_unate: Y=1}}

test char-arcs-power-up "a statetable that holds with every input low fails" -body {
    set cell [case_cell edra_ac2_1]
    dict set cell statetable rows {{H - - H} {L L - N} {L H - N}}
    list [catch {char::explore $cell} message] $message
} -result {1 {edra_ac2_1: with every input low the statetable leaves IQ=x, so power-up could settle either way}}

test char-arcs-row-width "a statetable row of the wrong width fails" -body {
    set cell [case_cell edra_ac2_1]
    dict set cell statetable rows {{H - H} {L L - L} {L H - N}}
    list [catch {char::explore $cell} message] $message
} -result {1 {edra_ac2_1: statetable row {H - H} has 3 levels, not 4}}

test char-arcs-settle "a statetable that never settles fails" -body {
    set cell [case_cell edra_ac2_1]
    dict set cell statetable rows {{L L - L} {H L L H} {H L H L} {H H - H} {L H - N}}
    list [catch {char::explore $cell} message] $message
} -result {1 {edra_ac2_1: the statetable does not settle at A=1 B=0}}

test char-leakage-states "leakage is stated for every input vector and stored level" -body {
    set cell [case_cell edra_c2r_1]
    set model [char::explore $cell]
    list [llength [dict get $model states]] [char::when_text $cell {*}[lindex [dict get $model states] end]]
} -result {10 A&!B&RESET_B&Y}

test char-function-parse "Liberty functions read with their precedence" -body {
    set levels {A 1 B 0 C 1}
    lmap text {"!A" "A B" "A&!B|C" "A^C" "(A+B)*!C" "A'"} {
        char::evaluate [char::parse_function $text] $levels
    }
} -result {0 0 1 0 0 0}

test char-function-wrong "a function with a stray sign fails" -body {
    catch {char::parse_function "A & % B"}
} -result 1

# Liberty text

test char-liberty-statetable "the mutex's tie is X X in its statetable" -body {
    char::statetable_text [case_cell edra_mutex_1]
} -match glob -result {*statetable ("R1 R2", "IQ1 IQ2")*"L L : - - : L L, *H H : L L : X X, *H H : L H : L H";*}

test char-liberty-header "the header states the kit's units, thresholds and the corner" -body {
    set text [char::header [char::corner ss_100C_1v60]]
    list [regexp {time_unit : "1ns";} $text] [regexp {capacitive_load_unit \(1.0, "pf"\);} $text] \
        [regexp {leakage_power_unit : "1nW";} $text] [regexp {slew_lower_threshold_pct_rise : 20.0;} $text] \
        [regexp {slew_upper_threshold_pct_fall : 80.0;} $text] [regexp {nom_voltage : 1.60;} $text] \
        [regexp {nom_temperature : 100.0;} $text] [regexp {slew_derate_from_library : 1.0;} $text]
} -result {1 1 1 1 1 1 1 1}

# A library attribute's value, as simple or complex attribute, without quotes and brackets.
proc liberty_attribute {text key} {
    if {![regexp "\\m$key\\s*(?::|\\()\\s*(\[^;\]*);" $text -> value]} {
        return ""
    }
    regsub -all {[\s"()]} $value ""
}

# Values agree part by part, numbers by value and words as they are spelt.
proc same_attribute {a b} {
    set first [split $a ,]
    set second [split $b ,]
    if {[llength $first] != [llength $second]} {
        return 0
    }
    foreach x $first y $second {
        if {[string is double -strict $x] && [string is double -strict $y] ? $x != $y : $x ne $y} {
            return 0
        }
    }
    return 1
}

# The kit's high-speed Liberty comes with the flow's sky130hs platform on this machine.
test char-liberty-kit "units, thresholds and slew derate are the kit's sky130_fd_sc_hs ones" -body {
    set kit [read_text [file join $env(FLOW_HOME) platforms sky130hs lib sky130_fd_sc_hs__tt_025C_1v80.lib]]
    set ours [char::header [char::corner tt_025C_1v80]]
    set differ {}
    foreach key {time_unit voltage_unit current_unit pulling_resistance_unit leakage_power_unit
            capacitive_load_unit input_threshold_pct_rise input_threshold_pct_fall
            output_threshold_pct_rise output_threshold_pct_fall slew_lower_threshold_pct_rise
            slew_lower_threshold_pct_fall slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
            slew_derate_from_library} {
        set theirs [liberty_attribute $kit $key]
        set mine [liberty_attribute $ours $key]
        if {$theirs eq "" || ![same_attribute $theirs $mine]} {
            lappend differ "$key: kit {$theirs}, ours {$mine}"
        }
    }
    set differ
} -result {}

# ngspice output

# The fixture is ngspice's output for a deck of two slews and two loads on the captured
# extracted netlist of edra_inv_1, written by tests/cases/char_capture.tcl.
proc fixture_deck {} {
    global root fixtures
    set saved $char::points
    set char::points 2
    set cell [char::read_cell [file join $root cells edra_inv_1 cell.tcl]]
    set deck [char::deck $cell [char::explore $cell] [char::corner tt_025C_1v80] \
        [file join $fixtures char_edra_inv_1.spice] models.spice]
    set char::points $saved
    list $cell [char::corner tt_025C_1v80] $deck
}

proc parse_fixture {text} {
    lassign [fixture_deck] cell corner deck
    char::figures $cell $corner $deck [char::measures $cell $corner $deck $text]
}

test char-parse-fixture "every measure of the captured output is read" -body {
    set figures [parse_fixture [read_text [file join $fixtures char_edra_inv_1_tt.out]]]
    set fall [dict get $figures e0 {0 0}]
    set rise [dict get $figures e1 {1 1}]
    list [dict keys $figures] [expr {[dict get $fall delay Y] > 0}] [expr {[dict get $rise slew Y] > 0}] \
        [expr {[dict get $figures s1 {0 0} leakage] > [dict get $figures s0 {0 0} leakage]}]
} -result {{e0 e1 h1 s0 s1} 1 1 1}

test char-parse-value "a delay is the output's 50 % crossing less the input's" -body {
    set text [read_text [file join $fixtures char_edra_inv_1_tt.out]]
    regexp {e0_0_0_o0m\s*=\s*(\S+)} $text -> crossing
    lassign [fixture_deck] cell corner deck
    set point [lindex [dict get $deck points] 0]
    set want [expr {($crossing - ([dict get $point start] + [dict get $point ramp] / 2) * 1e-9) * 1e9}]
    set got [dict get [parse_fixture $text] e0 {0 0} delay Y]
    expr {abs($got - $want) < 1e-9}
} -result 1

test char-parse-missing "a missing output fails, naming cell, corner and arc" -body {
    lassign [fixture_deck] cell corner deck
    list [catch {char::collect $cell $corner $deck [file join $scratch nowhere]} message] $message
} -match glob -result {1 {edra_inv_1 tt_025C_1v80: A rise to Y fall from Y=1: no ngspice output in *}}

test char-parse-empty "an empty output fails, naming cell, corner and arc" -body {
    list [catch {parse_fixture ""} message] $message
} -result {1 {edra_inv_1 tt_025C_1v80: A rise to Y fall from Y=1: ngspice gave no output}}

test char-parse-garbled "a garbled value fails, naming cell, corner, arc and point" -body {
    set text [read_text [file join $fixtures char_edra_inv_1_tt.out]]
    regsub {(e1_1_0_o0m\s*=\s*)\S+} $text {\11.2e-0x9} text
    list [catch {parse_fixture $text} message] $message
} -result {1 {edra_inv_1 tt_025C_1v80: A fall to Y rise from Y=0 (slew 1.50000 ns, load 0.000500 pF): measure o0m reads "1.2e-0x9", which is no finite number}}

test char-parse-cut "an output cut short fails at the first measure it lacks" -body {
    set text [read_text [file join $fixtures char_edra_inv_1_tt.out]]
    set text [string range $text 0 [string first "e1_0_1_o0s" $text]-1]
    list [catch {parse_fixture $text} message] $message
} -result {1 {edra_inv_1 tt_025C_1v80: A fall to Y rise from Y=0 (slew 0.01000 ns, load 0.100000 pF): measure o0s is missing from the ngspice output}}

test char-parse-failed "a failed measure fails, naming it" -body {
    set text [read_text [file join $fixtures char_edra_inv_1_tt.out]]
    regsub {e0_1_1_o0l\s*=[^\n]*} $text {Error: measure  e0_1_1_o0l  when(WHEN) : out of interval} text
    list [catch {parse_fixture $text} message] $message
} -result {1 {edra_inv_1 tt_025C_1v80: A rise to Y fall from Y=1 (slew 1.50000 ns, load 0.100000 pF): measure o0l failed: Error: measure  e0_1_1_o0l  when(WHEN) : out of interval}}

test char-parse-twice "a measure printed twice fails" -body {
    set text [read_text [file join $fixtures char_edra_inv_1_tt.out]]
    append text "\ne0_0_0_o0m = 1.0e-09\n"
    catch {parse_fixture $text} message
    set message
} -match glob -result {*measure o0m was printed 2 times}

test char-parse-error "an ngspice error fails, naming the run it came in" -body {
    set text [read_text [file join $fixtures char_edra_inv_1_tt.out]]
    regsub {char: run s0\n} $text "char: run s0\nError: unknown subckt: xdut\n" text
    list [catch {parse_fixture $text} message] $message
} -result {1 {edra_inv_1 tt_025C_1v80: leakage at !A: ngspice says "Error: unknown subckt: xdut"}}

test char-parse-finite "a value just past the finite limit fails" -body {
    set text [read_text [file join $fixtures char_edra_inv_1_tt.out]]
    regsub {(e0_0_0_qvpwr\s*=\s*)\S+} $text {\11.000001e+30} big
    regsub {(e0_0_0_qvpwr\s*=\s*)\S+} $text {\1-9.99e+29} fine
    list [catch {parse_fixture $big}] [catch {parse_fixture $fine}]
} -result {1 0}

test char-parse-settled "an output just past the settled band fails, and one just inside passes" -body {
    set text [read_text [file join $fixtures char_edra_inv_1_tt.out]]
    regsub {(e0_0_0_o0f\s*=\s*)\S+} $text {\10.0901} past
    regsub {(e0_0_0_o0f\s*=\s*)\S+} $text {\10.0899} inside
    catch {parse_fixture $past} message
    list $message [catch {parse_fixture $inside}]
} -result {{edra_inv_1 tt_025C_1v80: A rise to Y fall from Y=1 (slew 0.01000 ns, load 0.000500 pF): Y ends at 0.090 V, not at the rail for 0} 0}

test char-parse-start "an output that has not settled before its edge fails" -body {
    set text [read_text [file join $fixtures char_edra_inv_1_tt.out]]
    regsub {(e1_1_1_o0s\s*=\s*)\S+} $text {\10.0901} text
    catch {parse_fixture $text} message
    set message
} -result {edra_inv_1 tt_025C_1v80: A fall to Y rise from Y=0 (slew 1.50000 ns, load 0.100000 pF): Y starts at 0.090 V, not settled at the rail for 0}

# energy and charge arithmetic

test char-energy-sum "energy is supply charge less leakage and, on a rise, the load's CV2" -body {
    lassign [fixture_deck] cell corner deck
    set found [char::measures $cell $corner $deck [read_text [file join $fixtures char_edra_inv_1_tt.out]]]
    set point [lindex [dict get $deck points] [expr {4 + 0}]]
    set values [dict get $found [dict get $point prefix]]
    set window [expr {([dict get $point end] - [dict get $point start]) * 1e-9}]
    set charge [expr {-[dict get $values qvpwr] - [dict get $values qvpb]}]
    set standing [expr {-[dict get $values ivpwr] - [dict get $values ivpb]}]
    set load [expr {[dict get $point load] * 1e-12}]
    set want [expr {(($charge - $standing * $window) * 1.8 - $load * 1.8 * 1.8) * 1e12}]
    set got [dict get [char::figures $cell $corner $deck $found] e1 {0 0} energy]
    list [dict get $point id] [expr {abs($got - $want) < 1e-12}]
} -result {e1 1}

# whole runs on the resistor cell

test char-run-workers "the Liberty text is the same with one, two and eight workers" -body {
    set texts {}
    foreach workers {1 2 8} {
        lassign [run_rc rc$workers $workers {tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95}] output folder
        set text ""
        foreach corner {tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95} {
            append text [read_text [file join $folder edra_$corner.lib]]
        }
        lappend texts $text
    }
    list [expr {[lindex $texts 0] eq [lindex $texts 1]}] [expr {[lindex $texts 0] eq [lindex $texts 2]}]
} -result {1 1}

test char-run-time "each cell and corner prints its time" -body {
    lassign [run_rc rctime 2 tt_025C_1v80] output folder
    regexp -line {^char: char_rc_1\s+tt_025C_1v80\s+[0-9.]+ s$} $output
} -result 1

test char-run-no-netlist "a cell without its netlist stops the run with status 1" -body {
    list [catch {exec tclsh [file join $root char characterise.tcl] -cells char_rc_1 -corners tt_025C_1v80 \
        -description tests/cases/{cell}.tcl -netlist tests/cases/none_{cell}.spice \
        -out build/tests/char/none 2>@1} output] [string match "*char: char_rc_1: no netlist*" $output]
} -result {1 1}

test char-run-corner "a corner that is no kit corner stops the run" -body {
    list [catch {exec tclsh [file join $root char characterise.tcl] -cells char_rc_1 -corners nokit_025C_1v80 \
        -description tests/cases/{cell}.tcl -netlist tests/cases/{cell}.spice \
        -out build/tests/char/nokit 2>@1} output] [lindex [split $output \n] 0]
} -result {1 {char: corner nokit_025C_1v80 is not a kit corner name such as tt_025C_1v80}}

# One ngspice run of the mutex stand-in on two slews and two loads: the run in which the
# released grant falls and the waiting one rises measures both, and each grant's table of
# that edge takes the slower of its side states.
test char-run-mutex "the mutex stand-in characterises, with both grants moving in one run" -setup {
    set saved $char::points
    set char::points 2
    set folder [file join $scratch mutex]
    file delete -force $folder
    file mkdir $folder
} -body {
    set cell [case_cell edra_mutex_1]
    set corner [char::corner tt_025C_1v80]
    set deck [char::deck $cell [char::explore $cell] $corner [file join $cases char_edra_mutex_1.spice] \
        [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]]
    write_text [file join $folder deck.sp] [dict get $deck text]
    write_text [file join $folder .spiceinit] "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
    char::run_pool [list [dict create key mutex folder $folder deck deck.sp]] 1 {apply {{key status seconds} {}}}
    set figures [char::figures $cell $corner $deck [char::collect $cell $corner $deck $folder]]
    set arcs [char::arcs $cell [dict get $deck model events]]
    set released [lindex [dict get $arcs {G1 R1} edges 0] end]
    set both [dict get $figures [lindex [char::sweep_ids $deck $released] 0] {0 0}]
    set tables [char::arc_tables $deck $figures [dict get $arcs {G1 R1}] 0]
    set sides [lmap event [dict get $arcs {G1 R1} edges 0] {
        lmap point [char::sweep_points $deck] {dict get $figures [lindex [char::sweep_ids $deck $event] 0] $point delay G1}
    }]
    set slowest [lmap a [lindex $sides 0] b [lindex $sides 1] {expr {max($a, $b)}}]
    set text [char::cell_text $cell $corner $deck $figures]
    set start [string first {related_pin : "R1";} $text [string first {pin ("G2")} $text]]
    set timing [string range $text [string first "timing ()" $text $start] end]
    list [lsort [dict keys [dict get $both delay]]] [expr {[dict get $tables delay] eq $slowest}] \
        [regexp {cell_rise} [string range $timing 0 [string first "\n            \}" $timing]]] \
        [regexp {cell_fall} [string range $timing 0 [string first "\n            \}" $timing]]]
} -cleanup {
    set char::points $saved
} -result {{G1 G2} 1 1 0}

# pool

# A stand-in for ngspice on PATH, which prints its deck, then a line on stderr, and ends with the
# status the deck names.
proc fake_ngspice {folder} {
    file mkdir $folder
    write_text [file join $folder ngspice] "#!/bin/sh\ncat \"\$2\"\necho 'Error: on stderr' >&2\nexit \$(grep -o 'status \[0-9\]*' \"\$2\" | cut -d' ' -f2)\n"
    file attributes [file join $folder ngspice] -permissions 0755
}

proc pool_jobs {folder statuses} {
    set jobs {}
    set at 0
    foreach status $statuses {
        set run [file join $folder run$at]
        file mkdir $run
        write_text [file join $run deck.sp] "deck $at status $status\n"
        lappend jobs [dict create key job$at folder $run deck deck.sp]
        incr at
    }
    return $jobs
}

proc pool_done {key status seconds} {
    global pool_seen
    lappend pool_seen [list $key $status]
    if {$status != 0} {
        error "$key ended with status $status"
    }
}

test char-pool-runs "the pool runs every job in its folder and keeps its output" -setup {
    set folder [file join $scratch pool]
    file delete -force $folder
    fake_ngspice [file join $folder bin]
    set saved $env(PATH)
    set env(PATH) [file join $folder bin]:$env(PATH)
    set pool_seen {}
} -body {
    char::run_pool [pool_jobs $folder {0 0 0 0 0}] 2 pool_done
    list [lsort $pool_seen] [split [string trim [read_text [file join $folder run3 ngspice.log]]] \n]
} -cleanup {
    set env(PATH) $saved
} -result {{{job0 0} {job1 0} {job2 0} {job3 0} {job4 0}} {{deck 3 status 0} {Error: on stderr}}}

test char-pool-failure "a job whose check fails stops the pool with its message" -setup {
    set folder [file join $scratch pool]
    file delete -force $folder
    fake_ngspice [file join $folder bin]
    set saved $env(PATH)
    set env(PATH) [file join $folder bin]:$env(PATH)
    set pool_seen {}
} -body {
    list [catch {char::run_pool [pool_jobs $folder {0 3 0 0 0 0}] 1 pool_done} message] $message [llength $pool_seen]
} -cleanup {
    set env(PATH) $saved
} -result {1 {job1 ended with status 3} 2}

# hand calculation

# The input capacitance of edra_inv_1 from its device sizes, the model card's oxide
# thickness and overlap capacitances, and the extracted wiring of A. The full oxide
# capacitance of the channel overstates the charge below threshold, so the hand figure
# comes out about a fifth above the simulated one; a factor of two either way falls outside.
proc model_card {device} {
    set text [read_text [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous models_fet.spice]]
    set start [string first ".subckt  sky130_fd_pr__${device}_01v8 " $text]
    if {$start < 0} {
        error "no $device in the model card"
    }
    regexp -start $start {toxe = ([0-9.eE+-]+)} $text -> toxe
    regexp -start $start {cgso = \{([0-9.eE+-]+)/} $text -> cgso
    regexp -start $start {cgdo = \{([0-9.eE+-]+)/} $text -> cgdo
    list $toxe $cgso $cgdo
}

test char-hand-inverter-capacitance "edra_inv_1's input capacitance agrees with its device sizes" -body {
    set permittivity [expr {3.9 * 8.854e-12}]
    set length 0.15e-6
    set hand 0.0
    foreach {device width} {nfet 0.42e-6 pfet 1.03e-6} {
        lassign [model_card $device] toxe cgso cgdo
        # the drain overlap counts twice, since the output swings against the input
        set hand [expr {$hand + $permittivity / $toxe * $width * $length + ($cgso + 2 * $cgdo) * $width}]
    }
    foreach line [split [read_text [file join $root build extracted edra_inv_1.spice]] \n] {
        if {[regexp {^Cw\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b farads] && "A" in [list $a $b]} {
            set hand [expr {$hand + $farads * ("Y" in [list $a $b] ? 2 : 1)}]
        }
    }
    set text [read_text [file join $root build lib edra_tt_025C_1v80.lib]]
    set start [string first {cell ("edra_inv_1")} $text]
    regexp -start $start {pin \("A"\) \{\s*direction : "input";\s*capacitance : ([0-9.]+);} $text -> stated
    set ratio [expr {$stated * 1e-12 / $hand}]
    list [format %.2f [expr {$hand * 1e15}]] [expr {0.7 < $ratio && $ratio < 1.3}]
} -result {2.75 1}

cleanupTests
