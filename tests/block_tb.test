package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root block tb run.tcl]

# The testbench's checks, driven case by case from tests/cases/block_tb_checks.sv, are built
# once for the file.
proc case_binary {} {
    global root
    variable case_binary
    if {[info exists case_binary]} {
        return $case_binary
    }
    if {[auto_execok verilator] eq ""} {
        error "verilator is not on PATH"
    }
    set build [file join $root build tests block_tb]
    file mkdir $build
    set command [list verilator --binary --timing --no-sched-zero-delay --x-assign unique -j 2 \
        --Mdir [file join $build obj] --top-module block_tb_checks -o block_tb_checks \
        [file join $root block tb edra_handshake_env.sv] \
        [file join $root block tb edra_handshake_checks.sv] \
        [file join $root tests cases block_tb_checks.sv]]
    set log [file join $build build.log]
    if {[block_tb::run $command $log] != 0} {
        error "the case build failed: [block_tb::read_log $log]"
    }
    set case_binary [file join $build obj block_tb_checks]
}

# Runs one case and returns its exit status and its log.
proc case_log {name} {
    set log [file join [file dirname [case_binary]] $name.log]
    set status [block_tb::run [list [case_binary] +case=$name] $log]
    list $status [block_tb::read_log $log]
}

# Runs one case and returns its exit status and its first failure or its pass line.
proc run_case {name} {
    lassign [case_log $name] status text
    if {[regexp -line {^block-tb: passed,.*$} $text line] && ![regexp {%Fatal|%Error} $text]} {
        return [list $status $line]
    }
    list $status [block_tb::failure $text]
}

proc message {name} {
    lindex [run_case $name] 1
}

# passing run

