namespace eval char {
    variable pool {}
}

# Runs each job's ngspice deck in its own folder, at most workers at once. A job is a dict of
# key, folder and deck. ngspice's output goes to ngspice.log in the folder, and done is called
# with the key, the exit status and the seconds taken as each job ends. An error from done
# stops the pool, ends the runs still going and is raised again here.
proc char::run_pool {jobs workers done} {
    variable pool
    set ::env(OMP_NUM_THREADS) 1
    set pool [dict create waiting $jobs running {} done $done failure {} finished 0]
    while {[llength [dict get $pool waiting]] || [dict size [dict get $pool running]]} {
        while {[dict get $pool failure] eq "" && [llength [dict get $pool waiting]]
               && [dict size [dict get $pool running]] < $workers} {
            set rest [lassign [dict get $pool waiting] job]
            dict set pool waiting $rest
            start_job $job
        }
        if {[dict get $pool failure] ne ""} {
            stop_pool
            break
        }
        vwait ::char::pool
    }
    set failure [dict get $pool failure]
    if {$failure ne ""} {
        error $failure
    }
}

proc char::start_job {job} {
    variable pool
    set here [pwd]
    cd [dict get $job folder]
    # ngspice writes its errors to stderr, and the run they belong to shows only in stdout, so
    # both go to one log, stdout line by line so that neither cuts into a line of the other.
    set failed [catch {open [list | stdbuf -oL ngspice -b [dict get $job deck] 2>@1] r} channel]
    cd $here
    if {$failed} {
        dict set pool failure "[dict get $job key]: cannot start ngspice: $channel"
        return
    }
    fconfigure $channel -blocking 0 -translation lf
    set key [dict get $job key]
    dict set pool running $key [dict create channel $channel output "" started [clock milliseconds] job $job]
    fileevent $channel readable [list char::job_output $key]
}

proc char::job_output {key} {
    variable pool
    set channel [dict get $pool running $key channel]
    set text [read $channel]
    dict set pool running $key output "[dict get $pool running $key output]$text"
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : 1}]
    }
    set entry [dict get $pool running $key]
    dict unset pool running $key
    set seconds [expr {([clock milliseconds] - [dict get $entry started]) / 1000.0}]
    set handle [open [file join [dict get $entry job folder] ngspice.log] w]
    puts -nonewline $handle [dict get $entry output]
    close $handle
    if {[catch {{*}[dict get $pool done] $key $status $seconds} message]} {
        if {[dict get $pool failure] eq ""} {
            dict set pool failure $message
        }
    }
    dict incr pool finished
}

proc char::stop_pool {} {
    variable pool
    dict for {key entry} [dict get $pool running] {
        set channel [dict get $entry channel]
        foreach process [pid $channel] {
            catch {exec kill $process}
        }
        catch {close $channel}
    }
    dict set pool running {}
}
