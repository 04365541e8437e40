package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout geometry.tcl]
set frame [edra::geom::read_frame [file join $root layout frame.tcl]]

# tracks as OpenROAD makes them

# A missing OpenROAD or platform is an error, never a skip.
proc openroad_tracks {} {
    global root
    if {[auto_execok openroad] eq ""} {
        error "openroad is not on PATH"
    }
    if {![info exists ::env(FLOW_HOME)] || $::env(FLOW_HOME) eq ""} {
        error "FLOW_HOME is not set"
    }
    set tlef [file join $::env(FLOW_HOME) platforms sky130hs lef sky130_fd_sc_hs.tlef]
    set scratch [file join $root build tests openroad]
    file mkdir $scratch
    set script [file join $scratch tracks.tcl]
    set handle [open $script w]
    puts $handle [list read_lef $tlef]
    puts $handle {
        set db [ord::get_db]
        set chip [odb::dbChip_create $db [$db getTech]]
        set block [odb::dbBlock_create $chip tracks]
        $block setDieArea [odb::new_Rect 0 0 20000 20000]
        set units [[$db getTech] getDbUnitsPerMicron]
    }
    puts $handle [list source [file join $root block tracks.tcl]]
    puts $handle {
        foreach grid [$block getTrackGrids] {
            set layer [[$grid getTechLayer] getName]
            set xs [lmap v [lrange [$grid getGridX] 0 1] {expr {double($v) / $units}}]
            set ys [lmap v [lrange [$grid getGridY] 0 1] {expr {double($v) / $units}}]
            puts [list edra-tracks $layer $xs $ys]
        }
    }
    close $handle
    set output [exec openroad -exit -no_init $script 2>@1]
    set tracks {}
    foreach line [split $output \n] {
        if {[lindex $line 0] eq "edra-tracks"} {
            dict set tracks [lindex $line 1] [lrange $line 2 3]
        }
    }
    if {[dict size $tracks] == 0} {
        error "openroad made no tracks:\n$output"
    }
    return $tracks
}

proc offset_pitch {positions} {
    lassign $positions first second
    format "%.3f %.3f" $first [expr {$second - $first}]
}

set made [openroad_tracks]

foreach layer [dict keys [dict get $frame tracks]] {
    lassign [edra::geom::track_spec $frame $layer] direction pitch offset
    set want [format "%.3f %.3f" $offset $pitch]
    if {$direction in {vertical both}} {
        test tracks-$layer-x "$layer tracks across x are the frame's" -body {
            offset_pitch [lindex [dict get $made $layer] 0]
        } -result $want
    }
    if {$direction in {horizontal both}} {
        test tracks-$layer-y "$layer tracks across y are the frame's" -body {
            offset_pitch [lindex [dict get $made $layer] 1]
        } -result $want
    }
}

test tracks-row-height "met1 tracks sit at the same height in every row and flip" -body {
    lassign [offset_pitch [lindex [dict get $made met1] 1]] offset pitch
    set rows [expr {[dict get $frame site height] / $pitch}]
    list [expr {abs($rows - round($rows)) < 1e-6}] \
        [expr {abs(2 * $offset - $pitch) < 1e-6}]
} -result {1 1}

cleanupTests