test block-tb-pass "200 legal cycles a side, a tie won by client 1, a wait of 1 and a quiet of 100 ns pass" -body {
    run_case pass
} -match glob -result {0 {block-tb: passed, 200 cycles on each client and output channel by *, ties won by clients 1 and 2: 1 and 0, longest waits of clients 1 and 2: 0 and 1 of the other's cycles}}

# reset and ties

test block-tb-reset-busy "a port high when reset is released fails" -body {
    message reset_busy
} -result {reset: out_ack1 high when reset_b rose at 1.501 ns}

test block-tb-no-tie "first requests that reach the mutex one after the other fail" -body {
    message no_tie
} -result {tie: the clients' first requests did not reach the mutex in one step (request1=1 request2=0 at 2.501 ns)}

test block-tb-tie-low "a tie that leaves both grants low fails" -body {
    message tie_low
} -result {tie at 2.501 ns: request1 and request2 rose in one step and both grants stayed low}

test block-tb-tie-high "a tie that raises both grants fails" -body {
    message tie_high
} -result {tie at 2.500 ns: request1 and request2 rose in one step and both grants rose}

test block-tb-overlap "grant2 rising while grant1 is high fails" -body {
    message overlap
} -result {exclusion: grant1 and grant2 high together at 4.500 ns}

test block-tb-arbiter "a grant to the client that did not request fails" -body {
    message arbiter
} -result {settle: arbiter has R1=1 R2=0 G1=0 G2=1 at 8.501 ns}

test block-tb-arbiter-switch "a grant that moves while both requests stay high fails" -body {
    message arbiter_switch
} -result {settle: arbiter moved the grant to G2 while both requests stayed high at 4.501 ns}

# protocol

test block-tb-ack-early "ack1 rising while req1 is low fails" -body {
    message ack_early
} -result {protocol: ack1 rose while req1 was low at 8.501 ns}

test block-tb-ack-late "ack2 falling while req2 is high fails" -body {
    message ack_late
} -result {protocol: ack2 fell while req2 was high at 6.501 ns}

test block-tb-req-early "req1 falling before ack1 rose fails" -body {
    message req_early
} -result {protocol: req1 fell while ack1 was low at 9.501 ns}

test block-tb-req-again "req1 rising before ack1 fell fails" -body {
    message req_again
} -result {protocol: req1 rose while ack1 was high at 5.501 ns}

test block-tb-client-swap "req1 falling and ack1 rising in one step fails" -body {
    message client_swap
} -result {protocol: req1 and ack1 went from 10 to 01 in one step at 9.501 ns}

test block-tb-out-req-early "out_req1 falling before out_ack1 rose fails" -body {
    message out_req_early
} -result {protocol: out_req1 fell while out_ack1 was low at 5.501 ns}

test block-tb-out-both "out_req2 and out_ack2 rising in one step fails" -body {
    message out_both
} -result {protocol: out_req2 and out_ack2 went from 00 to 11 in one step at 4.501 ns}

test block-tb-pulse "a pulse on ack1 within one step fails" -body {
    message pulse
} -result {pulse: ack1 changed 2 times in one step at 8.501 ns}

test block-tb-request-pulse "a pulse on the arbiter's R1 within one step fails" -body {
    message request_pulse
} -result {pulse: arbiter R1 changed 2 times in one step at 8.501 ns}

# limits

test block-tb-wait-past "a wait through 2 of the other client's cycles fails" -body {
    message wait_past
} -result {wait: client 2 waited through 2 of client 1's cycles, limit 1, at 6.501 ns}

test block-tb-quiet-past "101 ns without a port change fails and names the stuck sides" -body {
    message quiet_past
} -result {watchdog: no port changed for 100 ns, stuck: client 1, client 2, output channel 1, output channel 2}

test block-tb-run-past "100000 ns short of 200 cycles fails" -body {
    message run_past
} -result {watchdog: 100000 ns without 200 cycles, short: client 1, client 2, output channel 1, output channel 2}

# Verilator keeps status 0 here, so the message is what fails the run.
test block-tb-end-short "a run that finishes with client 2 at 199 cycles fails" -body {
    run_case end_short
} -result {0 {end: the run stopped at 1800.500 ns short of 200 cycles: client 2}}

# cells

test block-tb-cell-inv "an inverter whose output follows its input fails" -body {
    message inv
} -result {settle: case_inv (inv) has A=1 B=0 RESET_B=1 Y=1 at 1.001 ns}

test block-tb-cell-ac2-set "edra_ac2_1 low with A high fails" -body {
    message ac2_set
} -result {settle: case_ac2 (ac2) has A=1 B=0 RESET_B=1 Y=0 at 1.001 ns}

test block-tb-cell-ac2-clear "edra_ac2_1 high with A and B low fails" -body {
    message ac2_clear
} -result {settle: case_ac2 (ac2) has A=0 B=0 RESET_B=1 Y=1 at 1.001 ns}

test block-tb-cell-c2 "a C-element low with both inputs high fails" -body {
    message c2
} -result {settle: case_c2 (c2) has A=1 B=1 RESET_B=1 Y=0 at 1.001 ns}

test block-tb-cell-c2r-reset "a C-element with reset high while RESET_B is low fails" -body {
    message c2r_reset
} -result {settle: case_c2r (c2r) has A=0 B=0 RESET_B=0 Y=1 at 1.001 ns}

test block-tb-cell-c2r "a C-element with reset high with both inputs low fails" -body {
    message c2r
} -result {settle: case_c2r (c2r) has A=0 B=0 RESET_B=1 Y=1 at 1.001 ns}

# inputs

test block-tb-seeds "only whole numbers from 1 to 999999999 are seeds" -body {
    lassign [case_log seeds] status text
    regexp -line -inline {^seeds .*$} $text
} -result {{seeds 001001000}}

test block-tb-no-case "an unknown case fails" -body {
    run_case nocase
} -result {1 {no case nocase}}

# the runner's verdicts

test block-tb-verdict-pass "status 0, the pass line and no message pass" -body {
    block_tb::verdict 0 "block-tb: seed 1\nblock-tb: passed, all\n"
} -result {all}

test block-tb-verdict-silent "status 0 without the pass line fails" -body {
    block_tb::verdict 0 "block-tb: seed 1\n"
} -returnCodes error -result {no pass line and no message}

test block-tb-verdict-final-fatal "a pass line after a fatal message fails" -body {
    block_tb::verdict 0 "\[5\] %Fatal: c.sv:9: Assertion failed in t.checks: end: short\nblock-tb: passed, all\n"
} -returnCodes error -result {end: short}

test block-tb-verdict-status "status 1 with a pass line fails" -body {
    block_tb::verdict 1 "block-tb: passed, all\n"
} -returnCodes error -result {exit status 1 and no message}

test block-tb-verdict-crash "a run that could not start fails" -body {
    block_tb::verdict -1 "block-tb: could not run: no such file\n"
} -returnCodes error -result {block-tb: could not run: no such file}

test block-tb-tie-verdict-pass "a tie run that stops with its outcome passes" -body {
    block_tb::tie_verdict 1 "\[20\] %Fatal: c.sv:9: Assertion failed in t: tie at 20.000 ns: both grants rose\n" \
        "both grants rose"
} -result {tie at 20.000 ns: both grants rose}

test block-tb-tie-verdict-other "a tie run that stops on another outcome fails" -body {
    block_tb::tie_verdict 1 "\[20\] %Fatal: c.sv:9: Assertion failed in t: tie at 20.000 ns: both grants rose\n" \
        "both grants stayed low"
} -returnCodes error -result {should stop with "both grants stayed low" at the tie, got: tie at 20.000 ns: both grants rose}

test block-tb-tie-verdict-passed "a tie run that passes fails" -body {
    block_tb::tie_verdict 0 "block-tb: passed, all\n" "both grants rose"
} -returnCodes error -result {should stop with "both grants rose" at the tie, got: exit status 0 and no message}

test block-tb-no-verilator "a Verilator that is not there fails the build" -body {
    set saved [expr {[info exists ::env(VERILATOR)] ? $::env(VERILATOR) : ""}]
    set ::env(VERILATOR) [file join $root build tests no_verilator]
    set status [catch {block_tb::build} message]
    if {$saved eq ""} {
        unset ::env(VERILATOR)
    } else {
        set ::env(VERILATOR) $saved
    }
    list $status [string match "*no_verilator is not on PATH" $message]
} -result {1 1}

cleanupTests
