set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root char liberty_reader.tcl]
source [file join $root char model.tcl]

namespace eval edra::verilog {
    # Every specify delay is read off the typical Liberty at this input slew and load.
    variable slew_ns 0.05
    variable load_pf 0.01
}

# cell descriptions

proc edra::verilog::description {root name} {
    set path [file join $root cells $name cell.tcl]
    if {[catch {char::read_cell $path} cell]} {
        error "verilog: $name: $cell"
    }
    if {[dict get $cell name] ne $name} {
        error "verilog: $name: $path describes [dict get $cell name]"
    }
    return $cell
}

# expressions

# A Liberty function, read by the characteriser's parser, as a Verilog expression over the
# cell's own names.
proc edra::verilog::expression {text names what} {
    if {[catch {char::parse_function $text} tree]} {
        error "verilog: $what: $tree"
    }
    return [verilog_text $tree $names $what]
}

proc edra::verilog::verilog_text {tree names what} {
    lassign $tree kind first second
    switch -- $kind {
        constant {return "1'b$first"}
        name {
            if {$first ni $names} {
                error "verilog: $what: '$first' is no pin or internal node"
            }
            return $first
        }
        not {return "~[verilog_text $first $names $what]"}
        and - or - xor {
            set operator [dict get {and & or | xor ^} $kind]
            return "([verilog_text $first $names $what] $operator [verilog_text $second $names $what])"
        }
    }
}

# statetable

proc edra::verilog::level_term {name level what} {
    switch -- $level {
        L {return "!$name"}
        H {return $name}
        - {return {}}
        default {error "verilog: $what: level '$level' where L, H or - belongs"}
    }
}

proc edra::verilog::check_rows {table what} {
    set inputs [dict get $table inputs]
    set internal [dict get $table internal]
    set width [expr {[llength $inputs] + 2 * [llength $internal]}]
    set condition_width [expr {[llength $inputs] + [llength $internal]}]
    set rows [dict get $table rows]
    foreach row $rows {
        if {[llength $row] != $width} {
            error "verilog: $what: statetable row '$row' has [llength $row] entries, not $width"
        }
        foreach level [lrange $row $condition_width end] {
            if {$level ni {L H N X}} {
                error "verilog: $what: next state '$level' in row '$row'"
            }
        }
    }

    # Rows that could both match would leave the next state to their order.
    for {set i 0} {$i < [llength $rows]} {incr i} {
        for {set j [expr {$i + 1}]} {$j < [llength $rows]} {incr j} {
            set overlap 1
            foreach a [lrange [lindex $rows $i] 0 $condition_width-1] \
                    b [lrange [lindex $rows $j] 0 $condition_width-1] {
                if {$a ne "-" && $b ne "-" && $a ne $b} {
                    set overlap 0
                    break
                }
            }
            if {$overlap} {
                error "verilog: $what: statetable rows '[lindex $rows $i]' and '[lindex $rows $j]' overlap"
            }
        }
    }
}

# The state the cell takes with every input low, where a row fixes it whatever it held.
proc edra::verilog::power_up {table} {
    set inputs [dict get $table inputs]
    set internal [dict get $table internal]
    set count [llength $inputs]
    foreach row [dict get $table rows] {
        set levels [lrange $row 0 $count-1]
        set current [lrange $row $count [expr {$count + [llength $internal] - 1}]]
        set next [lrange $row [expr {$count + [llength $internal]}] end]
        if {[lsearch -not -inline -all $levels {[L-]}] eq ""
                && [lsearch -not -inline -all $current -] eq ""
                && [lsearch -inline -all $next {[NX]}] eq ""} {
            return $next
        }
    }
    return {}
}

proc edra::verilog::state_block {table what} {
    check_rows $table $what
    set inputs [dict get $table inputs]
    set internal [dict get $table internal]
    set count [llength $inputs]
    set lines {}

    set start [power_up $table]
    foreach node $internal level $start {
        if {$level ne ""} {
            lappend lines "    initial $node = 1'b[expr {$level eq {H} ? 1 : 0}];"
        }
    }
    if {[llength $start]} {
        lappend lines ""
    }

    lappend lines "    always @([join $inputs { or }]) begin"
    set keyword if
    foreach row [dict get $table rows] {
        set next [lrange $row [expr {$count + [llength $internal]}] end]
        if {[lsearch -not -inline -all $next N] eq ""} {
            continue
        }
        set terms {}
        foreach name [concat $inputs $internal] level [lrange $row 0 [expr {$count + [llength $internal] - 1}]] {
            set term [level_term $name $level $what]
            if {$term ne ""} {
                lappend terms $term
            }
        }
        set condition [expr {[llength $terms] ? [join $terms { && }] : "1'b1"}]
        set assignments {}
        foreach node $internal level $next {
            switch -- $level {
                L {lappend assignments "$node = 1'b0;"}
                H {lappend assignments "$node = 1'b1;"}
                X {lappend assignments "$node = 1'bx;"}
            }
        }
        lappend lines "        $keyword ($condition) begin"
        foreach assignment $assignments {
            lappend lines "            $assignment"
        }
        lappend lines "        end"
        set keyword "else if"
    }
    lappend lines "    end"
    return $lines
}

