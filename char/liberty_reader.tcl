namespace eval edra::liberty {}

# parse

# A Liberty file becomes a list of statements, each a dict with kind (group, simple or
# complex), name, arguments, value and, for a group, its body. Comments and line
# continuations go before tokenising. Any token that fits no statement is an error
# naming the file and line, so a damaged library never reads as a shorter one.
proc edra::liberty::read_file {path} {
    if {![file exists $path]} {
        error "liberty: $path: no such file"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {[string trim $text] eq ""} {
        error "liberty: $path: empty file"
    }
    return [parse $text $path]
}

# The body of the one library group a file holds.
proc edra::liberty::library_body {path} {
    set libraries [groups [read_file $path] library]
    if {[llength $libraries] != 1} {
        error "liberty: $path holds [llength $libraries] libraries"
    }
    return [dict get [lindex $libraries 0] body]
}

proc edra::liberty::parse {text {source liberty}} {
    regsub -all {/\*.*?\*/} $text { } text
    regsub -all {\\\n} $text { } text

    set tokens {}
    set line 1
    set position 0
    set pattern {\A(?:(\s+)|("(?:[^"\\]|\\.)*")|([(){}:;,])|([^\s(){}:;,"]+))}
    while {$position < [string length $text]} {
        set rest [string range $text $position end]
        if {![regexp $pattern $rest match space quoted punctuation word]} {
            error "liberty: $source:$line: unreadable text '[string range $rest 0 20]'"
        }
        if {$space eq ""} {
            if {$quoted ne ""} {
                lappend tokens [list string [string range $quoted 1 end-1] $line]
            } elseif {$punctuation ne ""} {
                lappend tokens [list $punctuation $punctuation $line]
            } else {
                lappend tokens [list word $word $line]
            }
        }
        incr line [regexp -all {\n} $match]
        incr position [string length $match]
    }

    set index 0
    set statements [parse_body $tokens index $source]
    if {$index < [llength $tokens]} {
        error "liberty: $source:[lindex $tokens $index 2]: unmatched '\}'"
    }
    return $statements
}

proc edra::liberty::parse_body {tokens indexName source} {
    upvar 1 $indexName index
    set statements {}
    while {$index < [llength $tokens]} {
        lassign [lindex $tokens $index] kind name line
        set start $line
        if {$kind eq "\}"} {
            return $statements
        }
        if {$kind ni {word string}} {
            error "liberty: $source:$line: expected a name, found '$name'"
        }
        incr index
        lassign [lindex $tokens $index] next value

        # simple attribute
        if {$next eq ":"} {
            incr index
            set words {}
            while {1} {
                lassign [lindex $tokens $index] kind value line
                if {$kind eq ";"} {
                    incr index
                    break
                }
                if {$kind ni {word string}} {
                    error "liberty: $source:$start: attribute $name ends without ';'"
                }
                lappend words $value
                incr index
            }
            if {[llength $words] != 1} {
                error "liberty: $source:$start: attribute $name has [llength $words] values"
            }
            lappend statements [dict create kind simple name $name value [lindex $words 0]]
            continue
        }

        # group or complex attribute
        if {$next ne "("} {
            error "liberty: $source:$line: expected ':' or '(' after $name"
        }
        incr index
        set arguments {}
        while {1} {
            lassign [lindex $tokens $index] kind value line
            if {$kind eq ")"} {
                incr index
                break
            }
            if {$kind eq ","} {
                incr index
                continue
            }
            if {$kind ni {word string}} {
                error "liberty: $source:$line: unfinished arguments of $name"
            }
            lappend arguments $value
            incr index
        }
        lassign [lindex $tokens $index] kind value line
        if {$kind eq ";"} {
            incr index
            lappend statements [dict create kind complex name $name arguments $arguments]
        } elseif {$kind eq "\{"} {
            incr index
            set body [parse_body $tokens index $source]
            lassign [lindex $tokens $index] kind value line
            if {$kind ne "\}"} {
                error "liberty: $source: group $name ([join $arguments ,]) is not closed"
            }
            incr index
            lappend statements [dict create kind group name $name arguments $arguments body $body]
        } else {
            # A complex attribute may end at the line without ';', as the kit's files show.
            lappend statements [dict create kind complex name $name arguments $arguments]
        }
    }
    return $statements
}

# lookup

proc edra::liberty::groups {statements name} {
    set found {}
    foreach statement $statements {
        if {[dict get $statement kind] eq "group" && [dict get $statement name] eq $name} {
            lappend found $statement
        }
    }
    return $found
}

