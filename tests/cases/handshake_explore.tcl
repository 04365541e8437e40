namespace eval handshake {
    variable compiled 0

    # Targets are expressions over pins, and the mutex's two grants are one element whose
    # choice between two waiting requests may disable the other grant.
    variable cells {
        edra_inv_1 {inputs A targets {Y {!<A>}}}
        edra_c2_1 {inputs {A B} targets {Y {<A> == <B> ? <A> : <Y>}}}
        edra_c2r_1 {inputs {A B RESET_B} targets {Y {!<RESET_B> ? 0 : (<A> == <B> ? <A> : <Y>)}}}
        edra_ac2_1 {inputs {A B} targets {Y {<A> || (<B> && <Y>)}}}
        edra_mutex_1 {
            inputs {R1 R2}
            targets {G1 {!<R1> ? 0 : (<G2> ? <G1> : 1)} G2 {!<R2> ? 0 : (<G1> ? <G2> : 1)}}
            choice {G1 G2}
        }
        delay_inverter {inputs A targets {Y {!<A>}}}
        delay_buffer {inputs A targets {Y {<A>}}}
    }
}

# compile

# A model is a dict of inputs, nets that no gate drives and that hold their value, and of
# instances, each a name, a cell and a dict of pin to net. A state is an integer with one
# bit per net, which keeps a visited set of some ten thousand states quick in Tcl.
proc handshake::compile {model} {
    variable cells
    variable compiled

    set inputs [dict get $model inputs]
    set instances [dict get $model instances]

    # nets in order, inputs first
    set nets {}
    set driver {}
    foreach net $inputs {
        if {[dict exists $driver $net]} {
            error "handshake: input $net is listed twice"
        }
        dict set driver $net input
        lappend nets $net
    }
    foreach instance $instances {
        lassign $instance name cell pins
        if {![dict exists $cells $cell]} {
            error "handshake: $name has unknown cell $cell"
        }
        set outputs [dict keys [dict get $cells $cell targets]]
        set expected [lsort [concat [dict get $cells $cell inputs] $outputs]]
        if {[lsort [dict keys $pins]] ne $expected} {
            error "handshake: $name ($cell) has pins [lsort [dict keys $pins]], not $expected"
        }
        foreach pin $outputs {
            set net [dict get $pins $pin]
            if {[dict exists $driver $net]} {
                error "handshake: $net is driven by both [dict get $driver $net] and $name"
            }
            dict set driver $net $name
            lappend nets $net
        }
    }
    if {[llength $nets] > 60} {
        error "handshake: [llength $nets] nets do not fit the state encoding"
    }
    set index {}
    foreach net $nets {
        dict set index $net [dict size $index]
    }

    # one expression for every gate's excitation
    set terms {}
    set allowed [lrepeat [llength $nets] 0]
    foreach instance $instances {
        lassign $instance name cell pins
        set map {}
        dict for {pin net} $pins {
            if {![dict exists $index $net]} {
                error "handshake: $name.$pin reads unknown signal $net"
            }
            lappend map <$pin> "((\$s >> [dict get $index $net]) & 1)"
        }
        dict for {pin target} [dict get $cells $cell targets] {
            set bit [dict get $index [dict get $pins $pin]]
            lappend terms "(([string map $map $target]) != ((\$s >> $bit) & 1)) << $bit"
        }
        if {[dict exists $cells $cell choice]} {
            lassign [lmap pin [dict get $cells $cell choice] {
                dict get $index [dict get $pins $pin]
            }] first second
            lset allowed $first [expr {1 << $second}]
            lset allowed $second [expr {1 << $first}]
        }
    }
    set excite ::handshake::excite[incr compiled]
    proc $excite {s} "expr {[join $terms { | }]}"

    dict create nets $nets index $index inputs $inputs excite $excite allowed $allowed
}

# states

# Nets left out are 0, and a name the model lacks is an error rather than a quiet 0.
proc handshake::state {compiled values} {
    set s 0
    dict for {net value} $values {
        set s [handshake::set_net $compiled $s $net $value]
    }
    return $s
}

proc handshake::set_net {compiled s net value} {
    if {![dict exists $compiled index $net]} {
        error "handshake: unknown signal $net"
    }
    set bit [expr {1 << [dict get $compiled index $net]}]
    expr {$value ? $s | $bit : $s & ~$bit}
}

proc handshake::net {compiled s net} {
    if {![dict exists $compiled index $net]} {
        error "handshake: unknown signal $net"
    }
    expr {($s >> [dict get $compiled index $net]) & 1}
}

