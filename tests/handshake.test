package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests cases handshake_loop.tcl]
set rtl [file join $root block rtl edra_handshake.v]

# Each variant is explored once from the states its own reset leaves, and the tests read
# the stored results.
proc outcome {variant {part reach}} {
    global rtl explored
    if {![info exists explored($variant)]} {
        set compiled [handshake::compile [handshake::variant [handshake::block $rtl] $variant]]
        set starts [handshake::starts $compiled]
        set explored($variant) [dict create compiled $compiled starts $starts \
            reach [handshake::explore $compiled $starts]]
    }
    if {$part eq "reset" && ![dict exists $explored($variant) reset]} {
        set compiled [dict get $explored($variant) compiled]
        set states [dict get $explored($variant) reach states]
        dict set explored($variant) reset [handshake::under_reset $compiled $states]
    }
    dict get $explored($variant) $part
}

proc compiled {variant} {
    outcome $variant compiled
}

proc stuck_states {variant} {
    set compiled [compiled $variant]
    lsort [lmap s [dict get [outcome $variant] stuck] {
        handshake::describe_clients $compiled $s
    }]
}

proc tiny {instances {inputs {}}} {
    handshake::compile [dict create inputs $inputs instances $instances]
}

# explorer

test handshake-explore-hazard "an inverter whose input moves back before it fires is a hazard" -body {
    set compiled [tiny {
        {ring edra_inv_1 {A a Y a}}
        {follower edra_inv_1 {A a Y b}}
    }]
    set result [handshake::explore $compiled [list [handshake::state $compiled {}]]]
    handshake::hazard_names $compiled [dict get $result hazards]
} -result {{b a}}

test handshake-explore-clean "a ring of three inverters runs without a hazard or a stuck state" -body {
    set compiled [tiny {
        {one edra_inv_1 {A c Y a}}
        {two edra_inv_1 {A a Y b}}
        {three edra_inv_1 {A b Y c}}
    }]
    set result [handshake::explore $compiled [list [handshake::state $compiled {b 1}]]]
    dict with result {
        list $count [llength $stuck] [llength $hazards] $cyclic
    }
} -result {6 0 0 1}

test handshake-explore-mutex-choice "the mutex choosing between two held requests is no hazard" -body {
    set compiled [tiny {{arbiter edra_mutex_1 {R1 r1 R2 r2 G1 g1 G2 g2}}} {r1 r2}]
    set result [handshake::explore $compiled [list [handshake::state $compiled {r1 1 r2 1}]]]
    list [dict get $result count] [lsort [lmap s [dict get $result stuck] {
        handshake::describe $compiled $s {g1 g2}
    }]] [dict get $result hazards]
} -result {3 {{g1 0 g2 1} {g1 1 g2 0}} {}}

test handshake-explore-mutex-withdrawn "a request withdrawn before its grant is a hazard" -body {
    set compiled [tiny {
        {ring edra_inv_1 {A r1 Y r1}}
        {arbiter edra_mutex_1 {R1 r1 R2 r2 G1 g1 G2 g2}}
    } {r2}]
    set result [handshake::explore $compiled [list [handshake::state $compiled {}]]]
    handshake::hazard_names $compiled [dict get $result hazards]
} -result {{g1 r1}}

test handshake-explore-stuck "a latch that sets itself stops in the state it holds" -body {
    set compiled [tiny {
        {set edra_inv_1 {A q Y s}}
        {latch edra_ac2_1 {A s B q Y q}}
    }]
    set result [handshake::explore $compiled [list [handshake::state $compiled {}]]]
    lmap s [dict get $result stuck] {handshake::describe $compiled $s}
} -result {{s 0 q 1}}

test handshake-explore-unknown-signal "a gate reading a signal the model lacks fails" -body {
    tiny {{one edra_inv_1 {A x Y a}}}
} -returnCodes error -result {handshake: one.A reads unknown signal x}

test handshake-explore-unknown-start "a start naming a signal the model lacks fails" -body {
    handshake::state [tiny {{one edra_inv_1 {A a Y a}}}] {a 1 b 0}
} -returnCodes error -result {handshake: unknown signal b}

test handshake-explore-two-drivers "a net driven by two gates fails" -body {
    tiny {{one edra_inv_1 {A a Y a}} {two edra_inv_1 {A a Y a}}}
} -returnCodes error -result {handshake: a is driven by both one and two}

test handshake-explore-missing-pin "a gate without every pin of its cell fails" -body {
    tiny {{one edra_c2r_1 {A a B a Y a}}}
} -returnCodes error -result {handshake: one (edra_c2r_1) has pins A B Y, not A B RESET_B Y}

test handshake-explore-unknown-cell "a cell the explorer has no function for fails" -body {
    tiny {{one edra_c3_1 {A a B a C a Y a}}}
} -returnCodes error -result {handshake: one has unknown cell edra_c3_1}

