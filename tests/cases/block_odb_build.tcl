namespace eval block_odb {}

proc block_odb::rtl_instances {root} {
    set handle [open [file join $root block rtl edra_handshake.v] r]
    set text [read $handle]
    close $handle
    set pairs {}
    foreach {line cell name} [regexp -all -inline -line {^\s*(edra_\w+)\s+(\w+)\s*\(} $text] {
        lappend pairs $name $cell
    }
    return $pairs
}

# the handshake's instances with a fill, in three rows
proc block_odb::clean {root} {
    dict create \
        instances [concat [rtl_instances $root] {fill_0 edra_fill_4}] \
        rows {edra_unit edra_unit edra_unit} \
        floating {} moves {} lefs {}
}

proc block_odb::write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc block_odb::read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# LEF edits

proc block_odb::edit_lef {text edit} {
    switch -- [lindex $edit 0] {
        drop {
            set pin [lindex $edit 1]
            set start [string first "  PIN $pin\n" $text]
            set stop [string first "  END $pin\n" $text]
            if {$start < 0 || $stop < 0} {
                error "no pin $pin to drop"
            }
            return [string replace $text $start [expr {$stop + [string length "  END $pin"]}]]
        }
        well_on_vpwr {
            set anchor "  PIN VPWR\n    DIRECTION INOUT ;\n    USE POWER ;\n    PORT\n"
            set at [string first $anchor $text]
            if {$at < 0} {
                error "no VPWR port to put a well shape in"
            }
            set well "      LAYER nwell ;\n        RECT 0.000 1.660 0.480 3.520 ;\n"
            return [string replace $text $at [expr {$at + [string length $anchor] - 1}] $anchor$well]
        }
    }
    error "unknown LEF edit $edit"
}

# DEF

proc block_odb::write_def {path case} {
    set rows [dict get $case rows]
    set instances [dict get $case instances]
    set die_width [expr {210 * 480}]
    set lines [list "VERSION 5.8 ;" {DIVIDERCHAR "/" ;} {BUSBITCHARS "[]" ;} \
        "DESIGN edra_handshake ;" "UNITS DISTANCE MICRONS 1000 ;" \
        "DIEAREA ( 0 0 ) ( $die_width [expr {[llength $rows] * 3330}] ) ;"]
    set index 0
    foreach site $rows {
        set orient [expr {$index % 2 ? "FS" : "N"}]
        lappend lines "ROW ROW_$index $site 0 [expr {$index * 3330}] $orient DO 210 BY 1 STEP 480 0 ;"
        incr index
    }

    # eight instances a row, 12 um apart
    lappend lines "COMPONENTS [expr {[llength $instances] / 2}] ;"
    set index 0
    foreach {name master} $instances {
        set row [expr {$index / 8}]
        set orient [expr {$row % 2 ? "FS" : "N"}]
        set x [expr {($index % 8) * 12000}]
        lappend lines "- $name $master + PLACED ( $x [expr {$row * 3330}] ) $orient ;"
        incr index
    }
    lappend lines "END COMPONENTS" "END DESIGN"
    write_text $path [join $lines \n]\n
}

# ODB

# A case is a dict of instances (name and master pairs in DEF order), rows (a site a
# row), floating (instance/pin terms taken off their supply), moves (instance/pin and
# net pairs, a new net made as a plain signal net) and lefs (cell and edit pairs).
# OpenROAD reads the DEF with the sky130hs technology LEF and our lef/*.lef, and
# global_connect puts the supply pins on VPWR and VGND.
proc block_odb::make {root dir name case} {
    file mkdir $dir
    set def [file join $dir $name.def]
    set odb [file join $dir $name.odb]
    set script [file join $dir $name.tcl]
    file delete $odb
    write_def $def $case

    # the kit's cell LEF only for a case with a kit cell, as it is most of the run time
    set platform [file join $::env(FLOW_HOME) platforms sky130hs lef]
    set lefs [list [file join $platform sky130_fd_sc_hs.tlef]]
    if {[lsearch -glob [dict values [dict get $case instances]] sky130_*] >= 0} {
        lappend lefs [file join $platform sky130_fd_sc_hs_merged.lef]
    }
    lappend lefs [file join $root lef edra_site.lef]
    foreach path [lsort [glob [file join $root lef edra_*.lef]]] {
        set cell [file rootname [file tail $path]]
        if {$cell eq "edra_site"} {
            continue
        }
        if {[dict exists $case lefs $cell]} {
            set text [read_text $path]
            foreach edit [dict get $case lefs $cell] {
                set text [edit_lef $text $edit]
            }
            set path [file join $dir $name.$cell.lef]
            write_text $path $text
        }
        lappend lefs $path
    }

    set lines {}
    foreach lef $lefs {
        lappend lines [list read_lef $lef]
    }
    lappend lines [list read_def $def] \
        {add_global_connection -net VPWR -inst_pattern .* -pin_pattern {^(VPWR|VPB)$} -power} \
        {add_global_connection -net VGND -inst_pattern .* -pin_pattern {^(VGND|VNB)$} -ground} \
        global_connect \
        {set block [ord::get_db_block]}
    foreach term [dict get $case floating] {
        lassign [split $term /] inst pin
        lappend lines "\[\[\$block findInst [list $inst]\] findITerm [list $pin]\] disconnect"
    }
    foreach {term net} [dict get $case moves] {
        lassign [split $term /] inst pin
        lappend lines "set net \[\$block findNet [list $net]\]" \
            "if {\$net eq \"NULL\"} {set net \[odb::dbNet_create \$block [list $net]\]}" \
            "\[\[\$block findInst [list $inst]\] findITerm [list $pin]\] connect \$net"
    }
    lappend lines [list write_db $odb]
    write_text $script [join $lines \n]\n

    set log [file join $dir $name.log]
    if {[catch {exec openroad -no_init -no_splash -exit $script >& $log}] || ![file exists $odb]} {
        error "openroad did not make $odb:\n[read_text $log]"
    }
    return $odb
}
