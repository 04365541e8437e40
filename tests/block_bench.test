package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]

# The cases run in one process, which prints "ok NAME" or "FAIL NAME" for each.
set python python3
if {[info exists ::env(PYTHON_EXE)]} {
    set python $::env(PYTHON_EXE)
}
set status [catch {exec $python [file join $root tests cases block_bench_cases.py] 2>@1} output]
set outcomes {}
foreach line [split $output \n] {
    if {[regexp {^(ok|FAIL)\s+(\S+)$} $line -> outcome name]} {
        dict set outcomes $name $outcome
    }
}

test block_bench-cases-ran "the block bench cases ran and each gave an outcome" -body {
    expr {[dict size $outcomes] > 0 && [regexp {(\d+) passed, (\d+) failed} $output]}
} -result 1

foreach name [dict keys $outcomes] {
    test block_bench-$name "block bench case $name" -body {
        dict get $outcomes $name
    } -result ok
}

cleanupTests
