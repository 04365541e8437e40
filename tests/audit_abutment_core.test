package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root audit edra.tcl]
source [file join $root tests cases audit_abutment_core_cases.tcl]
namespace import audit_abutment_core::*

set library [audit_abutment_core::library]

# helpers

# findings as {cell item measured limit}
proc items {tables {library ""}} {
    if {$library eq ""} {
        set library $::library
    }
    items_of [audit::check::abutment $library $tables]
}

proc items_of {result} {
    lsort [lmap finding [dict get $result findings] {
        list [dict get $finding cell] [dict get $finding item] [dict get $finding measured] \
            [dict get $finding limit]
    }]
}

proc counts {tables} {
    set junctions [dict get [audit::check::abutment $::library $tables] junctions]
    dict filter $junctions key junctions edges edge_checks breaking classes failing
}

# li1 of an internal net at a depth from the right edge of a cell 1440 nm wide
proc right_li1 {depth {y0 1000} {y1 1400}} {
    add [cell 1440] li1 "" [list [expr {1440 - $depth - 170}] $y0 [expr {1440 - $depth}] $y1]
}

# counts

test abutment-core-clean "a cell of rails alone is clean against itself in every flip" -body {
    list [items [tables plain [cell 1440]]] [counts [tables plain [cell 1440]]]
} -result {{} {junctions 4 edges 2 edge_checks 2 breaking 0 classes 0 failing 0}}

# A one-row and a two-row cell: 4 junctions of the one-row pair, and 2 placements of 4
# for each order of the mixed pair and for the two-row pair. The two-row cell stands
# unflipped and mirrored at offset 0 beside the other, and the one-row cell, left of the
# two-row one, also mirrored one row up.
test abutment-core-rows "a two-row cell is judged in every placement its rails allow" -body {
    dict get [counts [tables one [cell 1440] two [cell 1440 2]]] junctions
} -result 28

# keep-out at the side

test abutment-core-half-minus "li1 5 nm inside half of li.3 meets its own mirror 10 nm short" -body {
    items [tables near [right_li1 80]]
} -result {{near {li1 li.3 R0 | near MY} 0.160 0.170}}

test abutment-core-half "li1 exactly half of li.3 from the edge is clean" -body {
    items [tables near [right_li1 85]]
} -result {}

# X keeps li1 80 nm from its right edge and Y 60 nm from its left edge at the same height,
# so the four junctions that face the two give 160, 140, 140 and 120 nm.
test abutment-core-orders "unequal spaces are kept per junction in both orders" -body {
    set y [add [cell 1440] li1 "" {60 1000 230 1400}]
    items [tables x [right_li1 80] y $y]
} -result [list {x {li1 li.3 R0 | x MY} 0.160 0.170} {x {li1 li.3 R0 | y R0} 0.140 0.170} \
    {y {li1 li.3 MY | x MY} 0.140 0.170} {y {li1 li.3 MY | y R0} 0.120 0.170}]

test abutment-core-place "a side finding is placed in the left cell's own coordinates" -body {
    set finding [lindex [dict get [audit::check::abutment $library [tables near [right_li1 80]]] \
        findings] 0]
    dict get $finding place
} -result {1.360 1.000 1.520 1.400}

test abutment-core-diagonal "the space between two cells' corners is Euclidean" -body {
    set low [add [cell 1440] li1 "" {1290 1000 1440 1200}]
    set high [add [cell 1440] li1 "" {0 1300 150 1500}]
    lsearch -all -inline [items [tables high $high low $low]] {low * R0 | high R0*}
} -result {{low {li1 li.3 R0 | high R0} 0.100 0.170}}

test abutment-core-short "diffusion of two cells that meet is a short of 0" -body {
    items [tables meet [add [cell 1440] diff "" {1240 500 1440 900}]]
} -result {{meet {difftap difftap.3 R0 | meet MY} 0.000 0.270}}

test abutment-core-supply "li1 of one supply net in two cells merges without a finding" -body {
    items [tables strap [add [cell 1440] li1 VGND {1270 85 1440 600}]]
} -result {}

# frames

# A's npc band reaches higher than B's, whose arm leaves its band 160 nm from the edge,
# so the merged npc has a notch of 0.16 um, as sky130_fd_sc_hd's and2_0 makes beside
# its ef decap_12.
test abutment-core-notch "a notch between two cells' frames is a space" -body {
    set wide [add [cell 1440] npc "" {0 975 1440 1475}]
    set arm [add [cell 1440] npc "" {0 975 1440 1345}]
    set arm [add $arm npc "" {160 1345 500 1900}]
    lsearch -all -inline [items [tables arm $arm wide $wide]] {wide * R0 | arm R0*}
} -result {{wide {npc npc.2 R0 | arm R0} 0.160 0.270}}

test abutment-core-neck "bands that overlap in part across the junction make a neck" -body {
    set low [add [cell 1440] npc "" {0 1000 1440 1300}]
    set high [add [cell 1440] npc "" {0 1200 1440 1500}]
    lsearch -all -inline [items [tables high $high low $low]] {low * R0 | high R0*}
} -result {{low {npc npc.1 R0 | high R0} 0.100 0.270}}

test abutment-core-equal-frames "equal straight bands need no pair check" -body {
    set band [add [cell 1440] npc "" {0 975 1440 1345}]
    set result [audit::check::abutment $library [tables a $band b $band]]
    list [dict get $result findings] [dict get $result junctions pair_checks]
} -result {{} 0}

# top and bottom

# Any li1 within half of li.3 of the top or bottom crosses the rail and merges with it, so
# these take poly and mcon.
test abutment-core-top "poly within half of poly.2 of the top is a finding" -body {
    items [tables high [add [cell 1440] poly "" {500 2900 650 3250}]]
} -result {{high {top poly poly.2} 0.080 0.105}}

