# LEF against GDS: every top cell has a macro and every macro a cell, each pin is the
# metal of its net on its layer, and pins and obstructions together cover the metal
# without reaching past it.

namespace eval audit::check {}

# The path lets inputs:: name the shared readers from inside the namespace.
namespace eval audit::check::lefgds {
    namespace path ::audit::check
}

if {[info commands audit::check::inputs::judged] eq ""} {
    source [file join [file dirname [info script]] inputs.tcl]
}

proc audit::check::lefgds {library tables} {
    inputs::naming lefgds {lefgds::judge $library $tables}
}

proc audit::check::lefgds::judge {library tables} {
    variable findings {}
    variable ran {}
    variable not_run {}
    set dbu [inputs::dbu $tables]
    set lef_layers [inputs::need $library lef_layers "the description"]
    set metals [inputs::need $library metals "the description"]

    # the LEF name of each metal
    set names {}
    foreach metal $metals {
        set found {}
        dict for {lef gds} $lef_layers {
            if {$gds eq $metal} {
                lappend found $lef
            }
        }
        if {[llength $found] != 1} {
            error "metal $metal has [llength $found] LEF layers in lef_layers of the description, not one"
        }
        dict set names $metal [lindex $found 0]
    }

    # A judged cell without a LEF macro is a top GDS cell.
    set compared 0
    set unjudged {}
    lassign [inputs::judged $tables] judged
    foreach cell $judged {
        set entry [dict get $tables cells $cell]
        set gds [inputs::flag $cell $entry gds]
        set lef [inputs::flag $cell $entry lef]
        if {$gds && !$lef} {
            finding $cell "no LEF macro" none macro [inputs::place $cell $entry] $dbu
        }
        if {$lef && !$gds} {
            finding $cell "no GDS cell" none cell [inputs::place $cell $entry] $dbu
        }
        if {!$gds || !$lef} {
            continue
        }
        incr compared
        foreach layer [cell $cell $entry $lef_layers $names $dbu] {
            dict lappend unjudged $layer $cell
        }
    }

    lappend ran "LEF against GDS: $compared cells with both a macro and a GDS cell compared on\
        their pins and on [llength $metals] metals ([join $metals {, }])"
    dict for {layer list} $unjudged {
        lappend not_run "obstructions on LEF layer $layer: no metal of the description stands\
            for it, so they are not judged ([llength $list] cells)"
    }
    return [dict create findings $findings ran $ran not_run $not_run]
}

proc audit::check::lefgds::finding {cell item measured limit place dbu} {
    variable findings
    lappend findings [dict create cell $cell check lefgds item $item measured $measured \
        limit $limit place [audit::geom::rect_um $place $dbu]]
}

proc audit::check::lefgds::difference {cell item shapes dbu} {
    if {[llength $shapes]} {
        finding $cell $item [audit::geom::area_um2 [audit::geom::area $shapes] $dbu] 0 [audit::geom::bbox $shapes] $dbu
    }
}

# Shapes minus others, each shape cut only by the others that overlap it. The shapes
# must not overlap each other; the others may.
proc audit::check::lefgds::minus {shapes others} {
    set result {}
    foreach a $shapes {
        lassign $a ax0 ay0 ax1 ay1
        set near {}
        foreach b $others {
            lassign $b bx0 by0 bx1 by1
            if {$bx0 < $ax1 && $ax0 < $bx1 && $by0 < $ay1 && $ay0 < $by1} {
                lappend near $b
            }
        }
        lappend result {*}[audit::geom::not [list $a] $near]
    }
    return $result
}

# one cell with both views

proc audit::check::lefgds::cell {cell entry lef_layers names dbu} {
    inputs::layers $cell $entry

    # pins against their nets
    set pinned {}
    set shorted {}
    dict for {pin value} [inputs::part $cell $entry pins] {
        if {![dict exists $value layers]} {
            error "cell $cell pin $pin has no layers in the geometry tables"
        }
        dict for {lef flat} [dict get $value layers] {
            if {![dict exists $lef_layers $lef]} {
                error "cell $cell pin $pin is on LEF layer $lef, which lef_layers of the description does not name"
            }
            set gds [dict get $lef_layers $lef]
            set pin_shapes [inputs::shapes "cell $cell pin $pin layer $lef" $flat]
            dict lappend pinned $lef {*}$pin_shapes
            set net [inputs::net_layer $cell $entry $pin $gds]
            if {[llength $net] == 0} {
                finding $cell "pin $pin $lef no net" none net [audit::geom::bbox $pin_shapes] $dbu
                continue
            }
            difference $cell "pin $pin $lef beyond net" [minus $pin_shapes $net] $dbu
            set short [minus $net $pin_shapes]
            difference $cell "pin $pin $lef short of net" $short $dbu
            if {[llength $short]} {
                dict lappend shorted $gds {*}$net
            }
        }
    }

    # metal against pins and obstructions
    set obs [inputs::part $cell $entry obs]
    set judged {}
    dict for {metal lef} $names {
        set metal_shapes [inputs::layer $cell $entry $metal]
        set obstructions {}
        if {[dict exists $obs $lef]} {
            set obstructions [inputs::shapes "cell $cell obstruction layer $lef" [dict get $obs $lef]]
        }
        set pins {}
        if {[dict exists $pinned $lef]} {
            set pins [dict get $pinned $lef]
        }
        set short {}
        if {[dict exists $shorted $metal]} {
            set short [dict get $shorted $metal]
        }
        set outside [minus [minus $metal_shapes $short] [concat $pins $obstructions]]
        difference $cell "$metal outside pins and obstructions" $outside $dbu
        difference $cell "$lef obstruction beyond metal" [minus $obstructions $metal_shapes] $dbu
        lappend judged $lef
    }

    set unjudged {}
    foreach lef [dict keys $obs] {
        if {$lef ni $judged} {
            lappend unjudged $lef
        }
    }
    return $unjudged
}
