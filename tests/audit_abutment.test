package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root audit edra.tcl]
source [file join $root tests cases audit_abutment_cases.tcl]
interp alias {} cell {} audit_abutment_cases::cell
interp alias {} near {} audit_abutment_cases::near
interp alias {} jog {} audit_abutment_cases::jog
interp alias {} gap {} audit_abutment_cases::gap
interp alias {} tables {} audit_abutment_cases::tables

set library [audit_abutment_cases::library]

# helpers

# Many tests read one result, so each is judged once.
set judged {}
proc judge {tables {library ""}} {
    global judged
    if {$library eq ""} {
        set library $::library
    }
    set key [list $library $tables]
    if {![dict exists $judged $key]} {
        dict set judged $key [audit::check::abutment $library $tables]
    }
    dict get $judged $key
}

# a copy of the library with one value set
proc described {args} {
    set library $::library
    dict set library {*}$args
    return $library
}

proc undescribed {args} {
    set library $::library
    dict unset library {*}$args
    return $library
}

# findings as {cell item measured limit}, sorted
proc items {tables {library ""}} {
    set result {}
    foreach finding [dict get [judge $tables $library] findings] {
        lappend result [list [dict get $finding cell] [dict get $finding item] \
            [dict get $finding measured] [dict get $finding limit]]
    }
    lsort $result
}

# the findings of junctions with left cell left and right cell right
proc between {tables left right} {
    set result {}
    foreach item [items $tables] {
        if {[lindex $item 0] eq $left && [string match "* | $right *" "[lindex $item 1] "]} {
            lappend result $item
        }
    }
    return $result
}

proc counts {tables args} {
    set junctions [dict get [judge $tables] junctions]
    lmap key $args {dict get $junctions $key}
}

proc place {tables item} {
    foreach finding [dict get [judge $tables] findings] {
        if {[dict get $finding item] eq $item} {
            return [dict get $finding place]
        }
    }
    error "no finding $item"
}

# An error from the check, named by the check and naming each of words.
proc refused {library tables words} {
    if {![catch {audit::check::abutment $library $tables} message]} {
        return "no error"
    }
    set result [string match "abutment: *" $message]
    foreach word $words {
        lappend result [string match "*$word*" $message]
    }
    return $result
}

set single [tables case_inv [cell $library 3]]

# clean cells

test audit-abutment-clean "a clean cell abuts itself with no finding and no pair check" -body {
    list [items $single] [counts $single junctions edges breaking pair_checks]
} -result {{} {4 2 0 0}}

# Junctions are every ordered pair of edges, (2n)^2 for n one-row cells. The cells are at
# least three sites wide, since a narrower one breaks nwell's keep-out (see
# audit-abutment-narrow).
set three [tables case_a [cell $library 3] case_b [cell $library 4] case_c [cell $library 5]]

test audit-abutment-counts "three clean cells cover 36 junctions with no pair check" -body {
    list [items $three] [counts $three junctions edges breaking pair_checks]
} -result {{} {36 6 0 0}}

# Two sites and the overhang are 1.15 um, short of nwell.2a's 1.27 um, so the band ends
# inside the strip the edge check looks at. Both edges break, and the pair checks that
# follow find the bands straight.
test audit-abutment-narrow "a clean cell two sites wide breaks nwell's keep-out and gives no finding" -body {
    set tables [tables case_narrow [cell $library 2]]
    list [items $tables] [counts $tables breaking]
} -result {{} 2}

# The plan counts the cost as one edge check an edge, 874 for sky130_fd_sc_hd.
test audit-abutment-edge-checks "three clean cells take 6 edge checks" -body {
    counts $three edge_checks
} -result 6

# keep-out at the side edges

