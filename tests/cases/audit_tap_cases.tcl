# Geometry tables for the taps and lefgds tests, in database units of 1 nm, drawn in the
# edra frame: rows of 3.33 um, nwell from 1.66 to 3.52 um reaching 0.19 um past the
# sides, VGND and VPWR rails on li1 and met1. Each procedure that makes a case returns
# a copy of the clean tables with one change.

namespace eval audit_tap_cases {}

# A clean logic cell of three sites with one nfet and one pfet diffusion. The pfet
# diffusion reaches 10 nm further right than the nfet's, so that a placement can put
# one of them inside the latch-up limit and the other outside. An internal met1 strap
# sits under an obstruction.
proc audit_tap_cases::logic_cell {} {
    dict create gds 1 top 1 lef 1 \
        layers {
            boundary {{0 0 1440 3330}}
            nwell {{-190 1660 1630 3520}}
            diff {{270 350 1170 790} {270 2580 1180 3000}}
            li1 {
                {0 -85 1440 85} {415 85 585 790} {855 330 1025 3020} {155 1210 645 1750}
                {415 1950 585 3245} {0 3245 1440 3415}
            }
            met1 {{0 -245 1440 245} {600 1200 800 2000} {0 3085 1440 3575}}
        } \
        labels {{li1 A 400 1480} {li1 Y 940 1600} {met1 VGND 720 0} {met1 VPWR 720 3330} {nwell VPB 720 2500}} \
        nets {
            A {li1 {{155 1210 645 1750}}}
            Y {li1 {{855 330 1025 3020}}}
            VGND {li1 {{0 -85 1440 85} {415 85 585 790}} met1 {{0 -245 1440 245}}}
            VPWR {li1 {{415 1950 585 3245} {0 3245 1440 3415}} met1 {{0 3085 1440 3575}}}
            VPB {nwell {{-190 1660 1630 3520}}}
        } \
        macro {site edra_unit class CORE symmetry {X Y} size {1440 3330} origin {0 0} foreign case_logic_1} \
        lefoutline {0 0 1440 3330} \
        pins {
            A {use SIGNAL direction INPUT layers {li1 {{155 1210 645 1750}}}}
            Y {use SIGNAL direction OUTPUT layers {li1 {{855 330 1025 3020}}}}
            VGND {use GROUND direction INOUT layers {
                li1 {{0 -85 1440 85} {415 85 585 790}} met1 {{0 -245 1440 245}}}}
            VPWR {use POWER direction INOUT layers {
                li1 {{415 1950 585 3245} {0 3245 1440 3415}} met1 {{0 3085 1440 3575}}}}
            VPB {use POWER direction INOUT layers {nwell {{-190 1660 1630 3520}}}}
        } \
        obs {met1 {{600 1200 800 2000}}}
}

# The tap cell as edra_tap_1 draws it: an n tap under VPWR in the nwell and a p tap over
# VGND, each with a licon and an li1 strap to its rail.
proc audit_tap_cases::tap_cell {} {
    dict create gds 1 top 1 lef 1 \
        layers {
            boundary {{0 0 480 3330}}
            nwell {{-190 1660 670 3520}}
            tap {{135 380 345 930} {135 2400 345 2950}}
            licon {{155 440 325 870} {155 2460 325 2890}}
            li1 {{0 -85 480 85} {155 85 325 930} {155 2400 325 3245} {0 3245 480 3415}}
            met1 {{0 -245 480 245} {0 3085 480 3575}}
        } \
        labels {{met1 VGND 240 0} {met1 VPWR 240 3330}} \
        nets {
            VGND {
                tap {{135 380 345 930}} licon {{155 440 325 870}}
                li1 {{0 -85 480 85} {155 85 325 930}} met1 {{0 -245 480 245}}
            }
            VPWR {
                tap {{135 2400 345 2950}} licon {{155 2460 325 2890}}
                li1 {{155 2400 325 3245} {0 3245 480 3415}} met1 {{0 3085 480 3575}}
            }
        } \
        macro {site edra_unit class CORE symmetry {X Y} size {480 3330} origin {0 0} foreign case_tap_1} \
        lefoutline {0 0 480 3330} \
        pins {
            VGND {use GROUND direction INOUT layers {
                li1 {{0 -85 480 85} {155 85 325 930}} met1 {{0 -245 480 245}}}}
            VPWR {use POWER direction INOUT layers {
                li1 {{155 2400 325 3245} {0 3245 480 3415}} met1 {{0 3085 480 3575}}}}
        }
}

