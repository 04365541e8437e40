package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root char liberty_reader.tcl]
source [file join $root tests cases block_sta_inputs.tcl]
set scratch [file join $root build tests block_sta]
set block [file join $root build block]
set constraint [block_sta::read_text [file join $root block constraint.sdc]]

# A missing OpenSTA or routed block is an error, never a skip.
if {[auto_execok sta] eq ""} {
    error "sta is not on PATH"
}
foreach name {6_final.v 6_final.spef} {
    if {![file readable [file join $block $name]]} {
        error "build/block/$name is missing, make block writes it"
    }
}
set netlist [block_sta::read_text [file join $block 6_final.v]]
set spef [block_sta::read_text [file join $block 6_final.spef]]

# running the script

# Runs block/sta.tcl from the project's root and returns its exit status and its sta:
# lines. The caller's EDRA_ variables are put back afterwards. A second call with the
# same inputs gives the first run's answer.
proc sta_run {corner {block_dir ""} {sdc ""}} {
    global root block ran
    if {$block_dir eq ""} {
        set block_dir $block
    }
    if {[info exists ran($corner,$block_dir,$sdc)]} {
        return $ran($corner,$block_dir,$sdc)
    }
    set saved {}
    foreach name {EDRA_CORNER EDRA_BLOCK EDRA_SDC} {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
            unset ::env($name)
        }
    }
    if {$corner ne ""} {
        set ::env(EDRA_CORNER) $corner
    }
    set ::env(EDRA_BLOCK) $block_dir
    if {$sdc ne ""} {
        set ::env(EDRA_SDC) $sdc
    }
    set here [pwd]
    cd $root
    set status 0
    set failed [catch {exec sta -no_init -exit block/sta.tcl 2>@1} output options]
    cd $here
    foreach name {EDRA_CORNER EDRA_BLOCK EDRA_SDC} {
        unset -nocomplain ::env($name)
    }
    dict for {name value} $saved {
        set ::env($name) $value
    }
    if {$failed} {
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            error "block/sta.tcl did not run: $output"
        }
        set status [lindex [dict get $options -errorcode] 2]
        set output [string trimright [regsub {child process exited abnormally$} $output {}]]
    }
    set lines [lsearch -all -inline -glob [split $output \n] {sta: *}]
    set ran($corner,$block_dir,$sdc) [list $status $lines]
}

proc last_line {run} {
    lindex $run 1 end
}

# A block folder of the routed netlist and SPEF, either of them edited or left out.
proc block_case {name {netlist_text ""} {spef_text ""}} {
    global scratch netlist spef
    set dir [file join $scratch $name]
    file mkdir $dir
    foreach {file text default} [list 6_final.v $netlist_text $netlist 6_final.spef $spef_text $spef] {
        file delete [file join $dir $file]
        if {$text eq "none"} {
            continue
        }
        block_sta::write_text [file join $dir $file] [expr {$text eq "" ? $default : $text}]
    }
    return $dir
}

proc sdc_case {name bound {extra {}}} {
    global scratch constraint
    file mkdir $scratch
    set path [file join $scratch $name.sdc]
    block_sta::write_text $path [block_sta::sdc $constraint $bound $extra]
    return $path
}

# The arrival of a path line, or of the last line, by its ports.
proc arrival {run from to} {
    foreach line [lindex $run 1] {
        if {[regexp "^sta: \\S+ (?:slowest )?$from to $to (\\S+) ns" $line -> value]} {
            return $value
        }
    }
    error "no line for $from to $to"
}

# the routed block at each corner

test block-sta-tt "the routed block meets the SDC at tt" -body {
    set run [sta_run tt_025C_1v80]
    list [lindex $run 0] [last_line $run]
} -result {0 {sta: tt_025C_1v80 slowest req1 to out_req2 1.198 ns over 12 paths, 0 missing the SDC}}

test block-sta-ss "the routed block meets the SDC at ss" -body {
    set run [sta_run ss_100C_1v60]
    list [lindex $run 0] [last_line $run]
} -result {0 {sta: ss_100C_1v60 slowest req1 to out_req2 1.732 ns over 12 paths, 0 missing the SDC}}

