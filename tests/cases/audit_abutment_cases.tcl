# Geometry tables and a library description for the audit's abutment tests. Cells stand
# in the edra frame: a boundary, rails on li1 and met1 on VGND and VPWR at every row line,
# and the nwell, psdm and nsdm bands in every row as the description's wells state them,
# odd rows flipped. Tests add shapes near an edge and cut notches from a band. Tables are
# in whole nanometres (dbu 0.001), as KLayout writes them for our GDS.

namespace eval audit_abutment_cases {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}

source [file join $audit_abutment_cases::root tests cases audit_grid_cases.tcl]
interp alias {} audit_abutment_cases::frame {} audit_grid_cases::frame
interp alias {} audit_abutment_cases::nm {} audit_grid_cases::nm
interp alias {} audit_abutment_cases::merge {} audit_grid_cases::merge

# A description in the form audit/libraries/edra.tcl gives, with the rules file read in
# place of its path, as the entry loads it, and a two-row site beside the frame's own.
proc audit_abutment_cases::library {} {
    variable root
    set frame [frame]
    set site [dict get $frame site]
    set width [dict get $site width]
    set height [dict get $site height]

    set library [dict create name cases report_only 0 kit sky130A]
    source [file join $root audit libraries sky130_layers.tcl]
    dict set library sites [list \
        [dict get $site name] [list width $width height $height rows 1] \
        [dict get $site name]_double [list width $width height [expr {2 * $height}] rows 2]]
    dict set library row_height $height
    dict set library supplies {power VPWR ground VGND nwell VPB pwell VNB}
    lassign [dict get $frame well nwell] low high
    dict set library wells nwell [list y [list $low $high] overhang [dict get $frame well overhang]]
    foreach implant {psdm nsdm} {
        dict set library wells $implant [list y [dict get $frame implant $implant] overhang 0]
    }

    set rules {}
    source [file join $root audit rules sky130.tcl]
    dict set library rules $rules
    return $library
}

# cells

# A clean cell, sites wide and rows high. Its bands come from the wells of the library
# given, its rails from the frame, and the rails are on their nets as labels put them.
proc audit_abutment_cases::cell {library sites {rows 1}} {
    set frame [frame]
    set site [dict get $frame site]
    set width [expr {$sites * [nm [dict get $site width]]}]
    set row [nm [dict get $library row_height]]
    set height [expr {$rows * $row}]
    set layers [dict create boundary [list [list 0 0 $width $height]]]

    # bands in every row
    dict for {layer well} [dict get $library wells] {
        lassign [dict get $well y] low high
        set low [nm $low]
        set high [nm $high]
        set overhang [nm [dict get $well overhang]]
        set pieces {}
        for {set index 0} {$index < $rows} {incr index} {
            set base [expr {$index * $row}]
            if {$index % 2} {
                set y0 [expr {$base + $row - $high}]
                set y1 [expr {$base + $row - $low}]
            } else {
                set y0 [expr {$base + $low}]
                set y1 [expr {$base + $high}]
            }
            lappend pieces [list [expr {-$overhang}] $y0 [expr {$width + $overhang}] $y1]
        }
        dict set layers $layer [merge $pieces]
    }
    set entry [dict create gds 1 top 1 lef 1 layers $layers \
        macro [list site [dict get $site name] class CORE symmetry {X Y} \
            size [list $width $height] origin {0 0}] \
        lefoutline [list 0 0 $width $height]]

    # rails on every row line, VGND at the bottom of the cell
    for {set index 0} {$index <= $rows} {incr index} {
        set net [expr {$index % 2 ? "VPWR" : "VGND"}]
        set line [expr {$net eq "VGND" ? 0 : $row}]
        foreach layer {li1 met1} {
            lassign [dict get $frame rail $layer $net] low high
            set base [expr {$index * $row - $line}]
            set entry [net $entry $net $layer \
                [list [list 0 [expr {$base + [nm $low]}] $width [expr {$base + [nm $high]}]]]]
        }
    }
    return $entry
}

proc audit_abutment_cases::width {entry} {
    lindex [dict get $entry layers boundary] 0 2
}

# rectangles added to a list under keys of the entry
proc audit_abutment_cases::add {entry keys rects} {
    set shapes {}
    if {[dict exists $entry {*}$keys]} {
        set shapes [dict get $entry {*}$keys]
    }
    dict set entry {*}$keys [concat $shapes $rects]
    return $entry
}

# shapes of a net, labelled so that the tables give them under its name as well
proc audit_abutment_cases::net {entry net layer rects} {
    set entry [add $entry [list layers $layer] $rects]
    add $entry [list nets $net $layer] $rects
}

# A shape size nm wide, depth nm in from the left or the right edge (past it when depth
# is negative), from y0 to y1, on a net when one is named.
proc audit_abutment_cases::near {entry side layer depth y0 y1 {net ""} {size 300}} {
    if {$side eq "left"} {
        set rect [list $depth $y0 [expr {$depth + $size}] $y1]
    } else {
        set right [expr {[width $entry] - $depth}]
        set rect [list [expr {$right - $size}] $y0 $right $y1]
    }
    if {$net eq ""} {
        return [add $entry [list layers $layer] [list $rect]]
    }
    net $entry $net $layer [list $rect]
}

# A band of a frame layer cut back from the left or the right edge by depth nm between
# y0 and y1, a jog open to the edge.
proc audit_abutment_cases::jog {entry side layer depth y0 y1} {
    set width [width $entry]
    if {$side eq "left"} {
        set cut [list -1000 $y0 $depth $y1]
    } else {
        set cut [list [expr {$width - $depth}] $y0 [expr {$width + 1000}] $y1]
    }
    dict set entry layers $layer \
        [audit::geom::not [dict get $entry layers $layer] [list $cut]]
    return $entry
}

# The rail of a net on one layer with a gap from x0 to x1, so that a shape of another
# net can come near the top or bottom edge without touching it.
proc audit_abutment_cases::gap {entry net layer x0 x1} {
    set rails {}
    foreach rect [dict get $entry nets $net $layer] {
        lassign $rect rx0 ry0 rx1 ry1
        lappend rails [list $rx0 $ry0 $x0 $ry1] [list $x1 $ry0 $rx1 $ry1]
    }
    set others [audit::geom::not [dict get $entry layers $layer] [dict get $entry nets $net $layer]]
    dict set entry layers $layer [concat $others $rails]
    dict set entry nets $net $layer $rails
    return $entry
}

proc audit_abutment_cases::tables {args} {
    dict create dbu 0.001 cells [dict create {*}$args]
}
