package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set magic_scratch [file join $root build tests magic]
source [file join $root layout geometry.tcl]
set frame [edra::geom::read_frame [file join $root layout frame.tcl]]

# running Magic

# A missing Magic or PDK is an error, never a skip, so that no test passes without it.
proc magic_command {} {
    set magic [auto_execok magic]
    if {$magic eq ""} {
        error "magic is not on PATH"
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    if {![file readable $rcfile]} {
        error "no Magic rcfile at $rcfile"
    }
    return [list {*}$magic -dnull -noconsole -rcfile $rcfile]
}

# Writes the probe steps into a script, runs it in batch Magic from the scratch folder
# and returns a dict of KEY {STATUS VALUE}, one for each step.
proc magic_probe {name steps} {
    global root magic_scratch
    set command [magic_command]
    file mkdir $magic_scratch
    set script [file join $magic_scratch $name.tcl]
    set channel [open $script w]
    puts $channel [list source [file join $root tests cases magic_probe.tcl]]
    puts $channel [join $steps \n]
    puts $channel probe_end
    close $channel

    set here [pwd]
    cd $magic_scratch
    try {
        set pipe [open |[list {*}$command $script << {} 2>@1] r]
    } finally {
        cd $here
    }

    # Magic's standard input is empty, so it cannot wait for commands after the script.
    set output [read $pipe]
    if {[catch {close $pipe} message]} {
        error "magic failed on $name: $message\n$output"
    }

    set results {}
    foreach line [split $output \n] {
        set at [string first "edra-test " $line]
        if {$at >= 0 && ![catch {lassign [string range $line $at end] tag key status value}]} {
            dict set results $key [list $status $value]
        }
    }
    if {![dict exists $results done]} {
        error "magic stopped before the end of $name:\n$output"
    }
    return $results
}

# Each probe script runs once, on the first test that asks for one of its steps.
proc probe {name key} {
    global magic_steps magic_runs
    if {![info exists magic_runs($name)]} {
        set code [catch {magic_probe $name $magic_steps($name)} result]
        set magic_runs($name) [list $code $result]
    }
    lassign $magic_runs($name) code result
    if {$code} {
        error $result
    }
    if {![dict exists $result $key]} {
        error "probe $name printed nothing for $key"
    }
    return [dict get $result $key]
}

# value of a step that must have worked
proc probe_value {name key} {
    lassign [probe $name $key] status value
    if {$status ne "ok"} {
        error "probe $name $key failed: $value"
    }
    return $value
}

proc um3 {args} {
    return [lmap value $args {format %.3f $value}]
}

# devices

set column 2
set nfet_width 0.42
set pfet_width 1.26
set magic_steps(devices) [list \
    [list probe cell [list edra::cell_begin edra_test_devices 5]] \
    [list probe nfet [list edra::device MN nfet $column $nfet_width]] \
    [list probe pfet [list edra::device MP pfet $column $pfet_width]] \
    {probe recorded {edra::device_box MN}} \
    {probe ndiff {measure ndiff}} \
    {probe pdiff {measure pdiff}} \
    {probe poly {measure poly}}]

test magic-environment "Magic and the PDK's Magic setup are there" -body {
    magic_command
    return ready
} -result ready

test device-nfet-row "the nfet's diffusion rests on the nfet row, centred on its gate column" -body {
    lassign [probe_value devices ndiff] x1 y1 x2 y2
    um3 [expr {($x1 + $x2) / 2.0}] $y1 [expr {$y2 - $y1}]
} -result [um3 [edra::geom::gate_x $frame $column] [dict get $frame device nfet bottom] $nfet_width]

test device-pfet-row "the pfet's diffusion hangs from the pfet row, centred on its gate column" -body {
    lassign [probe_value devices pdiff] x1 y1 x2 y2
    um3 [expr {($x1 + $x2) / 2.0}] $y2 [expr {$y2 - $y1}]
} -result [um3 [edra::geom::gate_x $frame $column] [dict get $frame device pfet top] $pfet_width]

test device-reported-box "edra::device returns and records the box Magic measures" -body {
    list \
        [expr {[um3 {*}[probe_value devices nfet]] eq [um3 {*}[probe_value devices ndiff]]}] \
        [expr {[um3 {*}[probe_value devices pfet]] eq [um3 {*}[probe_value devices pdiff]]}] \
        [expr {[um3 {*}[probe_value devices recorded]] eq [um3 {*}[probe_value devices nfet]]}]
} -result {1 1 1}

test device-gate-poly "the gate poly is centred on the column and crosses both diffusions" -body {
    lassign [probe_value devices poly] x1 y1 x2 y2
    list [um3 [expr {($x1 + $x2) / 2.0}]] \
        [expr {$y1 < [lindex [probe_value devices ndiff] 1]}] \
        [expr {$y2 > [lindex [probe_value devices pdiff] 3]}]
} -result [list [um3 [edra::geom::gate_x $frame $column]] 1 1]

# wiring and refusals

set track_y 1.295
set magic_steps(wiring) [list \
    {probe cell {edra::cell_begin edra_test_wiring 4}} \
    [list probe m1_on_track [list edra::m1_h $track_y 0.24 1.2]] \
    {probe metal1 {measure metal1}} \
    {probe m1_above {edra::m1_h 1.30 0.24 1.2}} \
    {probe m1_below {edra::m1_h 1.29 0.24 1.2}} \
    {probe narrow {edra::device MX nfet 1 0.415}} \
    {probe unknown_type {edra::device MZ nmos 1 0.65}} \
    {probe gate_beside {edra::gate 1 1.48 0.56}} \
    {probe gate_on_column {edra::gate 2 1.48}} \
    {probe mcon_axis {edra::mcon 0.72 0.925 z}} \
    {probe pin_direction {edra::pin A inout 0.155 1.21 0.645 1.75}} \
    {probe tap_kind {edra::tap wtap 0.135 0.38 0.345 0.93}}]

test m1_h-on-track "met1 on a track is drawn 0.17 um wide, centred on it" -body {
    lassign [probe wiring m1_on_track] status value
    lassign [probe_value wiring metal1] x1 y1 x2 y2
    list $status {*}[um3 [expr {($y1 + $y2) / 2.0}] [expr {$y2 - $y1}]]
} -result [list ok {*}[um3 $track_y 0.17]]

test m1_h-just-above "met1 one grid step above a track is refused, naming the track" -body {
    probe wiring m1_above
} -match glob -result "error {met1 at y = 1.30 is off its track grid*nearest track is $track_y}"

test m1_h-just-below "met1 one grid step below a track is refused, naming the track" -body {
    probe wiring m1_below
} -match glob -result "error {met1 at y = 1.29 is off its track grid*nearest track is $track_y}"

test device-narrow "a device just under the models' 0.42 um width is refused" -body {
    probe wiring narrow
} -result {error {device MX: width 0.415 is below the 0.42 um the models cover}}

test device-unknown-type "a device type other than nfet or pfet is refused" -body {
    probe wiring unknown_type
} -result {error {device MZ: unknown type nmos, expected nfet or pfet}}

test gate-contact-beside-column "a gate contact beside its column is drawn" -body {
    probe wiring gate_beside
} -result {ok {}}

test gate-contact-on-column "a gate contact on its own column, the default, is drawn" -body {
    probe wiring gate_on_column
} -result {ok {}}

test mcon-axis "an mcon landing along an axis other than x or y is refused" -body {
    probe wiring mcon_axis
} -result {error {mcon landing axis must be x or y, not z}}

test pin-direction "a pin that is neither input nor output is refused" -body {
    probe wiring pin_direction
} -result {error {pin A: direction must be input or output, not inout}}

test tap-kind "a tap that is neither ntap nor ptap is refused" -body {
    probe wiring tap_kind
} -result {error {unknown tap kind wtap, expected ntap or ptap}}

cleanupTests
