# Magic procedures that draw edra cells: the frame, gencell devices, wiring and pins.
# Cell scripts call these with lengths in um; each becomes a box on the 0.005 um grid.

source [file join [file dirname [info script]] geometry.tcl]

namespace eval edra {
    variable frame {}
    variable cell {}
    variable sites 0
    variable devices {}
    variable islands {}
    variable pins {}
}

proc edra::load_frame {path} {
    variable frame
    set frame [edra::geom::read_frame $path]
}

proc edra::box {x1 y1 x2 y2} {
    set c {}
    foreach v [list $x1 $y1 $x2 $y2] {
        lappend c [edra::geom::to_grid $v]
    }
    lassign $c a b c d
    if {$c <= $a || $d <= $b} {
        error "empty box $x1 $y1 $x2 $y2"
    }
    magic::box values $a $b $c $d
}

proc edra::rect {layer x1 y1 x2 y2} {
    edra::box $x1 $y1 $x2 $y2
    magic::paint $layer
}

proc edra::round3 {value} {
    return [expr {double(round($value * 1000.0)) / 1000.0}]
}

# cell

proc edra::cell_begin {name width_sites} {
    variable frame
    variable cell $name
    variable sites $width_sites
    variable devices {}
    variable islands {}
    variable pins {}
    edra::geom::width $frame $width_sites
    magic::load $name
    if {[magic::cellname list self] ne $name} {
        error "Magic could not open cell $name"
    }
    magic::box values 0 0 0 0
}

# devices

# A device sits at a gate column. Its gencell subcell is drawn at the origin, its
# diffusion box is measured, and the subcell is moved so that the box lands where the
# frame puts that device row.
proc edra::device {name type column width} {
    variable frame
    set gate [edra::geom::gate_x $frame $column]
    set length [edra::geom::number $frame device length]
    edra::device_at $name $type $gate $width $length $column
}

# The same at any gate x and channel length, for devices off the column grid such as
# long keepers.
proc edra::device_at {name type gate width length {column {}}} {
    variable frame
    variable devices
    if {$type ni {nfet pfet}} {
        error "device $name: unknown type $type, expected nfet or pfet"
    }
    if {![string is double -strict $width] || $width < 0.42} {
        error "device $name: width $width is below the 0.42 um the models cover"
    }
    set layer [expr {$type eq "nfet" ? "ndiff" : "pdiff"}]

    magic::box values 0 0 0 0
    magic::select clear
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name \
        w $width l $length nf 1 m 1 guard 0 topc 0 botc 0 \
        viasrc 0 viadrn 0 viagate 0 full_metal 0
    set diffusion [edra::measure_instance $name $layer]
    lassign [edra::geom::place_offset $frame $type $diffusion $gate] dx dy
    magic::select clear
    magic::select cell $name
    edra::move_selection $dx $dy
    magic::select clear
    set placed [edra::measure_instance $name $layer]
    lappend devices [list $name $type $column $width $placed]
    return $placed
}

proc edra::move_selection {dx dy} {
    set ix [edra::geom::to_grid $dx]
    set iy [edra::geom::to_grid $dy]
    if {$ix > 0} { magic::move e $ix } elseif {$ix < 0} { magic::move w [expr {-$ix}] }
    if {$iy > 0} { magic::move n $iy } elseif {$iy < 0} { magic::move s [expr {-$iy}] }
}

proc edra::measure_instance {name layer} {
    magic::select clear
    magic::select cell $name
    set area [magic::box values]
    magic::select clear
    magic::box values {*}$area
    magic::select area $layer
    set measured [magic::select bbox]
    magic::select clear
    lassign $measured x1 y1 x2 y2
    if {$x2 <= $x1} {
        error "device $name has no $layer"
    }
    set um {}
    foreach v $measured { lappend um [edra::geom::to_um $v] }
    return $um
}

proc edra::device_box {name} {
    variable devices
    foreach device $devices {
        if {[lindex $device 0] eq $name} {
            return [lindex $device 4]
        }
    }
    error "no device named $name"
}

# columns and tracks

# y of horizontal met1 track k, counted from the VGND rail's centre
proc edra::track_y {k} {
    variable frame
    lassign [edra::geom::track_spec $frame met1] direction pitch offset
    return [round3 [expr {$offset + $k * $pitch}]]
}

# x of the diffusion contact shared by gate column k and the next
proc edra::contact_x {column} {
    variable frame
    set pitch [edra::geom::number $frame device pitch]
    return [round3 [expr {[edra::geom::gate_x $frame $column] + $pitch / 2.0}]]
}

# poly

