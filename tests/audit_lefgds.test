package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root audit geometry.tcl]
source [file join $root audit checks lefgds.tcl]
source [file join $root tests cases audit_tap_cases.tcl]

# helpers

proc lefgds {tables {library {}}} {
    if {$library eq {}} {
        set library [audit_tap_cases::library]
    }
    audit::check::lefgds $library $tables
}

# each finding as cell, item, measured, limit and place
proc findings {tables {library {}}} {
    set result {}
    foreach finding [dict get [lefgds $tables $library] findings] {
        lappend result [dict values [dict remove $finding check]]
    }
    return $result
}

set clean [audit_tap_cases::tables]

# pins

test audit-lefgds-clean "pins equal to their nets and an obstruction equal to its metal pass" -body {
    findings $clean
} -result {}

test audit-lefgds-clean-ran "the ran list counts the cells and metals compared" -body {
    dict get [lefgds $clean] ran
} -result {{LEF against GDS: 2 cells with both a macro and a GDS cell compared on their pins and on 2 metals (li1, met1)}}

# Pin A's li1 is 0.155..0.645 x 1.210..1.750 in the GDS. Moving the LEF's right edge by
# 5 nm leaves a strip 0.005 x 0.540 = 0.0027 um2 on one side or the other.
test audit-lefgds-pin-beyond "a pin 5 nm past its net" -body {
    findings [audit_tap_cases::pin_rect $clean A li1 {{155 1210 650 1750}}]
} -result {{case_logic_1 {pin A li1 beyond net} 0.002700 0 {0.645 1.210 0.650 1.750}}}

test audit-lefgds-pin-short "a pin 5 nm short of its net, with the net's metal not named again" -body {
    findings [audit_tap_cases::pin_rect $clean A li1 {{155 1210 640 1750}}]
} -result {{case_logic_1 {pin A li1 short of net} 0.002700 0 {0.640 1.210 0.645 1.750}}}

test audit-lefgds-pin-no-net "a pin whose net has no label" -body {
    findings [audit_tap_cases::without_net $clean A]
} -result {{case_logic_1 {pin A li1 no net} none net {0.155 1.210 0.645 1.750}}}

# A supply pin on two layers is compared on each.
test audit-lefgds-supply-layer "a VPWR pin short on met1 is named for met1 alone" -body {
    findings [audit_tap_cases::pin_rect $clean VPWR met1 {{0 3085 1440 3570}}]
} -result {{case_logic_1 {pin VPWR met1 short of net} 0.007200 0 {0.000 3.570 1.440 3.575}}}

# metal and obstructions

# The internal met1 strap 0.600..0.800 x 1.200..2.000 under an obstruction of the same.
test audit-lefgds-metal-outside "metal 5 nm past pins and obstructions" -body {
    findings [audit_tap_cases::layer_rects $clean met1 \
        {{0 -245 1440 245} {600 1200 805 2000} {0 3085 1440 3575}}]
} -result {{case_logic_1 {met1 outside pins and obstructions} 0.004000 0 {0.800 1.200 0.805 2.000}}}

test audit-lefgds-metal-inside "metal 5 nm within an obstruction" -body {
    findings [audit_tap_cases::layer_rects $clean met1 \
        {{0 -245 1440 245} {600 1200 795 2000} {0 3085 1440 3575}}]
} -result {{case_logic_1 {met1 obstruction beyond metal} 0.004000 0 {0.795 1.200 0.800 2.000}}}

test audit-lefgds-obstruction-beyond "an obstruction 5 nm past the metal" -body {
    findings [audit_tap_cases::obstruction $clean met1 {{600 1200 805 2000}}]
} -result {{case_logic_1 {met1 obstruction beyond metal} 0.004000 0 {0.800 1.200 0.805 2.000}}}

