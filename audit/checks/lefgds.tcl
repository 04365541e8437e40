# LEF against GDS: every top cell has a macro and every macro a cell, each pin is the
# metal of its net on its layer, and pins and obstructions together cover the metal
# without reaching past it.

namespace eval audit::check {}
namespace eval audit::check::lefgds {}

proc audit::check::lefgds {library tables} {
    namespace eval lefgds {variable findings {} ran {} not_run {}}
    set dbu [lefgds::dbu $tables]
    set cells [lefgds::need $tables cells "the geometry tables"]
    set lef_layers [lefgds::need $library lef_layers "the description"]
    set metals [lefgds::need $library metals "the description"]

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
            error "lefgds: metal $metal has [llength $found] LEF layers in lef_layers of the description, not one"
        }
        dict set names $metal [lindex $found 0]
    }

    set compared 0
    set unjudged {}
    foreach cell [lsort [dict keys $cells]] {
        set entry [dict get $cells $cell]
        set gds [lefgds::flag $cell $entry gds]
        set lef [lefgds::flag $cell $entry lef]
        if {$gds && !$lef && [lefgds::flag $cell $entry top]} {
            lefgds::finding $cell "no LEF macro" none macro [lefgds::outline $cell $entry] $dbu
        }
        if {$lef && !$gds} {
            lefgds::finding $cell "no GDS cell" none cell [lefgds::outline $cell $entry] $dbu
        }
        if {!$gds || !$lef} {
            continue
        }
        incr compared
        foreach layer [lefgds::cell $cell $entry $lef_layers $names $dbu] {
            dict lappend unjudged $layer $cell
        }
    }

    lappend lefgds::ran "LEF against GDS: $compared cells with both a macro and a GDS cell compared on\
        their pins and on [llength $metals] metals ([join $metals {, }])"
    dict for {layer list} $unjudged {
        lappend lefgds::not_run "obstructions on LEF layer $layer: no metal of the description stands\
            for it, so they are not judged ([llength $list] cells)"
    }
    return [dict create findings $lefgds::findings ran $lefgds::ran not_run $lefgds::not_run]
}

# reading the inputs

proc audit::check::lefgds::need {dictionary keys what} {
    if {![dict exists $dictionary {*}$keys]} {
        error "lefgds: [join $keys { }] is missing from $what"
    }
    return [dict get $dictionary {*}$keys]
}

proc audit::check::lefgds::dbu {tables} {
    set dbu [need $tables dbu "the geometry tables"]
    if {![string is double -strict $dbu] || $dbu <= 0} {
        error "lefgds: database unit '$dbu' is not a positive number"
    }
    return $dbu
}

proc audit::check::lefgds::flag {cell entry key} {
    if {![dict exists $entry $key] || [dict get $entry $key] ni {0 1}} {
        error "lefgds: cell $cell has no $key flag of 0 or 1 in the geometry tables"
    }
    return [dict get $entry $key]
}

proc audit::check::lefgds::shapes {what value} {
    if {[catch {audit::geom::shapes $value} result]} {
        error "lefgds: $what: $result"
    }
    return $result
}

proc audit::check::lefgds::part {entry keys} {
    if {![dict exists $entry {*}$keys]} {
        return {}
    }
    dict get $entry {*}$keys
}

# the GDS boundary, else the LEF outline, else nothing to place by
proc audit::check::lefgds::outline {cell entry} {
    set boundary [shapes "cell $cell layer boundary" [part $entry {layers boundary}]]
    if {[llength $boundary]} {
        return [audit::geom::bbox $boundary]
    }
    if {[dict exists $entry lefoutline]} {
        return [lindex [shapes "cell $cell LEF outline" [list [dict get $entry lefoutline]]] 0]
    }
    return {0 0 0 0}
}

proc audit::check::lefgds::finding {cell item measured limit place dbu} {
    variable findings
    lappend findings [dict create cell $cell check lefgds item $item measured $measured \
        limit $limit place [audit::geom::rect_um $place $dbu]]
}

# An area is exact in square database units, so it gets twice the database unit's decimals.
proc audit::check::lefgds::area_um2 {area dbu} {
    set decimals 0
    while {$decimals < 9 && abs($dbu * 10 ** $decimals - round($dbu * 10 ** $decimals)) > 1e-9} {
        incr decimals
    }
    format %.[expr {2 * $decimals}]f [expr {$area * $dbu * $dbu}]
}

proc audit::check::lefgds::difference {cell item shapes dbu} {
    if {[llength $shapes]} {
        finding $cell $item [area_um2 [audit::geom::area $shapes] $dbu] 0 [audit::geom::bbox $shapes] $dbu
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
    if {![dict exists $entry layers]} {
        error "lefgds: GDS cell $cell has no layers in the geometry tables"
    }

    # pins against their nets
    set pinned {}
    set shorted {}
    dict for {pin value} [part $entry pins] {
        if {![dict exists $value layers]} {
            error "lefgds: cell $cell pin $pin has no layers in the geometry tables"
        }
        dict for {lef flat} [dict get $value layers] {
            if {![dict exists $lef_layers $lef]} {
                error "lefgds: cell $cell pin $pin is on LEF layer $lef, which lef_layers of the description does not name"
            }
            set gds [dict get $lef_layers $lef]
            set pin_shapes [shapes "cell $cell pin $pin layer $lef" $flat]
            dict lappend pinned $lef {*}$pin_shapes
            set net [shapes "cell $cell net $pin layer $gds" [part $entry [list nets $pin $gds]]]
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
    set judged {}
    dict for {metal lef} $names {
        set metal_shapes [shapes "cell $cell layer $metal" [part $entry [list layers $metal]]]
        set obstructions [shapes "cell $cell obstruction layer $lef" [part $entry [list obs $lef]]]
        set covered [concat [part $pinned $lef] $obstructions]
        set outside [minus [minus $metal_shapes [part $shorted $metal]] $covered]
        difference $cell "$metal outside pins and obstructions" $outside $dbu
        difference $cell "$lef obstruction beyond metal" [minus $obstructions $metal_shapes] $dbu
        lappend judged $lef
    }

    set unjudged {}
    foreach lef [dict keys [part $entry obs]] {
        if {$lef ni $judged} {
            lappend unjudged $lef
        }
    }
    return $unjudged
}