# Each shape stands at half its rule less 5 nm from one edge, and at half its rule and 5
# nm. The cell abuts itself with that edge on both sides of the junction, MY | R0 for the
# left edge and R0 | MY for the right, so the space is twice the depth.
foreach {kind group layer rule y0 y1 limit inside inside_space outside} {
    diff difftap diff difftap.3 500 1000 0.270 130 0.260 140
    poly poly poly poly.2 500 1000 0.210 100 0.200 110
    li1 li1 li1 li.3 1000 1500 0.170 80 0.160 90
    met1 met1 met1 m1.2 1200 1600 0.140 65 0.130 75
} {
    foreach side {left right} {
        set flips [expr {$side eq "left" ? "MY | case_$kind R0" : "R0 | case_$kind MY"}]
        set entry [near [cell $library 3] $side $layer $inside $y0 $y1]
        test audit-abutment-$kind-$side-inside \
            "$layer [format %.3f [expr {$inside / 1000.0}]] um from the $side edge is a junction finding" -body {
            items [tables case_$kind $entry]
        } -result [list [list case_$kind "$group $rule $flips" $inside_space $limit]]

        set entry [near [cell $library 3] $side $layer $outside $y0 $y1]
        test audit-abutment-$kind-$side-outside \
            "$layer [format %.3f [expr {$outside / 1000.0}]] um from the $side edge passes" -body {
            items [tables case_$kind $entry]
        } -result {}
    }
}

test audit-abutment-half-exact "li1 exactly half li.3 from the edge breaks nothing" -body {
    set tables [tables case_li1 [near [cell $library 3] left li1 85 1000 1500]]
    list [items $tables] [counts $tables breaking pair_checks]
} -result {{} {0 0}}

# A breaking left edge meets the junctions where it is on either side, MY | R0, MY | MY
# and R0 | R0, so three pair checks run, and only MY | R0 has the shape on both sides.
test audit-abutment-pair-checks "one breaking edge of one cell runs three pair checks" -body {
    set tables [tables case_li1 [near [cell $library 3] left li1 80 1000 1500]]
    counts $tables edges breaking pair_checks
} -result {2 1 3}

# frame notch

# A jog cuts the top 0.4 um of the nsdm band back from the edge. Two equal cells jogged at
# both edges leave a notch twice the jog deep, against nsdm.1's 0.38 um, in every junction.
proc jogged {depth sides} {
    set entry [cell $::library 3]
    foreach side $sides {
        set entry [jog $entry $side nsdm $depth 1260 1660]
    }
    tables case_nsdm $entry
}

test audit-abutment-nsdm-both-inside "nsdm jogged 0.185 um at both edges leaves a notch of 0.370 um" -body {
    items [jogged 185 {left right}]
} -result [lmap flips {{MY | case_nsdm MY} {MY | case_nsdm R0} {R0 | case_nsdm MY} {R0 | case_nsdm R0}} {
    list case_nsdm "nsdm nsdm.1 $flips" 0.370 0.380
}]

test audit-abutment-nsdm-both-outside "nsdm jogged 0.195 um at both edges passes" -body {
    items [jogged 195 {left right}]
} -result {}

# Jogged at one edge, against the straight band of the other edge, the notch is as deep
# as the jog, and R0 | R0 and MY | MY put the two edges together.
foreach side {left right} {
    test audit-abutment-nsdm-$side-inside "nsdm jogged 0.375 um at the $side edge fails against a straight band" -body {
        items [jogged 375 $side]
    } -result {{case_nsdm {nsdm nsdm.1 MY | case_nsdm MY} 0.375 0.380} {case_nsdm {nsdm nsdm.1 R0 | case_nsdm R0} 0.375 0.380}}

    test audit-abutment-nsdm-$side-outside "nsdm jogged 0.385 um at the $side edge passes against a straight band" -body {
        items [jogged 385 $side]
    } -result {}
}

# top and bottom

# The li1 rails are 0.17 um wide on the row lines, so any li1 within half li.3 of the top
# or bottom edge would touch them. The rail of that edge gets a gap from x 0.40 to 1.04
# around the shape, which stands at x 0.60 to 0.84.
proc edged {edge distance net {rail ""}} {
    set entry [cell $::library 3]
    set row 3330
    if {$rail ne ""} {
        set entry [gap $entry $rail li1 400 1040]
    }
    if {$edge eq "top"} {
        set rect [list 600 2800 840 [expr {$row - $distance}]]
    } else {
        set rect [list 600 $distance 840 500]
    }
    tables case_edge [audit_abutment_cases::net $entry $net li1 [list $rect]]
}

