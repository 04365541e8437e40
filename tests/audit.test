package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests cases audit_tables.tcl]
set scratch [file join $root build tests audit]
file delete -force $scratch
file mkdir $scratch

# A missing tool or flow is an error, never a skip.
if {[auto_execok openroad] eq ""} {
    error "openroad is not on PATH"
}
if {![info exists ::env(FLOW_HOME)] || $::env(FLOW_HOME) eq ""} {
    error "FLOW_HOME is not set"
}

proc write_file {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# runs

# Runs the audit on a description into a folder named after it and returns its exit
# status and its output and errors together. A second call with the same description
# gives the first run's answer, so each description costs one run.
proc audit {description} {
    global root audited
    if {![info exists audited($description)]} {
        set audited($description) [audit_case::run [info nameofexecutable] \
            [file join $root audit edra.tcl] $description [run_folder $description]]
    }
    return $audited($description)
}

proc run_folder {description} {
    global scratch
    file join $scratch runs [file rootname [file tail $description]]
}

# the run's status and its output as a list of lines
proc audit_lines {description} {
    lassign [audit $description] status output
    list $status [split [string trim $output] \n]
}

# A description of its own lines, or one that sources another and adds lines after it.
proc description {name lines} {
    global scratch
    write_file [file join $scratch descriptions $name.tcl] [join $lines \n]\n
}

proc derived {name base args} {
    description $name [concat [list [list source $base]] $args]
}

# findings.tsv of a run as rows of fields, header first
proc tsv_rows {description} {
    set rows {}
    foreach line [split [string trimright [read_file [file join [run_folder $description] findings.tsv]] \n] \n] {
        lappend rows [split $line \t]
    }
    return $rows
}

# one cell's findings as {check item measured limit}
proc found {description cell} {
    set result {}
    foreach row [lrange [tsv_rows $description] 1 end] {
        if {[lindex $row 0] eq $cell} {
            lappend result [lrange $row 1 4]
        }
    }
    lsort $result
}

# the test library

# Every limit case is a variant of the clean inverter or tap cell, differing from it by
# the one thing the case is about. Cases 5 nm inside their limit, or exactly at it where
# the limit allows no slack, must give no finding.
#
# The placed DEF puts one tap cell between two copies of the inverter in a row at y 0,
# all in N. The rectangles of the generated cells, in nm from the cell's origin:
#     inverter n diffusion  x 355 to 1085, y  350 to  770
#     inverter p diffusion  x 355 to 1085, y 1970 to 3000
#     tap cell p tap        x 135 to  345, y  380 to  930
#     tap cell n tap        x 135 to  345, y 2400 to 2950
# LU.2 and LU.3 grow a tap by the same length on every side until it covers the device.
# Up and down, the n diffusion needs 380 - 350 = 30 nm and the p diffusion 2400 - 1970 =
# 430 nm, far below 15 um, so x alone decides. With the tap cell at T, the inverter
# u_near at 0 on its left needs the tap's left edge grown to its left edge:
#     (T + 135) - 355 = T - 220 = 14995, so T = 15215
# and u_far at X on its right needs the tap's right edge grown to its right edge:
#     (X + 1085) - (15215 + 345) = X - 14475 = 15005, so X = 29480
# Both diffusions of an inverter get the same distance from their own kind of tap.
set folder [file join $scratch library]
set library [audit_case::library $folder \
    --variant audit_width_wide inverter width 0.005 \
    --variant audit_width_narrow inverter width -0.005 \
    --variant audit_vertex_off inverter offgrid_vertex 0.001 poly \
    --variant audit_vertex_on inverter offgrid_vertex 0.005 poly \
    --variant audit_nwell_short inverter nwell_right -0.005 \
    --variant audit_nwell_exact inverter nwell_right 0 \
    --variant audit_nwell_long inverter nwell_right 0.005 \
    --variant audit_pin_wide inverter pin_grow 0.005 \
    --variant audit_pin_narrow inverter pin_grow -0.005 \
    --variant audit_tap_no_n tap no_tap n \
    --variant audit_tap_no_p tap no_tap p \
    --variant audit_near inverter copy \
    --variant audit_far inverter copy \
    --variant audit_fill fill copy \
    --variant audit_fill_wide fill lef_size 0.005 \
    --variant audit_fill_narrow fill lef_size -0.005 \
    --variant audit_areaid inverter no_boundary \
    --variant audit_areaid_wide inverter areaid_grow 0.48 \
    --variant audit_no_outline inverter no_outline \
    --place u_near audit_near 0 0 N --place t1 audit_tap 15215 0 N --place u_far audit_far 29480 0 N]

# The inside case of the placement gets a DEF of its own without u_far, so that its
# distance is the greatest that the run reports.
set placed [read_file [file join $folder placed.def]]
set near_def [write_file [file join $folder near.def] \
    [string map {"COMPONENTS 3 ;" "COMPONENTS 2 ;"} [join [lsearch -all -inline -not -glob \
        [split $placed \n] "*- u_far *"] \n]]]

# The clean library is the clean cells with the inside case of the placement.
set clean [derived clean $library \
    [list dict set library gds [lmap cell {audit_inv audit_tap audit_near} {file join $folder $cell.gds}]] \
    [list dict set library lef [lmap cell {audit_inv audit_tap audit_near} {file join $folder $cell.lef}]] \
    {dict set library tap_cells [dict filter [dict get $library tap_cells] key audit_tap]} \
    [list dict set library placed [list $near_def]]]

set report_only [derived report_only $library {dict set library report_only 1}]

set checks {grid wells taps lefgds tracks}
set cases_report [file join [run_folder $library] report.md]

# findings cell by cell

test audit-cells-judged "every cell of the library is judged by grid and wells" -body {
    audit $library
    set text [read_file $cases_report]
    list [regexp {\n- 21 cells judged: 21 on their GDS outline [^\n]*, 21 on their LEF macro\n} $text] \
        [regexp {\n- 21 cells judged on nwell, psdm and nsdm} $text]
} -result {1 1}

test audit-clean-cells "the clean inverter and tap cell have no finding" -body {
    list [found $library audit_inv] [found $library audit_tap]
} -result {{} {}}

test audit-grid-width "a cell 5 nm wider or narrower than 3 sites is held to 3 sites" -body {
    list [found $library audit_width_wide] [found $library audit_width_narrow]
} -result {{{grid width 1.445 1.440}} {{grid width 1.435 1.440}}}

test audit-grid-vertex-off "a poly vertex 1 nm off the 5 nm grid is a finding" -body {
    found $library audit_vertex_off
} -result {{grid {vertex poly} {0.601 1.000} 0.005}}

test audit-grid-vertex-on "a poly vertex 5 nm along, on the grid, is none" -body {
    found $library audit_vertex_on
} -result {}

test audit-wells-nwell-short "an nwell right edge 5 nm short is a finding" -body {
    found $library audit_nwell_short
} -result {{wells {nwell right} 1.625 1.630}}

test audit-wells-nwell-exact "an nwell right edge exactly in place is none" -body {
    found $library audit_nwell_exact
} -result {}

test audit-wells-nwell-long "an nwell right edge 5 nm long is a finding" -body {
    found $library audit_nwell_long
} -result {{wells {nwell right} 1.635 1.630}}

test audit-lefgds-pin-wide "a pin 5 nm wider than its li1 is a finding" -body {
    found $library audit_pin_wide
} -result {{lefgds {pin A li1 beyond net} 0.002700 0}}

test audit-lefgds-pin-narrow "a pin 5 nm narrower than its li1 is a finding" -body {
    found $library audit_pin_narrow
} -result {{lefgds {pin A li1 short of net} 0.002700 0}}

# Without its n tap nothing ties the nwell to VPWR, so the LEF's VPWR pin on nwell has
# no net under it either.
test audit-taps-no-n "a tap cell without its n tap is a finding, and its well pin has no net" -body {
    found $library audit_tap_no_n
} -result {{lefgds {pin VPWR nwell no net} none net} {taps {n tap} 0 1}}

test audit-taps-no-p "a tap cell without its p tap is a finding" -body {
    found $library audit_tap_no_p
} -result {{taps {p tap} 0 1}}

test audit-taps-far "devices 15.005 um from their taps are findings of the design, naming their instance" -body {
    list [found $library audit_block] [found $library audit_far]
} -result {{{taps {n diffusion to p tap (instance u_far of audit_far)} 15.005 15.000} {taps {p diffusion to n tap (instance u_far of audit_far)} 15.005 15.000}} {}}

test audit-taps-near "devices 14.995 um from their taps are none" -body {
    found $library audit_near
} -result {}

test audit-taps-near-distance "the clean run's greatest distance is the near inverter's 14.995 um" -body {
    audit $clean
    set text [read_file [file join [run_folder $clean] report.md]]
    list [regexp {LU.2 n diffusion to p tap greatest 14.995 um at instance u_near, limit 15.000 um} $text] \
        [regexp {LU.3 p diffusion to n tap greatest 14.995 um at instance u_near, limit 15.000 um} $text]
} -result {1 1}

test audit-placement-rectangles "the placement's hand calculation uses the generated rectangles" -body {
    set tables [audit::tables::read [file join [run_folder $library] shapes.tables]]
    list [dict get $tables cells audit_near layers diff] [dict get $tables cells audit_tap layers tap]
} -result {{{355 350 1085 770} {355 1970 1085 3000}} {{135 380 345 930} {135 2400 345 2950}}}

# outlines other than the boundary

# The fill cell is one site, 0.480 um, wide, with its outline on areaid_sc alone. Its LEF
# SIZE 5 nm off makes KLayout's LEF outline 5 nm off too.
test audit-grid-fill-wide "a fill cell's LEF SIZE 5 nm wider than its areaid_sc is a finding" -body {
    found $library audit_fill_wide
} -result {{grid size {0.485 3.330} {0.480 3.330}} {grid {outline LEF} {0.000 0.000 0.485 3.330} {0.000 0.000 0.480 3.330}}}

test audit-grid-fill-narrow "a fill cell's LEF SIZE 5 nm narrower than its areaid_sc is a finding" -body {
    found $library audit_fill_narrow
} -result {{grid size {0.475 3.330} {0.480 3.330}} {grid {outline LEF} {0.000 0.000 0.475 3.330} {0.000 0.000 0.480 3.330}}}

test audit-outline-areaid "cells with areaid_sc and no boundary are judged on it and named" -body {
    set text [read_file $cases_report]
    list [found $library audit_fill] [found $library audit_areaid] \
        [regexp -all {\n- outline from the areaid_sc, with no boundary shape: audit_areaid, audit_fill, audit_fill_narrow, audit_fill_wide\n} $text]
} -result {{} {} 2}

# The areaid_sc is a site wider than the boundary and the LEF, so it would make a SIZE
# finding of 1.440 against 1.920 if it were the outline.
test audit-outline-both "a cell with both is judged on its boundary and named" -body {
    list [found $library audit_areaid_wide] [regexp \
        {\n- outline from the boundary, though the areaid_sc differs: audit_areaid_wide\n} \
        [read_file $cases_report]]
} -result {{} 1}

# edra's own description holds every cell to both layers of its frame.
test audit-outline-framed "a library that asks for both outline layers names each cell short of one" -body {
    set framed [derived framed $library {dict set library outline_layers {boundary areaid_sc}}]
    lassign [audit $framed] status
    set found {}
    foreach cell {audit_fill audit_areaid audit_areaid_wide audit_no_outline} {
        foreach finding [found $framed $cell] {
            if {[string match "outline *" [lindex $finding 1]]} {
                lappend found [list $cell {*}$finding]
            }
        }
    }
    list $status $found
} -result {1 {{audit_fill grid {outline boundary} none {0.000 0.000 0.480 3.330}} {audit_areaid grid {outline boundary} none {0.000 0.000 1.440 3.330}} {audit_areaid_wide grid {outline areaid_sc} {0.000 0.000 1.920 3.330} {0.000 0.000 1.440 3.330}} {audit_no_outline grid {outline areaid_sc} none {0.000 0.000 1.440 3.330}} {audit_no_outline grid {outline boundary} none {0.000 0.000 1.440 3.330}}}}

test audit-outline-lef "a cell with neither takes the LEF outline and its SIZE is listed as not run" -body {
    set text [read_file $cases_report]
    list [found $library audit_no_outline] \
        [regexp -all {\n- outline from the LEF macro, with neither a boundary nor an areaid_sc shape: audit_no_outline\n} $text] \
        [regexp {\n- audit_no_outline: its outline is its LEF macro's, so its SIZE, ORIGIN and LEF outline are not compared with the GDS\n} $text]
} -result {{} 2 1}

test audit-findings-cells "no other cell has a finding" -body {
    set cells {}
    foreach row [lrange [tsv_rows $library] 1 end] {
        dict incr cells [lindex $row 0]
    }
    lsort -stride 2 $cells
} -result {audit_block 2 audit_fill_narrow 2 audit_fill_wide 2 audit_nwell_long 1 audit_nwell_short 1 audit_pin_narrow 1 audit_pin_wide 1 audit_tap_no_n 2 audit_tap_no_p 1 audit_vertex_off 1 audit_width_narrow 1 audit_width_wide 1}

# the run's output files

test audit-tsv-header "findings.tsv begins with its header" -body {
    lindex [tsv_rows $library] 0
} -result {cell check item measured limit x0 y0 x1 y1}

test audit-tsv-place "each finding has four coordinates in um" -body {
    set bad {}
    foreach row [lrange [tsv_rows $library] 1 end] {
        foreach value [lrange $row 5 end] {
            if {![regexp {^-?\d+\.\d{3}$} $value]} {
                lappend bad $row
            }
        }
        if {[llength $row] != 9} {
            lappend bad $row
        }
    }
    set bad
} -result {}

test audit-report-sections "report.md has Run, Found and Not run for each check" -body {
    set text [read_file $cases_report]
    list [regexp -all -line {^## (grid|wells|taps|lefgds|tracks|abutment)$} $text] \
        [regexp -all -line {^### (Run|Found|Not run)$} $text] \
        [audit::report::check_sections $cases_report $checks]
} -result {6 18 {}}

test audit-report-findings "report.md names each finding under its check" -body {
    set text [read_file $cases_report]
    set missing {}
    foreach row [lrange [tsv_rows $library] 1 end] {
        lassign $row cell check item measured limit
        set start [string first "\n## $check\n" $text]
        set end [string first "\n## " $text [expr {$start + 1}]]
        set section [string range $text $start [expr {$end < 0 ? "end" : $end}]]
        if {[string first "\n| $cell | $item | $measured | $limit |" $section] < 0} {
            lappend missing $row
        }
    }
    set missing
} -result {}

test audit-report-gating "report.md says the findings gate" -body {
    string match "*Findings gate: the audit exits 1 when any check has one.*" [read_file $cases_report]
} -result 1

# The marker database is read back with KLayout's own reader.
proc markers {description} {
    global markers_read
    if {![info exists markers_read($description)]} {
        set script {
import sys
import klayout.db
import klayout.rdb as rdb
database = rdb.ReportDatabase("")
database.load(sys.argv[1])
for category in database.each_category():
    print("category", category.name(), category.num_items())
for item in database.each_item():
    cell = database.cell_by_id(item.cell_id()).name()
    category = database.category_by_id(item.category_id()).name()
    boxes = [value.box() for value in item.each_value() if value.is_box()]
    texts = [value.string() for value in item.each_value() if value.is_string()]
    for box in boxes:
        print("item", cell, category, "%.3f %.3f %.3f %.3f" % (box.left, box.bottom, box.right, box.top),
              "{" + " ".join(texts) + "}")
}
        lassign [audit_case::run $audit_case::python -c $script \
            [file join [run_folder $description] markers.lyrdb]] status output
        if {$status} {
            error "the marker database could not be read: $output"
        }
        set markers_read($description) [split [string trim $output] \n]
    }
    return $markers_read($description)
}

test audit-markers "markers.lyrdb has one category per check with its findings" -body {
    lsearch -all -inline -glob [markers $library] "category *"
} -result {{category grid 7} {category wells 2} {category taps 4} {category lefgds 3} {category tracks 0} {category abutment 0}}

test audit-markers-items "each finding is a marker on its cell at its place" -body {
    set expected {}
    foreach row [lrange [tsv_rows $library] 1 end] {
        lassign $row cell check - - - x0 y0 x1 y1
        lappend expected "item $cell $check $x0 $y0 $x1 $y1"
    }
    set items [lmap line [lsearch -all -inline -glob [markers $library] "item *"] {lrange $line 0 6}]
    expr {[lsort $items] eq [lsort $expected]}
} -result 1

# A latch-up finding belongs to the DEF's design, audit_block, whose coordinates are the
# DEF's. u_far sits at x 29.480 um, so its diffusions at x 0.355 to 1.085 in the cell are
# marked at 29.835 to 30.565 in the design, inside the die.
test audit-markers-placed "a placed DEF finding is marked in the design's cell at its DEF place" -body {
    set tables [audit::tables::read [file join [run_folder $library] shapes.tables]]
    set entry [dict get $tables placed [file join $folder placed.def]]
    lassign [lmap value [dict get $entry die] {expr {$value * [dict get $tables dbu]}}] left bottom right top
    set marked {}
    set outside {}
    foreach line [lsearch -all -inline -glob [markers $library] "item *instance u_far *"] {
        lassign $line - cell check x0 y0 x1 y1 text
        lappend marked [list $cell $check $x0 $y0 $x1 $y1 $text]
        if {$x0 < $left || $y0 < $bottom || $x1 > $right || $y1 > $top} {
            lappend outside $line
        }
    }
    list [dict get $entry design] [lsort $marked] $outside
} -result {audit_block {{audit_block taps 29.835 0.350 30.565 0.770 {n diffusion to p tap (instance u_far of audit_far): 15.005 (15.000)}} {audit_block taps 29.835 1.970 30.565 3.000 {p diffusion to n tap (instance u_far of audit_far): 15.005 (15.000)}}} {}}

# exit statuses

test audit-exit-clean "the clean library exits 0 with no findings" -body {
    lassign [audit_lines $clean] status lines
    list $status [llength [tsv_rows $clean]] [string match "audit audit_case: no findings, * s, report in *" \
        [lindex $lines end]] [llength $lines]
} -result {0 1 1 1}

test audit-exit-findings "the library with findings exits 1 and prints each finding" -body {
    lassign [audit_lines $library] status lines
    set expected {}
    foreach row [lrange [tsv_rows $library] 1 end] {
        lassign $row cell check item measured limit
        lappend expected "audit: $check $cell $item: $measured (limit $limit)"
    }
    list $status [expr {[lsort [lrange $lines 0 end-1]] eq [lsort $expected]}] \
        [string match "audit audit_case: 16 findings, * s, report in *" [lindex $lines end]]
} -result {1 1 1}

test audit-exit-report-only "report_only turns the findings' 1 into 0 and counts them by check" -body {
    lassign [audit_lines $report_only] status lines
    list $status [lrange $lines 0 end-1] \
        [string match "audit audit_case: 16 findings reported only, * s, report in *" [lindex $lines end]] \
        [expr {[tsv_rows $report_only] eq [tsv_rows $library]}]
} -result {0 {{audit: grid: 7 findings} {audit: wells: 2 findings} {audit: taps: 4 findings} {audit: lefgds: 3 findings}} 1 1}

test audit-report-only-text "a report-only report says its findings do not gate" -body {
    string match "*The description sets report_only, so findings are reported and do not gate.*" \
        [read_file [file join [run_folder $report_only] report.md]]
} -result 1

# A check that stops on its inputs is a run that could not finish, report_only or not.
set ghost [derived ghost $report_only \
    {dict set library tap_cells audit_ghost [dict get $library tap_cells audit_tap]}]

test audit-exit-check-failed "a check that cannot run exits 2 even with report_only" -body {
    lassign [audit_lines $ghost] status lines
    list $status \
        [lsearch -inline -glob $lines "audit: taps could not run: *"] \
        [string match "audit audit_case: could not run every check, 12 findings, * s, report in *" \
            [lindex $lines end]]
} -result {2 {audit: taps could not run: taps: tap cell audit_ghost of the description is not in the geometry tables} 1}

test audit-report-check-failed "the report says which check could not run and why" -body {
    set path [file join [run_folder $ghost] report.md]
    set text [read_file $path]
    list [regexp {\n\| taps \| 0 \| 0 \| [0-9.]+ \| could not run \|\n} $text] \
        [regexp {\nThe check could not run: taps: tap cell audit_ghost [^\n]*\n} $text] \
        [regexp {\nNothing, since the check did not finish.\n} $text] \
        [audit::report::check_sections $path $checks]
} -result {1 1 1 {}}

# descriptions that cannot be read

set descriptions [file join $scratch descriptions]

test audit-description-missing "a missing description exits 2" -body {
    audit_lines [file join $descriptions none.tcl]
} -result [list 2 [list "audit: library description [file join $descriptions none.tcl] cannot be read"]]

test audit-description-empty "an empty description exits 2" -body {
    audit_lines [write_file [file join $descriptions empty.tcl] ""]
} -result [list 2 [list "audit: library description [file join $descriptions empty.tcl] is empty"]]

test audit-description-garbled "a description that is not Tcl exits 2" -body {
    audit_lines [description garbled [list "set library \{name audit_case"]]
} -result [list 2 [list "audit: library description [file join $descriptions garbled.tcl] is garbled: missing close-brace"]]

test audit-description-key "a description without wells exits 2" -body {
    audit_lines [derived no_wells $clean {dict unset library wells}]
} -result [list 2 [list "audit: library description [file join $descriptions no_wells.tcl] has no wells"]]

test audit-description-kit "a description of the kit nokit exits 2" -body {
    audit_lines [derived nokit $clean {dict set library kit nokit}]
} -result [list 2 [list "audit: kit nokit is not under PDK_ROOT ($::env(PDK_ROOT))"]]

# An exit in the description's own interpreter would still end the whole audit with its
# status, so the audit hides exit there and the description counts as garbled.
test audit-description-exit "a description that calls exit 0 exits 2" -body {
    set description [derived exit $clean {exit 0}]
    lassign [audit $description] status output
    list $status [file exists [file join [run_folder $description] report.md]]
} -result {2 0}

test audit-usage "one argument is a wrong usage and exits 2" -body {
    audit_case::run [info nameofexecutable] [file join $root audit edra.tcl] $clean
} -result {2 {usage: tclsh audit/edra.tcl LIBRARY_DESCRIPTION OUTPUT_FOLDER}}

# views that cannot be read: the clean library with the tap cell's GDS or LEF replaced

set broken [file join $scratch broken]
write_file [file join $broken empty.gds] ""
write_file [file join $broken garbled.gds] "not a stream file\n"
write_file [file join $broken empty.lef] ""
write_file [file join $broken garbled.lef] \
    [string map {"SIZE 0.480 BY" "SIZE wide BY"} [read_file [file join $folder audit_tap.lef]]]

proc broken_view {name key path args} {
    global clean folder
    set views [list [file join $folder audit_inv.$key] $path [file join $folder audit_near.$key]]
    derived $name $clean [list dict set library $key $views] {*}$args
}

proc failed_run {description} {
    lassign [audit_lines $description] status lines
    list $status $lines [file exists [file join [run_folder $description] report.md]]
}

test audit-description-resistors "a description without resistors exits 2" -body {
    failed_run [derived no_resistors $clean {dict unset library resistors}]
} -result {2 {{audit: the library description has no resistors}} 0}

test audit-gds-missing "a missing GDS exits 2 naming it" -body {
    failed_run [broken_view gds_missing gds [file join $broken none.gds]]
} -result [list 2 [list "audit: gds file [file join $broken none.gds] cannot be read"] 0]

test audit-gds-empty "an empty GDS exits 2 naming it" -body {
    failed_run [broken_view gds_empty gds [file join $broken empty.gds]]
} -result [list 2 [list "audit: gds file [file join $broken empty.gds] is empty"] 0]

test audit-gds-garbled "a garbled GDS exits 2 naming it" -body {
    failed_run [broken_view gds_garbled gds [file join $broken garbled.gds]]
} -match glob -result [list 2 [list "audit: KLayout tables failed: shapes.py: [file join $broken garbled.gds]: KLayout cannot read the GDS: * (log *shapes.log)"] 0]

test audit-gds-garbled-report-only "report_only with a garbled GDS still exits 2" -body {
    lindex [failed_run [broken_view gds_garbled_report_only gds [file join $broken garbled.gds] \
        {dict set library report_only 1}]] 0
} -result 2

test audit-lef-missing "a missing cell LEF exits 2 naming it" -body {
    failed_run [broken_view lef_missing lef [file join $broken none.lef]]
} -result [list 2 [list "audit: lef file [file join $broken none.lef] cannot be read"] 0]

test audit-lef-empty "an empty cell LEF exits 2 naming it" -body {
    failed_run [broken_view lef_empty lef [file join $broken empty.lef]]
} -result [list 2 [list "audit: lef file [file join $broken empty.lef] is empty"] 0]

test audit-lef-garbled "a garbled cell LEF exits 2 naming it" -body {
    failed_run [broken_view lef_garbled lef [file join $broken garbled.lef]]
} -match glob -result [list 2 [list "audit: KLayout tables failed: shapes.py: [file join $broken garbled.lef]: KLayout cannot read the LEF: Not a floating-point value: wide* (log *shapes.log)"] 0]

# Placed DEFs that KLayout's reader would take quietly: the clean library with its DEF,
# near.def, changed. The tap cell t1 is its second component, on line 9.
proc broken_def {name text} {
    global clean folder
    set path [write_file [file join $folder broken_$name.def] $text]
    list $path [failed_run [derived def_$name $clean [list dict set library placed [list $path]]]]
}

proc def_failure {path message} {
    list $path [list 2 [list "audit: KLayout tables failed: shapes.py: $message (log *shapes.log)"] 0]
}

set near_text [read_file $near_def]

test audit-def-no-end "a placed DEF without END DESIGN exits 2" -body {
    broken_def no_end [string map {"END DESIGN\n" ""} $near_text]
} -match glob -result [def_failure [file join $folder broken_no_end.def] \
    "[file join $folder broken_no_end.def]: DEF file ends before END DESIGN, so it may be cut short"]

test audit-def-cut "a placed DEF cut inside its components exits 2" -body {
    broken_def cut [string range $near_text 0 [expr {[string first "- t1 " $near_text] + 8}]]
} -match glob -result [def_failure [file join $folder broken_cut.def] \
    "[file join $folder broken_cut.def]: DEF file ends before END DESIGN, so it may be cut short"]

test audit-def-unplaced "a placed DEF with an UNPLACED component exits 2" -body {
    broken_def unplaced [string map {"+ PLACED ( 15215 0 ) N" "+ UNPLACED"} $near_text]
} -match glob -result [def_failure [file join $folder broken_unplaced.def] \
    "[file join $folder broken_unplaced.def]:9: component t1 of audit_tap is UNPLACED"]

test audit-def-no-placement "a placed DEF with a component without placement exits 2" -body {
    broken_def no_placement [string map {"+ PLACED ( 15215 0 ) N " ""} $near_text]
} -match glob -result [def_failure [file join $folder broken_no_placement.def] \
    "[file join $folder broken_no_placement.def]:9: component t1 of audit_tap has no placement"]

test audit-def-count-high "a COMPONENTS count one above the components exits 2" -body {
    broken_def count_high [string map {"COMPONENTS 2 ;" "COMPONENTS 3 ;"} $near_text]
} -match glob -result [def_failure [file join $folder broken_count_high.def] \
    "[file join $folder broken_count_high.def]: the COMPONENTS statement counts 3 and the section holds 2 components"]

test audit-def-count-low "a COMPONENTS count one below the components exits 2" -body {
    broken_def count_low [string map {"COMPONENTS 2 ;" "COMPONENTS 1 ;"} $near_text]
} -match glob -result [def_failure [file join $folder broken_count_low.def] \
    "[file join $folder broken_count_low.def]: the COMPONENTS statement counts 1 and the section holds 2 components"]

# a report that lost a part

# Cuts the text from the first FROM after AFTER up to the next UNTIL, or to the end.
proc cut_report {name after from until} {
    global cases_report scratch
    set text [read_file $cases_report]
    set start [string first $from $text [string first $after $text]]
    set end [string first $until $text [expr {$start + 1}]]
    if {$end < 0} {
        set end [string length $text]
    }
    write_file [file join $scratch sections $name.md] [string replace $text $start [expr {$end - 1}]]
}

proc sections {path} {
    global checks
    list [catch {audit::report::check_sections $path $checks} message] $message
}

test audit-sections-whole "the whole report passes its section check" -body {
    sections $cases_report
} -result {0 {}}

test audit-sections-check "a report without the wells section fails" -body {
    set path [cut_report no_wells "\n## wells\n" "\n## wells\n" "\n## taps\n"]
    sections $path
} -result [list 1 "report [file join $scratch sections no_wells.md] has no section for wells"]

test audit-sections-not-run "a report whose taps section lost Not run fails" -body {
    set path [cut_report taps_not_run "\n## taps\n" "\n### Not run\n" "\n## lefgds\n"]
    sections $path
} -result [list 1 "report [file join $scratch sections taps_not_run.md]: the taps section has no Not run part"]

test audit-sections-not-run-last "a report whose last section lost Not run fails" -body {
    set path [cut_report tracks_not_run "\n## tracks\n" "\n### Not run\n" "\n## none\n"]
    sections $path
} -result [list 1 "report [file join $scratch sections tracks_not_run.md]: the tracks section has no Not run part"]

cleanupTests