test audit-lefgds-li1-outside "li1 with no pin or obstruction over it" -body {
    findings [audit_tap_cases::layer_rects $clean li1 {
        {0 -85 1440 85} {415 85 585 790} {855 330 1025 3020} {155 1210 645 1750}
        {415 1950 585 3245} {0 3245 1440 3415} {1200 1000 1370 1500}
    }]
} -result {{case_logic_1 {li1 outside pins and obstructions} 0.085000 0 {1.200 1.000 1.370 1.500}}}

test audit-lefgds-other-layer "an obstruction on a LEF layer that stands for no metal is written down" -body {
    set result [lefgds [audit_tap_cases::obstruction $clean nwell {{0 0 100 100}}]]
    list [dict get $result findings] [dict get $result not_run]
} -result {{} {{obstructions on LEF layer nwell: no metal of the description stands for it, so they are not judged (1 cells)}}}

# views

test audit-lefgds-no-macro "a GDS cell with no LEF macro" -body {
    findings [audit_tap_cases::without_lef $clean case_logic_1]
} -result {{case_logic_1 {no LEF macro} none macro {0.000 0.000 1.440 3.330}}}

test audit-lefgds-no-cell "a LEF macro with no GDS cell" -body {
    findings [audit_tap_cases::without_gds $clean case_tap_1]
} -result {{case_tap_1 {no GDS cell} none cell {0.000 0.000 0.480 3.330}}}

# The gencell devices of a cell are GDS cells that are not top cells and have no macro.
test audit-lefgds-subcell "a GDS cell that is not a top cell needs no macro" -body {
    set tables $clean
    dict set tables cells device_1 {gds 1 top 0 lef 0 layers {diff {{0 0 420 150}}}}
    findings $tables
} -result {}

# cannot run

test audit-lefgds-no-layers "a cell with no layers in the tables cannot run" -body {
    set tables $clean
    dict unset tables cells case_logic_1 layers
    lefgds $tables
} -returnCodes error -result {lefgds: GDS cell case_logic_1 has no layers in the geometry tables}

test audit-lefgds-no-lef-layers "a description without lef_layers cannot run" -body {
    lefgds $clean [dict remove [audit_tap_cases::library] lef_layers]
} -returnCodes error -result {lefgds: lef_layers is missing from the description}

test audit-lefgds-no-metals "a description without metals cannot run" -body {
    lefgds $clean [dict remove [audit_tap_cases::library] metals]
} -returnCodes error -result {lefgds: metals is missing from the description}

test audit-lefgds-metal-unnamed "a metal with no LEF layer cannot run" -body {
    set library [audit_tap_cases::library]
    dict set library metals {li1 met1 met2}
    lefgds $clean $library
} -returnCodes error -result {lefgds: metal met2 has 0 LEF layers in lef_layers of the description, not one}

test audit-lefgds-pin-layer-unknown "a pin on a LEF layer the description does not name cannot run" -body {
    lefgds [audit_tap_cases::pin_rect $clean A mcon {{200 1300 370 1470}}]
} -returnCodes error -result {lefgds: cell case_logic_1 pin A is on LEF layer mcon, which lef_layers of the description does not name}

test audit-lefgds-garbled-rect "a pin rectangle with a fractional coordinate cannot run" -body {
    lefgds [audit_tap_cases::pin_rect $clean A li1 {{155 1210 645.5 1750}}]
} -returnCodes error -result {lefgds: cell case_logic_1 pin A layer li1: rectangle coordinate '645.5' is not a whole number of database units}

test audit-lefgds-no-flag "a cell without its lef flag cannot run" -body {
    set tables $clean
    dict unset tables cells case_tap_1 lef
    lefgds $tables
} -returnCodes error -result {lefgds: cell case_tap_1 has no lef flag in the geometry tables}

test audit-lefgds-no-dbu "tables without a database unit cannot run" -body {
    lefgds [dict remove $clean dbu]
} -returnCodes error -result {lefgds: dbu is missing from the geometry tables}

cleanupTests