# reading the block

test handshake-rtl-instances "the model holds the block's instances and the bench's" -body {
    lmap instance [dict get [handshake::block $rtl] instances] {lindex $instance 0}
} -result {arbiter request_1 first_1 out_ack_inv_1 second_1 out_req_inv_1 hold_1 request_2 first_2 out_ack_inv_2 second_2 out_req_inv_2 hold_2 bench_req_1 bench_out_ack_1 bench_req_2 bench_out_ack_2}

test handshake-rtl-missing "a missing RTL file fails" -body {
    handshake::read_verilog [file join $root block rtl edra_none.v]
} -returnCodes error -match glob -result {handshake: *edra_none.v: no such file}

test handshake-rtl-unparsed "a statement other than a wire or an instance fails" -body {
    set path [makeFile "module m (input a, output y);\n    assign y = !a;\nendmodule\n" assign.v]
    handshake::read_verilog $path
} -returnCodes error -match glob -result {handshake: *assign.v: unparsed statement 'assign y = !a'}

test handshake-rtl-positional "an instance with positional pins fails" -body {
    set path [makeFile "module m (input a, output y);\n    edra_inv_1 one (a, y);\nendmodule\n" positional.v]
    handshake::read_verilog $path
} -returnCodes error -match glob -result {handshake: *positional.v: one has unparsed pin 'a'}

test handshake-variant-missing-instance "a variant naming an instance the block lacks fails" -body {
    handshake::rewire [handshake::block $rtl] request_3 B ack1
} -returnCodes error -result {handshake: 0 instances named request_3}

# the block as built

test handshake-fixed-starts "reset from power-up leaves one of two grants held and every stage empty" -body {
    set compiled [compiled built]
    lmap s [outcome built starts] {
        handshake::describe $compiled $s {grant1 grant2 ack1 out_req1 hold1 ack2 out_req2 hold2}
    }
} -result {{grant1 1 grant2 0 ack1 0 out_req1 0 hold1 0 ack2 0 out_req2 0 hold2 0} {grant1 0 grant2 1 ack1 0 out_req1 0 hold1 0 ack2 0 out_req2 0 hold2 0}}

test handshake-fixed-no-deadlock "with B on the inverse of the second stage no state is stuck" -body {
    list [dict get [outcome built] count] [llength [dict get [outcome built] stuck]]
} -result {4563 0}

test handshake-fixed-no-hazard "no gate of either client or the bench loses its excitation" -body {
    dict get [outcome built] hazards
} -result {}

test handshake-fixed-reset "reset from every reachable state empties both stages of both clients" -body {
    set compiled [compiled built]
    set reset [outcome built reset]
    set released [handshake::with_reset $compiled [dict get $reset stuck] 1]
    list [dict get $reset count] [llength [dict get $reset stuck]] \
        [handshake::full_stages $compiled [dict get $reset stuck]] \
        [expr {[lsort -integer $released] eq [outcome built starts]}]
} -result {13999 2 {} 1}

# With no quiescent state at all the check above would pass, so every order must settle.
test handshake-fixed-reset-settles "under reset every firing order ends and neither cleared stage fills" -body {
    set compiled [compiled built]
    set reset [outcome built reset]
    set cleared [handshake::mask $compiled {out_req1 hold1 out_req2 hold2}]
    list [dict get $reset cyclic] [handshake::names $compiled [expr {[dict get $reset rises] & $cleared}]]
} -result {0 {}}

# S1 has no reset of its own. A grant it already takes when reset is asserted races hold's
# reset, and that race is the only way a first stage fills or loses its excitation then.
test handshake-fixed-reset-first-stage "under reset the first stage only races hold's reset" -body {
    set compiled [compiled built]
    set reset [outcome built reset]
    lsearch -all -inline -index 0 -glob [handshake::hazard_names $compiled [dict get $reset hazards]] ack*
} -result {{ack1 hold1} {ack2 hold2}}

test handshake-fixed-cycles "both clients complete at least 200 requests in a fixed order" -body {
    handshake::completions [compiled built] [lindex [outcome built starts] 0] 8000 200
} -result {222 222}

test handshake-cycles-limit "7194 firings complete 200 requests of each client" -body {
    handshake::completions [compiled built] [lindex [outcome built starts] 0] 7194 200
} -result {200 200}

test handshake-cycles-short "one firing fewer leaves a client short and fails" -body {
    handshake::completions [compiled built] [lindex [outcome built starts] 0] 7193 200
} -returnCodes error -match glob -result {handshake: client * completes 199 of 200 requests in 7193 firings}

# waiting

test handshake-wait-fixed-order "in the fixed order each client waits for at most one of the other's grants" -body {
    set compiled [compiled built]
    lmap start [outcome built starts] {
        handshake::trace_waits $compiled [handshake::sweep $compiled $start 8000]
    }
} -result {{1 1} {1 1}}

