# Magic passes its own options in argv, so the cells to build come from CELLS.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout magic.tcl]
edra::load_frame [file join $root layout frame.tcl]

set gds_dir [file join $root build gds]
set lef_dir [file join $root build lef]
file mkdir $gds_dir $lef_dir

set names {}
if {[info exists ::env(CELLS)] && $::env(CELLS) ne ""} {
    set names $::env(CELLS)
}
if {[llength $names] == 0} {
    foreach folder [lsort [glob -type d [file join $root cells *]]] {
        lappend names [file tail $folder]
    }
}

drc off
units internal
snap internal
cd $gds_dir

set failed {}
foreach name $names {
    set folder [file join $root cells $name]
    set cell {}
    if {[catch {
        source [file join $folder cell.tcl]
        if {[dict get $cell name] ne $name} {
            error "cell.tcl names [dict get $cell name], not $name"
        }
        edra::cell_begin $name [dict get $cell sites]
        source [file join $folder layout.tcl]
        edra::cell_end [dict get $cell ports] $gds_dir $lef_dir
    } message]} {
        puts stderr "build: $name: $message\n$::errorInfo"
        lappend failed $name
    } else {
        puts "build: $name"
    }
}

# Magic writes the abutment box as 235/4, and the frame's outline is 236/0 as in the kit's cells.
set python python3
if {[info exists ::env(PYTHON_EXE)]} {
    set python $::env(PYTHON_EXE)
}
set built {}
foreach name $names {
    if {$name ni $failed} {
        lappend built [file join $gds_dir $name.gds]
    }
}
if {[llength $built] && [catch {exec $python [file join $root layout outline.py] {*}$built} message]} {
    puts stderr "build: outline: $message"
    exit 1
}

if {[llength $failed]} {
    puts stderr "build: failed: $failed"
    exit 1
}
exit 0
