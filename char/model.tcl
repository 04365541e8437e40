namespace eval char {}

# cell description

proc char::read_cell {path} {
    if {![file readable $path]} {
        error "$path: no cell description"
    }
    set cell {}
    if {[catch {source $path} message]} {
        error "$path: $message"
    }
    foreach key {name sites ports} {
        if {![dict exists $cell $key]} {
            error "$path: no $key"
        }
    }
    return $cell
}

proc char::pins {cell direction} {
    set found {}
    foreach port [dict get $cell ports] {
        if {[dict exists $cell pin $port direction] && [dict get $cell pin $port direction] eq $direction} {
            lappend found $port
        }
    }
    return $found
}

proc char::supplies {cell} {
    set found {}
    foreach port [dict get $cell ports] {
        if {[dict exists $cell pin $port]} {
            continue
        }
        switch -- $port {
            VPWR - VPB {dict set found $port power}
            VGND - VNB {dict set found $port ground}
            default {error "[dict get $cell name]: port $port is neither a pin nor a supply"}
        }
    }
    return $found
}

# Liberty function expressions

proc char::tokens {text} {
    set found {}
    set at 0
    set length [string length $text]
    while {$at < $length} {
        set rest [string range $text $at end]
        if {[regexp {^\s+} $rest space]} {
            incr at [string length $space]
        } elseif {[regexp {^[A-Za-z_][A-Za-z0-9_]*} $rest word]} {
            lappend found $word
            incr at [string length $word]
        } elseif {[regexp {^[01!'&*|+^()]} $rest symbol]} {
            lappend found $symbol
            incr at
        } else {
            error "cannot read the function \"$text\" at \"$rest\""
        }
    }
    return $found
}

# The parse returns a tree of {or A B}, {xor A B}, {and A B}, {not A}, {name N} and {constant 0|1}.
proc char::parse_function {text} {
    set tokens [tokens $text]
    set at 0
    set tree [parse_or $tokens at $text]
    if {$at != [llength $tokens]} {
        error "cannot read the function \"$text\" after [lrange $tokens 0 [expr {$at - 1}]]"
    }
    return $tree
}

proc char::parse_or {tokens atName text} {
    upvar 1 $atName at
    set tree [parse_xor $tokens at $text]
    while {[lindex $tokens $at] in {| +}} {
        incr at
        set tree [list or $tree [parse_xor $tokens at $text]]
    }
    return $tree
}

proc char::parse_xor {tokens atName text} {
    upvar 1 $atName at
    set tree [parse_and $tokens at $text]
    while {[lindex $tokens $at] eq "^"} {
        incr at
        set tree [list xor $tree [parse_and $tokens at $text]]
    }
    return $tree
}

# Liberty reads two operands side by side as a product.
proc char::parse_and {tokens atName text} {
    upvar 1 $atName at
    set tree [parse_unary $tokens at $text]
    while {$at < [llength $tokens]} {
        set next [lindex $tokens $at]
        if {$next in {& *}} {
            incr at
        } elseif {$next in {| + ^ )}} {
            break
        }
        set tree [list and $tree [parse_unary $tokens at $text]]
    }
    return $tree
}

proc char::parse_unary {tokens atName text} {
    upvar 1 $atName at
    set token [lindex $tokens $at]
    if {$token eq "!"} {
        incr at
        return [list not [parse_unary $tokens at $text]]
    }
    incr at
    if {$token eq "("} {
        set tree [parse_or $tokens at $text]
        if {[lindex $tokens $at] ne ")"} {
            error "cannot read the function \"$text\": a bracket is not closed"
        }
        incr at
    } elseif {$token in {0 1}} {
        set tree [list constant $token]
    } elseif {[regexp {^[A-Za-z_]} $token]} {
        set tree [list name $token]
    } else {
        error "cannot read the function \"$text\" at \"$token\""
    }
    while {[lindex $tokens $at] eq "'"} {
        incr at
        set tree [list not $tree]
    }
    return $tree
}

# Levels are 0, 1 or x.
proc char::evaluate {tree levels} {
    lassign $tree kind first second
    switch -- $kind {
        constant {return $first}
        name {
            if {![dict exists $levels $first]} {
                error "the function names $first, which is no pin or internal node"
            }
            return [dict get $levels $first]
        }
        not {
            set value [evaluate $first $levels]
            return [expr {$value eq "x" ? "x" : 1 - $value}]
        }
        and - or - xor {
            set a [evaluate $first $levels]
            set b [evaluate $second $levels]
            switch -- $kind {
                and {
                    if {$a eq "0" || $b eq "0"} {return 0}
                    if {$a eq "x" || $b eq "x"} {return x}
                    return 1
                }
                or {
                    if {$a eq "1" || $b eq "1"} {return 1}
                    if {$a eq "x" || $b eq "x"} {return x}
                    return 0
                }
                xor {
                    if {$a eq "x" || $b eq "x"} {return x}
                    return [expr {$a ^ $b}]
                }
            }
        }
    }
}

# statetable

# Each row lists the input levels (L H -), then the current internal levels (L H -), then the
# next internal levels (L H N X).
proc char::statetable {cell} {
    set name [dict get $cell name]
    set table [dict get $cell statetable]
    foreach key {inputs internal rows} {
        if {![dict exists $table $key]} {
            error "$name: the statetable has no $key"
        }
    }
    set inputs [dict get $table inputs]
    set internal [dict get $table internal]
    set width [expr {[llength $inputs] + 2 * [llength $internal]}]
    foreach row [dict get $table rows] {
        if {[llength $row] != $width} {
            error "$name: statetable row {$row} has [llength $row] levels, not $width"
        }
        set current [lrange $row 0 end-[llength $internal]]
        set next [lrange $row end-[expr {[llength $internal] - 1}] end]
        foreach word $current {
            if {$word ni {L H -}} {
                error "$name: statetable row {$row} has $word where L, H or - belongs"
            }
        }
        foreach word $next {
            if {$word ni {L H N X}} {
                error "$name: statetable row {$row} has $word where L, H, N or X belongs"
            }
        }
    }
    return $table
}

# The next internal levels for input levels and current internal levels, from the first row
# that fits. A current level of x fits only a row with - there.
proc char::next_state {cell vector state} {
    set table [dict get $cell statetable]
    set inputs [dict get $table inputs]
    set levels [dict merge $vector $state]
    foreach row [dict get $table rows] {
        set fits 1
        foreach name [concat $inputs [dict get $table internal]] word [lrange $row 0 end-[llength [dict get $table internal]]] {
            set level [dict get $levels $name]
            if {($word eq "L" && $level ne "0") || ($word eq "H" && $level ne "1")} {
                set fits 0
                break
            }
        }
        if {!$fits} {
            continue
        }
        set next {}
        set words [lrange $row end-[expr {[llength [dict get $table internal]] - 1}] end]
        foreach node [dict get $table internal] word $words {
            dict set next $node [dict get {L 0 H 1 N {} X x} $word]
            if {$word eq "N"} {
                dict set next $node [dict get $state $node]
            }
        }
        return $next
    }
    error "[dict get $cell name]: no statetable row fits [levels_text $vector] with [levels_text $state]"
}

proc char::settle {cell vector state} {
    if {![dict exists $cell statetable]} {
        return {}
    }
    for {set round 0} {$round < 8} {incr round} {
        set next [next_state $cell $vector $state]
        if {$next eq $state} {
            return $state
        }
        set state $next
    }
    error "[dict get $cell name]: the statetable does not settle at [levels_text $vector]"
}

proc char::levels_text {levels} {
    set words {}
    dict for {name level} $levels {
        lappend words $name=$level
    }
    return [join $words " "]
}

# states and events

proc char::outputs_of {cell vector state} {
    set levels [dict merge $vector $state]
    set found {}
    foreach pin [pins $cell output] {
        if {![dict exists $cell pin $pin function]} {
            error "[dict get $cell name]: output $pin has no function"
        }
        dict set found $pin [evaluate [parse_function [dict get $cell pin $pin function]] $levels]
    }
    return $found
}

# Every state (input vector and internal levels) reached from power-up by moving one input at
# a time, breadth first, each with the shortest run of vectors to it. Power-up has every input
# low, and the cell's statetable must fix its internal levels there.
proc char::explore {cell} {
    set name [dict get $cell name]
    set inputs [pins $cell input]
    if {[dict exists $cell statetable]} {
        statetable $cell
        if {[dict get $cell statetable inputs] ne $inputs} {
            error "$name: the statetable's inputs [dict get $cell statetable inputs] are not the input pins $inputs"
        }
    }
    set vector {}
    foreach pin $inputs {
        dict set vector $pin 0
    }
    set unknown {}
    if {[dict exists $cell statetable]} {
        foreach node [dict get $cell statetable internal] {
            dict set unknown $node x
        }
    }
    set state [settle $cell $vector $unknown]
    if {"x" in [dict values $state]} {
        error "$name: with every input low the statetable leaves [levels_text $state], so power-up could settle either way"
    }
    set start [list $vector $state]
    set paths [dict create $start [list $vector]]
    set queue [list $start]
    set events {}
    while {[llength $queue]} {
        set queue [lassign $queue here]
        lassign $here vector state
        set before [outputs_of $cell $vector $state]
        foreach pin $inputs {
            set moved $vector
            dict set moved $pin [expr {1 - [dict get $vector $pin]}]
            set after_state [settle $cell $moved $state]
            if {"x" in [dict values $after_state]} {
                continue
            }
            set there [list $moved $after_state]
            set path [concat [dict get $paths $here] [list $moved]]
            if {![dict exists $paths $there]} {
                dict set paths $there $path
                lappend queue $there
            }
            set after [outputs_of $cell $moved $after_state]
            set switched {}
            dict for {output level} $after {
                if {[dict get $before $output] ne $level} {
                    dict set switched $output $level
                }
            }
            lappend events [dict create pin $pin edge [dict get $moved $pin] \
                vector $vector state $state outputs $before \
                after_vector $moved after_state $after_state after_outputs $after \
                switched $switched path $path]
        }
    }
    dict create states [dict keys $paths] paths $paths events $events
}

proc char::edge_name {level} {
    lindex {fall rise} $level
}

# The side state of an event: the levels of the other inputs and the stored levels before it.
proc char::side_text {event} {
    set levels [dict remove [dict get $event vector] [dict get $event pin]]
    set levels [dict merge $levels [dict get $event outputs]]
    return [levels_text $levels]
}

proc char::event_text {event} {
    set text "[dict get $event pin] [edge_name [dict get $event edge]]"
    set moves {}
    dict for {output level} [dict get $event switched] {
        lappend moves "$output [edge_name $level]"
    }
    if {[llength $moves]} {
        append text " to [join $moves {, }]"
    } else {
        append text " with no output moving"
    }
    append text " from [side_text $event]"
}

# Arcs are keyed by output and related input. Each holds, for each output edge, the events
# that make it, which are its side states, and the sense of the input and output edges seen.
proc char::arcs {cell events} {
    set arcs {}
    foreach output [pins $cell output] {
        foreach input [pins $cell input] {
            set edges {}
            set pairs {}
            foreach event $events {
                if {[dict get $event pin] ne $input || ![dict exists $event switched $output]} {
                    continue
                }
                set level [dict get $event switched $output]
                dict lappend edges $level $event
                dict set pairs [expr {$level == [dict get $event edge]}] 1
            }
            if {![dict size $edges]} {
                continue
            }
            if {[dict size $pairs] == 2} {
                set sense non_unate
            } elseif {[dict exists $pairs 1]} {
                set sense positive_unate
            } else {
                set sense negative_unate
            }
            dict set arcs [list $output $input] [dict create output $output input $input sense $sense edges $edges]
        }
    }
    return $arcs
}

# Events that move no output serve only the pin capacitance, and only for an input edge that
# no switching event covers.
proc char::quiet_events {cell events} {
    set covered {}
    foreach event $events {
        if {[dict size [dict get $event switched]]} {
            dict set covered [dict get $event pin],[dict get $event edge] 1
        }
    }
    set found {}
    foreach event $events {
        set key [dict get $event pin],[dict get $event edge]
        if {![dict size [dict get $event switched]] && ![dict exists $covered $key]} {
            dict set covered $key 1
            lappend found $event
        }
    }
    return $found
}

proc char::stores {cell} {
    dict exists $cell statetable
}

# A leakage state's `when` names every input and, for a cell that stores, every output, since
# its outputs show what it holds.
proc char::when_text {cell vector state} {
    set levels $vector
    if {[stores $cell]} {
        set levels [dict merge $levels [outputs_of $cell $vector $state]]
    }
    set words {}
    dict for {name level} $levels {
        lappend words [expr {$level ? $name : "!$name"}]
    }
    if {![llength $words]} {
        return ""
    }
    join $words &
}

# A cell's drive is its drive key, else the number that ends its name.
proc char::drive {cell} {
    if {[dict exists $cell drive]} {
        return [dict get $cell drive]
    }
    if {[regexp {_([0-9]+)$} [dict get $cell name] -> drive]} {
        return $drive
    }
    error "[dict get $cell name]: no drive, and the name ends in no drive number"
}