test audit-abutment-top-inside "li1 0.080 um below the top edge is a top finding" -body {
    items [edged top 80 Y VPWR]
} -result {{case_edge {top li1 li.3} 0.080 0.085}}

test audit-abutment-top-outside "li1 0.090 um below the top edge passes" -body {
    items [edged top 90 Y VPWR]
} -result {}

test audit-abutment-bottom-inside "li1 0.080 um above the bottom edge is a bottom finding" -body {
    items [edged bottom 80 Y VGND]
} -result {{case_edge {bottom li1 li.3} 0.080 0.085}}

test audit-abutment-top-rail-net "li1 of VPWR touching the top rail is exempt" -body {
    items [edged top 30 VPWR]
} -result {}

test audit-abutment-top-other-supply "li1 of VGND near the VPWR rail at the top is not exempt" -body {
    items [edged top 80 VGND VPWR]
} -result {{case_edge {top li1 li.3} 0.080 0.085}}

# flips

# case_flip breaks li1 at its left edge alone, case_partner keeps li.3's half at its left
# edge. R0 | R0 puts the clean right edge against the partner, MY the breaking one, 0.030
# and 0.100 um from the junction.
set flipped [tables \
    case_flip [near [cell $library 3] left li1 30 1000 1500] \
    case_partner [near [cell $library 3] left li1 100 1000 1500]]

test audit-abutment-flip "a pair clean in R0 fails in MY and the finding names the flips" -body {
    between $flipped case_flip case_partner
} -result {{case_flip {li1 li.3 MY | case_partner R0} 0.130 0.170}}

# the least space

# Two shapes on the right edge at 0.060 and 0.080 um, abutting their own mirror image:
# 0.120 and 0.160 um, of which the lesser is kept, whichever comes first.
proc two_depths {first second} {
    set entry [cell $::library 3]
    foreach {depth y0 y1} [concat $first $second] {
        set entry [near $entry right li1 $depth $y0 $y1]
    }
    tables case_two $entry
}

test audit-abutment-least-shallow-first "of two depths the lesser space is kept, shallower listed first" -body {
    items [two_depths {60 600 900} {80 1600 1900}]
} -result {{case_two {li1 li.3 R0 | case_two MY} 0.120 0.170}}

test audit-abutment-least-deep-first "of two depths the lesser space is kept, deeper listed first" -body {
    items [two_depths {80 1600 1900} {60 600 900}]
} -result {{case_two {li1 li.3 R0 | case_two MY} 0.120 0.170}}

test audit-abutment-least-deep-low "of two depths the lesser space is kept, shallower one higher" -body {
    items [two_depths {80 600 900} {60 1600 1900}]
} -result {{case_two {li1 li.3 R0 | case_two MY} 0.120 0.170}}

# One cell with li1 0.080 um from its right edge and two partners 0.070 and 0.060 um
# from their left edges, each junction with its own space, in both orders of the names.
proc partners {a b} {
    set host [near [cell $::library 3] right li1 80 1000 1500]
    set tables [tables case_host $host \
        case_a [near [cell $::library 3] left li1 $a 1000 1500] \
        case_b [near [cell $::library 3] left li1 $b 1000 1500]]
    concat [between $tables case_host case_a] [between $tables case_host case_b]
}

test audit-abutment-partners-nearer-first "two partners keep their own spaces, the nearer named first" -body {
    partners 60 70
} -result {{case_host {li1 li.3 R0 | case_a R0} 0.140 0.170} {case_host {li1 li.3 R0 | case_b R0} 0.150 0.170}}

test audit-abutment-partners-nearer-second "two partners keep their own spaces, the nearer named second" -body {
    partners 70 60
} -result {{case_host {li1 li.3 R0 | case_a R0} 0.150 0.170} {case_host {li1 li.3 R0 | case_b R0} 0.140 0.170}}

# corner to corner

