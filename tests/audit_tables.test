package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests cases audit_tables.tcl]
set scratch [file join $root build tests audit_tables]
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

# The clean library, with a DEF that places two inverters and the tap cell in each
# other orientation.
set clean [audit_case::load [audit_case::library [file join $scratch clean] \
    --place u1 audit_inv 0 0 N --place u2 audit_inv 1440 6660 FS \
    --place t1 audit_tap 2880 0 S --place t2 audit_tap 3360 0 FN \
    --place t3 audit_tap 3840 0 E --place t4 audit_tap 7680 0 W \
    --place t5 audit_tap 11520 0 FE --place t6 audit_tap 15360 0 FW]]
set merged [file join $scratch clean merged.gds]
set tables [audit_case::tables $clean [file join $scratch clean tables] --merged-gds $merged]
set inverter [dict get $tables cells audit_inv]
set tap [dict get $tables cells audit_tap]
set def [lindex [dict get $clean placed] 0]

# the clean library

test audit_tables-cells "both cells are GDS top cells and LEF macros" -body {
    list [dict get $tables dbu] [dict keys [dict get $tables cells]] \
        [dict filter $inverter key gds top lef] [dict filter $tap key gds top lef]
} -result {0.001 {audit_inv audit_tap} {gds 1 top 1 lef 1} {gds 1 top 1 lef 1}}

test audit_tables-outline "the outline is on the boundary layer and LEF's outline is the size" -body {
    list [dict get $inverter layers boundary] [dict get $inverter lefoutline]
} -result {{{0 0 1440 3330}} {0 0 1440 3330}}

test audit_tables-layer "met1 holds the two rails" -body {
    dict get $inverter layers met1
} -result {{0 -245 1440 245} {0 3085 1440 3575}}

test audit_tables-layer-strips "li1 comes as disjoint strips covering what was drawn" -body {
    set li1 [dict get $inverter layers li1]
    set drawn {{0 -85 1440 85} {0 3245 1440 3415} {155 1210 645 1750} {415 85 585 790}
        {415 1950 585 3245} {855 330 1025 3020}}
    set overlaps 0
    foreach a $li1 {
        foreach b $li1 {
            if {$a ne $b && [llength [audit::geom::overlap $a $b]]} {
                incr overlaps
            }
        }
    }
    list $overlaps [audit::geom::same $li1 $drawn]
} -result {0 1}

test audit_tables-labels "labels name the layer the text layer stands for" -body {
    dict get $inverter labels
} -result {{li1 A 400 1480} {li1 Y 940 1675} {met1 VGND 720 0} {met1 VPWR 720 3330} {nwell VPB 720 2495} {pwell_pin VNB 720 0}}

test audit_tables-net-mcon "VGND reaches from li1 through mcon to met1" -body {
    set ground [dict get $inverter nets VGND]
    list [lsort [dict keys $ground]] [dict get $ground mcon] [dict get $ground met1]
} -result {{li1 licon mcon met1} {{155 -85 325 85} {635 -85 805 85} {1115 -85 1285 85}} {{0 -245 1440 245}}}

test audit_tables-net-source-drain "a diffusion strip keeps its source and drain apart" -body {
    set layers {}
    dict for {net shapes} [dict get $inverter nets] {
        lappend layers {*}[dict keys $shapes]
    }
    list [lsort [dict keys [dict get $inverter nets]]] [lsearch $layers diff] \
        [dict get $inverter nets VGND licon] [dict get $inverter nets Y licon]
} -result {{A VGND VNB VPB VPWR Y} -1 {{415 475 585 645}} {{855 475 1025 645} {855 2060 1025 2230}}}

test audit_tables-net-gate "the input's net runs from li1 through licon to the gate" -body {
    dict get $inverter nets A poly
} -result {{645 220 795 1315} {425 1315 795 1645} {645 1645 795 3130}}

test audit_tables-net-wells "VPB and VNB are the labelled well shapes" -body {
    list [dict get $inverter nets VPB] [dict get $inverter nets VNB]
} -result {{nwell {{-190 1660 1630 3520}}} {pwell_pin {{0 -245 1440 245}}}}

test audit_tables-net-taps "the tap cell's taps are on its rails' nets" -body {
    list [dict get $tap nets VGND tap] [dict get $tap nets VPWR tap]
} -result {{{135 380 345 930}} {{135 2400 345 2950}}}

test audit_tables-pin "pin A is the li1 it labels, with LEF's use and direction" -body {
    dict get $inverter pins A
} -result {layers {li1 {{155 1210 645 1750}}} use SIGNAL direction INPUT}

test audit_tables-pin-wells "VPB is on nwell and VNB on pwell in the LEF" -body {
    list [dict get $inverter pins VPB] [dict get $inverter pins VNB]
} -result {{layers {nwell {{-190 1660 1630 3520}}} use POWER direction INOUT} {layers {pwell {{0 -245 1440 245}}} use GROUND direction INOUT}}

