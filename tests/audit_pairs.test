package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root audit pairs.tcl]
source [file join $root tests cases pairs_cases.tcl]
set scratch [file join $root build tests pairs]
file delete -force $scratch
file mkdir $scratch

# A missing tool is an error, never a skip.
if {[auto_execok klayout] eq ""} {
    error "klayout is not on PATH"
}

proc fault {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

proc read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Runs audit/pairs.tcl on a description over FOLDER, with PATH led by FIRST when given,
# and returns its status and its output.
proc pairs_run {description folder {first ""}} {
    global root
    set saved $::env(PATH)
    if {$first ne ""} {
        set ::env(PATH) $first:$saved
    }
    try {
        audit_case::run [info nameofexecutable] [file join $root audit pairs.tcl] $description $folder
    } finally {
        set ::env(PATH) $saved
    }
}

proc folder {name} {
    set path [file join $::scratch $name]
    file delete -force $path
    file mkdir $path
    return $path
}

set description [pairs_cases::description [file join $scratch edra.tcl]]

# one clean junction of two edra cells that the deck finds clean
set clean_row {clean - edra_tap_1 R0 edra_fill_1 R0 0 - - -}

# abutment.tsv

test pairs-abutment-clean "a whole abutment.tsv reads into its total and lines" -body {
    set path [pairs_cases::abutment [folder read] [list \
        {fail 3 edra_inv_1 R0 edra_inv_1 MY 0 li1 li.3 0.060} $clean_row] {400 20 6 12}]
    set table [audit::pairs::read_abutment $path]
    list [dict get $table total] [llength [dict get $table lines]] \
        [dict get [lindex [dict get $table lines] 0] rule]
} -result {{junctions 400 edge_checks 20 pair_checks 6 check_ms 12} 2 li.3}

test pairs-abutment-missing "a missing abutment.tsv is exit 2" -body {
    pairs_run $description [folder missing]
} -match glob -result {2 {pairs: abutment.tsv */missing/abutment.tsv is missing}}

test pairs-abutment-empty "an empty abutment.tsv is exit 2" -body {
    set folder [folder empty]
    pairs_cases::write [file join $folder abutment.tsv] ""
    pairs_run $description $folder
} -match glob -result {2 {pairs: abutment.tsv */empty/abutment.tsv is empty}}

test pairs-abutment-garbled "a junction line of 10 fields is exit 2" -body {
    set folder [folder garbled]
    pairs_cases::abutment $folder [list [lrange $clean_row 0 end-1]]
    pairs_run $description $folder
} -match glob -result {2 {pairs: abutment.tsv */garbled/abutment.tsv line 3 is not a junction line of 11 fields}}

test pairs-abutment-cut-end "an abutment.tsv without its end line is exit 2" -body {
    set folder [folder cut_end]
    set path [pairs_cases::abutment $folder [list $clean_row $clean_row]]
    set lines [split [string trimright [read_file $path] \n] \n]
    pairs_cases::write $path [join [lrange $lines 0 end-1] \n]\n
    pairs_run $description $folder
} -match glob -result {2 {pairs: abutment.tsv */cut_end/abutment.tsv has no end line, so it was cut short}}

test pairs-abutment-cut-lines "an end line counting more lines than are left is exit 2" -body {
    set folder [folder cut_lines]
    set path [pairs_cases::abutment $folder [list $clean_row {clean - edra_tap_1 R0 edra_fill_2 R0 0 - - -}]]
    set lines [split [string trimright [read_file $path] \n] \n]
    pairs_cases::write $path [join [concat [lrange $lines 0 end-2] [lrange $lines end end]] \n]\n
    pairs_run $description $folder
} -match glob -result {2 {pairs: abutment.tsv */cut_lines/abutment.tsv ends with 4 lines counted but holds 3}}

test pairs-abutment-cut-inside "an abutment.tsv cut inside a line is exit 2" -body {
    set folder [folder cut_inside]
    set path [pairs_cases::abutment $folder [list $clean_row]]
    pairs_cases::write $path [string range [read_file $path] 0 end-2]
    pairs_run $description $folder
} -match glob -result {2 {pairs: abutment.tsv */cut_inside/abutment.tsv ends inside a line, so it was cut short}}

test pairs-abutment-header "an abutment.tsv of another format is garbled" -body {
    set path [pairs_cases::abutment [folder header] [list $clean_row]]
    pairs_cases::write $path [string map {"abutment 1" "abutment 2"} [read_file $path]]
    fault {audit::pairs::read_abutment $path}
} -match glob -result "*header/abutment.tsv line 1 is not the header abutment 1 dbu 0.001"

test pairs-abutment-total "a total line without the check's time is garbled" -body {
    set path [pairs_cases::abutment [folder total] [list $clean_row] {400 20 0}]
    fault {audit::pairs::read_abutment $path}
} -match glob -result "*total/abutment.tsv line 2 is not total JUNCTIONS EDGE_CHECKS PAIR_CHECKS CHECK_MS"

test pairs-abutment-odd-row "B unmirrored at an odd row offset is garbled" -body {
    set path [pairs_cases::abutment [folder odd_row] [list {clean - edra_tap_1 R0 edra_fill_1 MY 1 - - -}]]
    fault {audit::pairs::read_abutment $path}
} -match glob -result "*odd_row/abutment.tsv line 3 places B MY at 1 rows, and an odd offset takes MX or R180"

test pairs-abutment-space "a fail line's space not to 3 decimals is garbled" -body {
    set path [pairs_cases::abutment [folder space] [list {fail 1 edra_inv_1 R0 edra_inv_1 MY 0 li1 li.3 0.06}]]
    fault {audit::pairs::read_abutment $path}
} -match glob -result "*space/abutment.tsv line 3 has space '0.06', not a length in um to 3 decimals"

test pairs-abutment-clean-rule "a clean line with a rule is garbled" -body {
    set path [pairs_cases::abutment [folder clean_rule] [list {clean - edra_tap_1 R0 edra_fill_1 R0 0 li1 li.3 -}]]
    fault {audit::pairs::read_abutment $path}
} -match glob -result "*clean_rule/abutment.tsv line 3 is a clean line with a class, group, rule or space"

# the junctions built

test pairs-choose-first "each failing class builds its first junction with all its rules" -body {
    set lines [lmap row {
        {fail 2 c1 R0 c2 MY 0 met1 m1.2 0.100}
        {fail 1 c3 R0 c3 R0 0 li1 li.3 0.120}
        {fail 2 c4 R0 c4 MY 0 met1 m1.2 0.100}
        {fail 2 c1 R0 c2 MY 0 li1 li.3 0.150}
        {clean - c5 MY c6 R0 0 - - -}
    } {
        lassign $row kind class left flip right orient rows group rule space
        dict create kind $kind class $class left $left flip $flip right $right orient $orient \
            rows $rows group $group rule $rule space $space
    }]
    lmap junction [audit::pairs::choose $lines] {
        dict with junction {}
        list $class $left $right $rules
    }
} -result {{2 c1 c2 {li.3 m1.2}} {1 c3 c3 li.3} {- c5 c6 {}}}

test pairs-choose-both "a junction both clean and failing stops the run" -body {
    set lines [lmap kind {fail clean} {
        dict create kind $kind class [expr {$kind eq "fail" ? 1 : "-"}] left c1 flip R0 \
            right c2 orient R0 rows 0 group li1 rule li.3 space 0.100
    }]
    fault {audit::pairs::choose $lines}
} -result "abutment.tsv gives c1 R0 | c2 R0 as clean and as failing"

test pairs-choose-two-classes "a junction in two failing classes stops the run" -body {
    set lines [lmap class {1 2} {
        dict create kind fail class $class left c1 flip R0 right c2 orient R0 rows 0 \
            group li1 rule li.3 space 0.100
    }]
    fault {audit::pairs::choose [linsert $lines 0 [dict create kind fail class 2 left c3 \
        flip R0 right c3 orient R0 rows 0 group li1 rule li.3 space 0.100]]}
} -result "abutment.tsv gives c1 R0 | c2 R0 in classes 1 and 2"

# The window reaches the greatest space rule of the groups, in either order.
test pairs-reach-order "the reach is the greatest space rule of the groups, either order" -body {
    set rules {li.3 {value 0.17} m5.2 {value 1.6}}
    list [audit::pairs::reach [dict create rules $rules abutment {
            li1 {layers li1 space li.3} met5 {layers met5 space m5.2}}]] \
        [audit::pairs::reach [dict create rules $rules abutment {
            met5 {layers met5 space m5.2} li1 {layers li1 space li.3}}]]
} -result {1.6 1.6}

test pairs-reach-rule "a group's space rule missing from the rules file stops the run" -body {
    fault {audit::pairs::reach {rules {li.3 {value 0.17}} abutment {met5 {layers met5 space m5.2}}}}
} -result "abutment group met5 names space rule m5.2, which the rules file lacks"

# attribution

# Two junctions: c1 R0 | c2 R0 at (10000, 0), and the two-row c2 in MY beside c1 in MX
# one row up at (30000, 0). Row 3330, reach 170, so the first window is x -170 to 170,
# y 0 to 3330, and the second x -170 to 170, y 0 to 6660.
set attribution_junctions [list \
    {kind fail class 1 left c1 flip R0 right c2 orient R0 rows 0 rules li.3} \
    {kind clean class - left c2 flip MY right c1 orient MX rows 1 rules {}}]
set attribution_placements {
    dbu 0.001
    outlines {c1 {0 0 1000 3330} c2 {0 0 2000 6660}}
    pairs {1 {10000 0} 2 {30000 0}}
    lone {{a c1 R0 0} {50000 0} {b c2 R0 0} {70000 0} {a c2 MY 0} {90000 0} {b c1 MX 1} {110000 0}}
}

test pairs-attribute "markers go to a junction, a lone cell or neither, at each limit" -body {
    set markers {
        {li.3 9970 1100 10030 1500}
        {li.1 9800 500 9900 600}
        {m1.6 9000 0 9100 100}
        {li.3 30000 6000 30100 6200}
        {li.3 30000 6700 30100 6800}
        {li.3 10171 1000 10200 1050}
        {li.3 10170 1000 10200 1050}
    }
    # the first is A's own, the second another rule on a box of the first marker, the
    # third another lone cell's twin of the first marker
    set lone {
        {li.1 49800 500 49900 600}
        {li.1 49970 1100 50030 1500}
        {li.3 109970 1100 110030 1500}
    }
    audit::pairs::attribute $attribution_junctions $attribution_placements $markers $lone 170 3330
} -result {{{{li.3 -30 1100 30 1500} {li.3 170 1000 200 1050}} {{li.3 0 6000 100 6200}}} {markers 7 junction 3 lone 1 outside 3}}

# comparison, timing and status

test pairs-compare "equal rule sets agree in any order, unequal ones disagree" -body {
    set junctions {{rules li.3} {rules {}} {rules {m1.2 li.3}} {rules li.3}}
    set found {{{li.3 0 0 1 1}} {{li.3 0 0 1 1}} {{li.3 0 0 1 1} {m1.2 0 0 1 1}} {}}
    lmap result [audit::pairs::compare $junctions $found] {
        list [dict get $result deck] [dict get $result verdict]
    }
} -result {{li.3 agree} {li.3 disagree} {{li.3 m1.2} agree} {{} disagree}}

# 19.4 s for 400 pairs is 0.0485 s a pair, and 763,876 junctions at that rate take
# 0.0485 * 763876 = 37,048 s, which is 1,235 times the check's 30 s.
test pairs-timing "the deck's rate and its ratio to the check, against a hand calculation" -body {
    set timing [audit::pairs::timing 19400 400 763876 30000]
    list [format %.4f [dict get $timing per_pair]] [format %.0f [dict get $timing library]] \
        [format %.0f [dict get $timing ratio]]
} -result {0.0485 37048 1235}

test pairs-timing-zero "a check under 1 ms gives no ratio" -body {
    audit::pairs::timing_line edra [audit::pairs::timing 2000 4 400 0] 4 400 0
} -result "pairs edra: deck 2.0 s for 4 pairs, 0.5000 s a pair, 200 s for all 400 junctions, no ratio to the check's time under 1 ms"

test pairs-status "a disagreement is exit 1 only when the description gates" -body {
    list [audit::pairs::status 3 3 0] [audit::pairs::status 2 3 0] [audit::pairs::status 2 3 1]
} -result {0 1 0}

# runs that cannot judge

test pairs-cell-missing "a cell of abutment.tsv that no GDS holds is exit 2" -body {
    set folder [folder cell_missing]
    pairs_cases::abutment $folder [list {clean - edra_tap_1 R0 edra_nocell_1 R0 0 - - -}]
    pairs_run $description $folder
} -match glob -result {2 {pairs: KLayout pair builder failed: pairs.py: cell edra_nocell_1 of the pair list is in no GDS file given*}}

test pairs-cell-outline "a cell without boundary or areaid_sc is exit 2" -body {
    set folder [folder cell_outline]
    set copy [pairs_cases::planted edra_tap_1 [file join $folder edra_tap_1.gds] {} {236/0 81/4}]
    set bare [pairs_cases::description [file join $folder bare.tcl] [list edra_tap_1 $copy]]
    pairs_cases::abutment $folder [list $clean_row]
    pairs_run $bare $folder
} -match glob -result {2 {pairs: KLayout pair builder failed: pairs.py: cell edra_tap_1 has no outline*}}

test pairs-klayout-missing "no klayout on PATH is exit 2" -body {
    set folder [folder klayout_missing]
    pairs_cases::abutment $folder [list $clean_row]
    set saved $::env(PATH)
    set ::env(PATH) [folder empty_path]
    try {
        audit_case::run [info nameofexecutable] [file join $root audit pairs.tcl] $description $folder
    } finally {
        set ::env(PATH) $saved
    }
} -result {2 {pairs: klayout is not on PATH}}

foreach {mode message} {
    fail "*KLayout deck on pairs.gds failed: deck stopped*"
    none "*pairs.lyrdb: the deck wrote no report*"
    empty "*pairs.lyrdb: the deck's report is empty*"
    garbled "*pairs.lyrdb: the deck's report does not parse*"
    bare "*pairs.lyrdb: the deck's report has no categories*"
} {
    test pairs-report-$mode "a deck run that gives the report $mode is exit 2" -body {
        set folder [folder report_$mode]
        pairs_cases::abutment $folder [list $clean_row]
        set standin [file dirname [pairs_cases::klayout [folder standin_$mode] $mode]]
        lassign [pairs_run $description $folder $standin] status output
        list $status [string match $message $output] [file exists [file join $folder pairs.md]]
    } -result {2 1 0}
}

# A real run: edra_inv_1 with an li1 rectangle at x 1.24 to 1.41 and y 1.10 to 1.50, 0.03
# from its right edge at 1.44 and 0.215 from its output strip, which ends at 1.025. Beside
# itself in MY the two rectangles face each other 0.06 apart, so the deck marks li.3 on
# the box from x -0.03 to 0.03 about the junction line. The second junction is one the
# check would wrongly call failing, and the third is clean.
test pairs-real "the deck's li.3 at a planted junction agrees, a false failure does not" -body {
    set folder [folder real]
    set copy [pairs_cases::planted edra_inv_1 [file join $folder edra_inv_1.gds] {1.24 1.10 1.41 1.50}]
    set planted [pairs_cases::description [file join $folder planted.tcl] [list edra_inv_1 $copy]]
    pairs_cases::abutment $folder [list \
        {fail 1 edra_inv_1 R0 edra_inv_1 MY 0 li1 li.3 0.060} \
        {fail 2 edra_tap_1 R0 edra_fill_2 R0 0 li1 li.3 0.100} \
        $clean_row]
    lassign [pairs_run $planted $folder] status output
    set rows [lmap line [lrange [split [string trim [read_file [file join $folder pairs.tsv]]] \n] 1 end] {
        lrange [split $line \t] 8 end
    }]
    set markdown [read_file [file join $folder pairs.md]]
    list $status [lindex [split $output \n] 0] $rows \
        [string match {*| 2 | edra_tap_1 R0 \\| edra_fill_2 R0 | 2 | li.3 | - | none |*} $markdown]
} -result {1 {pairs edra: 2 of 3 junctions agree} {{li.3 li.3 agree {li.3 (-0.030 1.100 0.030 1.500)}} {li.3 - disagree none} {- - agree none}} 1}

cleanupTests
