# The handshake loop of block.sp timed from Liberty alone: an event simulation of the
# block's cells with their table delays and slews at each net's pin load, closed by the
# deck's clients and channels. It has no wiring, as the stand-in netlist has none.

source [file join [file dirname [file normalize [info script]]] .. .. char liberty_reader.tcl]

namespace eval block_liberty {
    # the deck's closing elements: the 50 ps ramp crosses half way 25 ps after the gate,
    # and 20 % to 80 % of it is 30 ps
    variable ramp_ns 0.025
    variable ramp_slew_ns 0.03
}

# Instances of one client n, as block/rtl/edra_handshake.v draws them, each with its
# cell, its inputs by pin and its output net. The closing elements are cells of their
# own kind: client (req_b = !(enable & !ack)) and channel (out_ack_b = !out_req), each
# followed by its edra_inv_1 driver.
proc block_liberty::client_instances {n} {
    list \
        [list request_$n edra_ac2_1 [list A req$n B hold$n] request$n] \
        [list first_$n edra_c2_1 [list A grant$n B hold$n] ack$n] \
        [list out_ack_inv_$n edra_inv_1 [list A out_ack$n] out_ack${n}_b] \
        [list second_$n edra_c2r_1 [list A ack$n B out_ack${n}_b] out_req$n] \
        [list out_req_inv_$n edra_inv_1 [list A out_req$n] out_req${n}_b] \
        [list hold_$n edra_c2r_1 [list A out_req${n}_b B out_req${n}_b] hold$n] \
        [list client_$n client [list A ack$n E enable$n] req${n}_drive] \
        [list req_driver_$n edra_inv_1 [list A req${n}_drive] req$n] \
        [list channel_$n channel [list A out_req$n] out_ack${n}_drive] \
        [list out_ack_driver_$n edra_inv_1 [list A out_ack${n}_drive] out_ack$n] \
        [list ack_load_$n edra_inv_1 [list A ack$n] ack_load$n] \
        [list out_req_load_$n edra_inv_1 [list A out_req$n] out_req_load$n]
}

proc block_liberty::instances {} {
    concat [list [list arbiter edra_mutex_1 {R1 request1 R2 request2} {grant1 grant2}]] \
        [client_instances 1] [client_instances 2]
}

# arcs and pin capacitances of a Liberty file, by cell
proc block_liberty::read_library {path} {
    set library [edra::liberty::library_body $path]
    set cells {}
    foreach cell [edra::liberty::groups $library cell] {
        set name [lindex [dict get $cell arguments] 0]
        foreach pin [edra::liberty::groups [dict get $cell body] pin] {
            set pin_name [lindex [dict get $pin arguments] 0]
            set body [dict get $pin body]
            set capacitance [edra::liberty::attribute $body capacitance {}]
            if {$capacitance ne ""} {
                dict set cells $name capacitance $pin_name $capacitance
            }
            foreach timing [edra::liberty::groups $body timing] {
                set timing_body [dict get $timing body]
                set related [string trim [edra::liberty::attribute $timing_body related_pin]]
                foreach edge {rise fall} {
                    foreach statement [edra::liberty::groups $timing_body cell_$edge] {
                        set what "$name $related to $pin_name cell_$edge"
                        dict set cells $name arc $related $pin_name $edge delay \
                            [edra::liberty::table $library $statement $what]
                    }
                    foreach statement [edra::liberty::groups $timing_body ${edge}_transition] {
                        set what "$name $related to $pin_name ${edge}_transition"
                        dict set cells $name arc $related $pin_name $edge slew \
                            [edra::liberty::table $library $statement $what]
                    }
                }
            }
        }
    }
    return $cells
}

# Output value an instance drives toward, from its inputs and its present output.
proc block_liberty::target {cell values inputs output} {
    set in [dict map {pin net} $inputs {dict get $values $net}]
    switch -- $cell {
        edra_inv_1 {
            return [expr {![dict get $in A]}]
        }
        edra_ac2_1 {
            return [expr {[dict get $in A] || ([dict get $in B] && [dict get $values $output])}]
        }
        edra_c2_1 - edra_c2r_1 {
            if {[dict get $in A] == [dict get $in B]} {
                return [dict get $in A]
            }
            return [dict get $values $output]
        }
        client {
            return [expr {!([dict get $in E] && ![dict get $in A])}]
        }
        channel {
            return [expr {![dict get $in A]}]
        }
    }
    error "block_liberty: no behaviour for $cell"
}

