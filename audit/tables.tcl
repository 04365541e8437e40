# Reader of the audit's geometry tables, as audit/klayout/shapes.py and
# audit/openroad/macros.tcl write them, into the tables dict the checks take.
# Needs audit/geometry.tcl.

namespace eval audit::tables {
    # words a record has, by kind
    variable words {
        tables 4
        cell 8
        layer 4
        offgrid 6
        oblique 8
        label 6
        net 5
        lefoutline 6
        pin 5
        obs 4
        design 3
        die 6
        instance 7
        macro 14
        lefpin 5
        end 2
    }

    # keywords at fixed places in a record
    variable keywords {
        cell {2 gds 4 top 6 lef}
        macro {2 site 4 class 6 symmetry 8 size 11 origin}
    }
}

proc audit::tables::read {args} {
    if {[llength $args] == 0} {
        error "audit::tables::read needs at least one table file"
    }
    set state [dict create dbu {} tables {} macros {} placed {} seen {} labels {}]
    foreach path $args {
        file_records $path state
    }
    return [finish $state]
}

proc audit::tables::file_records {path stateName} {
    upvar 1 $stateName state
    variable words
    variable keywords

    if {![file isfile $path]} {
        error "$path: table file not found"
    }
    set handle [open $path r]
    fconfigure $handle -encoding utf-8
    set text [::read $handle]
    close $handle
    if {[string index $text end] eq "\n"} {
        set text [string range $text 0 end-1]
    }
    set lines [split $text \n]
    if {$text eq ""} {
        set lines {}
    }

    set number 0
    set ended 0
    foreach line $lines {
        incr number
        set where "$path:$number"
        if {$ended} {
            error "$where: a record after the end record"
        }
        if {[catch {llength $line} count]} {
            error "$where: not a Tcl list: $line"
        }
        set kind [lindex $line 0]
        if {![dict exists $words $kind]} {
            error "$where: unknown record kind '$kind'"
        }
        if {$count != [dict get $words $kind]} {
            error "$where: a $kind record has [dict get $words $kind] words, not $count"
        }
        if {$number == 1 && $kind ne "tables"} {
            error "$where: the file does not begin with a tables record"
        }
        if {$number > 1 && $kind eq "tables"} {
            error "$where: a second tables record"
        }
        if {[dict exists $keywords $kind]} {
            dict for {index keyword} [dict get $keywords $kind] {
                if {[lindex $line $index] ne $keyword} {
                    error "$where: a $kind record has '$keyword' as word [expr {$index + 1}], not '[lindex $line $index]'"
                }
            }
        }
        if {[catch {record $kind $line state} message]} {
            error "$where: $message"
        }
        if {$kind eq "end"} {
            set ended 1
        }
    }
    if {$number == 0} {
        error "$path:1: the file does not begin with a tables record"
    }
    if {!$ended} {
        error "$path:$number: the file has no end record, so it may be cut short"
    }
}