test block-sta-ff "the routed block meets the SDC at ff" -body {
    set run [sta_run ff_n40C_1v95]
    list [lindex $run 0] [last_line $run]
} -result {0 {sta: ff_n40C_1v95 slowest req1 to out_req2 0.989 ns over 12 paths, 0 missing the SDC}}

test block-sta-pairs "each pair of ports has one line, with its falling path where that is later" -body {
    lrange [lindex [sta_run tt_025C_1v80] 1] 0 end-1
} -result {{sta: tt_025C_1v80 req1 to out_req2 1.198 ns, slack 0.802 ns} {sta: tt_025C_1v80 req2 to out_req1 1.176 ns, slack 0.824 ns} {sta: tt_025C_1v80 req2 to out_req2 1.132 ns, slack 0.868 ns} {sta: tt_025C_1v80 req1 to out_req1 1.125 ns, slack 0.875 ns} {sta: tt_025C_1v80 req1 to ack2 0.956 ns, slack 1.044 ns} {sta: tt_025C_1v80 req2 to ack1 0.937 ns, slack 1.063 ns} {sta: tt_025C_1v80 req2 to ack2 0.853 ns, slack 1.147 ns} {sta: tt_025C_1v80 req1 to ack1 0.849 ns, slack 1.151 ns} {sta: tt_025C_1v80 out_ack2 to out_req2 0.362 ns, slack 1.638 ns} {sta: tt_025C_1v80 out_ack1 to out_req1 0.357 ns, slack 1.643 ns} {sta: tt_025C_1v80 reset_b to out_req2 0.328 ns, slack 1.672 ns} {sta: tt_025C_1v80 reset_b to out_req1 0.326 ns, slack 1.674 ns}}

# bounds either side of the slowest arrival

# The bounds sit 5 ps either side of the tt arrival as printed, which is to the ps.
proc slowest_arrival {} {
    arrival [sta_run tt_025C_1v80] req1 out_req2
}

test block-sta-bound-below "a bound 5 ps under the slowest arrival misses on that path" -body {
    set bound [format %.3f [expr {[slowest_arrival] - 0.005}]]
    set run [sta_run tt_025C_1v80 "" [sdc_case below $bound]]
    list [lindex $run 0] [lindex $run 1 0] [last_line $run]
} -result {1 {sta: tt_025C_1v80 req1 to out_req2 1.198 ns, slack -0.005 ns} {sta: tt_025C_1v80 slowest req1 to out_req2 1.198 ns over 12 paths, 1 missing the SDC}}

test block-sta-bound-above "a bound 5 ps over the slowest arrival passes" -body {
    set bound [format %.3f [expr {[slowest_arrival] + 0.005}]]
    set run [sta_run tt_025C_1v80 "" [sdc_case above $bound]]
    list [lindex $run 0] [lindex $run 1 0] [last_line $run]
} -result {0 {sta: tt_025C_1v80 req1 to out_req2 1.198 ns, slack 0.005 ns} {sta: tt_025C_1v80 slowest req1 to out_req2 1.198 ns over 12 paths, 0 missing the SDC}}

# The falling path of req2 to out_req2 reaches 1.131 ns and the rising one 0.998 ns, so
# a bound between them must be missed.
test block-sta-bound-falling "a pair's bound under its falling path alone is missed" -body {
    set run [sta_run tt_025C_1v80 "" [sdc_case falling 2.0 \
        {{set_max_delay 1.1 -from [get_ports req2] -to [get_ports out_req2]}}]]
    list [lindex $run 0] [lsearch -inline [lindex $run 1] {* req2 to out_req2 *}] [last_line $run]
} -result {1 {sta: tt_025C_1v80 req2 to out_req2 1.132 ns, slack -0.032 ns} {sta: tt_025C_1v80 slowest req1 to out_req2 1.198 ns over 12 paths, 1 missing the SDC}}