# Joins the nfet and pfet gates of a column with poly, and opens a poly contact
# for the column's input at (x, y) with li1 over it.
proc edra::gate {column y {x {}}} {
    variable frame
    set gx [edra::geom::gate_x $frame $column]
    if {$x eq {}} { set x $gx }
    set half [expr {[edra::geom::number $frame device length] / 2.0}]
    set nbottom [edra::geom::number $frame device nfet bottom]
    set ptop [edra::geom::number $frame device pfet top]
    edra::rect poly [round3 [expr {$gx - $half}]] [round3 $nbottom] \
        [round3 [expr {$gx + $half}]] [round3 $ptop]
    if {$y eq {}} {
        return
    }
    edra::poly_contact $x $y
    if {abs($x - $gx) > 0.001} {
        edra::rect poly [round3 [expr {min($x, $gx)}]] [round3 [expr {$y - 0.085}]] \
            [round3 [expr {max($x, $gx)}]] [round3 [expr {$y + 0.085}]]
    }
}

proc edra::poly_contact {x y} {
    edra::rect poly [round3 [expr {$x - 0.135}]] [round3 [expr {$y - 0.165}]] \
        [round3 [expr {$x + 0.135}]] [round3 [expr {$y + 0.165}]]
    edra::rect locali [round3 [expr {$x - 0.085}]] [round3 [expr {$y - 0.165}]] \
        [round3 [expr {$x + 0.085}]] [round3 [expr {$y + 0.165}]]
    edra::cut polycont $x $y
}

# wiring

proc edra::li {x1 y1 x2 y2} {
    edra::rect locali $x1 $y1 $x2 $y2
}

# vertical li1 strip, 0.17 wide, centred on x
proc edra::li_v {x y1 y2} {
    edra::rect locali [round3 [expr {$x - 0.085}]] [round3 [expr {min($y1, $y2)}]] \
        [round3 [expr {$x + 0.085}]] [round3 [expr {max($y1, $y2)}]]
}

proc edra::li_h {y x1 x2} {
    edra::rect locali [round3 [expr {min($x1, $x2)}]] [round3 [expr {$y - 0.085}]] \
        [round3 [expr {max($x1, $x2)}]] [round3 [expr {$y + 0.085}]]
}

# mcon with its met1 landing: 0.03 um round the cut and 0.06 um at both ends along
# the given axis
proc edra::mcon {x y {along x}} {
    edra::cut viali $x $y
    if {$along eq "x"} {
        set hx 0.145 ; set hy 0.115
    } elseif {$along eq "y"} {
        set hx 0.115 ; set hy 0.145
    } else {
        error "mcon landing axis must be x or y, not $along"
    }
    edra::rect metal1 [round3 [expr {$x - $hx}]] [round3 [expr {$y - $hy}]] \
        [round3 [expr {$x + $hx}]] [round3 [expr {$y + $hy}]]
}

# horizontal met1 on a met1 track, 0.17 wide, between two x
proc edra::m1_h {y x1 x2} {
    variable frame
    edra::geom::met1_track $frame $y
    edra::rect metal1 [round3 [expr {min($x1, $x2)}]] [round3 [expr {$y - 0.085}]] \
        [round3 [expr {max($x1, $x2)}]] [round3 [expr {$y + 0.085}]]
}

proc edra::m1_v {x y1 y2} {
    edra::rect metal1 [round3 [expr {$x - 0.085}]] [round3 [expr {min($y1, $y2)}]] \
        [round3 [expr {$x + 0.085}]] [round3 [expr {max($y1, $y2)}]]
}

# a 0.17 um contact cut centred on (x, y)
proc edra::cut {layer x y} {
    edra::rect $layer [round3 [expr {$x - 0.085}]] [round3 [expr {$y - 0.085}]] \
        [round3 [expr {$x + 0.085}]] [round3 [expr {$y + 0.085}]]
}

# li1 from a diffusion contact of a device down or up to its rail
proc edra::to_rail {x net} {
    variable frame
    lassign [edra::geom::number $frame rail li1 $net] y1 y2
    if {$net eq "VGND"} {
        set bottom [edra::geom::number $frame device nfet bottom]
        edra::li_v $x $y1 [round3 [expr {$bottom + 0.3}]]
    } else {
        set top [edra::geom::number $frame device pfet top]
        edra::li_v $x [round3 [expr {$top - 0.3}]] $y2
    }
}

# pins

proc edra::pin {name direction x1 y1 x2 y2} {
    variable pins
    if {$direction ni {input output}} {
        error "pin $name: direction must be input or output, not $direction"
    }
    edra::li $x1 $y1 $x2 $y2
    lappend pins [list $name $direction $x1 $y1 $x2 $y2]
}

# taps

