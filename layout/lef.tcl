namespace eval edra::lef {}

# OpenROAD drops a whole PORT that holds a layer the technology LEF lacks, and the sky130hs
# technology LEF has no nwell or pwell. A tap's supply pin would then lose its metal too,
# so well shapes go into a PORT of their own after the pin's other shapes.
proc edra::lef::split_well_ports {text {wells {nwell pwell}}} {
    set out {}
    set port {}
    set inside 0
    foreach line [split $text \n] {
        set words [string map {\; { ; }} $line]
        if {!$inside} {
            lappend out $line
            if {[lindex $words 0] eq "PORT"} {
                set inside 1
                set indent [string range $line 0 [expr {[string first PORT $line] - 1}]]
                set groups {}
                set layer ""
            }
            continue
        }
        switch -- [lindex $words 0] {
            END {
                set metal {}
                set well {}
                foreach {name lines} $groups {
                    if {$name in $wells} {
                        lappend well {*}$lines
                    } else {
                        lappend metal {*}$lines
                    }
                }
                if {[llength $metal] && [llength $well]} {
                    lappend out {*}$metal $line "${indent}PORT" {*}$well $line
                } else {
                    lappend out {*}$metal {*}$well $line
                }
                set inside 0
            }
            LAYER {
                set layer [lindex $words 1]
                dict lappend groups $layer $line
            }
            default {
                if {$layer eq ""} {
                    error "lef: a shape before any LAYER in a PORT: [string trim $line]"
                }
                dict lappend groups $layer $line
            }
        }
    }
    if {$inside} {
        error "lef: a PORT has no END"
    }
    join $out \n
}
