namespace eval block_tb {
    variable tb [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $tb]]
    variable build [file join $root build block tb]

    # The delay seeds give three schedules of the clients and channels. The Verilator seed
    # fixes the value that --x-assign unique gives each explicit x, and so the mutex
    # model's tie: at seed 1 grant2 wins it. Seeds 4 and 10 give both grants high and both
    # low, which only the model's tie branch can give, so those runs must stop at the tie.
    variable delay_seeds {1 2 3}
    variable verilator_seed 1
    variable tie_runs {
        4 "both grants rose"
        10 "both grants stayed low"
    }
}

proc block_tb::say {text} {
    puts "block-tb: $text"
    flush stdout
}

# Runs a command with its output in a log. Returns the exit status, or -1 when the
# command could not run or ended on a signal.
proc block_tb::run {command log} {
    if {[catch {exec {*}$command >& $log} message options] == 0} {
        return 0
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] eq "CHILDSTATUS"} {
        return [lindex $code 2]
    }
    set handle [open $log a]
    puts $handle "block-tb: could not run: $message"
    close $handle
    return -1
}

proc block_tb::read_log {log} {
    set handle [open $log r]
    set text [read $handle]
    close $handle
    return $text
}

# The message of the run's first $fatal or error, without Verilator's prefix, or an
# empty string
proc block_tb::failure {text} {
    foreach line [split $text \n] {
        if {[regexp {%Fatal: [^:]+:[0-9]+: Assertion failed in [^:]+: (.*)$} $line -> message]} {
            return $message
        }
    }
    foreach line [split $text \n] {
        if {[regexp {%Error|%Fatal|could not run} $line]} {
            return [string trim $line]
        }
    }
    return ""
}

# A run passes on status 0 with the pass line and no $fatal or error anywhere in its log.
# Verilator ends a run in which every process waits with status 0 and no word, and a
# $fatal in a final block after $finish is printed but leaves the status at 0. Returns
# the summary of a pass, or fails with the run's message.
proc block_tb::verdict {status text} {
    set passed [regexp -line {^block-tb: passed, (.*)$} $text -> summary]
    if {$status == 0 && $passed && ![regexp {%Fatal|%Error} $text]} {
        return $summary
    }
    set message [failure $text]
    if {$message ne ""} {
        error $message
    }
    if {$status != 0} {
        error "exit status $status and no message"
    }
    error "no pass line and no message"
}

# A tie run passes when it stops at the tie with the given outcome.
proc block_tb::tie_verdict {status text outcome} {
    set message [failure $text]
    if {$status > 0 && [string match "tie at *$outcome" $message]} {
        return $message
    }
    if {$message eq ""} {
        set message "exit status $status and no message"
    }
    error "should stop with \"$outcome\" at the tie, got: $message"
}

proc block_tb::build {} {
    variable tb
    variable root
    variable build
    set verilator [expr {[info exists ::env(VERILATOR)] ? $::env(VERILATOR) : "verilator"}]
    if {[auto_execok $verilator] eq ""} {
        error "$verilator is not on PATH"
    }
    file mkdir $build
    set binary [file join $build obj edra_handshake_tb]

    # The block's RTL names no timescale, and the cells' 1 ns / 1 ps is given to it.
    set command [list $verilator --binary --timing --no-sched-zero-delay --x-assign unique \
        -j 2 --timescale 1ns/1ps --Mdir [file join $build obj] \
        --top-module edra_handshake_tb -o edra_handshake_tb \
        -y [file join $root verilog] +libext+.v \
        [file join $tb edra_handshake_tb.vlt] \
        [file join $root block rtl edra_handshake.v] \
        [file join $tb edra_handshake_env.sv] \
        [file join $tb edra_handshake_checks.sv] \
        [file join $tb edra_handshake_tb.sv]]
    set log [file join $build build.log]
    if {[run $command $log] != 0 || ![file executable $binary]} {
        puts [read_log $log]
        error "the Verilator build failed, see $log"
    }
    return $binary
}

proc block_tb::main {} {
    variable build
    variable delay_seeds
    variable verilator_seed
    variable tie_runs

    if {[catch {build} binary]} {
        say "FAILED: $binary"
        return 1
    }

    set failed 0
    foreach seed $delay_seeds {
        set log [file join $build seed_$seed.log]
        set status [run [list $binary +seed=$seed +verilator+seed+$verilator_seed \
            +verilator+rand+reset+2] $log]
        set text [read_log $log]
        if {[catch {verdict $status $text} summary]} {
            foreach line [split $text \n] {
                if {[string match "block-tb: client *" $line]} {
                    puts $line
                }
            }
            say "seed $seed failed: $summary"
            incr failed
        } else {
            say "seed $seed passed, $summary"
        }
    }

    foreach {seed outcome} $tie_runs {
        set log [file join $build tie_$seed.log]
        set status [run [list $binary +seed=1 +verilator+seed+$seed +verilator+rand+reset+2] $log]
        if {[catch {tie_verdict $status [read_log $log] $outcome} message]} {
            say "+verilator+seed+$seed $message"
            incr failed
        } else {
            say "+verilator+seed+$seed stops at the tie as it must: $message"
        }
    }

    set runs [expr {[llength $delay_seeds] + [llength $tie_runs] / 2}]
    if {$failed} {
        say "FAILED, $failed of $runs runs"
        return 1
    }
    say "passed, $runs runs"
    return 0
}

# tests/block_tb.test sources this file for its procedures, so the runs start only when
# it is the script itself.
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [block_tb::main]
}