# A tap's implant is the opposite of the frame's in its half, so it gets an island of
# its own implant and the frame's implant is cut around it.
proc edra::tap {kind x1 y1 x2 y2} {
    switch -- $kind {
        ntap { set diffusion nsubdiff ; set contact nsubdiffcont }
        ptap { set diffusion psubdiff ; set contact psubdiffcont }
        default { error "unknown tap kind $kind, expected ntap or ptap" }
    }
    edra::rect $diffusion $x1 $y1 $x2 $y2
    set cx [round3 [expr {($x1 + $x2) / 2.0}]]
    set cy1 [round3 [expr {$y1 + 0.06}]]
    set cy2 [round3 [expr {$y2 - 0.06}]]
    edra::rect $contact [round3 [expr {$cx - 0.085}]] $cy1 [round3 [expr {$cx + 0.085}]] $cy2
    edra::li_v $cx $y1 $y2
}

proc edra::island {implant x1 y1 x2 y2} {
    variable islands
    lappend islands [list $implant $x1 $y1 $x2 $y2]
}

# finishing

proc edra::hint_string {rects} {
    set values {}
    foreach rect $rects {
        foreach v $rect {
            lappend values [edra::geom::to_grid $v]
        }
    }
    return [join $values " "]
}

proc edra::frame {} {
    variable frame
    variable sites
    variable islands
    set w [edra::geom::width $frame $sites]
    set h [edra::geom::number $frame site height]

    foreach shape [edra::geom::frame_shapes $frame $sites] {
        lassign $shape layer x1 y1 x2 y2
        edra::rect $layer $x1 $y1 $x2 $y2
    }
    foreach x [edra::geom::rail_contacts $frame $sites] {
        foreach net {VGND VPWR} {
            lassign [edra::geom::number $frame rail li1 $net] y1 y2
            edra::cut viali $x [round3 [expr {($y1 + $y2) / 2.0}]]
        }
    }

    set hints {nsdm {} psdm {}}
    foreach item [edra::geom::implants $frame $sites $islands] {
        lassign $item layer x1 y1 x2 y2
        dict lappend hints $layer [list $x1 $y1 $x2 $y2]
    }
    magic::select top cell
    magic::property MASKHINTS_NSDM [edra::hint_string [dict get $hints nsdm]]
    magic::property MASKHINTS_PSDM [edra::hint_string [dict get $hints psdm]]
    magic::property MASKHINTS_STDCELL [edra::hint_string [list [list 0 0 $w $h]]]
    magic::property FIXED_BBOX [edra::hint_string [list [list 0 0 $w $h]]]
    magic::property LEFclass CORE
    magic::property LEFsite [dict get $frame site name]
    magic::property LEFsymmetry "X Y"
}

proc edra::label_port {name layer x1 y1 x2 y2 index class use} {
    edra::box $x1 $y1 $x2 $y2
    magic::label $name FreeSans 0.1um 0 0 0 c $layer
    magic::port $name make $index
    magic::port $name class $class
    magic::port $name use $use
}

# Ports follow the schematic: inputs, then VGND VNB VPB VPWR, then outputs.
proc edra::ports {order} {
    variable frame
    variable pins
    variable sites
    set w [edra::geom::width $frame $sites]
    lassign [edra::geom::number $frame rail met1 VGND] g1 g2
    lassign [edra::geom::number $frame rail met1 VPWR] p1 p2
    lassign [edra::geom::number $frame well nwell] n1 n2
    set index 0
    foreach name $order {
        incr index
        switch -- $name {
            VGND { edra::label_port VGND metal1 0 $g1 $w $g2 $index bidirectional ground }
            VPWR { edra::label_port VPWR metal1 0 $p1 $w $p2 $index bidirectional power }
            VPB  { edra::label_port VPB nwell 0 $n1 $w $n2 $index bidirectional power }
            VNB  {
                edra::rect pwell 0 $g1 $w $g2
                edra::label_port VNB pwell 0 $g1 $w $g2 $index bidirectional ground
            }
            default {
                set found 0
                foreach pin $pins {
                    lassign $pin pname direction x1 y1 x2 y2
                    if {$pname eq $name} {
                        edra::label_port $name locali $x1 $y1 $x2 $y2 $index $direction signal
                        set found 1
                    }
                }
                if {!$found} {
                    error "port $name has no pin shape"
                }
            }
        }
    }
    foreach pin $pins {
        if {[lindex $pin 0] ni $order} {
            error "pin [lindex $pin 0] is not in the port order $order"
        }
    }
}

proc edra::cell_end {order gds_dir lef_dir} {
    variable cell
    edra::frame
    edra::ports $order
    magic::select top cell
    magic::gds write [file join $gds_dir $cell.gds]
    magic::lef write [file join $lef_dir $cell.lef]
}