test handshake-wait-every-order "in every firing order each client waits for at most one of the other's grants" -body {
    handshake::waits [compiled built] [outcome built starts] 2
} -result {1 1}

test handshake-wait-lone-grant "with a lone request granted first each client waits for at most one grant" -body {
    handshake::waits [compiled built] [outcome built starts] 2 1
} -result {1 1}

test handshake-wait-trace "a wait through two of the other's grants counts 2, for either client" -body {
    set compiled [compiled built]
    set steps {
        {request2 1 grant2 1}
        {request1 1 request2 1 grant2 1}
        {request1 1 grant2 1}
        {request1 1}
        {request1 1 request2 1}
        {request1 1 request2 1 grant2 1}
        {request1 1}
        {request1 1 grant1 1}
    }
    set mirror [lmap step $steps {string map {1 2 2 1} $step}]
    lmap trace [list $steps $mirror] {
        handshake::trace_waits $compiled [lmap step $trace {handshake::state $compiled $step}]
    }
} -result {{2 0} {0 2}}

# variants from the design reviews

test handshake-plan-deadlocks "with B on the first stage the granted client stops after one token" -body {
    stuck_states plan
} -result {{req1 0 request1 1 grant1 1 ack1 1 out_req1 1 out_ack1 1 out_ack1_b 0 out_req1_b 0 hold1 0 req2 1 request2 1 grant2 0 ack2 0 out_req2 0 out_ack2 0 out_ack2_b 1 out_req2_b 1 hold2 1} {req1 1 request1 1 grant1 0 ack1 0 out_req1 0 out_ack1 0 out_ack1_b 1 out_req1_b 1 hold1 1 req2 0 request2 1 grant2 1 ack2 1 out_req2 1 out_ack2 1 out_ack2_b 0 out_req2_b 0 hold2 0}}

test handshake-plan-cycles "the plan's loop takes one token and completes no request" -body {
    set compiled [compiled plan]
    set trace [handshake::sweep $compiled [lindex [outcome plan starts] 0] 8000]
    list [expr {[llength $trace] < 8001}] [handshake::falls $compiled $trace ack1] \
        [handshake::falls $compiled $trace ack2] [handshake::describe $compiled [lindex $trace end] {ack1 ack2}]
} -result {1 0 0 {ack1 1 ack2 0}}

test handshake-first-on-second-hazard "with S1 on the inverse of S2 the granted request has a runt" -body {
    set compiled [compiled first_on_second]
    lsearch -all -inline -index 0 -glob [handshake::hazard_names $compiled \
        [dict get [outcome first_on_second] hazards]] request*
} -result {{request1 hold1} {request2 hold2}}

test handshake-plain-reset-holds "with a plain second stage reset leaves an output request high" -body {
    set compiled [compiled plain_second]
    set stuck [dict get [outcome plain_second reset] stuck]
    expr {[llength [handshake::full_stages $compiled $stuck]] > 0}
} -result 1

test handshake-plain-reset-rises "with a plain second stage an output request rises under reset" -body {
    set compiled [compiled plain_second]
    set cleared [handshake::mask $compiled {out_req1 hold1 out_req2 hold2}]
    handshake::names $compiled [expr {[dict get [outcome plain_second reset] rises] & $cleared}]
} -result {out_req1 out_req2}

test handshake-plain-stages-never-settle "with both stages plain reset has no quiescent state and never settles" -body {
    set model [handshake::variant [handshake::block $rtl] plain_second]
    foreach n {1 2} {
        set model [handshake::recell $model hold_$n edra_c2_1 \
            [list A out_req${n}_b B out_req${n}_b Y hold$n]]
    }
    set compiled [handshake::compile $model]
    set reach [handshake::explore $compiled [outcome built starts]]
    set reset [handshake::under_reset $compiled [dict get $reach states]]
    list [llength [handshake::starts $compiled]] [llength [dict get $reset stuck]] [dict get $reset cyclic]
} -result {0 0 1}

test handshake-ack-inverter-stuck "with an inverter on the channel's ack the granted client stops" -body {
    stuck_states ack_inverter
} -result {{req1 0 request1 1 grant1 1 ack1 1 out_req1 0 out_ack1 1 out_ack1_b 0 out_req1_b 1 hold1 1 req2 1 request2 1 grant2 0 ack2 0 out_req2 0 out_ack2 1 out_ack2_b 0 out_req2_b 1 hold2 1} {req1 1 request1 1 grant1 0 ack1 0 out_req1 0 out_ack1 1 out_ack1_b 0 out_req1_b 1 hold1 1 req2 0 request2 1 grant2 1 ack2 1 out_req2 0 out_ack2 1 out_ack2_b 0 out_req2_b 1 hold2 1}}

cleanupTests