test audit_tables-macro "the macro carries its site, class, symmetry, size and origin" -body {
    dict get $inverter macro
} -result {site edra_unit class CORE symmetry {X Y} size {1440 3330} origin {0 0}}

test audit_tables-no-offgrid "a clean cell has no off-grid vertex and no oblique shape" -body {
    list [dict exists $inverter offgrid] [dict exists $inverter oblique] [dict exists $inverter obs]
} -result {0 0 0}

test audit_tables-def "the DEF gives each instance with its master, point and orientation" -body {
    dict get $tables placed $def instances
} -result {{t1 audit_tap 2880 0 S} {t2 audit_tap 3360 0 FN} {t3 audit_tap 3840 0 E} {t4 audit_tap 7680 0 W} {t5 audit_tap 11520 0 FE} {t6 audit_tap 15360 0 FW} {u1 audit_inv 0 0 N} {u2 audit_inv 1440 6660 FS}}

test audit_tables-die "the DEF gives its die area" -body {
    dict get $tables placed $def die
} -result {0 0 16800 9990}

# The reader has checked the end record's count, which takes the design record in.
test audit_tables-design "the DEF gives its design's name in one record" -body {
    set lines [split [read_file [file join $scratch clean tables shapes.tables]] \n]
    set records [lsearch -all -inline -glob $lines "design *"]
    list [dict get $tables placed $def design] [llength $records] [lindex $records 0 1]
} -result [list audit_block 1 $def]

test audit_tables-merged "the merged GDS holds each cell of the library's GDS files" -body {
    set handle [open $merged rb]
    set bytes [read $handle]
    close $handle
    list [expr {[string first audit_inv $bytes] >= 0}] [expr {[string first audit_tap $bytes] >= 0}]
} -result {1 1}

# off-grid and oblique shapes, in a database unit of 0.5 nm

set fine [audit_case::load [audit_case::library [file join $scratch fine] --dbu 0.0005 \
    --variant audit_off inverter offgrid_vertex 0.0025 \
    --variant audit_on inverter offgrid_vertex 0.005 \
    --variant audit_ab inverter offgrid_pair ab --variant audit_ba inverter offgrid_pair ba \
    --variant audit_oblique inverter oblique_poly \
    --variant audit_lef_only inverter width 0 --lef-only audit_lef_only \
    --variant audit_gds_only inverter width 0 --gds-only audit_gds_only \
    --variant audit_text inverter extra_label "D\[0\] {x} \"q\" \$y;"]]
set fine_tables [file join $scratch fine shapes.tables]
lassign [audit_case::shapes $fine $fine_tables] fine_status fine_output
if {$fine_status} {
    error "shapes.py failed on the fine library: $fine_output"
}
set fine [dict get [audit::tables::read $fine_tables] cells]

test audit_tables-offgrid "a vertex 2.5 nm off the grid is counted with the first one" -body {
    dict get $fine audit_off offgrid
} -result {met1 {2 1205 2000}}

test audit_tables-ongrid "a vertex on the grid is not counted" -body {
    list [dict exists $fine audit_on offgrid] [dict get $fine audit_on layers met1]
} -result {0 {{0 -490 2880 490} {1210 2000 1600 2400} {0 6170 2880 7150}}}

test audit_tables-offgrid-order "the first off-grid vertex is the least, in either drawing order" -body {
    list [dict get $fine audit_ab offgrid] [dict get $fine audit_ba offgrid]
} -result {{met1 {4 405 4000}} {met1 {4 405 4000}}}

test audit_tables-gds-lef-only "a cell of one view alone is listed with the other's flag 0" -body {
    list [dict filter [dict get $fine audit_lef_only] key gds top lef layers] \
        [dict exists $fine audit_lef_only lefoutline] \
        [dict filter [dict get $fine audit_gds_only] key gds top lef lefoutline] \
        [dict exists $fine audit_gds_only layers boundary]
} -result {{gds 0 top 0 lef 1} 1 {gds 1 top 1 lef 0} 1}

test audit_tables-oblique "a slanted poly edge is an oblique shape with its box" -body {
    dict get $fine audit_oblique oblique
} -result {poly {1 2200 2600 2400 2800}}

test audit_tables-text "a label with Tcl's special characters comes back as written" -body {
    set text "D\[0\] {x} \"q\" \$y;"
    list [lsearch -inline -exact -index 1 [dict get $fine audit_text labels] $text] \
        [dict exists $fine audit_text nets $text li1]
} -result [list [list li1 "D\[0\] {x} \"q\" \$y;" 2500 2800] 1]

# nets split at resistor markers

set split [audit_case::load [audit_case::library [file join $scratch split] \
    --variant audit_li1 inverter resistor li1 li_res across \
    --variant audit_met2 inverter resistor met2 met2_res across \
    --variant audit_corner inverter resistor li1 li_res corner]]