proc handshake::mask {compiled names} {
    set mask 0
    foreach net $names {
        handshake::net $compiled 0 $net
        set mask [expr {$mask | (1 << [dict get $compiled index $net])}]
    }
    return $mask
}

proc handshake::describe {compiled s {names {}}} {
    if {![llength $names]} {
        set names [dict get $compiled nets]
    }
    set words {}
    foreach net $names {
        lappend words $net [handshake::net $compiled $s $net]
    }
    return $words
}

proc handshake::names {compiled mask} {
    set names {}
    foreach net [dict get $compiled nets] {
        if {$mask >> [dict get $compiled index $net] & 1} {
            lappend names $net
        }
    }
    return $names
}

# exploration

# Every order in which excited gates fire, one at a time, from each start, depth first so
# that a cycle shows as an edge back into the path. A hazard is a gate excited in one state
# and no longer excited after another gate fires, apart from a mutex's own choice.
proc handshake::explore {compiled starts} {
    set excite [dict get $compiled excite]
    set allowed [dict get $compiled allowed]
    set width [llength [dict get $compiled nets]]
    set count 0
    set stuck {}
    set hazards {}
    set rises 0
    set cyclic 0
    array set color {}
    array set masks {}

    foreach start $starts {
        if {[info exists color($start)]} {
            continue
        }
        set color($start) 1
        set stack [list $start]
        set pending($start) {}
        set visit $start
        while {1} {
            if {$visit ne ""} {
                incr count
                if {![info exists masks($visit)]} {
                    set masks($visit) [$excite $visit]
                }
                set mask $masks($visit)
                if {$mask == 0} {
                    lappend stuck $visit
                }
                set successors {}
                for {set bit 0} {$bit < $width} {incr bit} {
                    if {!($mask >> $bit & 1)} {
                        continue
                    }
                    set next [expr {$visit ^ (1 << $bit)}]
                    if {![info exists masks($next)]} {
                        set masks($next) [$excite $next]
                    }
                    set lost [expr {$mask & ~(1 << $bit) & ~$masks($next) & ~[lindex $allowed $bit]}]
                    if {$lost} {
                        lappend hazards [list $visit $bit $lost]
                    }
                    if {!($visit >> $bit & 1)} {
                        set rises [expr {$rises | (1 << $bit)}]
                    }
                    lappend successors $next
                }
                set pending($visit) $successors
                set visit ""
            }
            if {![llength $stack]} {
                break
            }
            set top [lindex $stack end]
            if {[llength $pending($top)]} {
                set next [lindex $pending($top) 0]
                set pending($top) [lrange $pending($top) 1 end]
                if {![info exists color($next)]} {
                    set color($next) 1
                    lappend stack $next
                    set visit $next
                } elseif {$color($next) == 1} {
                    set cyclic 1
                }
            } else {
                set color($top) 2
                unset pending($top)
                set stack [lreplace $stack[set stack {}] end end]
            }
        }
    }
    dict create count $count states [array names color] stuck $stuck hazards $hazards \
        rises $rises cyclic $cyclic
}

# Hazards as the gate that lost its excitation and the gate whose firing took it.
proc handshake::hazard_names {compiled hazards} {
    set nets [dict get $compiled nets]
    set pairs {}
    foreach hazard $hazards {
        lassign $hazard s bit lost
        foreach net [handshake::names $compiled $lost] {
            lappend pairs [list $net [lindex $nets $bit]]
        }
    }
    lsort -unique $pairs
}

# fixed order

# Sweeps the gates in model order and fires each one excited when its turn comes, for a
# given count of firings or until nothing is excited. Returns every state passed.
proc handshake::sweep {compiled start firings} {
    set excite [dict get $compiled excite]
    set width [llength [dict get $compiled nets]]
    set s $start
    set trace [list $s]
    set fired 0
    while {$fired < $firings} {
        set moved 0
        for {set bit 0} {$bit < $width && $fired < $firings} {incr bit} {
            if {[$excite $s] >> $bit & 1} {
                set s [expr {$s ^ (1 << $bit)}]
                lappend trace $s
                incr fired
                set moved 1
            }
        }
        if {!$moved} {
            break
        }
    }
    return $trace
}

proc handshake::falls {compiled trace net} {
    set bit [dict get $compiled index $net]
    set count 0
    set last [lindex $trace 0]
    foreach s [lrange $trace 1 end] {
        if {($last >> $bit & 1) && !($s >> $bit & 1)} {
            incr count
        }
        set last $s
    }
    return $count
}