test block-sta-bound-two "two pairs under bounds of their own are both missed" -body {
    set run [sta_run tt_025C_1v80 "" [sdc_case two 2.0 {
        {set_max_delay 1.0 -from [get_ports req1] -to [get_ports out_req2]}
        {set_max_delay 0.9 -from [get_ports req2] -to [get_ports out_req2]}}]]
    list [lindex $run 0] [lsearch -all -inline [lindex $run 1] {*slack -*}] [last_line $run]
} -result {1 {{sta: tt_025C_1v80 req1 to out_req2 1.198 ns, slack -0.198 ns} {sta: tt_025C_1v80 req2 to out_req2 1.132 ns, slack -0.232 ns}} {sta: tt_025C_1v80 slowest req1 to out_req2 1.198 ns over 12 paths, 2 missing the SDC}}

# the slowest path whichever comes first

# OpenSTA hands the paths over by slack. A looser bound on one client's request sends
# its paths to the back, so the slowest pair comes first in one case and later in the
# other. Four times the capacitance on ack1 makes req2 to out_req1 the slower of the two.
proc order_case {spef_name spef_text loose} {
    set sdc [sdc_case loose_$loose 2.0 \
        [list "set_max_delay 3.0 -from \[get_ports $loose\] -to \[all_outputs\]"]]
    set run [sta_run tt_025C_1v80 [block_case $spef_name "" $spef_text] $sdc]
    set least ""
    foreach line [lrange [lindex $run 1] 0 end-1] {
        regexp {^sta: \S+ (\S+) to (\S+) \S+ ns, slack (\S+) ns$} $line -> from to slack
        if {$least eq "" || $slack < [lindex $least 0]} {
            set least [list $slack "$from to $to"]
        }
    }
    regexp {slowest (\S+ to \S+ \S+) ns} [last_line $run] -> slowest
    list [lindex $run 0] "least slack [lindex $least 1]" "slowest $slowest"
}

proc scaled_spef {} {
    global spef
    block_sta::scale_net $spef ack1 4
}

test block-sta-order-first "req1 to out_req2 is the slowest when it comes first" -body {
    order_case plain "" req2
} -result {0 {least slack req1 to out_req2} {slowest req1 to out_req2 1.198}}

test block-sta-order-later "req1 to out_req2 is the slowest when it comes later" -body {
    order_case plain "" req1
} -result {0 {least slack req2 to out_req1} {slowest req1 to out_req2 1.198}}

test block-sta-order-swapped-first "req2 to out_req1, made slower, is the slowest when it comes first" -body {
    order_case scaled [scaled_spef] req1
} -result {0 {least slack req2 to out_req1} {slowest req2 to out_req1 1.223}}

test block-sta-order-swapped-later "req2 to out_req1, made slower, is the slowest when it comes later" -body {
    order_case scaled [scaled_spef] req2
} -result {0 {least slack req1 to out_req2} {slowest req2 to out_req1 1.223}}

# cannot run

test block-sta-corner-unset "an unset EDRA_CORNER cannot run" -body {
    sta_run ""
} -result {2 {{sta: cannot run: EDRA_CORNER is not set}}}

test block-sta-corner-nokit "a corner without a Liberty cannot run" -body {
    sta_run nokit_025C_1v80
} -result {2 {{sta: cannot run: lib/edra_nokit_025C_1v80.lib is missing}}}

test block-sta-spef-missing "a block without its SPEF cannot run" -body {
    set dir [block_case spef_missing "" none]
    string map [list $dir BLOCK] [sta_run tt_025C_1v80 $dir]
} -result {2 {{sta: cannot run: BLOCK/6_final.spef is missing}}}

test block-sta-sdc-missing "a missing SDC cannot run" -body {
    string map [list $scratch SCRATCH] [sta_run tt_025C_1v80 "" [file join $scratch absent.sdc]]
} -result {2 {{sta: cannot run: SCRATCH/absent.sdc is missing}}}

test block-sta-spef-cut "a SPEF that ends inside a net cannot run" -body {
    set dir [block_case spef_cut "" [block_sta::cut_inside $spef grant1]]
    string map [list $dir BLOCK] [sta_run tt_025C_1v80 $dir]
} -match glob -result {2 {{sta: cannot run: Error: 1670 BLOCK/6_final.spef line *, syntax error}}}

