package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests cases handshake_loop.tcl]

# Every order in which excited signals may fire, one at a time, from the start state.
# Returns the reachable states and those in which nothing is excited.
proc explore {next start} {
    set seen [dict create $start 1]
    set queue [list $start]
    set stuck {}
    while {[llength $queue]} {
        set queue [lassign $queue state]
        set target [$next $state]
        set moves 0
        dict for {name value} $target {
            if {$value != [dict get $state $name]} {
                incr moves
                set successor [dict replace $state $name $value]
                if {![dict exists $seen $successor]} {
                    dict set seen $successor 1
                    lappend queue $successor
                }
            }
        }
        if {$moves == 0} {
            lappend stuck $state
        }
    }
    list [dict keys $seen] $stuck
}

# Longest run of client requests that one fixed firing order reaches, by count.
proc cycles {next start steps} {
    set state $start
    set rises 0
    for {set step 0} {$step < $steps} {incr step} {
        set target [$next $state]
        set fired 0
        foreach name {ack second first grant request hold req} {
            if {[dict get $target $name] != [dict get $state $name]} {
                if {$name eq "req" && [dict get $target req]} {
                    incr rises
                }
                dict set state $name [dict get $target $name]
                set fired 1
                break
            }
        }
        if {!$fired} {
            break
        }
    }
    return $rises
}

test handshake-plan-deadlocks "with B on the first stage the loop stops after one token" -body {
    lassign [explore next_plan $loop_start] states stuck
    lsort -unique $stuck
} -result {{req 0 request 1 grant 1 first 1 second 1 ack 1 hold 1}}

test handshake-fixed-no-deadlock "with B on the inverse of the second stage no state is stuck" -body {
    lassign [explore next_fixed $loop_start] states stuck
    llength $stuck
} -result 0

test handshake-fixed-cycles "the fixed loop completes 200 client requests" -body {
    expr {[cycles next_fixed $loop_start 5000] >= 200}
} -result 1

test handshake-plan-cycles "the plan's loop completes one request and stops" -body {
    cycles next_plan $loop_start 5000
} -result 1

cleanupTests
