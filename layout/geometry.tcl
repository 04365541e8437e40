# Geometry of the edra frame and its grids, in plain Tcl so that tclsh can test it
# without Magic. Lengths are in um; Magic's internal unit is the 0.005 um grid.

namespace eval edra::geom {
    variable grid 0.005
}

# frame file

proc edra::geom::read_frame {path} {
    if {![file readable $path]} {
        error "frame file $path cannot be read"
    }
    set edra_frame {}
    if {[catch {source $path} message]} {
        error "frame file $path is garbled: $message"
    }
    check_frame $edra_frame
    return $edra_frame
}

proc edra::geom::number {frame args} {
    if {![dict exists $frame {*}$args]} {
        error "frame has no value for [join $args { }]"
    }
    set value [dict get $frame {*}$args]
    if {[llength $value] == 0} {
        error "frame value [join $args { }] is empty"
    }
    foreach item $value {
        if {![string is double -strict $item]} {
            error "frame value [join $args { }] is not a number: $value"
        }
    }
    return $value
}

proc edra::geom::positive {frame args} {
    set value [number $frame {*}$args]
    if {[llength $value] != 1 || $value <= 0} {
        error "frame value [join $args { }] must be one positive number, not $value"
    }
    return $value
}

# The grid is taken only from a frame that passes, so a refused frame leaves the
# previous grid in force.
proc edra::geom::check_frame {frame} {
    variable grid
    set saved $grid
    set grid [positive $frame grid]
    if {[catch {check_frame_numbers $frame} message]} {
        set grid $saved
        error $message
    }
    return 1
}

proc edra::geom::check_frame_numbers {frame} {
    set height [positive $frame site height]
    set width [positive $frame site width]
    foreach value [list $width $height] {
        to_grid $value
    }
    foreach key {{device nfet bottom} {device pfet top} {device length} {device pitch}
            {device first_gate} {well overhang} {rail mcon pitch} {rail mcon offset}} {
        to_grid [positive $frame {*}$key]
    }
    lassign [track_spec $frame met1] direction pitch offset
    set rows [expr {$height / $pitch}]
    if {abs($rows - round($rows)) > 1e-6} {
        error "row height $height is not a whole number of met1 pitches ($pitch)"
    }
    foreach net {VGND VPWR} {
        foreach layer {met1 li1} {
            lassign [number $frame rail $layer $net] low high
            if {$low >= $high} {
                error "frame rail $layer $net is empty: $low to $high"
            }
        }
    }
    lassign [number $frame rail met1 VGND] low high
    if {$low > 0.0 || $high < 0.0} {
        error "VGND rail must straddle y = 0"
    }
    lassign [number $frame rail met1 VPWR] low high
    if {$low > $height || $high < $height} {
        error "VPWR rail must straddle y = $height"
    }
    lassign [number $frame well nwell] low high
    lassign [number $frame implant nsdm] nlow nhigh
    lassign [number $frame implant psdm] plow phigh
    if {abs($nhigh - $plow) > 1e-9 || abs($low - $plow) > 1e-9} {
        error "nsdm, psdm and nwell must meet at one height, not $nhigh, $plow and $low"
    }
}

# grids

proc edra::geom::to_grid {um} {
    variable grid
    if {![string is double -strict $um]} {
        error "not a length: $um"
    }
    set steps [expr {$um / $grid}]
    if {abs($steps - round($steps)) > 1e-6} {
        error "$um um is off the $grid um manufacturing grid"
    }
    return [expr {int(round($steps))}]
}

proc edra::geom::to_um {internal} {
    variable grid
    return [expr {double(round($internal * $grid * 1000.0)) / 1000.0}]
}

proc edra::geom::track {value pitch offset} {
    set k [expr {round(($value - $offset) / $pitch)}]
    return [expr {double(round(($offset + $k * $pitch) * 1000.0)) / 1000.0}]
}

proc edra::geom::on_track {value pitch offset} {
    return [expr {abs([track $value $pitch $offset] - $value) < 1e-6}]
}

proc edra::geom::track_spec {frame layer} {
    if {![dict exists $frame tracks $layer]} {
        error "frame has no tracks for $layer"
    }
    set spec [dict get $frame tracks $layer]
    lassign $spec direction pitch offset
    if {[llength $spec] != 3 || $direction ni {vertical horizontal both}
            || ![string is double -strict $pitch] || ![string is double -strict $offset]
            || $pitch <= 0} {
        error "tracks of $layer must be a direction, a pitch and an offset, not $spec"
    }
    return $spec
}

proc edra::geom::met1_track {frame y} {
    lassign [track_spec $frame met1] direction pitch offset
    if {![string is double -strict $y]} {
        error "met1 track position is not a number: $y"
    }
    if {![on_track $y $pitch $offset]} {
        error "met1 at y = $y is off its track grid (pitch $pitch, offset $offset);\
            nearest track is [track $y $pitch $offset]"
    }
    return $y
}

