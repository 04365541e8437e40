package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
source [file join $root layout geometry.tcl]
set frame [edra::geom::read_frame [file join $root layout frame.tcl]]

# helpers

# Numbers compare within 1e-6 um, lists element by element, anything else as text.
proc near {expected actual} {
    if {[string is double -strict $expected] && [string is double -strict $actual]} {
        return [expr {abs($expected - $actual) < 1e-6}]
    }
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    if {[llength $expected] == 1 && [lindex $expected 0] eq $expected} {
        return [expr {$expected eq $actual}]
    }
    foreach want $expected got $actual {
        if {![near $want $got]} {
            return 0
        }
    }
    return 1
}
customMatch near near

proc area {rects} {
    set total 0.0
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set total [expr {$total + ($x2 - $x1) * ($y2 - $y1)}]
    }
    return $total
}

proc overlap {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set dx [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
    set dy [expr {min($ay2, $by2) - max($ay1, $by1)}]
    return [expr {$dx > 0 && $dy > 0 ? $dx * $dy : 0.0}]
}

# total area shared by pieces of one list, or with the other list when given
proc shared {rects {others {}}} {
    set total 0.0
    if {[llength $others]} {
        foreach a $rects {
            foreach b $others {
                set total [expr {$total + [overlap $a $b]}]
            }
        }
        return $total
    }
    for {set i 0} {$i < [llength $rects]} {incr i} {
        for {set j [expr {$i + 1}]} {$j < [llength $rects]} {incr j} {
            set total [expr {$total + [overlap [lindex $rects $i] [lindex $rects $j]]}]
        }
    }
    return $total
}

# implant rectangles of one layer, without the layer name
proc layer_rects {items layer} {
    set rects {}
    foreach item $items {
        if {[lindex $item 0] eq $layer} {
            lappend rects [lrange $item 1 4]
        }
    }
    return $rects
}

proc band {layer sites} {
    lassign [dict get $::frame implant $layer] y1 y2
    return [list 0 $y1 [edra::geom::width $::frame $sites] $y2]
}

proc case {name} {
    return [file join $::cases $name]
}

# frame numbers

test frame-site "the site is 0.48 um wide and 3.33 um high" -body {
    list [dict get $frame site width] [dict get $frame site height]
} -match near -result {0.48 3.33}

test frame-row-met1-pitches "the row is nine met1 pitches of 0.37 um" -body {
    lassign [edra::geom::track_spec $frame met1] direction pitch offset
    set height [edra::geom::to_grid [dict get $frame site height]]
    list $pitch [expr {$height / double([edra::geom::to_grid $pitch])}]
} -match near -result {0.37 9}

test frame-wells-meet "nwell, psdm and nsdm meet at 1.66 um" -body {
    list [lindex [dict get $frame well nwell] 0] \
        [lindex [dict get $frame implant psdm] 0] \
        [lindex [dict get $frame implant nsdm] 1]
} -match near -result {1.66 1.66 1.66}

test frame-device-rows "nfet diffusion starts at 0.35 um and pfet diffusion ends at 3.00 um" -body {
    list [dict get $frame device nfet bottom] [dict get $frame device pfet top]
} -match near -result {0.35 3.00}

test frame-gate-columns "gate columns sit at 0.24 + 0.48 k" -body {
    lmap k {0 1 2 3 7} {edra::geom::gate_x $frame $k}
} -match near -result [lmap k {0 1 2 3 7} {expr {0.24 + 0.48 * $k}}]

test frame-rails "the met1 rails are centred on the bottom and top cell edges" -body {
    lmap net {VGND VPWR} {
        lassign [dict get $frame rail met1 $net] y1 y2
        expr {($y1 + $y2) / 2.0}
    }
} -match near -result [list 0 [dict get $frame site height]]

test frame-li1-inside-met1 "each li1 rail lies within its met1 rail" -body {
    lmap net {VGND VPWR} {
        lassign [dict get $frame rail met1 $net] m1 m2
        lassign [dict get $frame rail li1 $net] l1 l2
        expr {$l1 >= $m1 && $l2 <= $m2}
    }
} -result {1 1}

test frame-on-grid "every length of the frame is on the manufacturing grid" -body {
    set paths {
        {site width} {site height} {rail met1 VGND} {rail met1 VPWR}
        {rail li1 VGND} {rail li1 VPWR} {rail mcon pitch} {rail mcon offset}
        {well nwell} {well overhang} {implant psdm} {implant nsdm}
        {device nfet bottom} {device pfet top} {device length} {device pitch}
        {device first_gate}
    }
    foreach layer [dict keys [dict get $frame tracks]] {
        lappend paths [list tracks $layer]
    }
    set off {}
    foreach path $paths {
        foreach value [dict get $frame {*}$path] {
            if {[string is double -strict $value] && [catch {edra::geom::to_grid $value}]} {
                lappend off "$path $value"
            }
        }
    }
    return $off
} -result {}

# manufacturing grid

test to_grid-one-step "0.005 um is one grid step" -body {
    edra::geom::to_grid 0.005
} -result 1

test to_grid-just-above "0.0051 um is off the grid" -body {
    edra::geom::to_grid 0.0051
} -returnCodes error -result {0.0051 um is off the 0.005 um manufacturing grid}

test to_grid-just-below "0.0049 um is off the grid" -body {
    edra::geom::to_grid 0.0049
} -returnCodes error -result {0.0049 um is off the 0.005 um manufacturing grid}

test to_grid-binary-fractions "frame lengths that are inexact in binary still land on whole steps" -body {
    lmap value {3.33 3.085 -0.245 0.185 1.665} {edra::geom::to_grid $value}
} -result {666 617 -49 37 333}

test to_grid-unit-written-in "a length with its unit written in is not a number" -body {
    edra::geom::to_grid 0.48um
} -returnCodes error -result {not a length: 0.48um}

test to_grid-empty "an empty length is not a number" -body {
    edra::geom::to_grid {}
} -returnCodes error -result {not a length: }

test to_um-round-trip "internal units convert back to the same lengths" -body {
    lmap value {0.005 0.24 3.33 -0.19} {edra::geom::to_um [edra::geom::to_grid $value]}
} -match near -result {0.005 0.24 3.33 -0.19}

# track snapping

test track-below-halfway "just below halfway between two met1 tracks snaps to the lower" -body {
    lassign [edra::geom::track_spec $frame met1] direction pitch offset
    lmap value {0.365 0.3699 2.955} {edra::geom::track $value $pitch $offset}
} -match near -result {0.185 0.185 2.775}

test track-above-halfway "just above halfway between two met1 tracks snaps to the upper" -body {
    lassign [edra::geom::track_spec $frame met1] direction pitch offset
    lmap value {0.375 0.3701 2.965} {edra::geom::track $value $pitch $offset}
} -match near -result {0.555 0.555 3.145}

test met1_track-every-track "every met1 track of the row is accepted" -body {
    lmap y {0.185 0.555 0.925 1.295 1.665 2.035 2.405 2.775 3.145} {
        edra::geom::met1_track $frame $y
    }
} -result {0.185 0.555 0.925 1.295 1.665 2.035 2.405 2.775 3.145}

test met1_track-just-above "met1 one grid step above a track is refused, naming the track" -body {
    edra::geom::met1_track $frame 0.93
} -returnCodes error -match glob -result {met1 at y = 0.93 is off its track grid*nearest track is 0.925}

test met1_track-just-below "met1 one grid step below a track is refused, naming the track" -body {
    edra::geom::met1_track $frame 0.92
} -returnCodes error -match glob -result {met1 at y = 0.92 is off its track grid*nearest track is 0.925}

test track_spec-unknown-layer "a layer without tracks is refused" -body {
    edra::geom::track_spec $frame met6
} -returnCodes error -result {frame has no tracks for met6}

test track_spec-zero-pitch "a track pitch of zero is refused" -body {
    set broken $frame
    dict set broken tracks met1 {both 0 0.185}
    edra::geom::track_spec $broken met1
} -returnCodes error -result {tracks of met1 must be a direction, a pitch and an offset, not both 0 0.185}

test track_spec-direction "an unknown track direction is refused" -body {
    set broken $frame
    dict set broken tracks met1 {diagonal 0.37 0.185}
    edra::geom::track_spec $broken met1
} -returnCodes error -match glob -result {tracks of met1 must be a direction*}

# gate columns and cell widths

test gate_x-first-column "column 0 is the first gate" -body {
    edra::geom::gate_x $frame 0
} -match near -result 0.24

test gate_x-negative "column -1 is refused" -body {
    edra::geom::gate_x $frame -1
} -returnCodes error -result {gate column must be a whole number from 0, not -1}

test gate_x-fraction "column 1.5 is refused" -body {
    edra::geom::gate_x $frame 1.5
} -returnCodes error -result {gate column must be a whole number from 0, not 1.5}

test gate_x-not-a-number "a column named by a word is refused" -body {
    edra::geom::gate_x $frame A
} -returnCodes error -result {gate column must be a whole number from 0, not A}

test width-one-site "one site is the narrowest cell" -body {
    list [edra::geom::width $frame 1] [edra::geom::width $frame 8]
} -match near -result {0.48 3.84}

test width-zero "a cell of no sites is refused" -body {
    edra::geom::width $frame 0
} -returnCodes error -result {cell width must be a whole number of sites, not 0}

test width-negative "a negative site count is refused" -body {
    edra::geom::width $frame -2
} -returnCodes error -result {cell width must be a whole number of sites, not -2}

test width-fraction "a fractional site count is refused" -body {
    edra::geom::width $frame 2.5
} -returnCodes error -result {cell width must be a whole number of sites, not 2.5}

test width-not-a-number "a site count named by a word is refused" -body {
    edra::geom::width $frame three
} -returnCodes error -result {cell width must be a whole number of sites, not three}

# device placement

# Gencell draws a device around its own origin, so these boxes are what a 0.65 um
# nfet and a 1.00 um pfet measure before they are moved.
set nfet_drawn {-0.365 -0.325 0.365 0.325}
set pfet_drawn {-0.365 -0.5 0.365 0.5}

proc placed {box offset} {
    lassign $box x1 y1 x2 y2
    lassign $offset dx dy
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

test place_offset-nfet "an nfet is centred on its gate and rests on the nfet row" -body {
    set gate [edra::geom::gate_x $frame 1]
    lassign [placed $nfet_drawn [edra::geom::place_offset $frame nfet $nfet_drawn $gate]] x1 y1 x2 y2
    list [expr {($x1 + $x2) / 2.0}] $y1 [expr {$y2 - $y1}]
} -match near -result [list [edra::geom::gate_x $frame 1] [dict get $frame device nfet bottom] 0.65]

test place_offset-pfet "a pfet is centred on its gate and hangs from the pfet row" -body {
    set gate [edra::geom::gate_x $frame 3]
    lassign [placed $pfet_drawn [edra::geom::place_offset $frame pfet $pfet_drawn $gate]] x1 y1 x2 y2
    list [expr {($x1 + $x2) / 2.0}] $y2 [expr {$y2 - $y1}]
} -match near -result [list [edra::geom::gate_x $frame 3] [dict get $frame device pfet top] 1.0]

test place_offset-off-origin "a diffusion box away from the origin is moved by the difference" -body {
    set box {0.1 0.2 0.83 0.85}
    set gate [edra::geom::gate_x $frame 2]
    lassign [placed $box [edra::geom::place_offset $frame nfet $box $gate]] x1 y1 x2 y2
    list [expr {($x1 + $x2) / 2.0}] $y1
} -match near -result [list [edra::geom::gate_x $frame 2] [dict get $frame device nfet bottom]]

test place_offset-no-width "a diffusion box of no width fails" -body {
    edra::geom::place_offset $frame nfet {0.1 0.2 0.1 0.85} 0.72
} -returnCodes error -result {nfet has an empty diffusion box: 0.1 0.2 0.1 0.85}

test place_offset-inverted "a diffusion box with its corners swapped fails" -body {
    edra::geom::place_offset $frame pfet {0.365 0.5 -0.365 -0.5} 0.72
} -returnCodes error -result {pfet has an empty diffusion box: 0.365 0.5 -0.365 -0.5}

test place_offset-unknown-type "a device type other than nfet or pfet fails" -body {
    edra::geom::place_offset $frame nmos $nfet_drawn 0.72
} -returnCodes error -result {unknown device type nmos, expected nfet or pfet}

test place_offset-half-step-centre "a diffusion an odd number of grid steps wide cannot be centred" -body {
    edra::geom::place_offset $frame nfet {0 0 0.725 0.65} 0.72
} -returnCodes error -match glob -result {* um is off the 0.005 um manufacturing grid}

# rectangle subtraction

test subtract-middle-hole "a hole in the middle leaves four pieces around it" -body {
    set pieces [edra::geom::subtract {0 0 4 3} {{1 1 2 2}}]
    list [llength $pieces] [area $pieces] [shared $pieces] [shared $pieces {{1 1 2 2}}]
} -match near -result {4 11 0 0}

test subtract-miss "a hole that misses leaves the rectangle" -body {
    edra::geom::subtract {0 0 4 3} {{5 5 6 6}}
} -result {{0 0 4 3}}

test subtract-touching "a hole that only shares an edge leaves the rectangle" -body {
    edra::geom::subtract {0 0 4 3} {{4 0 5 3}}
} -result {{0 0 4 3}}

test subtract-covering "a hole larger than the rectangle leaves nothing" -body {
    edra::geom::subtract {0 0 4 3} {{-1 -1 5 4}}
} -result {}

test subtract-hole-order "overlapping holes give the same area in either order" -body {
    set holes {{1 1 5 5} {3 3 7 7}}
    set forward [edra::geom::subtract {0 0 10 10} $holes]
    set backward [edra::geom::subtract {0 0 10 10} [lreverse $holes]]
    list [area $forward] [area $backward] [shared $forward] [shared $backward]
} -match near -result {72 72 0 0}

test subtract-swapped-corners "a hole with its corners swapped is refused or taken as the same hole" -body {
    if {[catch {edra::geom::subtract {0 0 4 3} {{2 2 1 1}}} pieces]} {
        return refused
    }
    set inverted 0
    foreach piece $pieces {
        lassign $piece x1 y1 x2 y2
        if {$x2 <= $x1 || $y2 <= $y1} {
            incr inverted
        }
    }
    list [area $pieces] [shared $pieces] $inverted
} -match regexp -result {^(refused|11\.0 0\.0 0)$}

# implants

test implants-plain "without islands each implant is the frame's band across the cell" -body {
    edra::geom::implants $frame 3
} -match near -result [list [list nsdm {*}[band nsdm 3]] [list psdm {*}[band psdm 3]]]

set ptap_island {psdm 0.48 0.255 0.96 1.055}
set ntap_island {nsdm 0.48 2.275 0.96 3.075}

test implants-island "a psdm island is cut from nsdm and added to psdm" -body {
    set items [edra::geom::implants $frame 3 [list $ptap_island]]
    set nsdm [layer_rects $items nsdm]
    set psdm [layer_rects $items psdm]
    list [area $nsdm] [area $psdm] [shared $nsdm $psdm] [expr {$ptap_island in $items}]
} -match near -result [list \
    [expr {[area [list [band nsdm 3]]] - [area [list [lrange $ptap_island 1 4]]]}] \
    [expr {[area [list [band psdm 3]]] + [area [list [lrange $ptap_island 1 4]]]}] \
    0 1]

test implants-tap-islands "islands in both halves leave the implants apart and the cell covered" -body {
    set items [edra::geom::implants $frame 3 [list $ptap_island $ntap_island]]
    set nsdm [layer_rects $items nsdm]
    set psdm [layer_rects $items psdm]
    list [shared $nsdm $psdm] [expr {[area $nsdm] + [area $psdm]}] \
        [expr {$ptap_island in $items && $ntap_island in $items}]
} -match near -result [list 0 [area [list [band nsdm 3] [band psdm 3]]] 1]

test implants-unknown-island "an island of an unknown implant is refused" -body {
    edra::geom::implants $frame 3 {{pdsm 0.48 0.255 0.96 1.055}}
} -returnCodes error -match glob -result {*pdsm*}

# frame shapes

test rail_contacts-one-per-site "rail contacts sit on the gate columns, one a site" -body {
    edra::geom::rail_contacts $frame 3
} -match near -result [lmap k {0 1 2} {edra::geom::gate_x $frame $k}]

test frame_shapes-nwell "nwell overhangs both cell edges" -body {
    foreach shape [edra::geom::frame_shapes $frame 2] {
        if {[lindex $shape 0] eq "nwell"} {
            return [lrange $shape 1 4]
        }
    }
} -match near -result [list \
    [expr {-[dict get $frame well overhang]}] \
    [lindex [dict get $frame well nwell] 0] \
    [expr {[edra::geom::width $frame 2] + [dict get $frame well overhang]}] \
    [lindex [dict get $frame well nwell] 1]]

# frame checks

# check_frame keeps the grid of the last frame it read, even one it refused, so tests
# that give it another grid put the real one back afterwards.
set regrid {edra::geom::check_frame $frame}

test check_frame-real "the real frame passes" -body {
    edra::geom::check_frame $frame
} -result 1

test check_frame-row-height "a 3.34 um row is refused" -body {
    edra::geom::read_frame [case frame_row_height.tcl]
} -returnCodes error -result {row height 3.34 is not a whole number of met1 pitches (0.37)}

test check_frame-row-height-step "a row one grid step over nine met1 pitches is refused" -body {
    edra::geom::read_frame [case frame_row_height_step.tcl]
} -returnCodes error -result {row height 3.335 is not a whole number of met1 pitches (0.37)}

test check_frame-nsdm-short "nsdm stopping short of psdm is refused" -body {
    edra::geom::read_frame [case frame_nsdm_short.tcl]
} -returnCodes error -result {nsdm, psdm and nwell must meet at one height, not 1.655, 1.66 and 1.66}

test check_frame-nwell-high "nwell starting above the implants is refused" -body {
    edra::geom::read_frame [case frame_nwell_high.tcl]
} -returnCodes error -result {nsdm, psdm and nwell must meet at one height, not 1.66, 1.66 and 1.665}

test check_frame-missing-height "a frame without a site height is refused" -body {
    edra::geom::read_frame [case frame_missing_height.tcl]
} -returnCodes error -result {frame has no value for site height}

test check_frame-missing-tracks "a frame without met1 tracks is refused" -body {
    edra::geom::read_frame [case frame_missing_tracks.tcl]
} -returnCodes error -result {frame has no tracks for met1}

test check_frame-width-text "a site width with its unit written in is refused" -body {
    edra::geom::read_frame [case frame_width_text.tcl]
} -returnCodes error -result {frame value site width is not a number: 0.48um}

test check_frame-rail-text "a rail edge given as a word is refused" -body {
    edra::geom::read_frame [case frame_rail_text.tcl]
} -returnCodes error -result {frame value rail met1 VPWR is not a number: 3.085 top}

test check_frame-width-off-grid "a site width 0.001 um off the grid is refused" -body {
    edra::geom::read_frame [case frame_width_off_grid.tcl]
} -returnCodes error -result {0.481 um is off the 0.005 um manufacturing grid}

test check_frame-vgnd-rail "a VGND rail lifted clear of y = 0 is refused" -body {
    edra::geom::read_frame [case frame_vgnd_rail.tcl]
} -returnCodes error -result {VGND rail must straddle y = 0}

test check_frame-grid-zero "a grid of zero is refused, naming the grid" -body {
    edra::geom::read_frame [case frame_grid_zero.tcl]
} -cleanup $regrid -returnCodes error -match glob -result {*grid*}

test check_frame-grid-negative "a negative grid is refused" -body {
    edra::geom::read_frame [case frame_grid_negative.tcl]
} -cleanup $regrid -returnCodes error -match glob -result {*grid*}

test check_frame-refusal-keeps-grid "a refused frame leaves the grid it found" -body {
    catch {edra::geom::read_frame [case frame_grid_coarse.tcl]}
    edra::geom::to_grid 0.005
} -cleanup $regrid -result 1

test check_frame-every-key "every frame value the layout procedures read is checked" -body {
    set paths {
        {device nfet bottom} {device pfet top} {device length} {device pitch}
        {device first_gate} {well overhang} {rail mcon pitch} {rail mcon offset}
    }
    set unchecked {}
    foreach path $paths {
        set broken $frame
        dict unset broken {*}$path
        if {![catch {edra::geom::check_frame $broken}]} {
            lappend unchecked $path
        }
    }
    return $unchecked
} -cleanup $regrid -result {}

test read_frame-absent "a frame file that is not there fails, naming it" -body {
    edra::geom::read_frame [case frame_absent.tcl]
} -returnCodes error -match glob -result {frame file */frame_absent.tcl cannot be read}

test read_frame-folder "a folder given as the frame file fails, naming it" -body {
    edra::geom::read_frame $cases
} -returnCodes error -match glob -result {frame file */cases is garbled: *illegal operation on a directory}

test read_frame-syntax "a frame file with an unclosed brace fails as garbled" -body {
    edra::geom::read_frame [case frame_syntax.tcl]
} -returnCodes error -match glob -result {frame file */frame_syntax.tcl is garbled: missing close-brace*}

cleanupTests