set split_tables [file join $scratch split shapes.tables]
lassign [audit_case::shapes $split $split_tables] split_status split_output
if {$split_status} {
    error "shapes.py failed on the resistor library: $split_output"
}
set split_cells [dict get [audit::tables::read $split_tables] cells]

# The bar runs from y 500 to 2800 nm at x 1150 to 1320, and the marker across it from
# y 1600 to 1700, so R1 keeps 500 to 1600 and R2 1700 to 2800.
test audit_tables-split-li1 "li_res across a li1 bar splits it into its two labelled ends" -body {
    set nets [dict get $split_cells audit_li1 nets]
    list [dict get $nets R1 li1] [dict get $nets R2 li1] [dict exists $nets R1,R2]
} -result {{{1150 500 1320 1600}} {{1150 1700 1320 2800}} 0}

test audit_tables-split-met2 "met2_res across a met2 bar splits it into its two labelled ends" -body {
    set nets [dict get $split_cells audit_met2 nets]
    list [dict get $nets R1 met2] [dict get $nets R2 met2] [dict exists $nets R1,R2]
} -result {{{1150 500 1320 1600}} {{1150 1700 1320 2800}} 0}

# The corner marker covers x 1150 to 1200 of the bar, and 1200 to 1320 still joins the
# two ends.
test audit_tables-split-corner "a marker over part of the bar's width leaves one net of both labels" -body {
    set nets [dict get $split_cells audit_corner nets]
    list [dict exists $nets R1] [dict exists $nets R2] [dict get $nets R1,R2 li1]
} -result {0 0 {{1150 500 1320 1600} {1200 1600 1320 1700} {1150 1700 1320 2800}}}

test audit_tables-split-layer "the layer record keeps the whole bar and the marker has its own" -body {
    set cell [dict get $split_cells audit_li1]
    set bar {{1150 500 1320 2800}}
    list [audit::geom::same [audit::geom::and [dict get $cell layers li1] $bar] $bar] \
        [dict get $cell layers li_res]
} -result {1 {{1100 1600 1370 1700}}}

test audit_tables-split-none "a description with no resistors leaves the bar one net" -body {
    set library $split
    dict set library resistors {}
    dict set library gds [list [file join $scratch split audit_li1.gds]]
    dict set library lef [list [file join $scratch split audit_li1.lef]]
    dict set library placed {}
    set path [file join $scratch split whole.tables]
    lassign [audit_case::shapes $library $path] status output
    list $status [dict get [audit::tables::read $path] cells audit_li1 nets R1,R2 li1]
} -result {0 {{1150 500 1320 2800}}}

test audit_tables-split-option "the entry passes each conductor and marker pair to shapes.py" -body {
    set command [audit::shapes_command $split out.tables]
    set at [lsearch $command --resistors]
    lrange $command $at [expr {$at + 8}]
} -result {--resistors poly:poly_short poly:poly_res li1:li_res met1:met1_res met2:met2_res met3:met3_res met4:met4_res met5:met5_res}

test audit_tables-split-missing "a description without resistors gives no shapes.py command" -body {
    list [catch {audit::shapes_command [dict remove $split resistors] out.tables} message] $message
} -result {1 {the library description has no resistors}}