test block-sta-spef-cut-between "a SPEF that ends between nets cannot run" -body {
    lassign [block_sta::net_section $spef grant1] start stop
    set dir [block_case spef_cut_between "" [string range $spef 0 [expr {$stop - 1}]]]
    sta_run tt_025C_1v80 $dir
} -result {2 {{sta: cannot run: drivers without parasitics: out_ack1 out_ack2 req1 req2 reset_b arbiter/G2 out_ack_inv_1/Y out_ack_inv_2/Y out_req_inv_1/Y out_req_inv_2/Y request_1/Y request_2/Y second_1/Y second_2/Y}}}

# The error must name the garbled line.
test block-sta-spef-garbled "a SPEF line with a decimal comma cannot run" -body {
    set text [block_sta::garble $spef grant1]
    lassign [block_sta::first_capacitance $text grant1] line_start
    set number [llength [split [string range $text 0 $line_start] \n]]
    set dir [block_case spef_garbled "" $text]
    string map [list $dir BLOCK "line $number," "line LINE,"] [sta_run tt_025C_1v80 $dir]
} -result {2 {{sta: cannot run: Error: 1670 BLOCK/6_final.spef line LINE, syntax error}}}

test block-sta-no-hold "a netlist without hold_1 cannot run" -body {
    sta_run tt_025C_1v80 [block_case no_hold [block_sta::drop_instance $netlist hold_1]]
} -result {2 {{sta: cannot run: the netlist lacks hold_1/Y on hold1}}}

test block-sta-net-dropped "a SPEF without grant1 leaves the mutex's G1 unannotated" -body {
    sta_run tt_025C_1v80 [block_case no_grant1 "" [block_sta::drop_net $spef grant1]]
} -result {2 {{sta: cannot run: drivers without parasitics: arbiter/G1}}}

test block-sta-port-net-dropped "a SPEF without req1 leaves the input port unannotated" -body {
    sta_run tt_025C_1v80 [block_case no_req1 "" [block_sta::drop_net $spef req1]]
} -result {2 {{sta: cannot run: drivers without parasitics: req1}}}

test block-sta-load-dropped "a net whose parasitics miss the ack1 port cannot run" -body {
    sta_run tt_025C_1v80 [block_case no_ack1_port "" [block_sta::drop_node $spef ack1 ack1]]
} -result {2 {{sta: cannot run: drivers whose parasitics miss a load: first_1/Y (ack1)}}}

test block-sta-sdc-port "an SDC naming a port the block lacks cannot run" -body {
    set sdc [sdc_case port 2.0 {{set_max_delay 1.0 -from [get_ports req9] -to [all_outputs]}}]
    sta_run tt_025C_1v80 "" $sdc
} -match glob -result {2 {{sta: cannot run: SDC: Warning *port.sdc line *, port 'req9' not found.}}}

test block-sta-unconstrained "an SDC without a bound cannot run" -body {
    set path [file join $scratch unbounded.sdc]
    block_sta::write_text $path [regsub -line {^set_max_delay .*$} $constraint {}]
    sta_run tt_025C_1v80 "" $path
} -result {2 {{sta: cannot run: check_setup: Warning: There are 4 unconstrained endpoints.}}}

# a second calculation of the slowest path

# OpenSTA's full report of the worst path at tt, from a script of the same setup as
# block/sta.tcl.
proc full_report {} {
    global root block scratch report_text
    if {[info exists report_text]} {
        return $report_text
    }
    file mkdir $scratch
    set script [file join $scratch report.tcl]
    block_sta::write_text $script [join [list \
        [list read_liberty [file join $root lib edra_tt_025C_1v80.lib]] \
        [list read_verilog [file join $block 6_final.v]] \
        "link_design edra_handshake" \
        "disconnect_pin hold1 hold_1/Y" \
        "disconnect_pin hold2 hold_2/Y" \
        [list read_sdc [file join $root block constraint.sdc]] \
        [list read_spef [file join $block 6_final.spef]] \
        "report_checks -path_delay max -fields {slew cap input_pins} -digits 6" \
        exit] \n]
    set report_text [exec sta -no_init -exit $script 2>@1]
}

