# Pin access, a second opinion: OpenROAD's detailed router judges the signal pins that the
# tracks check counted, and we compare the tracks each finds.
#
#     tclsh audit/access.tcl DESCRIPTION AUDIT_FOLDER

set access_root [file dirname [file normalize [info script]]]
source [file join $access_root edra.tcl]

namespace eval audit::access {
    variable header {cell pin placement horizontal vertical count horizontal_tracks vertical_tracks}
}

# placements

# A placement is {S ORIENT}, the cell's origin at site S of a row in R0 or MY. The
# order site 0 R0, site 0 MY, site 1 R0 and so on breaks ties.
proc audit::access::order {placement} {
    lassign $placement index orient
    expr {2 * $index + ($orient eq "MY")}
}

proc audit::access::placement_name {placement} {
    lassign $placement index orient
    return "site $index $orient"
}

proc audit::access::sorted_placements {placements} {
    lsort -command [list apply {{a b} {
        expr {[audit::access::order $a] - [audit::access::order $b]}
    }}] $placements
}

proc audit::access::gcd {a b} {
    while {$b} {
        lassign [list $b [expr {$a % $b}]] a b
    }
    return $a
}

proc audit::access::dbu {um} {
    expr {round($um * 1000)}
}

proc audit::access::um {dbu} {
    format %.3f [expr {$dbu / 1000.0}]
}

# The one-row site of the description and its met1 tracks, in dbu, with the count of
# placements that differ in how vertical tracks meet a cell.
proc audit::access::frame {library} {
    set sites {}
    dict for {name spec} [dict get $library sites] {
        if {[dict get $spec rows] == 1} {
            lappend sites $name [dbu [dict get $spec width]]
        }
    }
    if {[llength $sites] != 2} {
        error "the description needs exactly one site one row high, not [expr {[llength $sites] / 2}]"
    }
    lassign $sites name width
    if {![dict exists $library tracks met1]} {
        error "the description has no met1 tracks"
    }
    lassign [dict get $library tracks met1] direction pitch offset
    if {$direction ne "both"} {
        error "met1 tracks run $direction, and the check counts both directions"
    }
    set pitch [dbu $pitch]
    set offset [dbu $offset]
    dict create site $name width $width pitch $pitch offset $offset \
        count [expr {$pitch / [gcd $width $pitch]}]
}

# tracks.tsv

# Returns cell -> pin -> placement -> {horizontal vertical count horizontal_tracks
# vertical_tracks}, lengths in dbu. Every pin must have each of the COUNT sites in R0
# and MY, once.
proc audit::access::read_tracks {path count} {
    variable header
    set text [audit::read_text $path tracks.tsv]
    if {[string index $text end] ne "\n"} {
        error "tracks.tsv $path ends inside a line, so it was cut short"
    }
    set lines [split [string range $text 0 end-1] \n]
    if {[lindex $lines 0] ne [join $header \t]} {
        error "tracks.tsv $path line 1 is not the header [join $header {, }]"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set where "tracks.tsv $path line $number"
        set fields [split $line \t]
        if {[llength $fields] != 8} {
            error "$where has [llength $fields] fields, not 8"
        }
        lassign $fields cell pin placement horizontal vertical total horizontal_tracks vertical_tracks
        if {![regexp {^\S+$} $cell] || ![regexp {^\S+$} $pin]} {
            error "$where has no cell or pin name"
        }
        if {![regexp {^site (0|[1-9][0-9]*) (R0|MY)$} $placement - index orient]} {
            error "$where has placement '$placement', not site N R0 or site N MY"
        }
        if {$index >= $count} {
            error "$where has site $index, beyond the $count placements of the tracks"
        }
        foreach value [list $horizontal $vertical $total] {
            if {![regexp {^(0|[1-9][0-9]*)$} $value]} {
                error "$where has count '$value', not a whole number"
            }
        }
        if {$total != $horizontal + $vertical} {
            error "$where has count $total, not $horizontal + $vertical"
        }
        set lists {}
        foreach kind {horizontal vertical} text [list $horizontal_tracks $vertical_tracks] {
            set values {}
            foreach value [split $text " "] {
                if {![regexp {^-?[0-9]+\.[0-9]{3}$} $value]} {
                    error "$where has $kind track '$value', not a length in um to 3 decimals"
                }
                lappend values [dbu $value]
            }
            if {[llength $values] != [set $kind]} {
                error "$where counts [set $kind] $kind tracks and lists [llength $values]"
            }
            lappend lists $values
        }
        set key [list $index $orient]
        if {[dict exists $rows $cell $pin $key]} {
            error "$where repeats $cell $pin $placement"
        }
        dict set rows $cell $pin $key [list $horizontal $vertical $total {*}$lists]
    }
    if {[dict size $rows] == 0} {
        error "tracks.tsv $path has a header and no rows"
    }
    dict for {cell pins} $rows {
        dict for {pin placements} $pins {
            if {[dict size $placements] != 2 * $count} {
                error "tracks.tsv $path gives $cell $pin at [dict size $placements] placements,\
                    not [expr {2 * $count}], so it was cut short"
            }
        }
    }
    return $rows
}

