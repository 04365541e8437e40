set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {corner model tables deck results liberty pool} {
    source [file join $root char $part.tcl]
}

proc usage {} {
    puts stderr "usage: tclsh char/characterise.tcl ?-workers N? ?-corners {CORNER ...}? ?-cells {CELL ...}?\
        ?-description PATTERN? ?-netlist PATTERN? ?-out FOLDER?"
    exit 2
}

# The cells of [library] in signoff/edra.toml, which are the library's.
proc library_cells {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {![regexp {\[library\][^\[]*?\ncells\s*=\s*\[([^\]]*)\]} $text -> list]} {
        error "$path has no cells list under \[library\]"
    }
    regexp -all -inline {[A-Za-z0-9_]+} [regsub -all {#[^\n]*} $list ""]
}

# In the patterns, {cell} stands for the cell's name.
set workers [exec nproc]
set corners $char::corners
set names {}
set description cells/{cell}/cell.tcl
set netlist_pattern build/extracted/{cell}.spice
set out build
foreach {option value} $argv {
    switch -- $option {
        -workers {set workers $value}
        -corners {set corners $value}
        -cells {set names $value}
        -description {set description $value}
        -netlist {set netlist_pattern $value}
        -out {set out $value}
        default usage
    }
}
if {[llength $argv] % 2 || ![string is integer -strict $workers] || $workers < 1} {
    usage
}

proc fail {message} {
    puts stderr "char: $message"
    exit 1
}

if {[catch {
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set models [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $models]} {
        error "no device models at $models"
    }
    if {![llength $names]} {
        set names [library_cells [file join $root signoff edra.toml]]
    }
    set corners [lmap name $corners {char::corner $name}]
} message]} {
    fail $message
}

# decks

set jobs {}
set decks {}
if {[catch {
    foreach name $names {
        set cell [char::read_cell [file join $root [string map [list {{cell}} $name] $description]]]
        if {[dict get $cell name] ne $name} {
            error "the description of $name names [dict get $cell name]"
        }
        set model [char::explore $cell]
        set netlist [file join $root [string map [list {{cell}} $name] $netlist_pattern]]
        if {![file readable $netlist]} {
            error "$name: no netlist $netlist (make extract)"
        }
        foreach corner $corners {
            set deck [char::deck $cell $model $corner $netlist $models]
            set folder [file join $root $out char $name [dict get $corner name]]
            char::write_folder $folder $deck

            set key [list $name [dict get $corner name]]
            dict set deck folder $folder
            dict set decks $key [list $cell $corner $deck]
            lappend jobs [list [llength [dict get $deck points]] [dict create key $key folder $folder deck deck.sp]]
        }
    }
} message]} {
    fail $message
}

# Long decks go first, so that the pool ends together.
set jobs [lmap job [lsort -integer -decreasing -index 0 $jobs] {lindex $job 1}]

# runs

set figures {}
# A deck that stops early is named by the measures it did not reach, and only then by its status.
proc finished {key status seconds} {
    global decks figures
    lassign [dict get $decks $key] cell corner deck
    set found [char::collect $cell $corner $deck [dict get $deck folder]]
    if {$status != 0} {
        set first [lindex [dict get $deck plan] 0]
        error "[join $key]: [char::run_text $cell $first]: ngspice ended with status $status"
    }
    dict set figures $key [char::figures $cell $corner $deck $found]
    puts [format "char: %-14s %-14s %6.1f s" {*}$key $seconds]
    flush stdout
}

set started [clock milliseconds]
if {[catch {char::run_pool $jobs $workers finished} message]} {
    fail $message
}

# Liberty

if {[catch {
    file mkdir [file join $root $out lib]
    foreach corner $corners {
        set entries {}
        foreach name $names {
            set key [list $name [dict get $corner name]]
            lassign [dict get $decks $key] cell - deck
            lappend entries [list $cell $deck [dict get $figures $key]]
        }
        set path [file join $root $out lib edra_[dict get $corner name].lib]
        set handle [open $path w]
        puts -nonewline $handle [char::liberty $corner $entries]
        close $handle
        puts "char: wrote [file join $out lib [file tail $path]]"
    }
} message]} {
    fail $message
}
puts [format "char: %d cells at %d corners with %d workers in %.1f s" \
    [llength $names] [llength $corners] $workers [expr {([clock milliseconds] - $started) / 1000.0}]]
