package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]

# Runs layout/build.tcl for the given cells and returns its exit status and output.
proc build {cells} {
    global root
    if {[auto_execok magic] eq ""} {
        error "magic is not on PATH"
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set saved [expr {[info exists ::env(CELLS)] ? $::env(CELLS) : ""}]
    set ::env(CELLS) $cells
    set status [catch {exec magic -dnull -noconsole -rcfile $rcfile \
        [file join $root layout build.tcl] << {} 2>@1} output]
    set ::env(CELLS) $saved
    list $status $output
}

test build-missing-cell "a cell with no folder fails the build and is named" -body {
    lassign [build edra_nocell] status output
    list $status [regexp {build: edra_nocell: couldn't read file} $output] \
        [regexp {build: failed: edra_nocell} $output]
} -result {1 1 1}

cleanupTests