# The rows of the report's path, each a dict of kind, delay and what the kind has:
# an arc (an instance's output) with its cell, pins, edge, input slew and load, a wire
# into a pin or port, the input port's drive and the input's external delay. A row of
# any other shape fails.
proc report_path {text} {
    set number {-?[0-9.]+}
    set edge {([\^v])}
    if {![regexp {Startpoint: (\S+) .*Endpoint: (\S+) } $text -> start end]} {
        error "the report names no startpoint and endpoint"
    }
    set lines [split $text \n]
    set first [lsearch -regexp $lines {^-+$}]
    set last [lsearch -regexp $lines {data arrival time$}]
    if {$first < 0 || $last < $first} {
        error "the report has no path"
    }
    regexp "^\\s*($number)\\s+data arrival time$" [lindex $lines $last] -> arrival
    set rows {}
    set input {}
    foreach line [lrange $lines [expr {$first + 1}] [expr {$last - 1}]] {
        if {[regexp "^\\s*($number)\\s+($number) . input external delay$" $line -> delay]} {
            lappend rows [dict create kind external delay $delay]
        } elseif {[regexp "^\\s*($number)\\s+($number)\\s+($number)\\s+($number) $edge (\\w+) \\(in\\)$" \
                $line -> cap slew delay time edge_mark port]} {
            lappend rows [dict create kind drive delay $delay port $port]
        } elseif {[regexp "^\\s*($number)\\s+($number)\\s+($number) $edge (\\w+)/(\\w+) \\((\\w+)\\)$" \
                $line -> slew delay time edge_mark instance pin cell]} {
            lappend rows [dict create kind wire delay $delay to $instance/$pin]
            set input [list $instance $pin $slew]
        } elseif {[regexp "^\\s*($number)\\s+($number)\\s+($number)\\s+($number) $edge (\\w+)/(\\w+) \\((\\w+)\\)$" \
                $line -> cap slew delay time edge_mark instance pin cell]} {
            lassign $input input_instance input_pin input_slew
            if {$input_instance ne $instance} {
                error "the report's $instance/$pin follows no input of $instance"
            }
            lappend rows [dict create kind arc delay $delay instance $instance cell $cell \
                from $input_pin to $pin edge [expr {$edge_mark eq "^" ? "rise" : "fall"}] \
                slew $input_slew load $cap]
        } elseif {[regexp "^\\s*($number)\\s+($number)\\s+($number) $edge (\\w+) \\(out\\)$" \
                $line -> slew delay time edge_mark port]} {
            lappend rows [dict create kind wire delay $delay to $port]
        } else {
            error "the report's line '$line' is not understood"
        }
    }
    set total 0.0
    foreach row $rows {
        set total [expr {$total + [dict get $row delay]}]
    }
    if {abs($total - $arrival) > 1e-6 * [llength $rows]} {
        error "the report's delays add to $total, not its arrival $arrival"
    }
    dict create start $start end $end arrival $arrival rows $rows
}

# The arc's delay from its cell's table for the output edge, at the input slew and load
# the report gives. A fault swaps the edge or doubles the load at the named instances.
proc arc_delay {library row faults} {
    dict with row {}
    set table_edge $edge
    if {$instance in [dict get $faults swap]} {
        set table_edge [expr {$edge eq "rise" ? "fall" : "rise"}]
    }
    if {$instance in [dict get $faults double]} {
        set load [expr {2 * $load}]
    }
    set cell_body [dict get [edra::liberty::group $library cell $cell] body]
    set pin_body [dict get [edra::liberty::group $cell_body pin $to] body]
    set tables {}
    foreach timing [edra::liberty::groups $pin_body timing] {
        set body [dict get $timing body]
        if {[edra::liberty::attribute $body related_pin ""] eq $from} {
            lappend tables {*}[edra::liberty::groups $body cell_$table_edge]
        }
    }
    if {![llength $tables]} {
        error "$cell $from to $to has no cell_$table_edge table"
    }
    if {[llength $tables] > 1} {
        error "$cell $from to $to has [llength $tables] cell_$table_edge tables"
    }
    set table [edra::liberty::table $library [lindex $tables 0] "$cell $from to $to cell_$table_edge"]
    edra::liberty::lookup $table $slew $load "$cell $from to $to cell_$table_edge"
}