# The pin's placement of least count, first in order among equals.
proc audit::access::worst {placements} {
    set best ""
    foreach placement [sorted_placements [dict keys $placements]] {
        set count [lindex [dict get $placements $placement] 2]
        if {$best eq "" || $count < $least} {
            set best $placement
            set least $count
        }
    }
    return $best
}

# Every placement of every cell in tracks.tsv, or for a description with access_cells the
# distinct worst placements of each listed cell's pins. Returns {cell placement} pairs.
proc audit::access::choose {library rows} {
    set chosen {}
    if {![dict exists $library access_cells]} {
        dict for {cell pins} $rows {
            foreach placement [sorted_placements [dict keys [lindex [dict values $pins] 0]]] {
                lappend chosen [list $cell $placement]
            }
        }
        return $chosen
    }
    set cells [dict get $library access_cells]
    if {[llength $cells] == 0} {
        error "the description's access_cells is empty"
    }
    foreach cell $cells {
        if {![dict exists $rows $cell]} {
            error "tracks.tsv has no rows for $cell of access_cells"
        }
        set worst {}
        dict for {pin placements} [dict get $rows $cell] {
            dict set worst [audit::access::worst $placements] 1
        }
        foreach placement [sorted_placements [dict keys $worst]] {
            lappend chosen [list $cell $placement]
        }
    }
    return $chosen
}

# OpenROAD

proc audit::access::threads {} {
    if {[info exists ::env(ACCESS_THREADS)]} {
        set threads $::env(ACCESS_THREADS)
    } elseif {[catch {exec nproc} threads]} {
        set threads 1
    }
    if {![string is integer -strict $threads] || $threads < 1} {
        error "ACCESS_THREADS must be a whole number of at least 1, not '$threads'"
    }
    return $threads
}

proc audit::access::run_router {library frame chosen table log threads} {
    set placements {}
    foreach entry $chosen {
        lassign $entry cell placement
        lappend placements [list $cell {*}$placement]
    }
    set saved [array get ::env AUDIT_*]
    array set ::env [list \
        AUDIT_TECHNOLOGY_LEF [dict get $library technology_lef] \
        AUDIT_LEF [dict get $library lef] \
        AUDIT_SITE [dict get $frame site] \
        AUDIT_TRACKS [dict get $library tracks] \
        AUDIT_PLACEMENTS $placements \
        AUDIT_THREADS $threads \
        AUDIT_OUTPUT $table]
    try {
        audit::run_tool "OpenROAD pin access" [list openroad -no_init -no_splash -exit \
            [file join $::access_root openroad pin_access.tcl]] $log
    } finally {
        foreach name [array names ::env AUDIT_*] {
            unset ::env($name)
        }
        array set ::env $saved
    }
}

# the router's table

proc audit::access::integers {where values} {
    foreach value $values {
        if {![string is integer -strict $value]} {
            error "$where: '$value' is not a whole number"
        }
    }
}