test abutment-core-top-rail "an mcon on the top rail's own net is exempt" -body {
    items [tables high [add [cell 1440] mcon VPWR {500 3080 670 3250}]]
} -result {}

test abutment-core-bottom-other "an mcon of the other supply at the bottom is a finding" -body {
    items [tables low [add [cell 1440] mcon VPWR {500 80 670 250}]]
} -result {{low {bottom mcon ct.2} 0.080 0.095}}

# faults

test abutment-core-no-group-rule "a group whose rule is missing stops the check" -body {
    set broken $library
    dict unset broken rules npc.2
    audit::check::abutment $broken [tables plain [cell 1440]]
} -returnCodes error -result {abutment: rules npc.2 is missing from the description}

test abutment-core-no-layer "a group whose layer is not a layer of the description stops it" -body {
    set broken $library
    dict set broken abutment npc layers nokit
    audit::check::abutment $broken [tables plain [cell 1440]]
} -returnCodes error -result {abutment: abutment group npc: layer 'nokit' is not a layer of the description}

test abutment-core-no-key "a description without abutment groups stops the check" -body {
    set broken $library
    dict unset broken abutment
    audit::check::abutment $broken [tables plain [cell 1440]]
} -returnCodes error -result {abutment: abutment is missing from the description}

test abutment-core-across-rows "libraries of two row heights cannot be judged together" -body {
    set other $library
    dict set other row_height 2.72
    audit::check::abutment::across $library [tables a [cell 1440]] $other [tables b [cell 1440]]
} -returnCodes error -result {abutment: the two libraries' rows are 3.330 and 2.720 um high, so their cells cannot share a row}

test abutment-core-across "across judges both orders and no top or bottom" -body {
    set edge [add [cell 1440] li1 "" {1290 1000 1440 1400}]
    set edge [add $edge poly "" {500 2900 650 3250}]
    set result [audit::check::abutment::across $library [tables a [right_li1 80]] $library \
        [tables b $edge]]
    list [dict get $result junctions junctions] [items_of $result]
} -result {8 {{a {li1 li.3 R0 | b MY} 0.080 0.170} {b {li1 li.3 R0 | a MY} 0.080 0.170}}}

# abutment.tsv

test abutment-core-tsv "abutment.tsv has its header, counts, junction lines and end count" -body {
    set path [makeFile {} abutment.tsv]
    set result [audit::check::abutment $library [tables near [right_li1 80]]]
    audit::report::write_abutment $path [dict get $result junctions] [dict get $result junction_rows]
    set handle [open $path r]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    list [lindex $lines 0] [lrange [split [lindex $lines 1] \t] 0 3] [lindex $lines 2] \
        [llength $lines] [lindex $lines end]
} -result [list "abutment 1 dbu 0.001" {total 4 2 3} \
    "junction\tfail\t1\tnear\tR0\tnear\tMY\t0\tli1\tli.3\t0.160" 7 "end 6"]

# rules against the kit's KLayout deck

test abutment-core-rules-deck "each abutment rule is the kit's KLayout deck's, value and text" -body {
    set deck [file join $::env(PDK_ROOT) sky130A libs.tech klayout drc sky130A_mr.drc]
    set handle [open $deck r]
    set text [read $handle]
    close $handle
    set wrong {}
    dict for {group setting} [dict get $library abutment] {
        foreach key {space width} {
            if {![dict exists $setting $key]} {
                continue
            }
            set name [dict get $setting $key]
            set rule [dict get $library rules $name]
            set pattern "\\.output\\(\"[string map {. \\.} $name]\", \"$name ?: (\[^\"\]*)\"\\)"
            if {![regexp $pattern $text -> words]} {
                lappend wrong "$name not in the deck"
                continue
            }
            if {![regexp {: ([0-9.]+)um$} $words -> value] || $value != [dict get $rule value]} {
                lappend wrong "$name value"
            }
            if {![string match "*[dict get $rule what] :*" $words]} {
                lappend wrong "$name text"
            }
        }
    }
    set wrong
} -result {}

cleanupTests

# outlines

# A two-row cell drawn like the kit's isowell level shifters: its boundary covers the
# lower row only, and its areaid_sc and LEF macro both rows.
proc isowell {macro} {
    set cell [cell 1440 2]
    dict set cell layers boundary {{0 0 1440 3330}}
    dict set cell layers areaid_sc {{0 0 1440 6660}}
    dict set cell lef 1
    dict set cell lefoutline $macro
    return $cell
}

# Judged on two rows it gives the 28 junctions of abutment-core-rows, on one row 16.
test abutment-core-outline-area "a boundary one row high inside a two-row areaid_sc and macro stands by the two rows" -body {
    set result [audit::check::abutment $library [tables one [cell 1440] level [isowell {0 0 1440 6660}]]]
    list [dict get $result junctions junctions] [items_of $result] \
        [lsearch -inline -glob [dict get $result ran] "placed by their areaid_sc*"]
} -result {28 {} {placed by their areaid_sc and LEF macro, which differ from their boundary: level}}

test abutment-core-outline-doubt "a boundary, areaid_sc and macro that all differ leave the cell unjudged" -body {
    set result [audit::check::abutment $library [tables one [cell 1440] level [isowell {0 0 1920 3330}]]]
    list [dict get $result junctions junctions] \
        [string match "level: its boundary (0.000 0.000 1.440 3.330), its areaid_sc (0.000 0.000 1.440 6.660) and its LEF macro differ*" \
            [lsearch -inline -glob [dict get $result not_run] "level:*"]]
} -result {4 1}
