# Run by OpenSTA from the project's root with EDRA_CORNER set, for example
#   EDRA_CORNER=ss_100C_1v60 sta -no_init -exit block/sta.tcl
# EDRA_BLOCK (build/block) and EDRA_SDC (block/constraint.sdc) may point elsewhere.
# Exit 0 when every port-to-port path meets the SDC, 1 when one misses, 2 when the
# analysis cannot be trusted.
proc fail {message} {
    puts "sta: cannot run: $message"
    exit 2
}

proc captured {script} {
    sta::redirect_string_begin
    set status [catch {uplevel 1 $script} message]
    set text [sta::redirect_string_end]
    if {$status} {
        fail $message
    }
    return $text
}

# A warning from a reader means part of its input was passed over.
proc refuse_warnings {what text {allowed {}}} {
    foreach line [split $text \n] {
        if {[regexp {Warning|Error} $line] && ($allowed eq "" || ![regexp $allowed $line])} {
            fail "$what: [string trim $line]"
        }
    }
}

# inputs
set corner [expr {[info exists ::env(EDRA_CORNER)] ? $::env(EDRA_CORNER) : ""}]
set block [expr {[info exists ::env(EDRA_BLOCK)] ? $::env(EDRA_BLOCK) : "build/block"}]
set sdc [expr {[info exists ::env(EDRA_SDC)] ? $::env(EDRA_SDC) : "block/constraint.sdc"}]
if {$corner eq ""} {
    fail "EDRA_CORNER is not set"
}
set liberty lib/edra_$corner.lib
set netlist $block/6_final.v
set parasitics $block/6_final.spef
foreach path [list $liberty $netlist $parasitics $sdc] {
    if {![file readable $path]} {
        fail "$path is missing"
    }
}
refuse_warnings "reading the design" [captured {
    read_liberty $liberty
    read_verilog $netlist
    link_design edra_handshake
}]

# loop cuts

# Every loop of the block passes through B, the token's return from the second stage to
# the first. OpenSTA breaks loops where it likes, even through arcs we disable, and one
# of its cuts fell on the mutex's own grant. So B's driver comes off its net here, and
# the extracted bench times the loops instead.
set cuts {hold_1/Y hold1 hold_2/Y hold2}
foreach {pin net} $cuts {
    if {[get_pins -quiet $pin] eq "" || [get_nets -quiet $net] eq ""} {
        fail "the netlist lacks $pin on $net"
    }
    disconnect_pin $net $pin
}

refuse_warnings SDC [captured {
    read_sdc $sdc
}]
set spef_log [captured {
    if {![read_spef $parasitics]} {
        error "$parasitics was not read"
    }
}]

# trust

# The report lists each unannotated driver, port or pin, on a line of its own, then each
# partly annotated driver with its unreached loads indented one step further.
set cut_pins [dict keys $cuts]
set annotation [captured {report_parasitic_annotation -report_unannotated}]
if {![regexp {Found (\d+) unannotated drivers\.\n(.*)Found (\d+) partially unannotated drivers\.\n?(.*)$} \
        $annotation -> count listed partial_count partial_listed]} {
    fail "report_parasitic_annotation gave no count of unannotated drivers"
}
set names {}
set unannotated {}
foreach line [split $listed \n] {
    set name [string trim $line]
    if {$name ne ""} {
        lappend names $name
        if {$name ni $cut_pins} {
            lappend unannotated $name
        }
    }
}
if {$count != [llength $names]} {
    fail "report_parasitic_annotation counted $count unannotated drivers and listed $names"
}
if {[llength $unannotated]} {
    fail "drivers without parasitics: $unannotated"
}
set partial {}
foreach line [split $partial_listed \n] {
    if {[regexp {^ (\S+)$} $line -> driver]} {
        lappend partial $driver
    } elseif {[regexp {^  (\S+)$} $line -> load]} {
        lappend partial "($load)"
    }
}
if {$partial_count != 0} {
    fail "drivers whose parasitics miss a load: [join $partial { }]"
}
refuse_warnings SPEF $spef_log {(hold_1 not connected to net hold1|hold_2 not connected to net hold2)\.$}
set setup [captured {check_setup -loops -unconstrained_endpoints}]
if {[string trim $setup] ne ""} {
    fail "check_setup: [string trim $setup]"
}

# paths

# Every path to each endpoint comes back, rise and fall apart, and each pair of ports
# keeps its latest arrival and least slack. -unique_paths_to_endpoint kept the rising
# path of req2 to out_req2, 133 ps ahead of the falling one, and under an SDC of more
# than one bound it dropped whole pairs, a missing one among them.
set limit 1000
set ends [find_timing_paths -path_delay max -group_path_count $limit -endpoint_path_count $limit]
if {![llength $ends]} {
    fail "no port-to-port path was found"
}
if {[llength $ends] >= $limit} {
    fail "$limit paths or more, past the count we read"
}
set pairs {}
foreach end $ends {
    set points [get_property $end points]
    set arrival [get_property [lindex $points end] arrival]
    set slack [get_property $end slack]
    set pair [list [get_full_name [get_property $end startpoint]] \
        [get_full_name [get_property $end endpoint]]]
    if {[dict exists $pairs $pair]} {
        lassign [dict get $pairs $pair] latest least
        set arrival [expr {max($arrival, $latest)}]
        set slack [expr {min($slack, $least)}]
    }
    dict set pairs $pair [list $arrival $slack]
}
set misses 0
set rows {}
dict for {pair worst} $pairs {
    lassign $worst arrival slack
    lappend rows [list $arrival {*}$pair $slack]
    if {$slack < 0} {
        incr misses
    }
}
set rows [lsort -real -decreasing -index 0 $rows]
foreach row $rows {
    lassign $row arrival from to slack
    puts [format "sta: %s %s to %s %.3f ns, slack %.3f ns" $corner $from $to $arrival $slack]
}
lassign [lindex $rows 0] arrival from to slack
puts [format "sta: %s slowest %s to %s %.3f ns over %d paths, %d missing the SDC" \
    $corner $from $to $arrival [llength $rows] $misses]
exit [expr {$misses ? 1 : 0}]