# specify

proc edra::verilog::arc_delays {library cell_group pin what} {
    variable slew_ns
    variable load_pf
    set delays {}
    set pin_group [edra::liberty::group [dict get $cell_group body] pin $pin]
    foreach timing [edra::liberty::groups [dict get $pin_group body] timing] {
        set body [dict get $timing body]
        set related [string trim [edra::liberty::attribute $body related_pin]]
        foreach edge {rise fall} {
            foreach statement [edra::liberty::groups $body cell_$edge] {
                set table [edra::liberty::table $library $statement "$what $related to $pin cell_$edge"]
                set value [edra::liberty::lookup $table $slew_ns $load_pf "$what $related to $pin cell_$edge"]
                if {![dict exists $delays $related $edge] || $value > [dict get $delays $related $edge]} {
                    dict set delays $related $edge $value
                }
            }
        }
    }
    return $delays
}

proc edra::verilog::specify_block {delays inputs output what} {
    set lines {}
    foreach input $inputs {
        if {![dict exists $delays $input]} {
            continue
        }
        set edges [dict get $delays $input]
        if {![dict exists $edges rise] && ![dict exists $edges fall]} {
            error "verilog: $what: $input to $output has no delay"
        }

        # An output that this input moves one way only takes that delay for both edges.
        set rise [expr {[dict exists $edges rise] ? [dict get $edges rise] : [dict get $edges fall]}]
        set fall [expr {[dict exists $edges fall] ? [dict get $edges fall] : [dict get $edges rise]}]
        lappend lines [format "        (%s => %s) = (%.3f, %.3f);" $input $output $rise $fall]
    }
    return $lines
}

# module

proc edra::verilog::module_text {library cell_group cell source} {
    variable slew_ns
    variable load_pf
    set name [dict get $cell name]
    set inputs [char::pins $cell input]
    set outputs [char::pins $cell output]
    set internal {}
    if {[dict exists $cell statetable]} {
        set internal [dict get $cell statetable internal]
        if {[dict get $cell statetable inputs] ne $inputs} {
            error "verilog: $name: statetable inputs [dict get $cell statetable inputs] are not the input pins $inputs"
        }
    }

    set lines {}
    lappend lines [format "// Generated by char/verilog.tcl from %s, delays at input slew %.3f ns and load %.3f pF; do not edit." \
        $source $slew_ns $load_pf]
    lappend lines "`timescale 1ns / 1ps"
    lappend lines ""
    lappend lines "`celldefine"
    lappend lines "module $name ([join [concat $inputs $outputs] {, }]);"
    foreach pin $inputs {
        lappend lines "    input $pin;"
    }
    foreach pin $outputs {
        lappend lines "    output $pin;"
    }
    lappend lines "    supply1 VPWR;"
    lappend lines "    supply0 VGND;"
    lappend lines "    supply1 VPB;"
    lappend lines "    supply0 VNB;"
    foreach node $internal {
        lappend lines "    reg $node;"
    }

    if {[llength $internal]} {
        lappend lines ""
        lappend lines {*}[state_block [dict get $cell statetable] $name]
    }
    if {[llength $outputs]} {
        lappend lines ""
    }
    foreach pin $outputs {
        if {![dict exists $cell pin $pin function]} {
            error "verilog: $name: output $pin has no function"
        }
        set function [expression [dict get $cell pin $pin function] [concat $inputs $internal] "$name $pin"]
        lappend lines "    assign $pin = $function;"
    }

    foreach pin $outputs {
        set delays [arc_delays $library $cell_group $pin $name]
        set paths [specify_block $delays $inputs $pin $name]
        if {![llength $paths]} {
            error "verilog: $name: no timing arc ends at $pin in $source"
        }
        if {$pin eq [lindex $outputs 0]} {
            lappend lines ""
            lappend lines "    specify"
        }
        lappend lines {*}$paths
        if {$pin eq [lindex $outputs end]} {
            lappend lines "    endspecify"
        }
    }
    lappend lines "endmodule"
    lappend lines "`endcelldefine"
    return [join $lines \n]\n
}

proc edra::verilog::write_all {root liberty_path folder} {
    set library [edra::liberty::library_body $liberty_path]
    set cells [edra::liberty::groups $library cell]
    if {![llength $cells]} {
        error "verilog: $liberty_path has no cells"
    }
    file mkdir $folder
    set written {}
    foreach cell_group $cells {
        set name [lindex [dict get $cell_group arguments] 0]
        set cell [description $root $name]
        set text [module_text $library $cell_group $cell [file tail $liberty_path]]
        set path [file join $folder $name.v]
        set handle [open $path w]
        puts -nonewline $handle $text
        close $handle
        lappend written $path
    }
    return $written
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh char/verilog.tcl LIBERTY OUTPUT_FOLDER"
        exit 2
    }
    lassign $argv liberty_path folder
    if {[catch {edra::verilog::write_all $root $liberty_path $folder} written]} {
        puts stderr $written
        exit 1
    }
    puts "verilog: [llength $written] models in $folder"
}
