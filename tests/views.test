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
    set library [edra::liberty::library_body [file join $cases verilog_small.lib]]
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

# kit comparison against the Liberty

# The report's delays come from edra_inv_1 drivers in plain ngspice, the Liberty's from
# straight ramps, so they agree to within 10 %, which still tells a swapped edge (the
# rise and fall delays differ by a fifth) or a doubled one.
proc report_row {text label} {
    foreach line [split $text \n] {
        set cells [lmap cell [split $line |] {string trim $cell}]
        if {[lindex $cells 1] eq $label} {
            set values [split [lindex $cells 2] /]
            if {[llength $values] != 2 || ![string is double -strict [string trim [lindex $values 0]]]
                    || ![string is double -strict [string trim [lindex $values 1]]]} {
                error "views: the report's row '$label' reads '[lindex $cells 2]'"
            }
            return [lmap value $values {string trim $value}]
        }
    }
    error "views: the report has no row '$label'"
}

proc read_report {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc kit_disagreements {liberty report} {
    set text [read_report $report]
    lassign [report_row $text "delay, last input to output rising, B last / A last (ps)"] rise
    lassign [report_row $text "delay, last input to output falling, B last / A last (ps)"] fall
    lassign [report_row $text "input edge at B, rising / falling (ps)"] rising_edge falling_edge

    set library [edra::liberty::library_body $liberty]
    set cell_group [edra::liberty::group $library cell edra_c2_1]
    set pin [edra::liberty::group [dict get $cell_group body] pin Y]
    set found {}
    foreach timing [edra::liberty::groups [dict get $pin body] timing] {
        set body [dict get $timing body]
        if {[string trim [edra::liberty::attribute $body related_pin]] ne "B"} {
            continue
        }
        foreach edge {rise fall} measured [list $rise $fall] slew [list $rising_edge $falling_edge] {
            set table [edra::liberty::table $library \
                [lindex [edra::liberty::groups $body cell_$edge] 0] "edra_c2_1 B to Y cell_$edge"]
            set expected [expr {1000 * [edra::liberty::lookup $table [expr {$slew / 1000.0}] 0.010 cell_$edge]}]
            if {abs($measured - $expected) > 0.10 * $expected} {
                lappend found [format "B to Y %s: report %.1f ps, Liberty %.1f ps" $edge $measured $expected]
            }
        }
    }
    return $found
}

proc report_copy {name map} {
    global root scratch
    set text [read_report [file join $root reports kit_comparison.md]]
    set path [file join $scratch $name.md]
    set handle [open $path w]
    puts -nonewline $handle [string map $map $text]
    close $handle
    return $path
}

test kit-delay-liberty "the kit comparison's edra_c2_1 delays agree with its typical Liberty" -body {
    kit_disagreements [file join $root lib edra_tt_025C_1v80.lib] [file join $root reports kit_comparison.md]
} -result {}

test kit-delay-swapped "a report with its rise and fall delays swapped disagrees on both edges" -body {
    set text [read_report [file join $root reports kit_comparison.md]]
    lassign [report_row $text "delay, last input to output rising, B last / A last (ps)"] rise
    lassign [report_row $text "delay, last input to output falling, B last / A last (ps)"] fall
    set copy [report_copy swapped [list "rising, B last / A last (ps) | $rise" "rising, B last / A last (ps) | $fall" \
        "falling, B last / A last (ps) | $fall" "falling, B last / A last (ps) | $rise"]]
    llength [kit_disagreements [file join $root lib edra_tt_025C_1v80.lib] $copy]
} -result 2

test kit-delay-missing-row "a report without its delay row fails" -body {
    set copy [report_copy norow [list "delay, last input to output rising" "delay to output rising"]]
    kit_disagreements [file join $root lib edra_tt_025C_1v80.lib] $copy
} -returnCodes error -result {views: the report has no row 'delay, last input to output rising, B last / A last (ps)'}

# committed views

test views-committed "every specify delay of the committed models is OpenSTA's delay on the typical Liberty" -body {
    disagreements [file join $root lib edra_tt_025C_1v80.lib] [glob [file join $root verilog *.v]]
} -result {}

# OpenSTA's report_power reads the power tables, which the delay checks never touch.
test views-committed-power "OpenSTA reports the block's power on each committed Liberty" -body {
    set failures {}
    foreach liberty [lsort [glob [file join $root lib *.lib]]] {
        set script [file join $scratch power.tcl]
        set handle [open $script w]
        puts $handle [list read_liberty $liberty]
        puts $handle [list read_verilog [file join $root block rtl edra_handshake.v]]
        puts $handle "link_design edra_handshake"
        puts $handle "report_power"
        close $handle
        set status [catch {exec sta -no_init -exit $script 2>@1} output]
        if {$status || ![regexp {\nTotal\s+\S+} $output] || [regexp {Critical|Error} $output]} {
            lappend failures [file tail $liberty]
        }
    }
    set failures
} -result {}

cleanupTests
