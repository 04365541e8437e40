package require tcltest 2.5

set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]
set scratch [file join $root build tests]

# Test files may be named to run a part, as a fault's command does.
set files *.test
if {[llength $argv]} {
    set files $argv
    foreach file $files {
        if {![file exists [file join $tests $file]]} {
            puts stderr "usage: tclsh tests/run.tcl ?FILE.test ...?"
            exit 2
        }
    }
}

# known misses

# Lines are a test name, a tab and the reason. A malformed line fails the run rather
# than being passed over, so the list cannot quietly drift from the tests.
set known {}
set broken_lines {}
set known_path [file join $tests known_misses.txt]
if {[file exists $known_path]} {
    set handle [open $known_path r]
    set lines [split [read $handle] \n]
    close $handle
    foreach line $lines {
        if {[string trim $line] eq ""} {
            continue
        }
        set tab [string first \t $line]
        set name [string trim [string range $line 0 [expr {$tab - 1}]]]
        set reason [string trim [string range $line [expr {$tab + 1}] end]]
        if {$tab < 0 || $name eq "" || $reason eq ""} {
            lappend broken_lines $line
            continue
        }
        dict set known $name $reason
    }
}

# run

# Output goes to a log as well as the terminal, because the test names and outcomes
# are read back from it.
file mkdir [file join $scratch tmp]
set log [file join $scratch tcltest.log]
file delete $log
tcltest::configure -testdir $tests -file $files -singleproc 1 \
    -tmpdir [file join $scratch tmp] -outfile $log -verbose {body pass skip error}
tcltest::runAllTests
flush [tcltest::outputChannel]

set handle [open $log r]
set text [read $handle]
close $handle

# outcomes

set outcomes {}
set file_errors {}
foreach line [split $text \n] {
    if {[regexp {^\+\+\+\+ (\S+) PASSED$} $line -> name]} {
        dict set outcomes $name passed
    } elseif {[regexp {^\+\+\+\+ (\S+) SKIPPED: (.*)$} $line -> name reason]} {
        dict set outcomes $name [list skipped $reason]
    } elseif {[regexp {^==== (\S+) .*FAILED$} $line -> name]} {
        dict set outcomes $name failed
    } elseif {[regexp {^Test file error: (.*)$} $line -> message]} {
        lappend file_errors $message
    }
    if {![string match "++++ * PASSED" $line]} {
        puts $line
    }
}

# summary

set passed 0
set failed 0
set stale {}
dict for {name outcome} $outcomes {
    switch -- [lindex $outcome 0] {
        passed {
            incr passed
            if {[dict exists $known $name]} {
                lappend stale "known miss $name passed, take it off tests/known_misses.txt"
            }
        }
        failed {
            if {[dict exists $known $name]} {
                puts "known miss: $name: [dict get $known $name]"
            } else {
                incr failed
            }
        }
        skipped {
            puts "skipped, counted as failed: $name: [lindex $outcome 1]"
            incr failed
        }
    }
}
foreach name [dict keys $known] {
    if {$files eq "*.test" && ![dict exists $outcomes $name]} {
        lappend stale "known miss $name did not run"
    }
}
foreach message $file_errors {
    puts "test file error, counted as failed: $message"
    incr failed
}
foreach line $broken_lines {
    puts "tests/known_misses.txt needs a name, a tab and a reason: $line"
}
foreach line $stale {
    puts $line
}
if {[dict size $outcomes] == 0} {
    puts "no tests ran"
}

puts "$passed passed, $failed failed"
if {$failed || [llength $stale] || [llength $broken_lines] || [dict size $outcomes] == 0} {
    exit 1
}
exit 0
