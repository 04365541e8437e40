# Magic passes its own options in argv, so the layout and the netlist come from
# EDRA_BLOCK_GDS and EDRA_BLOCK_SPICE.

set root [file normalize [file join [file dirname [info script]] ..]]
set top edra_handshake
set gds [file join $root build block 6_final.gds]
set out [file join $root build block $top.spice]
if {[info exists ::env(EDRA_BLOCK_GDS)] && $::env(EDRA_BLOCK_GDS) ne ""} {
    set gds [file normalize $::env(EDRA_BLOCK_GDS)]
}
if {[info exists ::env(EDRA_BLOCK_SPICE)] && $::env(EDRA_BLOCK_SPICE) ne ""} {
    set out [file normalize $::env(EDRA_BLOCK_SPICE)]
}
file delete $out
set rtl [file join $root block rtl $top.v]
set models {nfet sky130_fd_pr__nfet_01v8 pfet sky130_fd_pr__pfet_01v8}

proc fail {message} {
    puts stderr "block-extract: $message"
    exit 1
}

proc read_text {path} {
    if {![file exists $path]} {
        fail "$path: no such file"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# SPICE lines with their continuations joined, comments dropped
proc spice_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } elseif {![string match {\**} $line] && [string trim $line] ne ""} {
            lappend lines [string trim $line]
        }
    }
    return $lines
}

# ports and instances of the RTL

set text [read_text $rtl]
if {![regexp [format {module\s+%s\s*\(([^)]*)\);} $top] $text -> header]} {
    fail "$rtl has no module $top with its ports in the header"
}
set inputs {}
set outputs {}
foreach item [split $header ,] {
    if {![regexp {^\s*(input|output)\s+(?:wire\s+)?(\w+)\s*$} $item -> direction port]} {
        fail "$rtl: unreadable port '[string trim $item]'"
    }
    lappend ${direction}s $port
}
set instances [regexp -all -inline -line {^\s*(edra_\w+)\s+\w+\s*\(} $text]
if {![llength $instances]} {
    fail "$rtl has no cell instances"
}

# devices that the cells' schematics give the block
set expected {nfet 0 pfet 0}
foreach {match cell} $instances {
    set cell_path [file join $root cells $cell $cell.spice]
    foreach line [spice_lines [read_text $cell_path]] {
        dict for {kind model} $models {
            if {[string match -nocase X* $line] && [lindex $line 5] eq $model} {
                dict incr expected $kind
            }
        }
    }
}

# extract

if {![file exists $gds]} {
    fail "$gds: no such file"
}
set work [file join [file dirname $out] extract]
file delete -force $work
file mkdir $work
cd $work
if {[catch {gds read $gds} message]} {
    fail "gds read $gds: $message"
}
if {[lsearch -exact [cellname list allcells] $top] < 0} {
    fail "$gds has no cell $top"
}
load $top
select top cell
extract all
ext2spice format ngspice
ext2spice hierarchy off
ext2spice scale off
ext2spice cthresh 0
ext2spice subcircuit top on
set raw [file join $work $top.spice]
file delete $raw
ext2spice -o $raw

# check

set lines [spice_lines [read_text $raw]]
set ports {}
set body {}
set found {nfet 0 pfet 0}
set bodies {nfet {} pfet {}}
set capacitors 0
set nets {}
foreach line $lines {
    set word [string tolower [lindex $line 0]]
    if {$word eq ".subckt"} {
        if {[lindex $line 1] ne $top} {
            fail "$raw holds the subcircuit [lindex $line 1], not only $top"
        }
        set ports [lrange $line 2 end]
        continue
    }
    if {$word eq ".ends" || $word eq ".end"} {
        continue
    }
    switch -glob -- $word {
        x* {
            set kind {}
            dict for {name model} $models {
                if {[lindex $line 5] eq $model} {
                    set kind $name
                }
            }
            if {$kind eq ""} {
                fail "$raw has a device of no known model: $line"
            }
            dict incr found $kind
            dict lappend bodies $kind [lindex $line 4]
            lappend nets {*}[lrange $line 1 4]
        }
        c* {
            incr capacitors
            lappend nets {*}[lrange $line 1 2]
        }
        default {
            fail "$raw has a line that is no device or capacitor: $line"
        }
    }
    lappend body $line
}
if {![llength $ports]} {
    fail "$raw has no .subckt $top"
}

# Magic names the supplies by their labels, VDD and VSS in the flow's power grid.
set supply {}
foreach {own names} {VPWR {VPWR VDD} VGND {VGND VSS}} {
    set labelled {}
    foreach name $names {
        if {$name in $ports} {
            lappend labelled $name
        }
    }
    if {[llength $labelled] != 1} {
        fail "[llength $labelled] ports of $own ([join $names { or }]) among the ports $ports"
    }
    dict set supply $own [lindex $labelled 0]
}
set lost {}
foreach port [concat $inputs $outputs] {
    if {$port ni $ports} {
        lappend lost $port
    }
}
if {[llength $lost]} {
    fail "the extraction lost the ports [join $lost {, }]; it has $ports"
}
set total [expr {[dict get $found nfet] + [dict get $found pfet]}]
set wanted [expr {[dict get $expected nfet] + [dict get $expected pfet]}]
if {$total < $wanted || [dict get $found nfet] < [dict get $expected nfet]
        || [dict get $found pfet] < [dict get $expected pfet]} {
    fail "$total devices extracted ([dict get $found nfet] nfets, [dict get $found pfet] pfets),\
        $wanted in the cells of $rtl ([dict get $expected nfet] nfets, [dict get $expected pfet] pfets)"
}

# The taps tie the wells to the rails, so a body net is normally a supply and VNB or
# VPB has no net of its own in the block. A well that the taps miss keeps its own.
set rename [dict create [dict get $supply VPWR] VPWR [dict get $supply VGND] VGND]
foreach {kind well} {nfet VNB pfet VPB} {
    set body_nets [lsort -unique [dict get $bodies $kind]]
    if {[llength $body_nets] != 1} {
        fail "$kind bodies lie on [llength $body_nets] nets: $body_nets"
    }
    set net [lindex $body_nets 0]
    if {![dict exists $rename $net]} {
        dict set rename $net $well
    }
}

dict for {from to} $rename {
    if {$from ne $to && $to in $nets} {
        fail "the net $from cannot become $to, which is another net of the block"
    }
}

# write

set handle [open $out w]
puts $handle "* $top extracted by Magic from [file tail $gds], flat, with wiring capacitance"
puts $handle "* [dict get $found nfet] nfets, [dict get $found pfet] pfets, $capacitors capacitors"
puts $handle ".subckt $top [join [concat $inputs {VGND VNB VPB VPWR} $outputs]]"
foreach line $body {
    set words {}
    foreach word $line {
        if {[dict exists $rename $word]} {
            set word [dict get $rename $word]
        }
        lappend words $word
    }
    puts $handle [join $words]
}
puts $handle ".ends $top"
close $handle

puts "block-extract: $total devices ($wanted in the cells), $capacitors capacitors, ports [join $ports]"
puts "block-extract: wrote $out"
exit 0