proc edra::geom::gate_x {frame column} {
    if {![string is integer -strict $column] || $column < 0} {
        error "gate column must be a whole number from 0, not $column"
    }
    set pitch [number $frame device pitch]
    set first [number $frame device first_gate]
    return [expr {double(round(($first + $column * $pitch) * 1000.0)) / 1000.0}]
}

proc edra::geom::width {frame sites} {
    if {![string is integer -strict $sites] || $sites < 1} {
        error "cell width must be a whole number of sites, not $sites"
    }
    set site [number $frame site width]
    return [expr {double(round($sites * $site * 1000.0)) / 1000.0}]
}

# device placement by diffusion box

# A gencell device is drawn around its own origin, and its diffusion is not centred
# there, so the device is moved by the difference between its measured diffusion box
# and where the frame wants that box.
proc edra::geom::place_offset {frame type diffusion gate} {
    lassign $diffusion x1 y1 x2 y2
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "$type has an empty diffusion box: $diffusion"
    }
    set dx [expr {$gate - ($x1 + $x2) / 2.0}]
    switch -- $type {
        nfet { set dy [expr {[number $frame device nfet bottom] - $y1}] }
        pfet { set dy [expr {[number $frame device pfet top] - $y2}] }
        default { error "unknown device type $type, expected nfet or pfet" }
    }
    set dx [expr {double(round($dx * 1000.0)) / 1000.0}]
    set dy [expr {double(round($dy * 1000.0)) / 1000.0}]
    to_grid $dx
    to_grid $dy
    return [list $dx $dy]
}

# rectangles

proc edra::geom::normal {rect} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}

proc edra::geom::subtract {rect holes} {
    set pieces [list [normal $rect]]
    foreach hole $holes {
        lassign [normal $hole] hx1 hy1 hx2 hy2
        set next {}
        foreach piece $pieces {
            lassign $piece x1 y1 x2 y2
            if {$hx1 >= $x2 || $hx2 <= $x1 || $hy1 >= $y2 || $hy2 <= $y1} {
                lappend next $piece
                continue
            }
            if {$hy2 < $y2} { lappend next [list $x1 $hy2 $x2 $y2] }
            if {$hy1 > $y1} { lappend next [list $x1 $y1 $x2 $hy1] }
            set low [expr {max($y1, $hy1)}]
            set high [expr {min($y2, $hy2)}]
            if {$hx1 > $x1} { lappend next [list $x1 $low $hx1 $high] }
            if {$hx2 < $x2} { lappend next [list $hx2 $low $x2 $high] }
        }
        set pieces $next
    }
    return $pieces
}

# frame shapes of a cell of the given width: {layer x1 y1 x2 y2} in um
proc edra::geom::frame_shapes {frame sites} {
    set w [width $frame $sites]
    set h [number $frame site height]
    set shapes {}
    foreach net {VGND VPWR} {
        lassign [number $frame rail met1 $net] y1 y2
        lappend shapes [list metal1 0 $y1 $w $y2 $net]
        lassign [number $frame rail li1 $net] y1 y2
        lappend shapes [list locali 0 $y1 $w $y2 $net]
    }
    lassign [number $frame well nwell] y1 y2
    set over [number $frame well overhang]
    lappend shapes [list nwell -$over $y1 [expr {$w + $over}] $y2 VPB]
    return $shapes
}

proc edra::geom::rail_contacts {frame sites} {
    set w [width $frame $sites]
    set pitch [number $frame rail mcon pitch]
    set offset [number $frame rail mcon offset]
    set xs {}
    for {set x $offset} {$x < $w} {set x [expr {$x + $pitch}]} {
        lappend xs [expr {double(round($x * 1000.0)) / 1000.0}]
    }
    return $xs
}

proc edra::geom::implants {frame sites {islands {}}} {
    set w [width $frame $sites]
    foreach island $islands {
        if {[lindex $island 0] ni {nsdm psdm}} {
            error "implant island must be nsdm or psdm, not [lindex $island 0]"
        }
    }
    set result {}
    foreach layer {nsdm psdm} {
        lassign [number $frame implant $layer] y1 y2
        set holes {}
        foreach island $islands {
            lassign $island kind x1 y1i x2 y2i
            if {$kind ne $layer} {
                lappend holes [list $x1 $y1i $x2 $y2i]
            }
        }
        foreach rect [subtract [list 0 $y1 $w $y2] $holes] {
            lappend result [list $layer {*}$rect]
        }
        foreach island $islands {
            if {[lindex $island 0] eq $layer} {
                lappend result $island
            }
        }
    }
    return $result
}