# case_low has li1 0.030 um from its right edge up to y 1.30, case_high 0.030 um from its
# left edge from y 1.38. Corner to corner dx = 0.030 + 0.030 = 0.060 and dy = 1.38 - 1.30
# = 0.080, so the space is sqrt(0.060^2 + 0.080^2) = 0.100 um. The box between the two
# corners in case_low's coordinates is x 1.410 to 1.470 and y 1.300 to 1.380.
set corner [tables \
    case_low [near [cell $library 3] right li1 30 1000 1300] \
    case_high [near [cell $library 3] left li1 30 1380 1700]]

test audit-abutment-corner "corner to corner the space is Euclidean" -body {
    between $corner case_low case_high
} -result {{case_low {li1 li.3 R0 | case_high R0} 0.100 0.170}}

test audit-abutment-corner-place "the corner finding is placed between the corners" -body {
    place $corner {li1 li.3 R0 | case_high R0}
} -result {1.410 1.300 1.470 1.380}

# shorts and rails

test audit-abutment-short "li1 of a signal net at the edge merges with its mirror image, a short" -body {
    items [tables case_short [near [cell $library 3] left li1 0 1000 1500 A]]
} -result {{case_short {li1 li.3 MY | case_short R0} 0.000 0.170}}

test audit-abutment-rail-across "rails continuing across a junction of a pair check are no finding" -body {
    set tables [tables case_li1 [near [cell $library 3] left li1 50 1500 2000]]
    list [items $tables] [counts $tables pair_checks]
} -result {{{case_li1 {li1 li.3 MY | case_li1 R0} 0.100 0.170}} 3}

# rows

# case_double is two rows high and has li1 at its right edge in both rows: 0.080 um in from
# y 1.00 to 1.50, and 0.070 um in from y 5.16 to 5.66, which is where case_single's shape
# lands when it stands in the upper row, mirrored in y (6.66 - 1.50 to 6.66 - 1.00).
# case_single has li1 0.080 um in from its left edge, y 1.00 to 1.50.
set single_row [near [cell $library 3] left li1 80 1000 1500]
set double_row [near [near [cell $library 3 2] right li1 80 1000 1500] right li1 70 5160 5660]
set rows [tables case_single $single_row case_double $double_row]

test audit-abutment-rows-upper-lower "a two-row cell meets a one-row partner in its lower and its upper row" -body {
    between $rows case_double case_single
} -result {{case_double {li1 li.3 R0 | case_single MX row 1} 0.150 0.170} {case_double {li1 li.3 R0 | case_single R0} 0.160 0.170}}

# A two-row cell has the same rail at its top and its bottom, VGND in our frame, so it
# stands only on a VGND row line: at an even offset, in R0 or mirrored in y. Beside a
# one-row cell A in its own row, B = case_double stands at offset 0 only, in R0 or MY with
# its lower row beside A and in MX or R180 with its upper row, mirrored, beside A. An odd
# offset would put its VGND rail on a VPWR line and its flipped row beside A's unflipped
# one. So case_single MY | case_double R180 at offset 0 puts 0.080 against 0.070 um, 0.150.
test audit-abutment-rows-beside-upper "a one-row cell meets the upper row of a two-row partner at offset 0" -body {
    between $rows case_single case_double
} -result {{case_single {li1 li.3 MY | case_double MY} 0.160 0.170} {case_single {li1 li.3 MY | case_double R180} 0.150 0.170}}

# case_double against its own mirror image in R180: 0.080 against 0.070 um in both rows.
test audit-abutment-rows-double-pair "a two-row cell meets its own right edge in MY and R180" -body {
    between $rows case_double case_double
} -result {{case_double {li1 li.3 R0 | case_double MY} 0.140 0.170} {case_double {li1 li.3 R0 | case_double R180} 0.150 0.170}}

test audit-abutment-rows-frame "the frames of a clean two-row cell and a one-row cell give no finding" -body {
    items [tables case_single [cell $library 3] case_double [cell $library 3 2]]
} -result {}

