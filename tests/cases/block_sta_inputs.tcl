namespace eval block_sta {}

proc block_sta::read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc block_sta::write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# SPEF nets

# The SPEF names each net by its index in the name map, so a net's section is found
# through the map.
proc block_sta::net_section {spef net} {
    if {![regexp -line "^\\*(\\d+) $net\$" $spef -> index]} {
        error "block_sta: the SPEF's name map has no net $net"
    }
    set start [string first "*D_NET *$index " $spef]
    if {$start < 0} {
        error "block_sta: the SPEF has no *D_NET for $net"
    }
    set stop [string first "*END\n" $spef $start]
    if {$stop < 0} {
        error "block_sta: the *D_NET of $net has no *END"
    }
    return [list $start [expr {$stop + [string length "*END\n"]}]]
}

proc block_sta::drop_net {spef net} {
    lassign [net_section $spef $net] start stop
    string replace $spef $start [expr {$stop - 1}] {}
}

proc block_sta::first_capacitance {spef net} {
    lassign [net_section $spef $net] start stop
    set cap [string first "*CAP\n" $spef $start]
    if {$cap < 0 || $cap > $stop} {
        error "block_sta: the *D_NET of $net has no *CAP"
    }
    set line_start [expr {$cap + [string length "*CAP\n"]}]
    set line_stop [string first \n $spef $line_start]
    return [list $line_start $line_stop]
}

# cut just after the net's first capacitance, so the file ends inside the net
proc block_sta::cut_inside {spef net} {
    lassign [first_capacitance $spef $net] line_start line_stop
    string range $spef 0 $line_stop
}

# the net's first capacitance written with a decimal comma
proc block_sta::garble {spef net} {
    lassign [first_capacitance $spef $net] line_start line_stop
    set line [string range $spef $line_start [expr {$line_stop - 1}]]
    set garbled [string map {. ,} $line]
    if {$garbled eq $line} {
        error "block_sta: no decimal point in '$line'"
    }
    string replace $spef $line_start [expr {$line_stop - 1}] $garbled
}

# every line of the net that names node, leaving the rest of the net
proc block_sta::drop_node {spef net node} {
    lassign [net_section $spef $net] start stop
    set section [string range $spef $start [expr {$stop - 1}]]
    set lines {}
    foreach line [split $section \n] {
        if {[string match {\*D_NET *} $line] || $node ni [split $line]} {
            lappend lines $line
        }
    }
    if {[llength $lines] == [llength [split $section \n]]} {
        error "block_sta: the *D_NET of $net does not name $node"
    }
    string replace $spef $start [expr {$stop - 1}] [join $lines \n]
}

# every capacitance of the net and its total multiplied by factor
proc block_sta::scale_net {spef net factor} {
    lassign [net_section $spef $net] start stop
    set section [string range $spef $start [expr {$stop - 1}]]
    set lines {}
    set in_cap 0
    set scaled 0
    foreach line [split $section \n] {
        if {[regexp {^\*D_NET (\S+) (\S+)$} $line -> name total]} {
            set line "*D_NET $name [expr {$total * $factor}]"
        } elseif {[string match {\**} $line]} {
            set in_cap [expr {$line eq "*CAP"}]
        } elseif {$in_cap && [regexp {^(.*) (\S+)$} $line -> head value]} {
            set line "$head [expr {$value * $factor}]"
            incr scaled
        }
        lappend lines $line
    }
    if {!$scaled} {
        error "block_sta: the *D_NET of $net has no capacitance to scale"
    }
    string replace $spef $start [expr {$stop - 1}] [join $lines \n]
}

# netlist

proc block_sta::drop_instance {verilog instance} {
    if {![regexp -indices "\n\\s*edra_\\w+ $instance \\(\[^;\]*\\);" $verilog span]} {
        error "block_sta: the netlist has no instance $instance"
    }
    string replace $verilog {*}$span {}
}

# SDC

# The block's SDC with its one bound replaced and any lines added after it.
proc block_sta::sdc {sdc bound {extra {}}} {
    set count [regsub -line {^set port_delay \S+$} $sdc "set port_delay $bound" sdc]
    if {$count != 1} {
        error "block_sta: the SDC sets port_delay $count times"
    }
    return "$sdc[join $extra \n]\n"
}