# Returns the times of every change of every net, by net, as lists of {time value}.
# Client 1 starts at 0 and client 2 at 0.4 ns, as in the deck, each if it is in clients.
proc block_liberty::simulate {lib dreq dack stop {clients {1 2}}} {
    variable ramp_ns
    variable ramp_slew_ns
    set cells [read_library $lib]
    set gates [instances]

    # pin loads and fanout
    set load {}
    set readers {}
    foreach gate $gates {
        lassign $gate name cell inputs output
        dict for {pin net} $inputs {
            dict lappend readers $net $name
            if {$cell in {client channel}} {
                continue
            }
            set before [expr {[dict exists $load $net] ? [dict get $load $net] : 0.0}]
            dict set load $net [expr {$before + [dict get $cells $cell capacitance $pin]}]
        }
    }
    # The load inverters' outputs are open in the deck; they take the tables' least load.
    foreach gate $gates {
        foreach net [lindex $gate 3] {
            if {![dict exists $load $net]} {
                dict set load $net 0.0005
            }
        }
    }
    set by_name {}
    foreach gate $gates {
        dict set by_name [lindex $gate 0] $gate
    }

    # After reset every stage is empty and hold is up.
    set values {}
    foreach gate $gates {
        foreach net [concat [dict values [lindex $gate 2]] [lindex $gate 3]] {
            dict set values $net 0
        }
    }
    foreach net {hold1 hold2 out_ack1_b out_ack2_b out_req1_b out_req2_b req1_drive req2_drive
            out_ack1_drive out_ack2_drive ack_load1 ack_load2 out_req_load1 out_req_load2} {
        dict set values $net 1
    }
    set slews [dict map {net value} $values {expr {$ramp_slew_ns}}]

    # events: time, net, value, slew
    set queue {}
    foreach client $clients {
        lappend queue [list [expr {0.4 * ($client - 1)}] enable$client 1 $ramp_slew_ns]
    }
    set pending {}
    set history {}
    while {[llength $queue]} {
        set queue [lsort -real -index 0 $queue]
        set queue [lassign $queue event]
        lassign $event time net value slew
        if {$time > $stop} {
            break
        }
        if {[dict exists $pending $net] && [dict get $pending $net] ne $event} {
            continue
        }
        dict unset pending $net
        if {[dict get $values $net] == $value} {
            continue
        }
        dict set values $net $value
        dict set slews $net $slew
        dict lappend history $net [list $time $value]
        if {![dict exists $readers $net]} {
            continue
        }
        foreach name [lsort -unique [dict get $readers $net]] {
            lassign [dict get $by_name $name] name cell inputs outputs
            if {$cell eq "edra_mutex_1"} {
                lappend queue {*}[mutex_events $cells $values $slews $load $net $time pending]
                continue
            }
            set output $outputs
            set want [target $cell $values $inputs $output]
            if {$want == [dict get $values $output] && ![dict exists $pending $output]} {
                continue
            }
            if {[dict exists $pending $output]} {
                if {[lindex [dict get $pending $output] 2] == $want} {
                    continue
                }
                dict unset pending $output
                if {$want == [dict get $values $output]} {
                    continue
                }
            }
            set edge [expr {$want ? "rise" : "fall"}]
            switch -- $cell {
                client {
                    set delay [expr {$dreq + $ramp_ns}]
                    set out_slew $ramp_slew_ns
                }
                channel {
                    set delay [expr {$dack + $ramp_ns}]
                    set out_slew $ramp_slew_ns
                }
                default {
                    set pin [lindex [dict keys [dict filter $inputs value $net]] 0]
                    lassign [arc $cells $cell $pin $output $edge $slew [dict get $load $output]] delay out_slew
                }
            }
            set next [list [expr {$time + $delay}] $output $want $out_slew]
            dict set pending $output $next
            lappend queue $next
        }
    }
    return $history
}

proc block_liberty::arc {cells cell pin output edge slew load} {
    set port [expr {$output in {grant1 grant2} ? ($output eq "grant1" ? "G1" : "G2") : "Y"}]
    set arc [dict get $cells $cell arc $pin $port $edge]
    set what "$cell $pin to $port $edge"
    list [edra::liberty::lookup [dict get $arc delay] $slew $load $what] \
        [edra::liberty::lookup [dict get $arc slew] $slew $load $what]
}

# The mutex grants a request while the other grant is low, and passes the grant over
# when the holder's request falls with the other one up.
proc block_liberty::mutex_events {cells values slews load net time pendingName} {
    upvar 1 $pendingName pending
    set events {}
    set slew [dict get $slews $net]
    foreach {mine other pin other_pin grant other_grant port} {
        request1 request2 R1 R2 grant1 grant2 G1
        request2 request1 R2 R1 grant2 grant1 G2
    } {
        set request [dict get $values $mine]
        set granted [expr {[dict get $values $grant] || [dict exists $pending $grant]}]
        set other_up [expr {[dict get $values $other_grant] || [dict exists $pending $other_grant]}]
        if {$net eq $mine && $request && !$granted && !$other_up} {
            lassign [arc $cells edra_mutex_1 $pin $grant rise $slew [dict get $load $grant]] delay out_slew
            lappend events [list [expr {$time + $delay}] $grant 1 $out_slew]
        }
        if {$net eq $mine && !$request && [dict get $values $grant]} {
            lassign [arc $cells edra_mutex_1 $pin $grant fall $slew [dict get $load $grant]] delay out_slew
            lappend events [list [expr {$time + $delay}] $grant 0 $out_slew]
            if {[dict get $values $other] && ![dict get $values $other_grant]} {
                lassign [arc $cells edra_mutex_1 $pin $other_grant rise $slew \
                    [dict get $load $other_grant]] delay out_slew
                lappend events [list [expr {$time + $delay}] $other_grant 1 $out_slew]
            }
        }
    }
    foreach event $events {
        dict set pending [lindex $event 1] $event
    }
    return $events
}

# Mean period of a net's rises from the given rise on, in ns.
proc block_liberty::period {history net from} {
    set rises {}
    foreach change [dict get $history $net] {
        if {[lindex $change 1] == 1} {
            lappend rises [lindex $change 0]
        }
    }
    if {[llength $rises] < $from + 3} {
        error "block_liberty: $net rises [llength $rises] times"
    }
    set first [lindex $rises $from]
    set last [lindex $rises end]
    expr {($last - $first) / ([llength $rises] - 1 - $from)}
}
