# The other client stays idle, so the mutex passes the request straight to the grant.

proc celement {a b y} {
    expr {$a == $b ? $a : $y}
}

# b is the B input of edra_ac2_1, and settle the value its own gate drives toward.
# dict with sets a local for each signal, so neither argument may be named like one.
proc next_loop {s b settle} {
    dict with s {}
    dict create \
        req [expr {!$first}] \
        request [expr {$req || ($b && $request)}] \
        grant $request \
        first [celement $grant [expr {!$second}] $first] \
        second [celement $first [expr {!$ack}] $second] \
        ack $second \
        hold $settle
}

# B on the first stage's output, as the plan drew it
proc next_plan {s} {
    next_loop $s [dict get $s first] [dict get $s hold]
}

# B on the inverse of the second stage, through a gate of its own
proc next_fixed {s} {
    next_loop $s [dict get $s hold] [expr {![dict get $s second]}]
}

set loop_start {req 0 request 0 grant 0 first 0 second 0 ack 0 hold 1}
