package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches reset_arcs.tcl]
set library [file join $root lib edra_tt_025C_1v80.lib]
set netlist [file join $root cells edra_c2r_1 edra_c2r_1.spice]
set signoff_names {SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR}

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# The tt tables, read once for the tests that only use them.
proc tt_tables {} {
    global library tt
    if {![info exists tt]} {
        set tt [reset_arcs::tables $library]
    }
    return $tt
}

proc runs_at {points voltage} {
    set saved $reset_arcs::points
    set reset_arcs::points $points
    try {
        reset_arcs::runs $voltage
    } finally {
        set reset_arcs::points $saved
    }
}

proc figures_at {points found} {
    lindex [reset_arcs::figures [tt_tables] [runs_at $points 1.8] $found] 0
}

proc rounded {figures} {
    lmap name {fall_delay fall_slew rise_delay rise_slew} {format %.6f [dict get $figures $name]}
}

# damaged copies of the tt library

# Where the timing group of edra_c2r_1's Y from RESET_B starts in a Liberty text.
proc reset_timing_at {text} {
    set cell_at [string first {cell ("edra_c2r_1")} $text]
    if {$cell_at < 0 || ![regexp -indices -start $cell_at {timing \(\) \{\s*related_pin : "RESET_B";} $text where]} {
        error "no RESET_B timing group of edra_c2r_1"
    }
    lindex $where 0
}

# The pattern's one group, first found from the RESET_B timing group on, becomes the replacement.
proc damaged_copy {name pattern replacement} {
    global library
    set text [read_text $library]
    if {![regexp -indices -start [reset_timing_at $text] $pattern $text -> span]} {
        error "$pattern is not in the RESET_B timing group"
    }
    makeFile [string replace $text {*}$span $replacement] $name
}

# A RESET_B table of edra_c2r_1 as the file's text writes it, apart from the Liberty
# reader, so that hand calculations follow the library when it is characterised again.
proc text_table {kind} {
    global library
    set text [read_text $library]
    set pattern [string map [list KIND $kind] \
        {KIND \("edra_delay"\) \{\s*index_1 \("([^"]*)"\);\s*index_2 \("([^"]*)"\);\s*values \(([^)]*)\)}]
    if {![regexp -start [reset_timing_at $text] $pattern $text -> slews loads values]} {
        error "no $kind in the RESET_B timing group"
    }
    set split_row {{row} {lmap entry [split $row ,] {string trim $entry}}}
    dict create slews [apply $split_row $slews] loads [apply $split_row $loads] \
        rows [lmap row [regexp -all -inline {"[^"]*"} $values] {apply $split_row [string trim $row {"}]}]
}

# stand-in ngspice output

# One point at 1.8 V gives runs r0 to r2 falling from A = B = 1, A = 1 B = 0 and A = 0
# B = 1, and r3 rising after a long reset.
set complete {
    r0_before 1.800000e+00 r0_delay 4.800000e-10 r0_slew 6.100000e-11
    r1_before 1.799998e+00 r1_delay 5.100000e-10 r1_slew 5.800000e-11
    r2_before 1.800000e+00 r2_delay 4.950000e-10 r2_slew 6.600000e-11
    r3_before 2.130000e-06 r3_delay 3.300000e-10 r3_slew 9.000000e-11
}

proc ngspice_output {measures {extra {}}} {
    set lines {
        "Circuit: * edra_c2r_1 RESET_B to Y, written by benches/reset_arcs.tcl"
        ""
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"
        ""
        "No. of Data Rows : 4127"
    }
    dict for {name value} $measures {
        if {[string match *_before $name]} {
            lappend lines [format "%-20s=  %s" $name $value]
        } else {
            lappend lines [format "%-20s=  %s targ=  4.310000e-09 trig=  4.080000e-09" $name $value]
        }
    }
    join [concat $lines $extra] \n
}

