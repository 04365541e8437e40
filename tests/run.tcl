package require tcltest 2.5

set runner [file normalize [info script]]
set tests [file dirname $runner]
set root [file dirname $tests]
set scratch [file join $root build tests]

# one test file, in a worker process of its own
if {[lindex $argv 0] eq "--file"} {
    lassign $argv - file log folder
    file mkdir $folder
    tcltest::configure -testdir $tests -file $file -notfile {} -singleproc 1 \
        -tmpdir $folder -outfile $log -verbose {body pass skip error}
    tcltest::runAllTests
    exit 0
}

# Test files may be named to run a part, as a fault's command does.
set names {}
foreach path [lsort [glob -nocomplain [file join $tests *.test]]] {
    lappend names [file tail $path]
}
set whole 1
if {[llength $argv]} {
    set names $argv
    set whole 0
    foreach file $names {
        if {![file exists [file join $tests $file]]} {
            puts stderr "usage: tclsh tests/run.tcl ?FILE.test ...?"
            exit 2
        }
    }
}

# Test files run side by side, TEST_WORKERS at once (nproc by default), each with its
# own log and temporary folder.
set workers 1
if {[info exists ::env(TEST_WORKERS)]} {
    set workers $::env(TEST_WORKERS)
} elseif {![catch {exec nproc} count]} {
    set workers $count
}
if {![string is integer -strict $workers] || $workers < 1} {
    puts stderr "run.tcl: TEST_WORKERS must be a whole number of at least 1, not '$workers'"
    exit 2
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

set runs [file join $scratch runs]
file delete -force $runs
file mkdir $runs

proc start {name} {
    global runner runs running
    set log [file join $runs $name.log]
    set folder [file join $runs $name.tmp]
    set command [list [info nameofexecutable] $runner --file $name $log $folder]
    set channel [open |[concat $command [list 2>@1]] r]
    fconfigure $channel -blocking 0
    dict set running $channel [list $name [clock milliseconds] {}]
    fileevent $channel readable [list collect $channel]
}

proc collect {channel} {
    global running finished
    lassign [dict get $running $channel] name begun output
    append output [read $channel]
    if {![eof $channel]} {
        dict set running $channel [list $name $begun $output]
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    dict unset running $channel
    dict set finished $name [list $status $message $output \
        [expr {([clock milliseconds] - $begun) / 1000.0}]]
    next_file
}

proc next_file {} {
    global queue running workers done
    while {[llength $queue] && [dict size $running] < $workers} {
        set queue [lassign $queue name]
        start $name
    }
    if {![dict size $running]} {
        set done 1
    }
}

set queue $names
set running {}
set finished {}
next_file
if {![info exists done]} {
    vwait done
}

# A worker that dies leaves no log, or a log cut short, and its file counts as failed.
set text ""
set broken_files {}
foreach name $names {
    lassign [dict get $finished $name] status message output seconds
    puts [format "test file %s: %.0f s" $name $seconds]
    if {[string trim $output] ne ""} {
        puts [string trimright $output]
    }
    set log [file join $runs $name.log]
    if {$status || ![file exists $log]} {
        lappend broken_files "$name: the worker ended with '[string trim $message]'"
        continue
    }
    set handle [open $log r]
    append text [read $handle] \n
    close $handle
}

# outcomes

# tcltest's own lines about each worker's setting and timing
set banner {^(Tests (running|located|began|ended|running in)|Temporary files|Test files sourced|Running tests that match|Only running test files|Skipping test files|run\.tcl:\tTotal|Sourced \d+ Test Files)}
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
    if {![string match "++++ * PASSED" $line] && ![regexp $banner $line]} {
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
    if {$whole && ![dict exists $outcomes $name]} {
        lappend stale "known miss $name did not run"
    }
}
foreach message [concat $file_errors $broken_files] {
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
