source [file join [file dirname [info script]] handshake_explore.tcl]

# structural Verilog

# Reads one module of instances with named pins. Any statement that is not a port, a wire
# or an instance fails, so a block that grows other logic cannot drop out of the model.
proc handshake::read_verilog {path} {
    if {![file exists $path]} {
        error "handshake: $path: no such file"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    regsub -all {/\*.*?\*/} $text { } text
    regsub -all {//[^\n]*} $text { } text

    if {![regexp {^\s*module\s+(\w+)\s*\(([^)]*)\)\s*;(.*)\mendmodule\s*$} $text -> name header body]} {
        error "handshake: $path: not one module with a port list"
    }
    set inputs {}
    set outputs {}
    foreach port [split $header ,] {
        if {![regexp {^\s*(input|output)\s+(?:wire\s+)?(\w+)\s*$} $port -> direction net]} {
            error "handshake: $path: unparsed port '[string trim $port]'"
        }
        lappend ${direction}s $net
    }
    set wires {}
    set instances {}
    foreach statement [split $body \;] {
        set statement [string trim $statement]
        if {$statement eq ""} {
            continue
        }
        if {[regexp {^wire\s+([\w\s,]+)$} $statement -> names]} {
            foreach net [split $names ,] {
                lappend wires [string trim $net]
            }
        } elseif {[regexp {^(\w+)\s+(\w+)\s*\((.*)\)$} $statement -> cell instance connections]} {
            set pins {}
            foreach connection [split $connections ,] {
                if {![regexp {^\s*\.(\w+)\s*\(\s*(\w+)\s*\)\s*$} $connection -> pin net]} {
                    error "handshake: $path: $instance has unparsed pin '[string trim $connection]'"
                }
                if {[dict exists $pins $pin]} {
                    error "handshake: $path: $instance connects $pin twice"
                }
                dict set pins $pin $net
            }
            lappend instances [list $instance $cell $pins]
        } else {
            error "handshake: $path: unparsed statement '$statement'"
        }
    }
    dict create name $name inputs $inputs outputs $outputs wires $wires instances $instances
}

# block and bench

# Each client answers its acknowledge with the opposite request and each output channel
# returns its request as the acknowledge, as the extracted bench closes the loops.
proc handshake::block {path} {
    set netlist [handshake::read_verilog $path]
    set instances [dict get $netlist instances]
    foreach client {1 2} {
        lappend instances [list bench_req_$client delay_inverter [list A ack$client Y req$client]]
        lappend instances [list bench_out_ack_$client delay_buffer \
            [list A out_req$client Y out_ack$client]]
    }
    set model [dict create inputs {reset_b} instances $instances]

    # every port of the block is in the model, so a renamed port fails here
    set compiled [handshake::compile $model]
    foreach net [concat [dict get $netlist inputs] [dict get $netlist outputs]] {
        handshake::net $compiled 0 $net
    }
    return $model
}

proc handshake::rewire {model instance pin net} {
    set instances [dict get $model instances]
    set found 0
    foreach position [lsearch -all -index 0 $instances $instance] {
        set pins [lindex $instances $position 2]
        if {![dict exists $pins $pin]} {
            error "handshake: $instance has no pin $pin"
        }
        lset instances $position 2 [dict replace $pins $pin $net]
        incr found
    }
    if {$found != 1} {
        error "handshake: $found instances named $instance"
    }
    dict set model instances $instances
}

proc handshake::recell {model instance cell pins} {
    set instances [dict get $model instances]
    set position [lsearch -exact -index 0 $instances $instance]
    if {$position < 0} {
        error "handshake: no instance named $instance"
    }
    lset instances $position [list $instance $cell $pins]
    dict set model instances $instances
}

# variants from the design reviews

proc handshake::variant {model name} {
    foreach client {1 2} {
        switch -- $name {
            built {}
            plan {
                set model [handshake::rewire $model request_$client B ack$client]
            }
            first_on_second {
                set model [handshake::rewire $model first_$client B out_req${client}_b]
            }
            plain_second {
                set model [handshake::recell $model second_$client edra_c2_1 \
                    [list A ack$client B out_ack${client}_b Y out_req$client]]
            }
            ack_inverter {
                set model [handshake::recell $model bench_out_ack_$client delay_inverter \
                    [list A out_req$client Y out_ack$client]]
            }
            default {
                error "handshake: unknown variant $name"
            }
        }
    }
    return $model
}

proc handshake::client {n} {
    list req$n request$n grant$n ack$n out_req$n out_ack$n out_ack${n}_b out_req${n}_b hold$n
}

# reset

proc handshake::with_reset {compiled states value} {
    lmap s $states {
        handshake::set_net $compiled $s reset_b $value
    }
}

# The states the block starts from: power up with every net low and reset asserted, let
# every order settle, then release reset.
proc handshake::starts {compiled} {
    set powered [handshake::state $compiled {}]
    set settled [dict get [handshake::explore $compiled [list $powered]] stuck]
    lsort -integer [handshake::with_reset $compiled $settled 1]
}

# Asserts reset in each of the given states and explores with the bench still running.
proc handshake::under_reset {compiled states} {
    handshake::explore $compiled [handshake::with_reset $compiled $states 0]
}

# Quiescent states under reset in which a stage of either client still holds a token.
proc handshake::full_stages {compiled stuck} {
    set full {}
    foreach s $stuck {
        foreach n {1 2} {
            if {[handshake::net $compiled $s ack$n] || [handshake::net $compiled $s out_req$n]} {
                lappend full [handshake::describe $compiled $s [handshake::client $n]]
            }
        }
    }
    lsort -unique $full
}

# waiting

# A client waits while its request is high and its grant low. Its count is the number of
# the other client's grants it sees in one wait, the one held when it starts included.
proc handshake::wait_counts {compiled s} {
    lmap n {1 2} o {2 1} {
        expr {[handshake::net $compiled $s request$n] && ![handshake::net $compiled $s grant$n]
            && [handshake::net $compiled $s grant$o]}
    }
}

proc handshake::wait_step {compiled counts s next cap} {
    lmap n {1 2} o {2 1} count $counts {
        set request [handshake::net $compiled $next request$n]
        set grant [handshake::net $compiled $next grant$n]
        set other [handshake::net $compiled $next grant$o]
        if {!$request || $grant} {
            set count 0
        } elseif {![handshake::net $compiled $s request$n]} {
            set count $other
        } elseif {$other && ![handshake::net $compiled $s grant$o]} {
            set count [expr {min($count + 1, $cap)}]
        }
        set count
    }
}

proc handshake::trace_waits {compiled trace} {
    set counts [handshake::wait_counts $compiled [lindex $trace 0]]
    set worst $counts
    set last [lindex $trace 0]
    foreach s [lrange $trace 1 end] {
        set counts [handshake::wait_step $compiled $counts $last $s 1000000]
        set worst [lmap w $worst c $counts {expr {max($w, $c)}}]
        set last $s
    }
    return $worst
}

# The longest wait of each client over every firing order, counted up to cap. With lone
# set, a grant whose request is alone at the mutex fires before the other client's request
# can rise again. That is a timing assumption, not checked here. The other request needs
# three gates to return (first_N, the client and request_N).
proc handshake::waits {compiled starts cap {lone 0}} {
    set excite [dict get $compiled excite]
    set width [llength [dict get $compiled nets]]
    set index [dict get $compiled index]
    set worst {0 0}
    set queue {}
    array set seen {}
    foreach s $starts {
        set counts [handshake::wait_counts $compiled $s]
        set key [list $s $counts]
        if {![info exists seen($key)]} {
            set seen($key) 1
            lappend queue $key
            set worst [lmap w $worst c $counts {expr {max($w, $c)}}]
        }
    }
    set head 0
    while {$head < [llength $queue]} {
        lassign [lindex $queue $head] s counts
        incr head
        set mask [$excite $s]
        set blocked 0
        if {$lone} {
            foreach n {1 2} o {2 1} {
                set grant [dict get $index grant$n]
                set request [dict get $index request$o]
                if {($mask >> $grant & 1) && !($s >> $grant & 1) && !($s >> $request & 1)} {
                    set blocked [expr {$blocked | (1 << $request)}]
                }
            }
        }
        for {set bit 0} {$bit < $width} {incr bit} {
            if {!(($mask & ~$blocked) >> $bit & 1)} {
                continue
            }
            set next [expr {$s ^ (1 << $bit)}]
            set key [list $next [handshake::wait_step $compiled $counts $s $next $cap]]
            if {![info exists seen($key)]} {
                set seen($key) 1
                lappend queue $key
                set worst [lmap w $worst c [lindex $key 1] {expr {max($w, $c)}}]
            }
        }
    }
    return $worst
}

# fixed order

# Completed requests of each client, counted as falls of its acknowledge, in a given
# count of firings. Fewer than least for either client fails.
proc handshake::completions {compiled start firings least} {
    set trace [handshake::sweep $compiled $start $firings]
    set counts [lmap n {1 2} {handshake::falls $compiled $trace ack$n}]
    foreach n {1 2} count $counts {
        if {$count < $least} {
            error "handshake: client $n completes $count of $least requests in $firings firings"
        }
    }
    return $counts
}

proc handshake::describe_clients {compiled s} {
    handshake::describe $compiled $s [concat [handshake::client 1] [handshake::client 2]]
}