# One record into the reading state. Errors name the record's fault alone; the
# caller adds the file and line.
proc audit::tables::record {kind line stateName} {
    upvar 1 $stateName state
    switch -- $kind {
        tables {
            lassign $line - version unit value
            if {$version ne "1"} {
                error "table version '$version', this reader knows version 1"
            }
            if {$unit eq "dbu"} {
                if {![string is double -strict $value] || $value <= 0} {
                    error "database unit '$value' is not a positive number"
                }
                set previous [dict get $state dbu]
                if {$previous ne "" && $previous != $value} {
                    error "database unit $value um, another table file has $previous um"
                }
                dict set state dbu $value
            } elseif {$unit ne "lengths" || $value ne "um"} {
                error "a tables record gives 'dbu VALUE' or 'lengths um', not '$unit $value'"
            }
            dict set state count 1
            return
        }
        end {
            set count [lindex $line 1]
            if {$count ne [dict get $state count]} {
                error "the end record counts $count records, the file has [dict get $state count] before it"
            }
            return
        }
    }
    dict incr state count

    switch -- $kind {
        cell {
            lassign $line - name - gds - top - lef
            foreach value [list $gds $top $lef] {
                if {$value ni {0 1}} {
                    error "cell flags are 0 or 1, not '$value'"
                }
            }
            once state $name cell
            dict set state tables $name gds $gds
            dict set state tables $name top $top
            dict set state tables $name lef $lef
        }
        layer {
            lassign $line - name layer flat
            once state $name layer $layer
            dict set state tables $name layers $layer [audit::geom::rects $flat]
        }
        offgrid {
            lassign $line - name layer count x y
            whole $count $x $y
            once state $name offgrid $layer
            dict set state tables $name offgrid $layer [list $count $x $y]
        }
        oblique {
            lassign $line - name layer count x0 y0 x1 y1
            whole $count $x0 $y0 $x1 $y1
            once state $name oblique $layer
            dict set state tables $name oblique $layer [list $count $x0 $y0 $x1 $y1]
        }
        label {
            lassign $line - name layer text x y
            whole $x $y
            set labels {}
            if {[dict exists $state labels $name]} {
                set labels [dict get $state labels $name]
                dict unset state labels $name
            }
            lappend labels [list $layer $text $x $y]
            dict set state labels $name $labels
        }
        net {
            lassign $line - name net layer flat
            once state $name net $net $layer
            dict set state tables $name nets $net $layer [audit::geom::rects $flat]
        }
        lefoutline {
            lassign $line - name x0 y0 x1 y1
            once state $name lefoutline
            dict set state tables $name lefoutline [lindex [audit::geom::rects [list $x0 $y0 $x1 $y1]] 0]
        }
        pin {
            lassign $line - name pin layer flat
            once state $name pin $pin $layer
            dict set state tables $name pins $pin layers $layer [audit::geom::rects $flat]
        }
        obs {
            lassign $line - name layer flat
            once state $name obs $layer
            dict set state tables $name obs $layer [audit::geom::rects $flat]
        }
        instance {
            lassign $line - def name master x y orient
            whole $x $y
            if {$orient ni {N S E W FN FS FE FW}} {
                error "orientation '$orient' is not one of DEF's"
            }
            once state $def instance $name
            dict set state placed $def instances $name [list $name $master $x $y $orient]
        }
        design {
            lassign $line - def name
            if {$name eq ""} {
                error "placed DEF $def has an empty design name"
            }
            once state $def design
            dict set state placed $def design $name
        }
        die {
            lassign $line - def x0 y0 x1 y1
            once state $def die
            dict set state placed $def die [lindex [audit::geom::rects [list $x0 $y0 $x1 $y1]] 0]
        }
        macro {
            lassign $line - name - site - class - symmetry - width height - x y
            foreach value [list $width $height $x $y] {
                if {![string is double -strict $value]} {
                    error "macro length '$value' is not a number of um"
                }
            }
            if {[catch {llength $symmetry}]} {
                error "symmetry '$symmetry' is not a list"
            }
            foreach axis $symmetry {
                if {$axis ni {X Y R90}} {
                    error "symmetry '$symmetry' names more than X, Y and R90"
                }
            }
            once state $name macro
            dict set state macros $name [list site $site class $class symmetry $symmetry \
                size [list $width $height] origin [list $x $y]]
        }
        lefpin {
            lassign $line - name pin use direction
            once state $name lefpin $pin
            dict set state tables $name pins $pin use $use
            dict set state tables $name pins $pin direction $direction
        }
    }
    # The result would hold a second reference to the state and make each later
    # dict set copy it.
    return
}

proc audit::tables::once {stateName args} {
    upvar 1 $stateName state
    if {[dict exists $state seen {*}$args]} {
        error "a second record of [join $args { }]"
    }
    dict set state seen {*}$args 1
    return
}

proc audit::tables::whole {args} {
    foreach value $args {
        if {![string is entier -strict $value]} {
            error "'$value' is not a whole number of database units"
        }
    }
}

# Macro lengths come in um and are turned into database units once every file is read.
proc audit::tables::finish {state} {
    set dbu [dict get $state dbu]
    if {$dbu eq ""} {
        error "no table file gives the database unit"
    }
    set cells [dict get $state tables]
    dict for {name labels} [dict get $state labels] {
        dict set cells $name labels $labels
    }

    set macros [dict get $state macros]
    dict for {name macro} $macros {
        if {![dict exists $cells $name lef] || ![dict get $cells $name lef]} {
            error "macro $name of OpenROAD's LEF reading is not a macro of KLayout's"
        }
        foreach key {size origin} {
            set values {}
            foreach um [dict get $macro $key] {
                set value [expr {$um / $dbu}]
                if {abs($value - round($value)) > 1e-6} {
                    error "macro $name: $key $um um is not a whole number of database units of $dbu um"
                }
                lappend values [expr {round($value)}]
            }
            dict set macro $key $values
        }
        dict set cells $name macro $macro
    }

    dict for {name cell} $cells {
        if {![dict exists $cell gds]} {
            error "cell $name has records but no cell record"
        }
        if {[dict size $macros] == 0} {
            continue
        }
        if {[dict get $cell lef] && ![dict exists $macros $name]} {
            error "macro $name of KLayout's LEF reading is not a macro of OpenROAD's"
        }
        if {[dict exists $cell pins]} {
            dict for {pin facts} [dict get $cell pins] {
                if {![dict exists $facts use]} {
                    error "pin $pin of macro $name has shapes but no lefpin record"
                }
                if {![dict exists $facts layers]} {
                    dict set cells $name pins $pin layers {}
                }
            }
        }
    }

    set placed {}
    dict for {def facts} [dict get $state placed] {
        foreach key {design die} {
            if {![dict exists $facts $key]} {
                error "placed DEF $def has no $key record"
            }
        }
        set instances {}
        if {[dict exists $facts instances]} {
            set instances [dict values [dict get $facts instances]]
        }
        dict set placed $def [list design [dict get $facts design] instances $instances \
            die [dict get $facts die]]
    }
    return [dict create dbu $dbu cells $cells placed $placed]
}
