# Geometry tables and a library description for the abutment check's core tests. Cells
# stand in rows of 3.33 um with rails on li1 and met1, VGND at the bottom and VPWR at the
# top, and take further shapes by layer and net. Tables are in whole nanometres.

namespace eval audit_abutment_core {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable row 3330
    namespace export cell add tables
}

# the description, with the rules file read in place of its path as the entry loads it
proc audit_abutment_core::library {} {
    variable root
    set library [dict create name cases report_only 0 kit sky130A row_height 3.33 \
        supplies {power VPWR ground VGND nwell VPB pwell VNB}]
    source [file join $root audit libraries sky130_layers.tcl]
    set rules {}
    source [file join $root audit rules sky130.tcl]
    dict set library rules $rules
    return $library
}

# A cell width nm wide and rows rows high with its rails and nothing else. The rails of
# a two-row cell run at its bottom, middle and top, VPWR in the middle.
proc audit_abutment_core::cell {width {rows 1}} {
    variable row
    set height [expr {$rows * $row}]
    set cell [dict create gds 1 top 1 lef 0 layers [list boundary [list [list 0 0 $width $height]]]]
    for {set index 0} {$index <= $rows} {incr index} {
        set y [expr {$index * $row}]
        set net [expr {$index % 2 ? "VPWR" : "VGND"}]
        set cell [add $cell li1 $net [list 0 [expr {$y - 85}] $width [expr {$y + 85}]]]
        set cell [add $cell met1 $net [list 0 [expr {$y - 240}] $width [expr {$y + 240}]]]
    }
    return $cell
}

# a rectangle on a layer, on a net unless the net is empty
proc audit_abutment_core::add {cell layer net rect} {
    set shapes {}
    if {[dict exists $cell layers $layer]} {
        set shapes [dict get $cell layers $layer]
    }
    dict set cell layers $layer [lappend shapes $rect]
    if {$net ne ""} {
        set shapes {}
        if {[dict exists $cell nets $net $layer]} {
            set shapes [dict get $cell nets $net $layer]
        }
        dict set cell nets $net $layer [lappend shapes $rect]
    }
    return $cell
}

proc audit_abutment_core::tables {args} {
    dict create dbu 0.001 cells [dict create {*}$args] placed {}
}