proc read_back {measures {extra {}}} {
    reset_arcs::results [ngspice_output $measures $extra] [runs_at {{1.5 0.0005}} 1.8] 1.8
}

# allowance and distance

test reset-arcs-allowance "2 ps below 40 ps and 5 % above it" -body {
    lmap value {0 30e-12 39.9e-12 40e-12 40.1e-12 100e-12} {
        format %.4g [expr {[reset_arcs::allowance $value] * 1e12}]
    }
} -result {2 2 2 2 2.005 5}

# At 30 ps the 5 % share would be 1.5 ps, so 31.9 and 28.1 pass only on the floor.
test reset-arcs-distance-floor "a table 0.1 ps either side of 2 ps from 30 ps, above and below" -body {
    lmap table {32.1e-12 31.9e-12 27.9e-12 28.1e-12} {
        format %.3f [reset_arcs::distance $table {30e-12}]
    }
} -result {1.050 0.950 1.050 0.950}

# At 100 ps the floor would be 2 ps, so 104.9 and 95.1 pass only on the 5 % share.
test reset-arcs-distance-share "a table 0.1 ps either side of 5 ps from 100 ps, above and below" -body {
    lmap table {105.1e-12 104.9e-12 94.9e-12 95.1e-12} {
        format %.3f [reset_arcs::distance $table {100e-12}]
    }
} -result {1.020 0.980 1.020 0.980}

test reset-arcs-distance-slowest "the table is set against the slowest value in either order" -body {
    list [format %.4f [reset_arcs::distance 100e-12 {90e-12 110e-12}]] \
        [format %.4f [reset_arcs::distance 100e-12 {110e-12 90e-12}]] \
        [format %.4f [expr {abs(100e-12 - 110e-12) / (0.05 * 110e-12)}]]
} -result {1.8182 1.8182 1.8182}