proc audit_tap_cases::library {} {
    dict create name case report_only 0 \
        layers {boundary 236/0 nwell 64/20 diff 65/20 tap 65/44 licon 66/44 li1 67/20 met1 68/20} \
        metals {li1 met1} \
        lef_layers {li1 li1 met1 met1 nwell nwell} \
        supplies {power VPWR ground VGND nwell VPB pwell VNB} \
        tap_cells {case_tap_1 {taps {n VPWR p VGND} implants {}}} \
        placed {case.def} \
        rules {
            LU.2 {value 15.0 what "n diffusion to the nearest p tap"}
            LU.3 {value 15.0 what "p diffusion to the nearest n tap"}
        }
}

# Two rows as a block places them, the second flipped: a tap at the left end of each,
# the logic cell 9 sites on in the first row and 12 sites on in the second.
proc audit_tap_cases::rows {} {
    list \
        {tap_0 case_tap_1 0 0 N} {first_1 case_logic_1 4320 0 N} \
        {tap_1 case_tap_1 0 3330 FS} {second_1 case_logic_1 5760 3330 FS}
}

proc audit_tap_cases::tables {} {
    dict create dbu 0.001 \
        cells [dict create case_logic_1 [logic_cell] case_tap_1 [tap_cell]] \
        placed [dict create case.def [dict create design case_block instances [rows] die {0 0 30000 6660}]]
}

# changes

proc audit_tap_cases::place {tables instances} {
    dict set tables placed case.def instances $instances
    return $tables
}

proc audit_tap_cases::without_tap {tables kind} {
    set rect [tap_rect $kind]
    dict set tables cells case_tap_1 layers tap \
        [lsearch -all -inline -not -exact [dict get $tables cells case_tap_1 layers tap] $rect]
    dict unset tables cells case_tap_1 nets [tap_net $kind] tap
    return $tables
}

# KLayout's extraction joins the tap to its net only through the licon, so an
# uncontacted tap is on no net.
proc audit_tap_cases::uncontacted {tables kind} {
    set licon [expr {$kind eq "n" ? {155 2460 325 2890} : {155 440 325 870}}]
    dict set tables cells case_tap_1 layers licon \
        [lsearch -all -inline -not -exact [dict get $tables cells case_tap_1 layers licon] $licon]
    dict unset tables cells case_tap_1 nets [tap_net $kind] tap
    dict unset tables cells case_tap_1 nets [tap_net $kind] licon
    return $tables
}

# the tap's strap runs to the other rail
proc audit_tap_cases::wrong_net {tables kind} {
    set other [expr {$kind eq "n" ? "VGND" : "VPWR"}]
    dict unset tables cells case_tap_1 nets [tap_net $kind] tap
    dict set tables cells case_tap_1 nets $other tap \
        [concat [dict get $tables cells case_tap_1 nets $other tap] [list [tap_rect $kind]]]
    return $tables
}

proc audit_tap_cases::tap_in_logic {tables rects} {
    dict set tables cells case_logic_1 layers tap $rects
    return $tables
}

proc audit_tap_cases::tap_rect {kind} {
    expr {$kind eq "n" ? {135 2400 345 2950} : {135 380 345 930}}
}

proc audit_tap_cases::tap_net {kind} {
    expr {$kind eq "n" ? "VPWR" : "VGND"}
}

# a copy of the logic cell under another name, with its own diffusion list
proc audit_tap_cases::with_logic {tables name diff} {
    set cell [logic_cell]
    dict set cell layers diff $diff
    dict set cell macro foreign $name
    dict set tables cells $name $cell
    return $tables
}

proc audit_tap_cases::pin_rect {tables pin layer rects} {
    dict set tables cells case_logic_1 pins $pin layers $layer $rects
    return $tables
}

proc audit_tap_cases::without_net {tables net} {
    dict unset tables cells case_logic_1 nets $net
    dict set tables cells case_logic_1 labels \
        [lsearch -all -inline -not -index 1 [dict get $tables cells case_logic_1 labels] $net]
    return $tables
}

proc audit_tap_cases::layer_rects {tables layer rects} {
    dict set tables cells case_logic_1 layers $layer $rects
    return $tables
}

proc audit_tap_cases::obstruction {tables layer rects} {
    dict set tables cells case_logic_1 obs $layer $rects
    return $tables
}

proc audit_tap_cases::without_lef {tables cell} {
    set entry [dict get $tables cells $cell]
    dict set entry lef 0
    dict set tables cells $cell [dict remove $entry macro lefoutline pins obs]
    return $tables
}

proc audit_tap_cases::without_gds {tables cell} {
    set entry [dict get $tables cells $cell]
    dict set entry gds 0
    dict set entry top 0
    dict set tables cells $cell [dict remove $entry layers labels nets offgrid oblique]
    return $tables
}
