# The handshake block as a subcircuit of cell instances, from its RTL through Yosys, for
# the block bench's tests and for runs of block.sp before a routed layout exists. It has
# no wiring capacitance. Ports are the RTL's, in the order that block/extract.tcl writes.
#
#     tclsh tests/cases/block_bench_netlist.tcl RTL OUT

package require json

set root [file normalize [file join [file dirname [info script]] .. ..]]

proc fail {message} {
    puts stderr "block_bench_netlist: $message"
    exit 1
}

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh tests/cases/block_bench_netlist.tcl RTL OUT"
    exit 2
}
lassign $argv rtl out
set top edra_handshake
set cells {edra_ac2_1 edra_c2_1 edra_c2r_1 edra_inv_1 edra_mutex_1}
set supplies {VGND VNB VPB VPWR}

# cell ports in SPICE order
set order {}
foreach cell $cells {
    set path [file join $root cells $cell $cell.spice]
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {![regexp -line "^\\.subckt\\s+$cell\\s+(.*)$" $text -> ports]} {
        fail "$path has no .subckt $cell"
    }
    dict set order $cell $ports
}

# Yosys reads the RTL with the cells as black boxes
if {![file exists $rtl]} {
    fail "$rtl: no such file"
}
set json [file join [file dirname [file normalize $out]] $top.json]
set models [lmap cell $cells {file join $root verilog $cell.v}]
set script "read_verilog -lib $models; read_verilog [file normalize $rtl];\
    hierarchy -check -top $top; write_json $json"
if {[catch {exec yosys -q -p $script 2>@1} message]} {
    fail "yosys: $message"
}
set handle [open $json r]
set design [json::json2dict [read $handle]]
close $handle
file delete $json
if {![dict exists $design modules $top]} {
    fail "$rtl has no module $top"
}
set module [dict get $design modules $top]

# net names by bit, ports first
set names {}
set inputs {}
set outputs {}
dict for {port data} [dict get $module ports] {
    set bits [dict get $data bits]
    if {[llength $bits] != 1} {
        fail "port $port is [llength $bits] bits wide"
    }
    dict set names [lindex $bits 0] $port
    switch -- [dict get $data direction] {
        input {lappend inputs $port}
        output {lappend outputs $port}
        default {fail "port $port is [dict get $data direction]"}
    }
}
dict for {net data} [dict get $module netnames] {
    foreach bit [dict get $data bits] {
        if {![dict exists $names $bit] && ![dict get $data hide_name]} {
            dict set names $bit $net
        }
    }
}

# one line for each instance
set lines {}
dict for {instance data} [dict get $module cells] {
    set cell [dict get $data type]
    if {![dict exists $order $cell]} {
        fail "instance $instance is a $cell, which has no schematic here"
    }
    set connections [dict get $data connections]
    set nodes {}
    foreach pin [dict get $order $cell] {
        if {$pin in $supplies} {
            lappend nodes $pin
            continue
        }
        if {![dict exists $connections $pin]} {
            fail "pin $pin of $instance is not connected"
        }
        set bit [lindex [dict get $connections $pin] 0]
        if {![dict exists $names $bit]} {
            fail "pin $pin of $instance is on the constant or unnamed net $bit"
        }
        lappend nodes [dict get $names $bit]
    }
    lappend lines "X$instance [join $nodes] $cell"
}
if {![llength $lines]} {
    fail "$top has no instances"
}

set handle [open $out w]
puts $handle "* $top from [file tail $rtl], cell instances without wiring"
puts $handle ".subckt $top [join [concat $inputs $supplies $outputs]]"
puts $handle [join $lines \n]
puts $handle ".ends $top"
close $handle