# Returns a dict of the run's figures (router), the macros' signal pins with their
# layers (macros: cell -> {width pins}) and the instances (instances: name -> {cell pin
# placement x y points}), points as {x y layer access} in dbu.
proc audit::access::read_table {path} {
    set text [audit::read_text $path "OpenROAD's table"]
    set lines [split [string trimright $text \n] \n]
    set where "OpenROAD's table $path"
    set last [lindex $lines end]
    if {[catch {llength $last} size] || $size != 2 || [lindex $last 0] ne "end"} {
        error "$where has no end record, so it was cut short"
    }
    if {[lindex $last 1] != [llength $lines] - 1} {
        error "$where ends with [lindex $last 1] lines counted but holds [expr {[llength $lines] - 1}]"
    }
    set table [dict create macros {} instances {}]
    set expected {}
    set listed {}
    set number 0
    foreach line [lrange $lines 0 end-1] {
        incr number
        if {[catch {llength $line}] || [llength $line] == 0} {
            error "$where line $number cannot be parsed: $line"
        }
        set fields [lrange $line 1 end]
        set kind [lindex $line 0]
        if {$number == 1 && $line ne "access 1 dbu 1000"} {
            error "$where line 1 is not the header access 1 dbu 1000"
        }
        switch -- $kind {
            access {
                if {$number != 1} {
                    error "$where line $number repeats the header"
                }
            }
            site {
                if {[llength $fields] != 3} {
                    error "$where line $number: site needs NAME WIDTH HEIGHT"
                }
                integers "$where line $number" [lrange $fields 1 2]
                dict set table site $fields
            }
            macro {
                if {[llength $fields] != 4 || [llength [lindex $fields 3]] % 2} {
                    error "$where line $number: macro needs NAME WIDTH HEIGHT PINS"
                }
                integers "$where line $number" [lrange $fields 1 2]
                lassign $fields cell width height pins
                dict set table macros $cell [dict create width $width height $height pins $pins]
            }
            instance {
                if {[llength $fields] != 8} {
                    error "$where line $number: instance needs NAME CELL PIN SITE ORIENT X Y POINTS"
                }
                lassign $fields name cell pin index orient x y points
                integers "$where line $number" [list $index $x $y $points]
                if {$orient ni {R0 MY}} {
                    error "$where line $number: orientation $orient is not R0 or MY"
                }
                if {[dict exists $table instances $name]} {
                    error "$where line $number repeats instance $name"
                }
                dict set table instances $name [dict create cell $cell pin $pin \
                    placement [list $index $orient] x $x y $y points {}]
                dict set expected $name $points
            }
            point {
                if {[llength $fields] != 5} {
                    error "$where line $number: point needs INSTANCE X Y LAYER ACCESS"
                }
                lassign $fields name x y layer access
                integers "$where line $number" [list $x $y]
                if {![dict exists $table instances $name]} {
                    error "$where line $number: point of unknown instance $name"
                }
                dict lappend listed $name [list $x $y $layer $access]
            }
            router {
                if {[llength $fields] % 2} {
                    error "$where line $number: router needs NAME VALUE pairs"
                }
                dict set table router $fields
            }
            default {
                error "$where line $number has an unknown record $kind"
            }
        }
    }
    foreach key {site router} {
        if {![dict exists $table $key]} {
            error "$where has no $key record"
        }
    }
    foreach key {instances unique} {
        if {![dict exists $table router $key]} {
            error "$where has no count of $key in its router record"
        }
    }
    dict for {name count} $expected {
        set points [expr {[dict exists $listed $name] ? [dict get $listed $name] : {}}]
        if {[llength $points] != $count} {
            error "$where gives instance $name $count points and lists [llength $points]"
        }
        dict set table instances $name points $points
    }
    return $table
}

# tracks of the router's points

# The library's tracks that a router point at (X, Y) lies on, for an instance whose
# placed lower left corner is at (ORIGIN_X, ORIGIN_Y) at PLACEMENT. The row starts at
# x 0 with a track at OFFSET, so a track is OFFSET + k PITCH - S SITE from the cell's
# left edge. Returns {horizontal Y} and {vertical X} pairs, Y from the cell's bottom and
# X in the master's own coordinates (mirrored back for MY), in dbu.
proc audit::access::point_tracks {frame placement width origin_x origin_y x y} {
    lassign $placement index orient
    set pitch [dict get $frame pitch]
    set offset [dict get $frame offset]
    set along [expr {$x - $origin_x}]
    set up [expr {$y - $origin_y}]
    set result {}
    if {($up - $offset) % $pitch == 0} {
        lappend result [list horizontal $up]
    }
    if {($along + $index * [dict get $frame width] - $offset) % $pitch == 0} {
        lappend result [list vertical [expr {$orient eq "MY" ? $width - $along : $along}]]
    }
    return $result
}

# The distinct horizontal and vertical tracks of an instance's li1 points, in dbu.
proc audit::access::router_tracks {frame table name} {
    set instance [dict get $table instances $name]
    set width [dict get $table macros [dict get $instance cell] width]
    set horizontal {}
    set vertical {}
    foreach point [dict get $instance points] {
        lassign $point x y layer
        if {$layer ne "li1"} {
            continue
        }
        foreach track [point_tracks $frame [dict get $instance placement] $width \
                [dict get $instance x] [dict get $instance y] $x $y] {
            lassign $track kind value
            lappend $kind $value
        }
    }
    list [lsort -integer -unique $horizontal] [lsort -integer -unique $vertical]
}

# comparison