# Our arrival takes every wire, the drive and the external delay from the report and
# every arc from the Liberty. The drive is edra_inv_1 at the zero input slew that
# set_driving_cell gives, below the tables' first slew of 10 ps, where our lookup
# refuses to reach.
proc second_arrival {path {faults {}}} {
    global root
    set faults [dict merge {swap {} double {}} $faults]
    set library [edra::liberty::library_body [file join $root lib edra_tt_025C_1v80.lib]]
    set total 0.0
    foreach row [dict get $path rows] {
        if {[dict get $row kind] eq "arc"} {
            set total [expr {$total + [arc_delay $library $row $faults]}]
        } else {
            set total [expr {$total + [dict get $row delay]}]
        }
    }
    return $total
}

# The two arrivals agree within 3 %, about 36 ps on this path.
proc compared {path {faults {}}} {
    set theirs [dict get $path arrival]
    set share [expr {abs([second_arrival $path $faults] - $theirs) / $theirs}]
    if {$share <= 0.03} {
        return agrees
    }
    format "differs by %.1f %%" [expr {100 * $share}]
}

proc slowest_path {} {
    report_path [full_report]
}

proc arcs {path} {
    lmap row [dict get $path rows] {
        if {[dict get $row kind] ne "arc"} {
            continue
        }
        dict with row {}
        list $instance $cell $from $to $edge
    }
}

test block-sta-second-same-path "the full report's path is the script's slowest" -body {
    set path [slowest_path]
    list [dict get $path start] [dict get $path end] [format %.3f [dict get $path arrival]] \
        [arrival [sta_run tt_025C_1v80] req1 out_req2]
} -result {req1 out_req2 1.198 1.198}

test block-sta-second-arcs "the path passes four cell arcs, the mutex's on the rising grant" -body {
    arcs [slowest_path]
} -result {{request_1 edra_ac2_1 A Y fall} {arbiter edra_mutex_1 R1 G2 rise} {first_2 edra_c2_1 A Y rise} {second_2 edra_c2r_1 A Y rise}}

test block-sta-second-agrees "our arrival from the Liberty agrees with OpenSTA's within 3 %" -body {
    compared [slowest_path]
} -result agrees

test block-sta-second-swapped "the other edge's table at any one arc is caught" -body {
    set path [slowest_path]
    lmap arc [arcs $path] {
        set instance [lindex $arc 0]
        if {[catch {compared $path [list swap $instance]} verdict]} {
            set verdict "error: $verdict"
        }
        list $instance $verdict
    }
} -match glob -result {{request_1 {differs by *}} {arbiter {error: edra_mutex_1 R1 to G2 has no cell_fall table}} {first_2 {differs by *}} {second_2 {differs by *}}}

test block-sta-second-doubled "a doubled load on every arc is caught" -body {
    set path [slowest_path]
    compared $path [list double [lmap arc [arcs $path] {lindex $arc 0}]]
} -match glob -result {differs by *}

# A doubled load at request_1 alone adds 26 ps, inside the 36 ps that 3 % allows.
test block-sta-second-doubled-one "a doubled load at one arc is caught except at request_1" -body {
    set path [slowest_path]
    lmap arc [arcs $path] {
        set instance [lindex $arc 0]
        list $instance [compared $path [list double $instance]]
    }
} -match glob -result {{request_1 agrees} {arbiter {differs by *}} {first_2 {differs by *}} {second_2 {differs by *}}}

test block-sta-second-garbled "a report line of another shape fails" -body {
    report_path [string map {"v request_1/Y (edra_ac2_1)" "v request_1/Y"} [full_report]]
} -returnCodes error -match glob -result {the report's line '*request_1/Y' is not understood}

test block-sta-second-short "a report without its arrival fails" -body {
    report_path [regsub -all {data arrival time} [full_report] {}]
} -returnCodes error -result {the report has no path}

cleanupTests