proc edra::liberty::group {statements name argument} {
    foreach statement [groups $statements $name] {
        if {[lindex [dict get $statement arguments] 0] eq $argument} {
            return $statement
        }
    }
    error "liberty: no $name ($argument)"
}

proc edra::liberty::attribute {statements name {default {}}} {
    foreach statement $statements {
        if {[dict get $statement kind] eq "simple" && [dict get $statement name] eq $name} {
            return [dict get $statement value]
        }
    }
    if {[llength [info level 0]] == 4} {
        return $default
    }
    error "liberty: no attribute $name"
}

proc edra::liberty::complex {statements name} {
    foreach statement $statements {
        if {[dict get $statement kind] eq "complex" && [dict get $statement name] eq $name} {
            return [dict get $statement arguments]
        }
    }
    error "liberty: no $name"
}

proc edra::liberty::numbers {text what} {
    set values {}
    foreach item [split $text ,] {
        set item [string trim $item]
        if {![string is double -strict $item]} {
            error "liberty: $what: '$item' is not a number"
        }
        lappend values [expr {double($item)}]
    }
    return $values
}

# tables

# A table comes back as a dict of slews, loads and rows (one row per slew), whatever
# order its template gives the two variables in.
proc edra::liberty::table {library statement what} {
    set template [lindex [dict get $statement arguments] 0]
    set body [dict get $statement body]
    set variables {}
    foreach kind {lu_table_template power_lut_template} {
        foreach candidate [groups $library $kind] {
            if {[lindex [dict get $candidate arguments] 0] eq $template} {
                set template_body [dict get $candidate body]
                foreach key {variable_1 variable_2} {
                    lappend variables [attribute $template_body $key]
                }
            }
        }
    }
    if {![llength $variables]} {
        error "liberty: $what: no template $template"
    }

    set first [numbers [lindex [complex $body index_1] 0] "$what index_1"]
    set second [numbers [lindex [complex $body index_2] 0] "$what index_2"]
    set rows {}
    foreach row [complex $body values] {
        set row [numbers $row "$what values"]
        if {[llength $row] != [llength $second]} {
            error "liberty: $what: a row of [llength $row] values against [llength $second] index_2 points"
        }
        lappend rows $row
    }
    if {[llength $rows] != [llength $first]} {
        error "liberty: $what: [llength $rows] rows against [llength $first] index_1 points"
    }

    set variables [string map {input_transition_time input_net_transition} $variables]
    switch -- $variables {
        {input_net_transition total_output_net_capacitance} {
            return [dict create slews $first loads $second rows $rows]
        }
        {total_output_net_capacitance input_net_transition} {
            set turned {}
            for {set column 0} {$column < [llength $second]} {incr column} {
                set row {}
                foreach values $rows {
                    lappend row [lindex $values $column]
                }
                lappend turned $row
            }
            return [dict create slews $second loads $first rows $turned]
        }
        default {
            error "liberty: $what: template $template has variables $variables"
        }
    }
}

proc edra::liberty::bracket {points value what} {
    set count [llength $points]
    if {$count < 2} {
        error "liberty: $what: fewer than two index points"
    }
    if {$value < [lindex $points 0] || $value > [lindex $points end]} {
        error "liberty: $what: $value lies outside the index [lindex $points 0] to [lindex $points end]"
    }
    for {set low 0} {$low < $count - 2} {incr low} {
        if {$value <= [lindex $points [expr {$low + 1}]]} {
            break
        }
    }
    set x0 [lindex $points $low]
    set x1 [lindex $points [expr {$low + 1}]]
    if {$x1 <= $x0} {
        error "liberty: $what: index points do not rise"
    }
    return [list $low [expr {($value - $x0) / ($x1 - $x0)}]]
}

# Bilinear, as OpenSTA reads a table between its points.
proc edra::liberty::lookup {table slew load what} {
    lassign [bracket [dict get $table slews] $slew "$what slew"] row u
    lassign [bracket [dict get $table loads] $load "$what load"] column v
    set rows [dict get $table rows]
    set a [lindex $rows $row $column]
    set b [lindex $rows $row [expr {$column + 1}]]
    set c [lindex $rows [expr {$row + 1}] $column]
    set d [lindex $rows [expr {$row + 1}] [expr {$column + 1}]]
    return [expr {(1 - $u) * (1 - $v) * $a + (1 - $u) * $v * $b + $u * (1 - $v) * $c + $u * $v * $d}]
}

proc edra::liberty::range {table} {
    set values [concat {*}[dict get $table rows]]
    return [list [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
}
