package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]

# The cases run in one process, which prints "ok NAME" or "FAIL NAME" for each.
set status [catch {exec python3 [file join $root benches bench_tests.py] 2>@1} output]
set outcomes {}
foreach line [split $output \n] {
    if {[regexp {^(ok|FAIL)\s+(\S+)$} $line -> outcome name]} {
        dict set outcomes $name $outcome
    }
}

test benches-cases-ran "the bench cases ran and each gave an outcome" -body {
    expr {[dict size $outcomes] > 0 && [regexp {(\d+) passed, (\d+) failed} $output]}
} -result 1

foreach name [dict keys $outcomes] {
    test benches-$name "bench case $name" -body {
        dict get $outcomes $name
    } -result ok
}

cleanupTests