test audit_tables-split-garbled "a description with garbled resistors gives no shapes.py command" -body {
    set library $split
    dict set library resistors {poly poly_short li1}
    list [catch {audit::shapes_command $library out.tables} message] $message
} -result {1 {the library description's resistors are garbled: poly poly_short li1}}

# the kit's cells: hd's tie cell, a tap cell of each kind of tie, and a fill cell, in a
# GDS and LEF of their own

set kit_names {conb_1 tap_1 tapvpwrvgnd_1 fill_1 inv_1}
set kit [audit_case::kit_cells [file join $root audit libraries sky130_fd_sc_hd.tcl] \
    [file join $scratch kit] [lmap name $kit_names {string cat sky130_fd_sc_hd__ $name}]]
set kit_tables [audit_case::tables $kit [file join $scratch kit tables]]
set conb [dict get $kit_tables cells sky130_fd_sc_hd__conb_1]

# kit findings as {cell item measured limit} of the named cell
proc kit_items {check tables library name} {
    set result {}
    foreach finding [dict get [audit::check::$check $library $tables] findings] {
        if {[dict get $finding cell] eq "sky130_fd_sc_hd__$name"} {
            lappend result [list $name [dict get $finding item] [dict get $finding measured] \
                [dict get $finding limit]]
        }
    }
    return $result
}

test audit_tables-kit-conb-nets "hd conb_1's HI and LO are nets of their own, apart from VPWR and VGND" -body {
    lsort [dict keys [dict get $conb nets]]
} -result {HI LO VGND VNB VPB VPWR}

# conb_1 draws each tie resistor as a poly strip from y 105 to 2615 nm with poly.short
# from 1160 to 1205. HI's li1 meets the left strip below the marker and VPWR's above.
test audit_tables-kit-conb-poly "poly.short cuts conb_1's left strip into HI below and VPWR above" -body {
    list [dict get $conb nets HI poly] [dict get $conb nets VPWR poly] [dict get $conb layers poly] \
        [dict get $conb layers poly_short]
} -result {{{105 105 585 1160}} {{105 1205 585 2615}} {{105 105 585 2615} {795 105 1275 2615}} {{105 1160 585 1205} {795 1160 1275 1205}}}

test audit_tables-kit-conb-lefgds "lefgds finds each pin of conb_1 on its net" -body {
    kit_items lefgds $kit_tables $kit conb_1
} -result {}

test audit_tables-kit-outline "hd's tap and fill cells take their outline from areaid_sc" -body {
    lindex [dict get [audit::check::grid $kit $kit_tables] ran] 1
} -result {outline from the areaid_sc, with no boundary shape: sky130_fd_sc_hd__fill_1, sky130_fd_sc_hd__tap_1, sky130_fd_sc_hd__tapvpwrvgnd_1}

test audit_tables-kit-wells "hd's tap cells keep their stated bands and the fill cell the frame's" -body {
    set result {}
    foreach name {tap_1 tapvpwrvgnd_1 fill_1} {
        lappend result [kit_items wells $kit_tables $kit $name]
    }
    list $result [lindex [dict get [audit::check::wells $kit $kit_tables] ran] end]
} -result {{{} {} {}} {tap cells held to their stated implant bands: sky130_fd_sc_hd__tap_1, sky130_fd_sc_hd__tapvpwrvgnd_1}}

# Held to the frame, tap_1's implants are swapped around its taps. psdm starts at 2.530
# rather than 1.355 and its island from 0.190 to 0.975 lies in nsdm's band, and nsdm stops
# at 0.190 rather than 1.015 and its island from 1.395 to 2.530 lies in psdm's.
test audit_tables-kit-wells-frame "hd's tap_1 held to the frame's bands has its swapped implants found" -body {
    set library $kit
    dict unset library tap_cells sky130_fd_sc_hd__tap_1
    kit_items wells $kit_tables $library tap_1
} -result {{tap_1 {psdm bottom} 2.530 1.355} {tap_1 {psdm stray} {0.460 x 0.785} none} {tap_1 {nsdm top} 0.190 1.015} {tap_1 {nsdm stray} {0.460 x 1.135} none}}

test audit_tables-kit-wells-band "hd's tap_1 with its lower psdm band 5 nm high is a finding" -body {
    set tables $kit_tables
    dict set tables cells sky130_fd_sc_hd__tap_1 layers psdm {{0 190 460 980} {0 2530 460 2910}}
    kit_items wells $tables $kit tap_1
} -result {{tap_1 {psdm top} 0.980 0.975}}

test audit_tables-kit-fill-size "hd's fill_1 with a LEF SIZE 5 nm wider or narrower than its areaid_sc is a finding" -body {
    set result {}
    foreach width {465 455} {
        set tables $kit_tables
        dict set tables cells sky130_fd_sc_hd__fill_1 macro size [list $width 2720]
        lappend result {*}[kit_items grid $tables $kit fill_1]
    }
    set result
} -result {{fill_1 size {0.465 2.720} {0.460 2.720}} {fill_1 size {0.455 2.720} {0.460 2.720}}}

# The plan's first review found that a band rule at the top and bottom edges flags every
# cell with a device. Each layer keeps its own half rule instead, so hd's inv_1 and the
# built edra_inv_1 give no finding there. hd inv_1's gate poly ends at 2.615, exactly half
# of poly.2 (0.105) below its top, and edra_inv_1's at 3.130, 0.200 below. A poly stub
# that takes either to 0.100 is a finding.
set edra [audit_case::load [file join $root audit libraries edra.tcl]]
dict unset edra placed
set edra_tables [audit_case::tables $edra [file join $scratch edra tables]]

proc top_items {library tables name} {
    lmap item [kit_items abutment $tables $library $name] {
        if {![string match "top *" [lindex $item 1]] && ![string match "bottom *" [lindex $item 1]]} {
            continue
        }
        set item
    }
}

test audit_tables-kit-abutment-clean "hd's inv_1, tap, tie and fill cells have no abutment finding" -body {
    lmap name $kit_names {kit_items abutment $kit_tables $kit $name}
} -result {{} {} {} {} {}}

test audit_tables-edra-abutment-clean "edra's built cells have no abutment finding" -body {
    dict get [audit::check::abutment $edra $edra_tables] findings
} -result {}

test audit_tables-kit-abutment-top "hd's inv_1 with its gate 0.100 from the top is a finding" -body {
    set tables $kit_tables
    set layers [dict get $tables cells sky130_fd_sc_hd__inv_1 layers]
    dict lappend layers poly {600 2615 750 2620}
    dict set tables cells sky130_fd_sc_hd__inv_1 layers $layers
    top_items $kit $tables inv_1
} -result {{inv_1 {top poly poly.2} 0.100 0.105}}

test audit_tables-edra-abutment-top "edra_inv_1 with its gate 0.100 or 0.110 from the top" -body {
    set result {}
    foreach top {3230 3220} {
        set tables $edra_tables
        set layers [dict get $tables cells edra_inv_1 layers]
        dict lappend layers poly [list 645 3130 795 $top]
        dict set tables cells edra_inv_1 layers $layers
        lappend result [lmap finding [dict get [audit::check::abutment $edra $tables] findings] {
            list [dict get $finding cell] [dict get $finding item] [dict get $finding measured]
        }]
    }
    set result
} -result {{{edra_inv_1 {top poly poly.2} 0.100}} {}}

# shapes.py on broken inputs: a single inverter, with one file replaced

set single $clean
dict set single gds [list [file join $scratch clean audit_inv.gds]]
dict set single lef [list [file join $scratch clean audit_inv.lef]]
dict set single placed {}

proc broken {key path args} {
    global single scratch
    set library $single
    if {$key ne ""} {
        dict set library $key [list $path]
    }
    lassign [audit_case::shapes $library [file join $scratch broken.tables] {*}$args] status output
    list $status [string trim $output] [file exists [file join $scratch broken.tables]]
}

set missing [file join $scratch broken nofile]

test audit_tables-gds-missing "a missing GDS fails" -body {
    broken gds $missing.gds
} -result [list 2 "shapes.py: $missing.gds: GDS file not found" 0]

test audit_tables-gds-empty "an empty GDS fails" -body {
    broken gds [write_file [file join $scratch broken empty.gds] ""]
} -result [list 2 "shapes.py: [file join $scratch broken empty.gds]: GDS file is empty" 0]

test audit_tables-gds-garbled "a GDS of other bytes fails" -body {
    broken gds [write_file [file join $scratch broken garbled.gds] "not a stream file\n"]
} -match glob -result [list 2 "shapes.py: [file join $scratch broken garbled.gds]: KLayout cannot read the GDS: *" 0]

test audit_tables-gds-cut "a GDS cut short fails" -body {
    set handle [open [file join $scratch clean audit_inv.gds] rb]
    set bytes [read $handle 1000]
    close $handle
    set path [file join $scratch broken cut.gds]
    set handle [open $path wb]
    puts -nonewline $handle $bytes
    close $handle
    broken gds $path
} -match glob -result [list 2 "shapes.py: [file join $scratch broken cut.gds]: KLayout cannot read the GDS: Unexpected end-of-file*" 0]

test audit_tables-gds-dbu "GDS files of two database units fail" -body {
    set library $single
    dict lappend library gds [file join $scratch fine audit_tap.gds]
    lassign [audit_case::shapes $library [file join $scratch broken.tables]] status output
    list $status [string trim $output]
} -result [list 2 "shapes.py: [file join $scratch fine audit_tap.gds]: database unit 0.0005 um, the other GDS files have 0.001 um"]

test audit_tables-lef-missing "a missing LEF fails" -body {
    broken lef $missing.lef
} -result [list 2 "shapes.py: $missing.lef: LEF file not found" 0]

test audit_tables-lef-empty "an empty LEF fails" -body {
    broken lef [write_file [file join $scratch broken empty.lef] ""]
} -result [list 2 "shapes.py: [file join $scratch broken empty.lef]: LEF file is empty" 0]

test audit_tables-lef-text "a LEF of other text fails for want of a macro" -body {
    broken lef [write_file [file join $scratch broken text.lef] "this is not a LEF\n"]
} -result [list 2 "shapes.py: [file join $scratch broken text.lef]: LEF file holds no MACRO" 0]

test audit_tables-lef-garbled "a LEF with a word for a number fails" -body {
    set text [string map {"SIZE 1.440 BY" "SIZE wide BY"} [read_file [file join $scratch clean audit_inv.lef]]]
    broken lef [write_file [file join $scratch broken garbled.lef] $text]
} -match glob -result [list 2 "shapes.py: [file join $scratch broken garbled.lef]: KLayout cannot read the LEF: Not a floating-point value: wide*" 0]

test audit_tables-def-missing "a missing DEF fails" -body {
    broken placed $missing.def
} -result [list 2 "shapes.py: $missing.def: DEF file not found" 0]

test audit_tables-def-empty "an empty DEF fails" -body {
    broken placed [write_file [file join $scratch broken empty.def] ""]
} -result [list 2 "shapes.py: [file join $scratch broken empty.def]: DEF file is empty" 0]

test audit_tables-def-text "a DEF of other text fails for want of a design" -body {
    broken placed [write_file [file join $scratch broken text.def] "this is not a DEF ;\n"]
} -result [list 2 "shapes.py: [file join $scratch broken text.def]: DEF file has no DESIGN" 0]

test audit_tables-def-garbled "a DEF with an unknown orientation fails" -body {
    set text [string map {") FS ;" ") FQ ;"} [read_file $def]]
    broken placed [write_file [file join $scratch broken garbled.def] $text]
} -match glob -result [list 2 "shapes.py: [file join $scratch broken garbled.def]: KLayout cannot read the DEF: Invalid orientation specification: FQ*" 0]

# The components are checked for their placement and count before KLayout reads them,
# by a scan that must pass over comments and the options DEF allows.
test audit_tables-def-options "FIXED, COVER, other options and comments pass the scan" -body {
    set text [join {
        "VERSION 5.8 ;"
        "# COMPONENTS 9 ;"
        "DESIGN options_block ;"
        "UNITS DISTANCE MICRONS 1000 ;"
        "DIEAREA ( 0 0 ) ( 6000 3330 ) ;"
        "COMPONENTS 3 ;"
        "    - u1 audit_inv + SOURCE DIST + FIXED ( 0 0 ) N ; # held"
        "    - u2 audit_inv + PLACED ( 1440 0 ) FN + WEIGHT 1 ;"
        "    - u3 audit_inv"
        "      + COVER ( 2880 0 ) N ;"
        "END COMPONENTS"
        "END DESIGN"
    } \n]\n
    set path [write_file [file join $scratch broken options.def] $text]
    set result [broken placed $path]
    list [lrange $result 0 1] \
        [dict get [audit::tables::read [file join $scratch broken.tables]] placed $path instances]
} -result {{0 {}} {{u1 audit_inv 0 0 N} {u2 audit_inv 1440 0 FN} {u3 audit_inv 2880 0 N}}}

test audit_tables-def-macro "a DEF placing a macro no LEF has fails" -body {
    broken placed $def
} -result [list 2 "shapes.py: $def: component t1 places audit_tap, which no cell LEF has" 0]

test audit_tables-layer-spec "a layer given as other than layer/datatype fails" -body {
    broken "" "" --layers li1=67-20
} -result [list 2 "shapes.py: --layers li1: '67-20' is not a layer/datatype pair like 67/20" 0]

test audit_tables-label-layer "a label of a layer not among the layers fails" -body {
    broken "" "" --labels 67/5=li9
} -result [list 2 "shapes.py: --labels: '67/5=li9' names no layer of --layers" 0]

test audit_tables-resistor-layer "a resistor marker not among the layers fails" -body {
    broken "" "" --resistors li1:li_cut
} -result [list 2 "shapes.py: --resistors: 'li1:li_cut' is not CONDUCTOR:MARKER of two layers of --layers" 0]

test audit_tables-resistor-conductor "a resistor that cuts a layer without nets fails" -body {
    broken "" "" --resistors psdm:li_res
} -result [list 2 "shapes.py: --resistors: 'psdm:li_res' cuts psdm, which carries no net" 0]

test audit_tables-resistor-marker "a resistor marker that carries nets itself fails" -body {
    broken "" "" --resistors li1:met1
} -result [list 2 "shapes.py: --resistors: 'li1:met1' takes met1 as a marker, which carries nets" 0]

# macros.tcl on broken inputs

proc broken_macros {key path} {
    global single scratch
    set library $single
    dict set library $key [list $path]
    set output [file join $scratch broken.macros]
    lassign [audit_case::macros $library $output] status text
    list [expr {$status != 0}] [lindex [split [string trim $text] \n] end] [file exists $output]
}

test audit_tables-macros-missing "a missing cell LEF fails OpenROAD's reading" -body {
    broken_macros lef $missing.lef
} -result [list 1 "macros.tcl: $missing.lef: cell LEF file not found" 0]

test audit_tables-macros-empty "an empty cell LEF fails OpenROAD's reading" -body {
    broken_macros lef [file join $scratch broken empty.lef]
} -result [list 1 "macros.tcl: [file join $scratch broken empty.lef]: cell LEF file is empty" 0]

test audit_tables-macros-text "a cell LEF of other text fails OpenROAD's reading" -body {
    broken_macros lef [file join $scratch broken text.lef]
} -result [list 1 "macros.tcl: [file join $scratch broken text.lef]: OpenROAD cannot read the cell LEF (ODB-0292)" 0]

test audit_tables-macros-garbled "a garbled cell LEF fails OpenROAD's reading" -body {
    broken_macros lef [file join $scratch broken garbled.lef]
} -result [list 1 "macros.tcl: [file join $scratch broken garbled.lef]: OpenROAD cannot read the cell LEF (ODB-0292)" 0]

test audit_tables-macros-technology "a missing technology LEF fails OpenROAD's reading" -body {
    broken_macros technology_lef $missing.tlef
} -result [list 1 "macros.tcl: $missing.tlef: technology LEF file not found" 0]

# the reader

set good {tables 1 dbu 0.001
cell x gds 1 top 1 lef 0
layer x li1 {0 0 10 10}
end 3
}

# Reads the good table with one line replaced, or with TEXT in its place; returns the
# error message.
proc bad_table {number line {text ""}} {
    global good scratch
    if {$text eq ""} {
        set lines [split [string trimright $good \n] \n]
        set text [join [lreplace $lines [expr {$number - 1}] [expr {$number - 1}] $line] \n]\n
    }
    set path [write_file [file join $scratch reader bad.tables] $text]
    if {![catch {audit::tables::read $path} message]} {
        return "read without an error"
    }
    string map [list $path PATH] $message
}

test audit_tables-read-good "the reader gives the tables dict" -body {
    audit::tables::read [write_file [file join $scratch reader good.tables] $good]
} -result {dbu 0.001 cells {x {gds 1 top 1 lef 0 layers {li1 {{0 0 10 10}}}}} placed {}}

test audit_tables-read-list "a line that is not a Tcl list fails with its line" -body {
    bad_table 3 "layer x li1 \{0 0 10 10"
} -result "PATH:3: not a Tcl list: layer x li1 \{0 0 10 10"

test audit_tables-read-kind "an unknown record kind fails" -body {
    bad_table 3 "shape x li1 {0 0 10 10}"
} -result {PATH:3: unknown record kind 'shape'}

test audit_tables-read-words "a record with a word too few fails" -body {
    bad_table 3 "layer x {0 0 10 10}"
} -result {PATH:3: a layer record has 4 words, not 3}

test audit_tables-read-integer "a coordinate that is not whole fails" -body {
    bad_table 3 "layer x li1 {0 0 10.5 10}"
} -result {PATH:3: rectangle coordinate '10.5' is not a whole number of database units}

test audit_tables-read-odd "a rectangle list of odd length fails" -body {
    bad_table 3 "layer x li1 {0 0 10}"
} -result {PATH:3: a rectangle list needs four numbers a rectangle, not 3}

test audit_tables-read-offgrid-integer "an off-grid vertex at a fraction fails" -body {
    bad_table 3 "offgrid x met1 2 1.5 3"
} -result {PATH:3: '1.5' is not a whole number of database units}

test audit_tables-read-flag "a cell flag other than 0 or 1 fails" -body {
    bad_table 2 "cell x gds 1 top yes lef 0"
} -result {PATH:2: cell flags are 0 or 1, not 'yes'}

test audit_tables-read-keyword "a cell record with a wrong keyword fails" -body {
    bad_table 2 "cell x gds 1 bottom 1 lef 0"
} -result {PATH:2: a cell record has 'top' as word 5, not 'bottom'}

test audit_tables-read-repeat "a second record of the same layer fails" -body {
    bad_table 0 "" "tables 1 dbu 0.001\ncell x gds 1 top 1 lef 0\nlayer x li1 {0 0 10 10}\nlayer x li1 {0 0 5 5}\nend 4\n"
} -result {PATH:4: a second record of x layer li1}

test audit_tables-read-first "a file not beginning with a tables record fails" -body {
    bad_table 1 "cell y gds 1 top 1 lef 0"
} -result {PATH:1: the file does not begin with a tables record}

test audit_tables-read-empty "an empty file fails" -body {
    bad_table 0 "" "\n"
} -result {PATH:1: the file does not begin with a tables record}

test audit_tables-read-end "a file without its end record fails" -body {
    bad_table 0 "" [join [lrange [split $good \n] 0 2] \n]\n
} -result {PATH:3: the file has no end record, so it may be cut short}

test audit_tables-read-count "an end record with the wrong count fails" -body {
    bad_table 4 "end 4"
} -result {PATH:4: the end record counts 4 records, the file has 3 before it}

test audit_tables-read-after-end "a record after the end record fails" -body {
    bad_table 0 "" "${good}layer x met1 {0 0 1 1}\n"
} -result {PATH:5: a record after the end record}

test audit_tables-read-cell "records of a cell without its cell record fail" -body {
    bad_table 0 "" "tables 1 dbu 0.001\nlayer y li1 {0 0 10 10}\nend 2\n"
} -result {cell y has records but no cell record}

test audit_tables-read-missing "a missing table file fails" -body {
    list [catch {audit::tables::read [file join $scratch reader none.tables]} message] $message
} -result [list 1 "[file join $scratch reader none.tables]: table file not found"]

set placed_table {tables 1 dbu 0.001
cell x gds 1 top 1 lef 1
design d.def block
die d.def 0 0 100 100
instance d.def u1 x 0 0 N
end 5
}

test audit_tables-read-placed "a placed DEF comes with its design, instances and die" -body {
    dict get [audit::tables::read [write_file [file join $scratch reader placed.tables] $placed_table]] placed
} -result {d.def {design block instances {{u1 x 0 0 N}} die {0 0 100 100}}}

test audit_tables-read-no-design "a placed DEF without its design record fails" -body {
    bad_table 0 "" [string map {"design d.def block\n" "" "end 5" "end 4"} $placed_table]
} -result {placed DEF d.def has no design record}

test audit_tables-read-design-repeat "a second design record of a DEF fails" -body {
    bad_table 0 "" [string map {"design d.def block\n" "design d.def block\ndesign d.def other\n" "end 5" "end 6"} $placed_table]
} -result {PATH:4: a second record of d.def design}

test audit_tables-read-design-empty "a design record with an empty name fails" -body {
    bad_table 0 "" [string map {"design d.def block" "design d.def {}"} $placed_table]
} -result {PATH:3: placed DEF d.def has an empty design name}

test audit_tables-read-macro-unit "a macro size that is not a whole number of database units fails" -body {
    set macros [write_file [file join $scratch reader macros.tables] \
        "tables 1 lengths um\nmacro x site s class CORE symmetry {X Y} size 1.0005 2.72 origin 0 0\nend 2\n"]
    set cell "tables 1 dbu 0.001\ncell x gds 1 top 1 lef 1\nend 2\n"
    list [catch {audit::tables::read [write_file [file join $scratch reader cell.tables] $cell] $macros} message] $message
} -result {1 {macro x: size 1.0005 um is not a whole number of database units of 0.001 um}}

test audit_tables-read-macro-missing "a KLayout macro that OpenROAD did not read fails" -body {
    set macros [write_file [file join $scratch reader macros.tables] \
        "tables 1 lengths um\nmacro x site s class CORE symmetry {X Y} size 1 2.72 origin 0 0\nend 2\n"]
    set cell "tables 1 dbu 0.001\ncell x gds 1 top 1 lef 1\ncell y gds 0 top 0 lef 1\nend 3\n"
    list [catch {audit::tables::read [write_file [file join $scratch reader cell.tables] $cell] $macros} message] $message
} -result {1 {macro y of KLayout's LEF reading is not a macro of OpenROAD's}}

# marker database

set findings [write_file [file join $scratch markers findings.tsv] [join {
    "cell\tcheck\titem\tmeasured\tlimit\tx0\ty0\tx1\ty1"
    "audit_inv\tgrid\tvertex met1\t2 vertices\t0.005\t0.600\t1.000\t0.600\t1.000"
    "audit_tap\twells\tnwell right\t0.185\t0.190\t0.480\t1.660\t0.665\t3.520"
} \n]\n]

proc markers {path args} {
    global root scratch
    set output [file join $scratch markers markers.lyrdb]
    lassign [audit_case::run $audit_case::python [file join $root audit klayout markers.py] \
        --findings $path --output $output --top audit_inv --gds audit.gds \
        --checks {*}[expr {[llength $args] ? $args : {grid wells taps lefgds}}]] status text
    list $status [string trim $text] [expr {[file exists $output] ? [read_file $output] : ""}]
}

test audit_tables-markers "each check named is a category and each finding an item" -body {
    lassign [markers $findings] status text database
    list $status [regexp -all {<category>\s*<name>} $database] [regexp -all {<item>} $database] \
        [regexp {<value>text: 'nwell right: 0.185 \(0.190\)'</value>} $database] \
        [regexp {<value>box: \(0.48,1.66;0.665,3.52\)</value>} $database]
} -result {0 4 2 1 1}

test audit_tables-markers-missing "a missing findings file fails" -body {
    lrange [markers [file join $scratch markers none.tsv]] 0 1
} -result [list 2 "markers.py: [file join $scratch markers none.tsv]: findings file not found"]

test audit_tables-markers-garbled "a finding with a field too few fails with its line" -body {
    set path [write_file [file join $scratch markers garbled.tsv] \
        "cell\tcheck\titem\tmeasured\tlimit\tx0\ty0\tx1\ty1\naudit_inv\tgrid\tvertex met1\t0.005\t0.6\t1.0\t0.6\t1.0\n"]
    lrange [markers $path] 0 1
} -result [list 2 "markers.py: [file join $scratch markers garbled.tsv]:2: 8 fields, a finding has 9"]

test audit_tables-markers-check "a finding of a check not named fails" -body {
    lrange [markers $findings grid taps] 0 1
} -result [list 2 "markers.py: $findings:3: check 'wells' is not one of grid taps"]

# edra as make cells builds it. The routed block's DEF is left to the audit's own runs,
# so the description is edra's without it, as loading checks every file it names.

test audit_tables-edra "edra's cells give tables for each cell with its macro" -body {
    set description [write_file [file join $scratch edra.tcl] [join [list \
        [list set here [file join $root audit libraries]] \
        {source [file join $here edra.tcl]} \
        {dict set library placed {}}] \n]\n]
    set library [audit_case::load $description]
    set edra [dict get [audit_case::tables $library [file join $scratch edra]] cells]
    set kinds {}
    dict for {name cell} $edra {
        if {[dict get $cell top]} {
            lappend kinds [list [dict get $cell lef] [dict get $cell macro site] [dict exists $cell nets VGND]]
        }
    }
    list [llength $kinds] [lsort -unique $kinds]
} -result {10 {{1 edra_unit 1}}}

cleanupTests
