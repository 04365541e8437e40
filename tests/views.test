package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root char verilog.tcl]
set cases [file join $root tests cases]
set scratch [file join $root build tests views]
file mkdir $scratch

# specify paths

proc specify_paths {path} {
    if {![file exists $path]} {
        error "views: $path: no such file"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {![regexp {module\s+(\w+)} $text -> cell]} {
        error "views: $path: no module"
    }
    set paths {}
    foreach {-> input output rise fall} [regexp -all -inline \
            {\((\w+)\s*=>\s*(\w+)\)\s*=\s*\(\s*([-0-9.eE]+)\s*,\s*([-0-9.eE]+)\s*\)} $text] {
        lappend paths [list $cell $input $output $rise $fall]
    }
    return $paths
}

# OpenSTA's delays

# OpenSTA reads the Liberty with its own parser and interpolates the tables itself, so it
# is a second calculation of each specify value at the same slew and load.
proc sta_delays {liberty paths} {
    global scratch
    if {[auto_execok sta] eq ""} {
        error "views: sta is not on PATH"
    }
    set netlist [open [file join $scratch top.v] w]
    puts $netlist "module top ();"
    set instances {}
    set index 0
    foreach path $paths {
        lassign $path cell input output
        set instance "u$index"
        incr index
        puts $netlist "    wire ${instance}_in, ${instance}_out;"
        puts $netlist "    $cell $instance (.$input\(${instance}_in), .$output\(${instance}_out));"
        lappend instances $instance $path
    }
    puts $netlist "endmodule"
    close $netlist

    set script [open [file join $scratch sta.tcl] w]
    puts $script [list read_liberty $liberty]
    puts $script [list read_verilog [file join $scratch top.v]]
    puts $script "link_design top"
    puts $script "set_load $edra::verilog::load_pf \[get_nets *_out\]"
    foreach {instance path} $instances {
        lassign $path cell input output
        puts $script "set_assigned_transition $edra::verilog::slew_ns \[get_pins $instance/$input\]"
        puts $script [list puts "arc $instance"]
        puts $script [list report_dcalc -from $instance/$input -to $instance/$output -digits 6]
    }
    puts $script exit
    close $script

    set output [exec sta -no_init -exit [file join $scratch sta.tcl] 2>@1]
    set delays {}
    set instance ""
    foreach line [split $output \n] {
        if {[regexp {^arc (\S+)$} $line -> instance]} {
            continue
        }
        if {[regexp {^\w+ ([v^]) -> \w+ ([v^])$} $line -> in_edge out_edge]} {
            set edge [expr {$out_edge eq "^" ? "rise" : "fall"}]
            continue
        }
        if {[regexp {^Delay = ([-0-9.eE]+)$} $line -> value]} {
            if {![dict exists $delays $instance $edge] || $value > [dict get $delays $instance $edge]} {
                dict set delays $instance $edge $value
            }
        }
    }
    set result {}
    foreach {instance path} $instances {
        if {![dict exists $delays $instance]} {
            error "views: OpenSTA gave no delay for [lrange $path 0 2]"
        }
        lappend result $path [dict get $delays $instance]
    }
    return $result
}

# Each specify value must be OpenSTA's delay for that output edge to within half the
# 1 ps that the model is printed to. Where the input moves the output one way only, the
# model gives that delay to both edges.
proc disagreements {liberty verilog_files} {
    set paths {}
    foreach file $verilog_files {
        lappend paths {*}[specify_paths $file]
    }
    if {![llength $paths]} {
        error "views: no specify paths in [llength $verilog_files] models"
    }
    set found {}
    foreach {path delays} [sta_delays $liberty $paths] {
        lassign $path cell input output rise fall
        foreach edge {rise fall} value [list $rise $fall] {
            set other [expr {$edge eq "rise" ? "fall" : "rise"}]
            if {[dict exists $delays $edge]} {
                set expected [dict get $delays $edge]
            } else {
                set expected [dict get $delays $other]
            }
            if {abs($value - $expected) > 0.0005} {
                lappend found "$cell $input to $output $edge: specify $value, OpenSTA $expected"
            }
        }
    }
    return $found
}

proc small_model {name text_map} {
    global root cases scratch
    set statements [edra::liberty::read_file [file join $cases verilog_small.lib]]
    set library [dict get [lindex [edra::liberty::groups $statements library] 0] body]
    set text [edra::verilog::module_text $library [edra::liberty::group $library cell edra_inv_1] \
        [edra::verilog::description $root edra_inv_1] verilog_small.lib]
    set path [file join $scratch $name.v]
    set handle [open $path w]
    puts -nonewline $handle [string map $text_map $text]
    close $handle
    return $path
}

test views-small-agree "a model written from a Liberty agrees with OpenSTA on it" -body {
    disagreements [file join $cases verilog_small.lib] [list [small_model agree {}]]
} -result {}

test views-small-swapped "a model with rise and fall swapped is caught on both edges" -body {
    llength [disagreements [file join $cases verilog_small.lib] \
        [list [small_model swapped {{(0.082, 0.059)} {(0.059, 0.082)}}]]]
} -result 2

test views-small-doubled "a model with its rise delay doubled is caught" -body {
    disagreements [file join $cases verilog_small.lib] \
        [list [small_model doubled {{(0.082, 0.059)} {(0.164, 0.059)}}]]
} -result {{edra_inv_1 A to Y rise: specify 0.164, OpenSTA 0.082222}}

test views-no-paths "a model without specify paths fails" -body {
    disagreements [file join $cases verilog_small.lib] \
        [list [small_model bare {{(A => Y) = (0.082, 0.059);} {}}]]
} -returnCodes error -result {views: no specify paths in 1 models}

test views-missing-model "a missing model fails" -body {
    disagreements [file join $cases verilog_small.lib] [list [file join $scratch none.v]]
} -returnCodes error -match glob -result {views: *none.v: no such file}

# committed views

test views-committed "every specify delay of the committed models is OpenSTA's delay on the typical Liberty" -body {
    disagreements [file join $root lib edra_tt_025C_1v80.lib] [glob [file join $root verilog *.v]]
} -result {}

cleanupTests