# RUNS is cell -> pin -> placement -> {horizontal vertical} of the router, CHECK the
# rows of tracks.tsv. A pin is judged at each placement run and reported at its greatest
# difference, the first in order among equals. Returns one dict a pin, sorted by cell
# and pin, with verdict agree, router fewer or router more.
proc audit::access::compare {check runs} {
    set results {}
    foreach cell [lsort [dict keys $runs]] {
        foreach pin [lsort [dict keys [dict get $runs $cell]]] {
            set placements [dict get $runs $cell $pin]
            set best ""
            foreach placement [sorted_placements [dict keys $placements]] {
                lassign [dict get $placements $placement] router_horizontal router_vertical
                lassign [dict get $check $cell $pin $placement] - - count check_horizontal check_vertical
                set router [expr {[llength $router_horizontal] + [llength $router_vertical]}]
                set difference [expr {abs($router - $count)}]
                if {$best eq "" || $difference > $greatest} {
                    set greatest $difference
                    set verdict [expr {$router == $count ? "agree" :
                        ($router < $count ? "router fewer" : "router more")}]
                    set best [dict create cell $cell pin $pin placement $placement check $count \
                        router $router verdict $verdict check_horizontal $check_horizontal \
                        check_vertical $check_vertical router_horizontal $router_horizontal \
                        router_vertical $router_vertical]
                }
            }
            lappend results $best
        }
    }
    return $results
}

# The router's tracks of every li1 pin of every cell run at every placement run, as
# compare takes them, with the signal pins not compared and the count of the router's
# points. A cell or pin that tracks.tsv and the LEF do not both give, or a placement the
# router did not report, stops the run.
proc audit::access::collect {library frame rows chosen router} {
    set runs {}
    set not_compared {}
    set points 0
    set by_key {}
    dict for {name instance} [dict get $router instances] {
        dict set by_key [list [dict get $instance cell] [dict get $instance pin] \
            [dict get $instance placement]] $name
    }
    if {![dict exists $library access_cells]} {
        dict for {cell macro} [dict get $router macros] {
            foreach {pin layers} [dict get $macro pins] {
                if {"li1" in $layers && ![dict exists $rows $cell]} {
                    error "tracks.tsv has no rows for $cell, whose pin $pin is on li1"
                }
            }
        }
    }
    foreach entry $chosen {
        lassign $entry cell placement
        if {![dict exists $router macros $cell]} {
            error "no cell LEF has a macro $cell"
        }
        set pins [dict get $router macros $cell pins]
        foreach pin [dict keys [dict get $rows $cell]] {
            if {![dict exists $pins $pin]} {
                error "tracks.tsv gives $cell $pin, which is no signal pin of the LEF's $cell"
            }
        }
        foreach {pin layers} $pins {
            if {"li1" ni $layers} {
                dict set not_compared [list $cell $pin] "no li1 shape (pin on [join $layers {, }])"
                continue
            }
            if {![dict exists $rows $cell $pin]} {
                error "tracks.tsv has no rows for $cell $pin"
            }
            set key [list $cell $pin $placement]
            if {![dict exists $by_key $key]} {
                error "OpenROAD did not report $cell $pin at [placement_name $placement]"
            }
            set name [dict get $by_key $key]
            incr points [llength [dict get $router instances $name points]]
            dict set runs $cell $pin $placement [router_tracks $frame $router $name]
        }
    }
    set skipped {}
    foreach key [lsort [dict keys $not_compared]] {
        lappend skipped {*}$key [dict get $not_compared $key]
    }
    dict create runs $runs not_compared $skipped points $points
}

# reports

proc audit::access::track_list {values} {
    join [lmap value $values {um $value}] " "
}