# Junctions by hand, with 2 edges each: single | single 2 x 2 x 1 offset, double | single
# 2 x 2 x 2 offsets (0, and 1 mirrored), single | double 2 x 2 x 2 (offset 0 in R0 and
# mirrored), double | double 2 x 2 x 2 (offset 0 in R0 and mirrored), 4 + 8 + 8 + 8 = 28.
test audit-abutment-rows-count "a one-row and a two-row cell cover 28 junctions" -body {
    counts [tables case_single [cell $library 3] case_double [cell $library 3 2]] junctions edges
} -result {28 4}

test audit-abutment-rows-other-height "a cell one and a half rows high is not run and named" -body {
    set entry [cell $library 3]
    dict set entry layers boundary {{0 0 1440 4995}}
    set result [judge [tables case_inv [cell $library 3] case_tall $entry]]
    list [llength [lsearch -all -glob [dict get $result not_run] *case_tall*]] \
        [dict get $result junctions junctions]
} -result {1 4}

# missing and garbled input

test audit-abutment-key-missing "a description without abutment stops the check" -body {
    refused [undescribed abutment] $single abutment
} -result {1 1}

test audit-abutment-rule-unknown "a group naming a rule the rules lack stops the check" -body {
    refused [described abutment li1 space li.99] $single li.99
} -result {1 1}

test audit-abutment-rule-missing "a rule of a group missing from the rules stops the check" -body {
    refused [undescribed rules poly.2] $single poly.2
} -result {1 1}

test audit-abutment-layers-empty "a group with no layers stops the check" -body {
    refused [described abutment poly layers {}] $single poly
} -result {1 1}

test audit-abutment-layer-unknown "a group naming a layer the description lacks stops the check" -body {
    refused [described abutment poly layers poly9] $single poly9
} -result {1 1}

test audit-abutment-rule-garbled "a rule value that is not a number stops the check" -body {
    refused [described rules li.3 value wide] $single li.3
} -result {1 1}

# The entry runs the check with the others and turns its error into a check that could
# not run, which ends the audit with status 2.
test audit-abutment-could-not-run "run_checks records the check's error" -body {
    set saved $audit::checks
    set audit::checks {abutment}
    try {
        set results [audit::run_checks [undescribed abutment] $single]
    } finally {
        set audit::checks $saved
    }
    list [string match "abutment: *" [dict get $results abutment error]] \
        [dict get $results abutment findings]
} -result {1 {}}

test audit-abutment-returns "the entry takes the junction counts beside the findings" -body {
    set saved $audit::checks
    set audit::checks {abutment}
    try {
        set results [audit::run_checks $library $single]
    } finally {
        set audit::checks $saved
    }
    list [dict exists $results abutment error] [dict exists $audit::returns abutment] \
        [dict get $results abutment junctions junctions]
} -result {0 1 4}

# rules

# Every space and width rule of a group is the kit's KLayout deck's, by name, value and
# text. The deck writes licon.2's name without a space before its colon.
test audit-abutment-rules-deck "each rule of the abutment groups is the kit's KLayout deck's" -body {
    set deck [file join $::env(PDK_ROOT) sky130A libs.tech klayout drc sky130A_mr.drc]
    set handle [open $deck r]
    set text [read $handle]
    close $handle
    set result {}
    dict for {group setting} [dict get $library abutment] {
        foreach key {space width} {
            if {![dict exists $setting $key]} {
                continue
            }
            set name [dict get $setting $key]
            set pattern "\\.output\\(\"[string map {. \\.} $name]\", \"$name ?: (\[^\"\]*)\"\\)"
            if {![regexp $pattern $text -> words]} {
                lappend result "$name not in the deck"
                continue
            }
            set value 0
            regexp {: ([0-9.]+)um$} $words -> value
            set rule [dict get $library rules $name]
            if {$value != [dict get $rule value] || ![string match "*[dict get $rule what]*" $words]} {
                lappend result "$name: '$words' against [dict get $rule value] '[dict get $rule what]'"
            }
        }
    }
    list [dict size [dict get $library abutment]] $result
} -result {20 {}}

cleanupTests
