# One client's request loop of the handshake block as speed-independent gates.
# The other client stays idle, so the mutex passes the request straight to the grant.
# Signals: req (client), request (edra_ac2_1), grant, first and second (pipeline
# stages), ack (the output channel's consumer), and hold (B of edra_ac2_1 where it has
# a gate of its own).

proc celement {a b y} {
    expr {$a == $b ? $a : $y}
}

# B of edra_ac2_1 on the first stage's output, as the plan drew it
proc next_plan {s} {
    dict with s {}
    dict create \
        req [expr {!$first}] \
        request [expr {$req || ($first && $request)}] \
        grant $request \
        first [celement $grant [expr {!$second}] $first] \
        second [celement $first [expr {!$ack}] $second] \
        ack $second \
        hold $hold
}

# B of edra_ac2_1 on the inverse of the second stage, through a gate of its own
proc next_fixed {s} {
    dict with s {}
    dict create \
        req [expr {!$first}] \
        request [expr {$req || ($hold && $request)}] \
        grant $request \
        first [celement $grant [expr {!$second}] $first] \
        second [celement $first [expr {!$ack}] $second] \
        ack $second \
        hold [expr {!$second}]
}

set loop_start {req 0 request 0 grant 0 first 0 second 0 ack 0 hold 1}