proc audit::access::write_tsv {path results} {
    set lines [list [join {cell pin placement check router verdict check_horizontal check_vertical
        router_horizontal router_vertical} \t]]
    foreach result $results {
        dict with result {
            lappend lines [join [list $cell $pin [placement_name $placement] $check $router \
                $verdict [track_list $check_horizontal] [track_list $check_vertical] \
                [track_list $router_horizontal] [track_list $router_vertical]] \t]
        }
    }
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

proc audit::access::tracks_cell {horizontal vertical} {
    set text "[track_list $horizontal] / [track_list $vertical]"
    string trim $text
}

proc audit::access::tally {results verdict} {
    set count 0
    foreach result $results {
        if {[dict get $result verdict] eq $verdict} {
            incr count
        }
    }
    return $count
}

proc audit::access::counted {count noun} {
    expr {$count == 1 ? "1 $noun" : "$count ${noun}s"}
}

proc audit::access::write_markdown {path name run results not_compared} {
    set disagree {}
    foreach result $results {
        if {[dict get $result verdict] ne "agree"} {
            lappend disagree $result
        }
    }
    set agree [tally $results agree]
    set fewer [tally $results "router fewer"]
    dict with run {}
    set lines [list "# Pin access of $name, second opinion" ""]
    lappend lines "OpenROAD's detailed router (\`pin_access\`) judged the signal pins of\
        [counted $cells cell] at [counted $placements placement]. Each li1 pin at each\
        placement was an instance of its own, which the router counted as a unique instance.\
        Its access points on li1 that lie on met1 tracks were compared with the tracks\
        check's counts in tracks.tsv." ""
    lappend lines "| cells | placements | instances | unique instances | access points | threads | router | run |"
    lappend lines "|---|---|---|---|---|---|---|---|"
    lappend lines "| $cells | $placements | $instances | $unique | $points | $threads |\
        [format %.1f $router_seconds] s | [format %.1f $seconds] s |" ""
    lappend lines "## Agreement" ""
    lappend lines "$agree of [counted [llength $results] pin] agree at every placement run, and\
        [llength $disagree] disagree ($fewer with fewer tracks from the router,\
        [expr {[llength $disagree] - $fewer}] with more)." ""
    lappend lines "## Disagreements" ""
    if {[llength $disagree] == 0} {
        lappend lines "None." ""
    } else {
        lappend lines "Each pin is shown at the placement of its greatest difference. Tracks\
            are given as horizontal y / vertical x in um, x in the cell's own coordinates." ""
        lappend lines "| cell | pin | placement | check | router | class | check's tracks | router's tracks |"
        lappend lines "|---|---|---|---|---|---|---|---|"
        foreach result $disagree {
            dict with result {
                lappend lines "| $cell | $pin | [placement_name $placement] | $check | $router |\
                    $verdict | [tracks_cell $check_horizontal $check_vertical] |\
                    [tracks_cell $router_horizontal $router_vertical] |"
            }
        }
        lappend lines ""
    }
    lappend lines "## Not compared" ""
    if {[llength $not_compared] == 0} {
        lappend lines "Every signal pin of the cells run was compared." ""
    } else {
        lappend lines "| cell | pin | reason |" "|---|---|---|"
        foreach {cell pin reason} $not_compared {
            lappend lines "| $cell | $pin | $reason |"
        }
        lappend lines ""
    }
    set handle [open $path w]
    puts -nonewline $handle [join $lines \n]
    close $handle
}

# main

proc audit::access::cannot_run {message} {
    puts stderr "access: $message"
    exit 2
}

proc audit::access::main {arguments} {
    if {[llength $arguments] != 2} {
        puts stderr "usage: tclsh audit/access.tcl DESCRIPTION AUDIT_FOLDER"
        exit 2
    }
    lassign $arguments description folder
    set start [clock milliseconds]
    foreach name {access.md access.tsv access.tables access.log} {
        file delete -force [file join $folder $name]
    }
    if {[catch {
        set library [audit::load_description $description]
        set frame [frame $library]
        set rows [read_tracks [file join $folder tracks.tsv] [dict get $frame count]]
        set chosen [choose $library $rows]
        set threads [threads]
    } message]} {
        cannot_run $message
    }

    set table [file join $folder access.tables]
    set router_start [clock milliseconds]
    if {[catch {
        run_router $library $frame $chosen $table [file join $folder access.log] $threads
        set router [read_table $table]
    } message]} {
        cannot_run $message
    }
    set router_seconds [expr {([clock milliseconds] - $router_start) / 1000.0}]

    if {[catch {collect $library $frame $rows $chosen $router} collected]} {
        cannot_run $collected
    }
    dict with collected {}
    set results [compare $rows $runs]

    set agree [tally $results agree]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set run [dict create cells [llength [lsort -unique [lmap entry $chosen {lindex $entry 0}]]] \
        placements [llength $chosen] instances [dict get $router router instances] \
        unique [dict get $router router unique] points $points threads $threads \
        router_seconds $router_seconds seconds $seconds]
    set name [dict get $library name]
    if {[catch {
        write_tsv [file join $folder access.tsv] $results
        write_markdown [file join $folder access.md] $name $run $results $not_compared
    } message]} {
        cannot_run $message
    }
    puts "access $name: agreement $agree of [llength $results] pins,\
        [expr {[llength $results] - $agree}] disagree, [format %.1f $seconds] s"
    exit 0
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    audit::access::main $argv
}