test reset-arcs-distance-empty "no simulated value fails" -body {
    reset_arcs::distance 100e-12 {}
} -returnCodes error -result {reset_arcs: no simulated value to set against the table's 1e-10}

test reset-arcs-distance-garbled "a garbled value or table fails" -body {
    list [catch {reset_arcs::distance 100e-12 {90e-12 11Oe-12}}] [catch {reset_arcs::distance 1OOe-12 {90e-12}}]
} -result {1 1}

# Liberty tables

test reset-arcs-tables-names "the four tables of RESET_B to Y come back" -body {
    lsort [dict keys [tt_tables]]
} -result {cell_fall cell_rise fall_transition rise_transition}

# The last row of the text is slew 1.5 ns and its first column load 0.0005 pF.
test reset-arcs-tables-entry "cell_fall at 1.5 ns and 0.0005 pF is the file's entry" -body {
    set text_fall [text_table cell_fall]
    set read [edra::liberty::lookup [dict get [tt_tables] cell_fall] 1.5 0.0005 cell_fall]
    list [lindex [dict get $text_fall slews] end] [lindex [dict get $text_fall loads] 0] \
        [llength [dict get $text_fall rows]] [expr {$read == [lindex [dict get $text_fall rows] end 0]}]
} -result {1.50000 0.000500 7 1}

test reset-arcs-tables-missing "a missing Liberty file fails" -body {
    reset_arcs::tables [file join [temporaryDirectory] edra_none.lib]
} -returnCodes error -match glob -result {liberty: *edra_none.lib: no such file}

test reset-arcs-tables-garbled "a garbled number in RESET_B's cell_fall fails" -body {
    reset_arcs::tables [damaged_copy garbled.lib {cell_fall \("edra_delay"\) \{[^\}]*values \("([0-9.]+)} 0.1381g]
} -returnCodes error -match glob -result {liberty: *garbled.lib edra_c2r_1 cell_fall values: '0.1381g' is not a number}

test reset-arcs-tables-no-cell-rise "RESET_B's timing group without cell_rise fails" -body {
    reset_arcs::tables [damaged_copy no_cell_rise.lib {(\n\s*cell_rise \("edra_delay"\) \{[^\}]*\})} ""]
} -returnCodes error -match glob -result {reset_arcs: *no_cell_rise.lib has no cell_rise from RESET_B to Y of edra_c2r_1}

test reset-arcs-tables-related-pin "a timing group related to another pin is no RESET_B table" -body {
    reset_arcs::tables [damaged_copy renamed.lib {related_pin : "(RESET_B)";} RESET]
} -returnCodes error -match glob -result {reset_arcs: *renamed.lib has no cell_fall from RESET_B to Y of edra_c2r_1}

test reset-arcs-tables-no-cell "a library without edra_c2r_1 fails" -body {
    set text [string map {{cell ("edra_c2r_1")} {cell ("edra_c2r_2")}} [read_text $library]]
    reset_arcs::tables [makeFile $text no_cell.lib]
} -returnCodes error -result {liberty: no cell (edra_c2r_1)}

# ngspice output

test reset-arcs-results-complete "a complete output reads back run by run" -body {
    set found [read_back $complete]
    list [dict keys $found] [dict get $found 1] [dict get $found 3]
} -result {{0 1 2 3} {before 1.799998e+00 delay 5.100000e-10 slew 5.800000e-11} {before 2.130000e-06 delay 3.300000e-10 slew 9.000000e-11}}

test reset-arcs-results-missing "a missing measure fails naming its run and measure" -body {
    read_back [dict remove $complete r2_slew]
} -returnCodes error -result {reset_arcs: fall A=0 B=1 slew 1.5 ns load 0.0005 pF: measure slew is missing from the ngspice output}

test reset-arcs-results-each-missing "each of the twelve measures is missed when it is left out" -body {
    lmap name [dict keys $complete] {
        regsub {^r[0-9]+_} $name {} measure
        expr {[catch {read_back [dict remove $complete $name]} message]
            && [string match "*measure $measure is missing*" $message]}
    }
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

test reset-arcs-results-empty "an empty output fails" -body {
    reset_arcs::results "" [runs_at {{1.5 0.0005}} 1.8] 1.8
} -returnCodes error -result {reset_arcs: fall A=1 B=1 slew 1.5 ns load 0.0005 pF: measure before is missing from the ngspice output}

test reset-arcs-results-twice "a measure printed twice fails" -body {
    read_back $complete [list [format "%-20s=  %s" r1_delay 5.200000e-10]]
} -returnCodes error -result {reset_arcs: fall A=1 B=0 slew 1.5 ns load 0.0005 pF: measure delay reads "5.100000e-10 5.200000e-10"}

test reset-arcs-results-garbled "a garbled value fails" -body {
    read_back [dict replace $complete r1_delay 5.1OOOOOe-10]
} -returnCodes error -result {reset_arcs: fall A=1 B=0 slew 1.5 ns load 0.0005 pF: measure delay reads "5.1OOOOOe-10"}

test reset-arcs-results-not-finite "a delay that reads nan or inf fails" -body {
    list [catch {read_back [dict replace $complete r1_delay nan]} message] $message \
        [catch {read_back [dict replace $complete r1_slew inf]}]
} -result {1 {reset_arcs: fall A=1 B=0 slew 1.5 ns load 0.0005 pF: measure delay reads "nan"} 1}

test reset-arcs-results-out-of-interval "a measure out of its interval fails" -body {
    read_back $complete {{Error: measure  r1_delay  trig : out of interval}}
} -returnCodes error -result {reset_arcs: ngspice says "Error: measure  r1_delay  trig : out of interval"}

test reset-arcs-results-failed "a failed measure fails" -body {
    read_back $complete {{ meas tran r1_delay trig v(reset_b) val=0.9 fall=1 targ v(y) val=0.9 fall=1 failed!}}
} -returnCodes error -match glob -result {reset_arcs: ngspice says "meas tran r1_delay * failed!"}

test reset-arcs-results-error "an error line fails" -body {
    read_back $complete {{Error: no such vector y}}
} -returnCodes error -result {reset_arcs: ngspice says "Error: no such vector y"}

# The limit is 5 % of 1.8 V, 0.09 V. Fall runs start at VDD and rise runs at 0.
test reset-arcs-results-rail "Y just past 5 % of VDD from its rail before the edge fails" -body {
    lmap {name before} {
        r0_before 1.7099 r0_before 1.7101 r0_before 1.8901 r0_before 1.8899 r0_before 0
        r3_before 0.0901 r3_before 0.0899 r3_before -0.0901 r3_before -0.0899 r3_before 1.8
    } {
        catch {read_back [dict replace $complete $name $before]}
    }
} -result {1 0 1 0 1 1 0 1 0 1}

test reset-arcs-results-rail-message "the rail failure names the run and the level" -body {
    read_back [dict replace $complete r3_before 0.0901]
} -returnCodes error -result {reset_arcs: rise A=1 B=1 slew 1.5 ns load 0.0005 pF: Y is at 0.090 V before the edge}

# figures

# At slew 1.5 ns and load 0.0005 pF, the last row's first column. The slowest fall delay
# is A = 1 B = 0's and the slowest fall slew A = 0 B = 1's.
set grid_found {
    0 {before 1.8 delay 480e-12 slew 61e-12}
    1 {before 1.8 delay 510e-12 slew 58e-12}
    2 {before 1.8 delay 495e-12 slew 66e-12}
    3 {before 0.0 delay 330e-12 slew 90e-12}
}

proc grid_by_hand {} {
    lassign [lmap kind {cell_fall fall_transition cell_rise rise_transition} {
        lindex [dict get [text_table $kind] rows] end 0
    }] fall fall_slew rise rise_slew
    dict create \
        fall_delay [expr {abs($fall * 1e-9 - 510e-12) / (0.05 * 510e-12)}] \
        fall_slew [expr {abs($fall_slew * 1e-9 - 66e-12) / (0.05 * 66e-12)}] \
        rise_delay [expr {abs($rise * 1e-9 - 330e-12) / (0.05 * 330e-12)}] \
        rise_slew [expr {abs($rise_slew * 1e-9 - 90e-12) / (0.05 * 90e-12)}]
}

test reset-arcs-figures-hand "the four figures at one grid point match a hand calculation" -body {
    set hand [grid_by_hand]
    lassign [reset_arcs::figures [tt_tables] [runs_at {{1.5 0.0005}} 1.8] $grid_found] figures lines
    list [lsort [dict keys $figures]] [llength $lines] [lmap name [dict keys $hand] {
        expr {abs([dict get $figures $name] - [dict get $hand $name]) < 1e-9}
    }]
} -result {{fall_delay fall_slew rise_delay rise_slew} 8 {1 1 1 1}}

test reset-arcs-figures-state-order "the slowest of the three fall states counts in any order" -body {
    set states [lmap number {0 1 2} {dict get $grid_found $number}]
    set figures [lsort -unique [lmap order {{0 1 2} {2 0 1} {1 2 0}} {
        set found [dict create 3 [dict get $grid_found 3]]
        foreach number {0 1 2} state $order {
            dict set found $number [lindex $states $state]
        }
        rounded [figures_at {{1.5 0.0005}} $found]
    }]]
    list [llength $figures] [expr {[lindex $figures 0] eq [rounded [grid_by_hand]]}]
} -result {1 1}

# Each point's slowest state is 30 % off its table for two figures and 1 % off for the
# other two, about 6 and 0.2 allowances, so each figure must come from the point where
# it is worst whatever the library holds.
test reset-arcs-figures-point-order "each figure is the worst over the points in either order" -body {
    set off {
        1.5 {cell_fall 1.01 fall_transition 1.30 cell_rise 1.30 rise_transition 1.01}
        0.05 {cell_fall 1.30 fall_transition 1.01 cell_rise 1.01 rise_transition 1.30}
    }
    set results {}
    foreach points {{{1.5 0.0005}} {{0.05 0.01}} {{1.5 0.0005} {0.05 0.01}} {{0.05 0.01} {1.5 0.0005}}} {
        set found {}
        set number 0
        foreach run [runs_at $points 1.8] {
            set slew [dict get $run slew]
            if {[dict get $run kind] eq "fall"} {
                set kinds {cell_fall fall_transition}
            } else {
                set kinds {cell_rise rise_transition}
            }

            # A = 1 B = 0 is the slowest fall state here, the other two 3 % faster
            set scale [expr {[dict get $run side] eq {1 0} || [dict get $run kind] eq "rise" ? 1.0 : 0.97}]
            set measured [lmap kind $kinds {
                set table [edra::liberty::lookup [dict get [tt_tables] $kind] $slew [dict get $run load] $kind]
                expr {$table * 1e-9 * [dict get $off $slew $kind] * $scale}
            }]
            dict set found $number [dict create before 0 delay [lindex $measured 0] slew [lindex $measured 1]]
            incr number
        }
        lappend results [rounded [figures_at $points $found]]
    }
    lassign $results grid between forward backward
    set worst [lmap a $grid b $between {expr {max($a, $b)}}]
    list [expr {$forward eq $backward}] [expr {$forward eq $worst}] \
        [lmap a $grid b $between {expr {$a > $b ? "grid" : "between"}}]
} -result {1 1 {between grid grid between}}

# u and v are the point's places between slews 0.02305 and 0.05313 ns and between loads
# 0.007071 and 0.017100 pF, the second and third rows and the fourth and fifth columns.
test reset-arcs-lookup-between "a point between the grid's points is the bilinear mean of its four entries" -body {
    set u [expr {(0.05 - 0.02305) / (0.05313 - 0.02305)}]
    set v [expr {(0.01 - 0.007071) / (0.017100 - 0.007071)}]
    lmap kind {cell_fall rise_transition} {
        set table [text_table $kind]
        set rows [dict get $table rows]
        set hand [expr {(1 - $u) * (1 - $v) * [lindex $rows 1 3] + (1 - $u) * $v * [lindex $rows 1 4]
            + $u * (1 - $v) * [lindex $rows 2 3] + $u * $v * [lindex $rows 2 4]}]
        list [lrange [dict get $table slews] 1 2] [lrange [dict get $table loads] 3 4] \
            [expr {abs([edra::liberty::lookup [dict get [tt_tables] $kind] 0.05 0.01 $kind] - $hand) < 1e-9}]
    }
} -result {{{0.02305 0.05313} {0.007071 0.017100} 1} {{0.02305 0.05313} {0.007071 0.017100} 1}}

# netlist and deck

test reset-arcs-ports-netlist "the cell's ports come in the netlist's order" -body {
    reset_arcs::ports $netlist
} -result {a b reset_b vgnd vnb vpb vpwr y}

test reset-arcs-ports-continued "ports continued on a + line are read whole" -body {
    set path [makeFile [join {
        ".subckt edra_c2r_1 A B RESET_B VGND"
        "+ VNB VPB VPWR Y"
        ".ends"
    } \n] continued.spice]
    reset_arcs::ports $path
} -result {a b reset_b vgnd vnb vpb vpwr y}

test reset-arcs-ports-no-subckt "a netlist without .subckt edra_c2r_1 fails" -body {
    set path [makeFile [join {
        "* edra_c2_1 and a longer name that starts like the cell"
        ".subckt edra_c2_1 A B VGND VNB VPB VPWR Y"
        ".ends"
        ".subckt edra_c2r_10 A B RESET_B VGND VNB VPB VPWR Y"
        ".ends"
    } \n] no_subckt.spice]
    reset_arcs::ports $path
} -returnCodes error -match glob -result {reset_arcs: *no_subckt.spice has no .subckt edra_c2r_1}

test reset-arcs-ports-missing "a missing netlist fails" -body {
    reset_arcs::ports [file join [temporaryDirectory] edra_none.spice]
} -returnCodes error -match glob -result {*edra_none.spice*}

test reset-arcs-deck-drives "the deck drives each port and places the cell in port order" -body {
    set deck [reset_arcs::deck models.spice $netlist 1.8 [runs_at {{1.5 0.0005}} 1.8]]
    set lines [split $deck \n]
    list [lsearch -inline -glob $lines xdut*] [lsearch -all -inline -regexp $lines {^(v|c)(vpwr|vpb|vgnd|vnb|y) }] \
        [llength [lsearch -all -glob $lines "meas tran *"]]
} -result {{xdut a b reset_b vgnd vnb vpb vpwr y edra_c2r_1} {{vvgnd vgnd 0 0} {vvnb vnb 0 0} {vvpb vpb 0 1.8} {vvpwr vpwr 0 1.8} {cy y 0 1f}} 12}

test reset-arcs-deck-no-reset "a subcircuit without RESET_B fails" -body {
    set path [makeFile [join {
        ".subckt edra_c2r_1 A B VGND VNB VPB VPWR Y"
        ".ends"
    } \n] no_reset.spice]
    reset_arcs::deck models.spice $path 1.8 [runs_at {{1.5 0.0005}} 1.8]
} -returnCodes error -match glob -result {reset_arcs: edra_c2r_1 in * has no port RESET_B}

test reset-arcs-deck-extra-port "a port the bench does not drive fails" -body {
    set path [makeFile [join {
        ".subckt edra_c2r_1 A B RESET_B VGND VNB VPB VPWR X Y"
        ".ends"
    } \n] extra_port.spice]
    reset_arcs::deck models.spice $path 1.8 [runs_at {{1.5 0.0005}} 1.8]
} -returnCodes error -result {reset_arcs: edra_c2r_1 has a port x that the bench does not drive}

# the script on its own

proc without_signoff {} {
    global signoff_names saved_signoff
    set saved_signoff {}
    foreach name $signoff_names {
        if {[info exists ::env($name)]} {
            dict set saved_signoff $name $::env($name)
            unset ::env($name)
        }
    }
}

proc restore_signoff {} {
    global signoff_names saved_signoff
    foreach name $signoff_names {
        unset -nocomplain ::env($name)
    }
    dict for {name value} $saved_signoff {
        set ::env($name) $value
    }
}

proc run_script {} {
    global root
    set status [catch {exec [info nameofexecutable] [file join $root benches reset_arcs.tcl]} message options]
    list $status [lindex [dict get $options -errorcode] 0] [lindex [dict get $options -errorcode] end] $message
}

test reset-arcs-script-no-signoff "the script without signoff's environment exits non-zero" -setup {
    without_signoff
} -body {
    run_script
} -cleanup {
    restore_signoff
} -match glob -result {1 CHILDSTATUS 1 {reset_arcs: SIGNOFF_CORNER is not set; signoff runs this bench*}}

# Every other variable is set, so the script stops at the check before it reads a file.
test reset-arcs-script-no-folder "the script names the one variable that is missing" -setup {
    without_signoff
    array set ::env [list SIGNOFF_CORNER tt_025C_1v80 SIGNOFF_VDD 1.8 \
        SIGNOFF_HEADER models.spice SIGNOFF_NETLIST $netlist]
} -body {
    run_script
} -cleanup {
    restore_signoff
} -match glob -result {1 CHILDSTATUS 1 {reset_arcs: SIGNOFF_DIR is not set; signoff runs this bench*}}

cleanupTests
