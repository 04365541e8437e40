set edra_root [file dirname [file dirname [file normalize [info script]]]]

# OpenROAD passes no arguments on to the script, so the ODB and the RTL are named by
# EDRA_ODB and EDRA_RTL, by default the flow's build/block/6_final.odb and our RTL.
proc env_path {name default} {
    global edra_root
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return [file normalize $::env($name)]
    }
    file join $edra_root $default
}

proc cannot_run {message} {
    return -code error -errorcode {EDRA CANNOT_RUN} $message
}

proc read_text {path} {
    if {![file isfile $path]} {
        cannot_run "$path is missing"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# library cells

# The cells are the names of lef/*.lef apart from the site. Each file must hold the one
# macro of its name, and its supply pins (USE POWER or GROUND) are kept with their layers.
proc read_library {lef_dir} {
    set cells {}
    foreach path [lsort [glob -nocomplain -directory $lef_dir *.lef]] {
        set name [file rootname [file tail $path]]
        if {$name eq "edra_site"} {
            continue
        }
        set macros {}
        set supplies {}
        set pin ""
        foreach line [split [read_text $path] \n] {
            if {[regexp {^\s*MACRO\s+(\S+)\s*$} $line -> macro]} {
                lappend macros $macro
            } elseif {[regexp {^\s*PIN\s+(\S+)\s*$} $line -> pin]} {
                set use ""
                set layers {}
            } elseif {$pin ne "" && [regexp {^\s*USE\s+(\S+)\s*;} $line -> value]} {
                set use $value
            } elseif {$pin ne "" && [regexp {^\s*LAYER\s+(\S+)\s*;} $line -> layer]} {
                lappend layers $layer
            } elseif {$pin ne "" && [regexp {^\s*END\s+(\S+)\s*$} $line -> end] && $end eq $pin} {
                if {$use in {POWER GROUND}} {
                    dict set supplies $pin [lsort -unique $layers]
                }
                set pin ""
            }
        }
        if {$macros ne [list $name]} {
            cannot_run "$path holds the macros {$macros}, expected $name alone"
        }
        if {[dict size $supplies] == 0} {
            cannot_run "$path has no supply pin"
        }
        dict set cells $name $supplies
    }
    if {[dict size $cells] == 0} {
        cannot_run "no cell LEF in $lef_dir"
    }
    return $cells
}

# RTL instances

# The reader knows the lines of a flat structural module, one statement a line, and
# stops at any other line so that no instance can be passed over.
proc read_rtl {path} {
    set word {[A-Za-z_][A-Za-z0-9_$]*}
    set connection [string map [list WORD $word] {\.WORD\(\s*(WORD(\[[0-9]+\])?)?\s*\)}]
    set patterns [dict create \
        module {^module\s+(WORD)\s*\($} \
        port {^(input|output|inout)(\s+wire)?\s+WORD\s*,?$} \
        wire {^wire\s+WORD(\s*,\s*WORD)*\s*;$} \
        instance {^(WORD)\s+(WORD)\s*\((.*)\)\s*;$} \
        connections {^\s*CONNECTION(\s*,\s*CONNECTION)*\s*$}]
    dict for {key pattern} $patterns {
        dict set patterns $key [string map [list WORD $word CONNECTION $connection] $pattern]
    }
    set state before
    set module ""
    set instances {}
    set number 0
    foreach raw [split [read_text $path] \n] {
        incr number
        set line [string trim [regsub {//.*$} $raw ""]]
        if {$line eq ""} {
            continue
        }
        set known 0
        switch -- $state {
            before {
                if {[regexp [dict get $patterns module] $line -> module]} {
                    set state ports
                    set known 1
                }
            }
            ports {
                if {[regexp [dict get $patterns port] $line]} {
                    set known 1
                } elseif {$line eq ");"} {
                    set state body
                    set known 1
                }
            }
            body {
                if {[regexp [dict get $patterns wire] $line]} {
                    set known 1
                } elseif {$line eq "endmodule"} {
                    set state after
                    set known 1
                } elseif {[regexp [dict get $patterns instance] $line -> cell name pins]
                        && $cell ni {module wire input output inout assign reg}
                        && [regexp [dict get $patterns connections] $pins]} {
                    if {[dict exists $instances $name]} {
                        cannot_run "$path:$number: instance $name a second time"
                    }
                    dict set instances $name $cell
                    set known 1
                }
            }
        }
        if {!$known} {
            cannot_run "$path:$number: not understood: [string trim $raw]"
        }
    }
    if {$state ne "after"} {
        cannot_run "$path: no complete module"
    }
    if {[dict size $instances] == 0} {
        cannot_run "$path: module $module has no instances"
    }
    list $module $instances
}

# checks

proc finding {check object message} {
    global findings
    puts "$check $object: $message"
    incr findings
}

proc check_cells {block cells} {
    foreach inst [$block getInsts] {
        set master [[$inst getMaster] getName]
        if {![dict exists $cells $master]} {
            finding cell [$inst getName] "master $master is not an edra cell"
        }
    }
}

# OpenROAD drops a LEF port that has a shape on a layer the technology lacks (ODB-0176),
# keeping the pin without it. The sky130hs technology LEF has no nwell or pwell layer,
# so VPB and VNB lose their only shapes. That is expected and printed as a note, and
# their nets are still checked. A supply pin whose metal shapes are gone, with a well
# shape in the same port or otherwise, is a finding of its master.
proc check_masters {block cells} {
    set tech [[$block getDataBase] getTech]
    set masters {}
    foreach inst [$block getInsts] {
        set master [$inst getMaster]
        if {[dict exists $cells [$master getName]]} {
            dict set masters [$master getName] $master
        }
    }
    foreach name [lsort [dict keys $masters]] {
        set master [dict get $masters $name]
        set bare {}
        set dropped {}
        dict for {pin layers} [dict get $cells $name] {
            set absent [lmap layer $layers {
                if {[$tech findLayer $layer] ne "NULL"} continue
                set layer
            }]
            set kept [lmap layer $layers {
                if {$layer in $absent} continue
                set layer
            }]
            set mterm [$master findMTerm $pin]
            set shapes 0
            if {$mterm ne "NULL"} {
                foreach mpin [$mterm getMPins] {
                    incr shapes [llength [$mpin getGeometry]]
                }
            }
            if {$shapes > 0} {
                continue
            }
            if {[llength $kept]} {
                set lost [expr {$mterm eq "NULL" ? "is not in the ODB" : "has no shapes in the ODB"}]
                set why ""
                if {[llength $absent]} {
                    set why ", its port with [join $absent {, }] was dropped whole (ODB-0176)"
                }
                finding supply $name/$pin "LEF supply pin on [join $layers {, }] $lost$why"
            } elseif {$mterm eq "NULL"} {
                lappend dropped "$pin on [join $absent {, }]"
            } else {
                lappend bare "$pin on [join $absent {, }]"
            }
        }
        if {[llength $bare]} {
            puts "note $name: supply pins [join $bare {, }] have no shapes in the ODB,\
                as the technology lacks the layer (ODB-0176); their nets are checked"
        }
        if {[llength $dropped]} {
            puts "note $name: supply pins [join $dropped {, }] are not in the ODB,\
                as the technology lacks the layer (ODB-0176); they are not checked"
        }
    }
}

proc check_supplies {block} {
    foreach inst [$block getInsts] {
        foreach iterm [$inst getITerms] {
            set type [[$iterm getMTerm] getSigType]
            if {$type ni {POWER GROUND}} {
                continue
            }
            set pin "[$inst getName]/[[$iterm getMTerm] getName]"
            set net [$iterm getNet]
            if {$net eq "NULL"} {
                finding supply $pin "$type pin on no net"
            } elseif {![$net isSpecial]} {
                finding supply $pin "$type pin on net [$net getName], which is not special"
            } elseif {[$net getSigType] ne $type} {
                finding supply $pin "$type pin on net [$net getName] of type [$net getSigType]"
            }
        }
    }
}

proc check_rows {block} {
    set rows [$block getRows]
    if {[llength $rows] == 0} {
        finding row - "the block has no rows"
    }
    foreach row $rows {
        set site [[$row getSite] getName]
        if {$site ne "edra_unit"} {
            finding row [$row getName] "site $site, not edra_unit"
        }
    }
}

proc check_rtl {block instances} {
    dict for {name cell} $instances {
        set inst [$block findInst $name]
        if {$inst eq "NULL"} {
            finding rtl $name "not in the ODB (the RTL has $cell)"
        } elseif {[[$inst getMaster] getName] ne $cell} {
            finding rtl $name "master [[$inst getMaster] getName], the RTL has $cell"
        }
    }
}

proc check_odb {} {
    global edra_root findings
    set odb [env_path EDRA_ODB build/block/6_final.odb]
    set rtl [env_path EDRA_RTL block/rtl/edra_handshake.v]
    set cells [read_library [file join $edra_root lef]]
    lassign [read_rtl $rtl] module instances

    if {![file isfile $odb]} {
        cannot_run "$odb is missing"
    }
    if {[catch {read_db $odb} message]} {
        cannot_run "$odb could not be read: $message"
    }
    set chip [[ord::get_db] getChip]
    if {$chip eq "NULL" || [$chip getBlock] eq "NULL"} {
        cannot_run "$odb holds no block"
    }
    set block [$chip getBlock]
    set count [llength [$block getInsts]]
    if {$count == 0} {
        cannot_run "$odb has no instances"
    }
    puts "odb: $odb, block [$block getName], $count instances, [llength [$block getRows]] rows"
    puts "rtl: $rtl, module $module, [dict size $instances] instances"

    set findings 0
    check_cells $block $cells
    check_masters $block $cells
    check_supplies $block
    check_rows $block
    check_rtl $block $instances
    return $findings
}

# Any error is a check that could not run, and an unexpected one shows its trace.
if {[catch {check_odb} result options]} {
    if {[dict get $options -errorcode] ne {EDRA CANNOT_RUN}} {
        puts [dict get $options -errorinfo]
    }
    puts "odb check: cannot run: [lindex [split $result \n] 0]"
    exit 2
}
if {$result} {
    puts "odb check: FAIL ($result findings)"
    exit 1
}
puts "odb check: PASS"
exit 0
