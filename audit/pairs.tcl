# Abutment, a second method: the kit's KLayout deck judges real abutted pairs of the
# junctions that the abutment check wrote to abutment.tsv, and we compare the rules each
# finds at every junction.
#
#     tclsh audit/pairs.tcl DESCRIPTION AUDIT_FOLDER

set pairs_root [file dirname [file normalize [info script]]]
source [file join $pairs_root edra.tcl]

namespace eval audit::pairs {
    variable flips {R0 MY}
    variable orients {R0 MY MX R180}
    variable header {pair kind class left left_flip right right_orient rows check deck verdict markers}
}

# The lines of a table that ends with `end N`, N the count of the lines before it,
# without that line.
proc audit::pairs::counted_lines {text where} {
    if {[string index $text end] ne "\n"} {
        error "$where ends inside a line, so it was cut short"
    }
    set lines [split [string range $text 0 end-1] \n]
    set last [regexp -inline -all {\S+} [lindex $lines end]]
    if {[llength $last] != 2 || [lindex $last 0] ne "end"} {
        error "$where has no end line, so it was cut short"
    }
    set count [lindex $last 1]
    if {![string is integer -strict $count] || $count != [llength $lines] - 1} {
        error "$where ends with $count lines counted but holds [expr {[llength $lines] - 1}]"
    }
    lrange $lines 0 end-1
}

proc audit::pairs::whole {value} {
    regexp {^(0|[1-9][0-9]*)$} $value
}

# abutment.tsv

# Returns a dict with total (junctions edge_checks pair_checks check_ms) and lines, one
# dict a junction line with kind, class, left, flip, right, orient, rows, group, rule
# and space.
proc audit::pairs::read_abutment {path} {
    variable flips
    variable orients
    set where "abutment.tsv $path"
    set lines [counted_lines [audit::read_text $path abutment.tsv] $where]
    if {[regexp -inline -all {\S+} [lindex $lines 0]] ne {abutment 1 dbu 0.001}} {
        error "$where line 1 is not the header abutment 1 dbu 0.001"
    }
    set fields [split [lindex $lines 1] \t]
    if {[llength $fields] != 5 || [lindex $fields 0] ne "total"} {
        error "$where line 2 is not total JUNCTIONS EDGE_CHECKS PAIR_CHECKS CHECK_MS"
    }
    foreach value [lrange $fields 1 end] {
        if {![whole $value]} {
            error "$where line 2 has '$value', not a whole number"
        }
    }
    lassign [lrange $fields 1 end] junctions edge_checks pair_checks check_ms
    set result [dict create total [dict create junctions $junctions edge_checks $edge_checks \
        pair_checks $pair_checks check_ms $check_ms] lines {}]

    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        set at "$where line $number"
        set fields [split $line \t]
        if {[llength $fields] != 11 || [lindex $fields 0] ne "junction"} {
            error "$at is not a junction line of 11 fields"
        }
        lassign [lrange $fields 1 end] kind class left flip right orient rows group rule space
        if {![regexp {^\S+$} $left] || ![regexp {^\S+$} $right]} {
            error "$at has no cell name"
        }
        if {$flip ni $flips} {
            error "$at has left flip '$flip', not R0 or MY"
        }
        if {$orient ni $orients} {
            error "$at has right orientation '$orient', not R0, MY, MX or R180"
        }
        if {![regexp {^-?(0|[1-9][0-9]*)$} $rows]} {
            error "$at has rows '$rows', not a whole number"
        }
        # Rows alternate from a ground rail at row 0, so B stands unmirrored at even offsets
        # only. A two-row cell stands mirrored at even offsets too.
        if {$rows % 2 != 0 && $orient ni {MX R180}} {
            error "$at places B $orient at $rows rows, and an odd offset takes MX or R180"
        }
        switch -- $kind {
            fail {
                if {![whole $class] || ![regexp {^\S+$} $group] || ![regexp {^\S+$} $rule]} {
                    error "$at is a fail line without a class, group or rule"
                }
                if {![regexp {^[0-9]+\.[0-9]{3}$} $space]} {
                    error "$at has space '$space', not a length in um to 3 decimals"
                }
            }
            clean {
                if {[list $class $group $rule $space] ne {- - - -}} {
                    error "$at is a clean line with a class, group, rule or space"
                }
            }
            default {
                error "$at has kind '$kind', not fail or clean"
            }
        }
        dict lappend result lines [dict create kind $kind class $class left $left flip $flip \
            right $right orient $orient rows $rows group $group rule $rule space $space]
    }
    return $result
}

# The junctions to build: the first listed junction of each failing class with the rules
# of all its fail lines, then every clean junction with none. Returns one dict a
# junction with kind, class, left, flip, right, orient, rows and rules.
proc audit::pairs::choose {lines} {
    set chosen {}
    set first {}
    set member {}
    set clean {}
    foreach line $lines {
        dict with line {}
        set key [list $left $flip $right $orient $rows]
        if {$kind eq "clean"} {
            if {[dict exists $clean $key]} {
                error "abutment.tsv gives the clean junction [junction_name $key] twice"
            }
            dict set clean $key 1
            continue
        }
        if {[dict exists $member $key] && [dict get $member $key] ne $class} {
            error "abutment.tsv gives [junction_name $key] in classes\
                [dict get $member $key] and $class"
        }
        dict set member $key $class
        if {![dict exists $first $class]} {
            dict set first $class $key
            dict set chosen $key [dict create kind fail class $class rules {}]
        }
        if {[dict get $first $class] eq $key} {
            dict set chosen $key rules [lsort -unique [concat [dict get $chosen $key rules] $rule]]
        }
    }
    dict for {key -} $clean {
        if {[dict exists $member $key]} {
            error "abutment.tsv gives [junction_name $key] as clean and as failing"
        }
        dict set chosen $key [dict create kind clean class - rules {}]
    }
    set result {}
    dict for {key value} $chosen {
        lassign $key left flip right orient rows
        lappend result [dict merge $value [dict create left $left flip $flip right $right \
            orient $orient rows $rows]]
    }
    return $result
}

proc audit::pairs::junction_name {key} {
    lassign $key left flip right orient rows
    set name "$left $flip | $right $orient"
    if {$rows != 0} {
        append name " row $rows"
    }
    return $name
}

# the window of a junction

# The largest space rule of the description's abutment groups, in um.
proc audit::pairs::reach {library} {
    if {![dict exists $library abutment] || [dict size [dict get $library abutment]] == 0} {
        error "the description has no abutment groups"
    }
    set rules [dict get $library rules]
    set largest 0
    dict for {group spec} [dict get $library abutment] {
        if {![dict exists $spec space]} {
            error "abutment group $group has no space rule"
        }
        set rule [dict get $spec space]
        if {![dict exists $rules $rule value]} {
            error "abutment group $group names space rule $rule, which the rules file lacks"
        }
        set largest [expr {max($largest, [dict get $rules $rule value])}]
    }
    return $largest
}

# KLayout

proc audit::pairs::deck {library} {
    set kit [dict get $library kit]
    set path [file join $::env(PDK_ROOT) $kit libs.tech klayout drc ${kit}_mr.drc]
    if {![file isfile $path]} {
        error "the kit's KLayout deck $path is missing"
    }
    return $path
}

proc audit::pairs::run_deck {deck gds report log} {
    if {[auto_execok klayout] eq ""} {
        error "klayout is not on PATH"
    }
    set start [clock milliseconds]
    audit::run_tool "KLayout deck on [file tail $gds]" [list klayout -b -r $deck \
        -rd input=$gds -rd top_cell=pairs -rd report=$report \
        -rd feol=true -rd beol=true -rd thr=1] $log
    expr {[clock milliseconds] - $start}
}

# Reads the builder's placements: the database unit, each cell's outline, each pair's
# junction origin and each lone cell's origin, in dbu.
proc audit::pairs::read_placements {path} {
    set where "the pair builder's table $path"
    set lines [counted_lines [audit::read_text $path "the pair builder's table"] $where]
    set table [dict create outlines {} pairs {} lone {}]
    set number 0
    foreach line $lines {
        incr number
        if {[catch {llength $line}] || [llength $line] == 0} {
            error "$where line $number cannot be parsed"
        }
        set fields [lrange $line 1 end]
        switch -- [lindex $line 0] {
            pairs {
                if {$number != 1 || [llength $fields] != 3 || ![string is double -strict [lindex $fields 2]]} {
                    error "$where line $number is not the header pairs 1 dbu DBU"
                }
                dict set table dbu [lindex $fields 2]
            }
            outline {
                lassign $fields cell why
                dict set table outlines $cell [lrange $fields 2 5]
            }
            pair {
                lassign $fields name x y
                dict set table pairs $name [list $x $y]
            }
            lone {
                lassign $fields side cell orient rows x y
                dict set table lone [list $side $cell $orient $rows] [list $x $y]
            }
            default {
                error "$where line $number has an unknown record"
            }
        }
    }
    if {![dict exists $table dbu]} {
        error "$where has no header"
    }
    return $table
}

# Reads a marker table: returns {categories markers}, markers as {rule x0 y0 x1 y1}.
proc audit::pairs::read_markers {path} {
    set where "the deck's markers $path"
    set lines [counted_lines [audit::read_text $path "the deck's markers"] $where]
    if {![string match "markers 1 dbu *" [lindex $lines 0]]} {
        error "$where line 1 is not the header markers 1 dbu DBU"
    }
    set categories {}
    set markers {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -inline -all {\S+} $line]
        switch -- [lindex $fields 0] {
            category {
                lappend categories [lindex $fields 1]
            }
            marker {
                if {[llength $fields] != 6} {
                    error "$where line $number is not marker RULE X0 Y0 X1 Y1"
                }
                foreach value [lrange $fields 2 end] {
                    if {![string is integer -strict $value]} {
                        error "$where line $number has '$value', not a whole number"
                    }
                }
                lappend markers [lrange $fields 1 end]
            }
            default {
                error "$where line $number has an unknown record"
            }
        }
    }
    if {[llength $categories] == 0} {
        error "$where has no categories"
    }
    list $categories $markers
}

# attribution

# The window of a junction in its own frame (the junction line at x = 0, A's bottom at
# y = 0), in dbu: REACH either side of the line over the rows of both cells.
proc audit::pairs::window {junction outlines reach row} {
    dict with junction {}
    lassign [dict get $outlines $left] - bottom_a - top_a
    lassign [dict get $outlines $right] - bottom_b - top_b
    set base [expr {$rows * $row}]
    list [expr {-$reach}] [expr {min(0, $base)}] $reach \
        [expr {max($top_a - $bottom_a, $base + $top_b - $bottom_b)}]
}

proc audit::pairs::touches {box window} {
    lassign $box x0 y0 x1 y1
    lassign $window left bottom right top
    expr {$x1 >= $left && $x0 <= $right && $y1 >= $bottom && $y0 <= $top}
}

proc audit::pairs::shifted {box dx dy} {
    lassign $box x0 y0 x1 y1
    list [expr {$x0 - $dx}] [expr {$y0 - $dy}] [expr {$x1 - $dx}] [expr {$y1 - $dy}]
}

# JUNCTIONS in pair order, PLACEMENTS as read_placements gives them, MARKERS and LONE the
# markers of the two runs. A pair marker belongs to the junction whose window it touches,
# unless a lone run of A or B in the same place has a marker of the same rule on the same
# box. Returns {markers counts}: each junction's markers as {rule x0 y0 x1 y1} relative
# to the junction, and the counts of the pair run's markers by fate.
proc audit::pairs::attribute {junctions placements markers lone reach row} {
    set alone {}
    foreach marker $lone {
        dict set alone $marker 1
    }
    set windows {}
    set index 0
    foreach junction $junctions {
        incr index
        lassign [dict get $placements pairs $index] x y
        lappend windows [list $x $y [window $junction [dict get $placements outlines] $reach $row]]
    }
    set found [lrepeat [llength $junctions] {}]
    set counts [dict create markers [llength $markers] junction 0 lone 0 outside 0]
    foreach marker $markers {
        set rule [lindex $marker 0]
        set box [lrange $marker 1 end]
        set fate outside
        set index 0
        foreach junction $junctions entry $windows {
            lassign $entry x y window
            set relative [shifted $box $x $y]
            if {![touches $relative $window]} {
                incr index
                continue
            }
            set fate junction
            dict with junction {}
            foreach key [list [list a $left $flip 0] [list b $right $orient $rows]] {
                lassign [dict get $placements lone $key] lone_x lone_y
                set twin [list $rule {*}[shifted $relative [expr {-$lone_x}] [expr {-$lone_y}]]]
                if {[dict exists $alone $twin]} {
                    set fate lone
                }
            }
            if {$fate eq "junction"} {
                lset found $index [linsert [lindex $found $index] end [list $rule {*}$relative]]
            }
            break
        }
        dict incr counts $fate
    }
    list $found $counts
}

# comparison and timing

# Returns each junction with its deck rules, markers and verdict agree or disagree.
proc audit::pairs::compare {junctions found} {
    set results {}
    foreach junction $junctions markers $found {
        set deck [lsort -unique [lmap marker $markers {lindex $marker 0}]]
        set check [lsort -unique [dict get $junction rules]]
        dict set junction deck $deck
        dict set junction markers $markers
        dict set junction verdict [expr {$deck eq $check ? "agree" : "disagree"}]
        lappend results $junction
    }
    return $results
}

# The deck's time for the batch, a pair and every junction of the library at that rate,
# and its ratio to the check's time; the ratio is empty when the check took under 1 ms.
proc audit::pairs::timing {deck_ms pairs junctions check_ms} {
    set seconds [expr {$deck_ms / 1000.0}]
    set per_pair [expr {$seconds / $pairs}]
    set library [expr {$per_pair * $junctions}]
    set ratio [expr {$check_ms > 0 ? $library / ($check_ms / 1000.0) : ""}]
    dict create seconds $seconds per_pair $per_pair library $library ratio $ratio
}

proc audit::pairs::timing_line {name timing pairs junctions check_ms} {
    dict with timing {}
    set text "pairs $name: deck [format %.1f $seconds] s for $pairs pairs,\
        [format %.4f $per_pair] s a pair, [format %.0f $library] s for all $junctions junctions"
    if {$ratio eq ""} {
        return "$text, no ratio to the check's time under 1 ms"
    }
    return "$text, [format %.0f $ratio] times the check's $check_ms ms"
}

proc audit::pairs::timing_text {timing pairs junctions check_ms} {
    dict with timing {}
    set text "The deck took [format %.1f $seconds] s for the $pairs pairs,\
        [format %.4f $per_pair] s a pair. At that rate the $junctions junctions of the\
        library would take [format %.0f $library] s"
    if {$ratio eq ""} {
        return "$text. The check took under 1 ms, so no ratio is given."
    }
    return "$text, [format %.0f $ratio] times the check's $check_ms ms."
}

# Exit 1 when a junction disagrees and the description gates.
proc audit::pairs::status {agree pairs report_only} {
    expr {$agree < $pairs && !$report_only}
}

# reports

proc audit::pairs::um {dbu value} {
    format %.3f [expr {$value * $dbu}]
}

proc audit::pairs::rule_list {rules} {
    expr {[llength $rules] ? [join $rules ,] : "-"}
}

proc audit::pairs::marker_text {dbu markers} {
    if {[llength $markers] == 0} {
        return none
    }
    join [lmap marker $markers {
        lassign $marker rule x0 y0 x1 y1
        set corners [lmap value [list $x0 $y0 $x1 $y1] {um $dbu $value}]
        string cat $rule " (" [join $corners " "] ")"
    }] ", "
}

proc audit::pairs::write_tsv {path dbu results} {
    variable header
    set lines [list [join $header \t]]
    set index 0
    foreach result $results {
        incr index
        dict with result {
            lappend lines [join [list $index $kind $class $left $flip $right $orient $rows \
                [rule_list $rules] [rule_list $deck] $verdict [marker_text $dbu $markers]] \t]
        }
    }
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

proc audit::pairs::write_markdown {path name run results counts timing} {
    dict with run {}
    set disagree {}
    set index 0
    foreach result $results {
        incr index
        if {[dict get $result verdict] ne "agree"} {
            lappend disagree $index $result
        }
    }
    set total [llength $results]
    set agree [expr {$total - [llength $disagree] / 2}]
    set lines [list "# Abutment of $name, the kit's deck on real pairs" ""]
    lappend lines "The kit's KLayout deck ($deck_name, FEOL and BEOL, one thread) ran on\
        $total abutted pairs in one flat batch: the first junction of each of the $classes\
        failing classes of abutment.tsv and its $clean clean junctions. Cell A stands in R0\
        or MY with its outline's right edge on the junction line, and cell B in its\
        orientation with its left edge on the line, shifted by its rows. The deck ran once\
        more on the $lone lone cells in the same places. A marker of the pairs belongs to\
        a junction when it lies within $reach um of the junction line, within the pair's\
        rows, and the lone cell has no marker of the same rule on the same box." ""
    lappend lines "| pairs | lone cells | markers | at a junction | of a lone cell | away from the junctions | deck on pairs | deck on lone cells |"
    lappend lines "|---|---|---|---|---|---|---|---|"
    lappend lines "| $total | $lone | [dict get $counts markers] | [dict get $counts junction] |\
        [dict get $counts lone] | [dict get $counts outside] | [format %.1f $deck_seconds] s |\
        [format %.1f $lone_seconds] s |" ""
    lappend lines "## Agreement" ""
    lappend lines "$agree of $total junctions agree: the deck's rules at the junction are the\
        check's rules for it, none for a clean junction." ""
    lappend lines "## Disagreements" ""
    if {[llength $disagree] == 0} {
        lappend lines "None." ""
    } else {
        lappend lines "Markers are given as rule (x0 y0 x1 y1) in um, x from the junction line\
            and y from A's bottom edge."  ""
        lappend lines "| pair | junction | class | check | deck | deck's markers |"
        lappend lines "|---|---|---|---|---|---|"
        foreach {index result} $disagree {
            dict with result {
                set junction [string map {| \\|} [junction_name [list $left $flip $right $orient $rows]]]
                lappend lines "| $index | $junction |\
                    $class | [rule_list $rules] | [rule_list $deck] | [marker_text $dbu $markers] |"
            }
        }
        lappend lines ""
    }
    lappend lines "## Time" "" $timing ""
    set handle [open $path w]
    puts -nonewline $handle [join $lines \n]
    close $handle
}

# main

proc audit::pairs::cannot_run {message} {
    puts stderr "pairs: $message"
    exit 2
}

proc audit::pairs::main {arguments} {
    if {[llength $arguments] != 2} {
        puts stderr "usage: tclsh audit/pairs.tcl DESCRIPTION AUDIT_FOLDER"
        exit 2
    }
    lassign $arguments description folder
    # KLayout takes the deck's paths from its own working folder
    set folder [file normalize $folder]
    set names {pairs.md pairs.tsv pairs.list pairs.gds pairs_lone.gds pairs.placements
        pairs.lyrdb pairs_lone.lyrdb pairs.markers pairs_lone.markers pairs.log
        pairs_deck.log pairs_lone.log pairs_markers.log}
    foreach name $names {
        file delete -force [file join $folder $name]
    }
    set file [lmap name $names {file join $folder $name}]
    lassign $file markdown tsv list gds lone_gds placements report lone_report markers \
        lone_markers log deck_log lone_log markers_log

    if {[catch {
        set library [audit::load_description $description]
        set reach_um [reach $library]
        set deck [deck $library]
        set abutment [read_abutment [file join $folder abutment.tsv]]
        set junctions [choose [dict get $abutment lines]]
        if {[llength $junctions] == 0} {
            error "abutment.tsv [file join $folder abutment.tsv] lists no junctions"
        }
    } message]} {
        cannot_run $message
    }

    # the batch and its lone cells
    if {[catch {
        set handle [open $list w]
        set index 0
        foreach junction $junctions {
            dict with junction {
                puts $handle "pair [incr index] $left $flip $right $orient $rows"
            }
        }
        close $handle
        audit::run_tool "KLayout pair builder" [list [audit::python] \
            [file join $::pairs_root klayout pairs.py] build --gds {*}[dict get $library gds] \
            --pairs $list --row-height [dict get $library row_height] --output $gds \
            --lone $lone_gds --placements $placements] $log
        set table [read_placements $placements]
        set deck_ms [run_deck $deck $gds $report $deck_log]
        set lone_ms [run_deck $deck $lone_gds $lone_report $lone_log]
        set dbu [dict get $table dbu]
        foreach {lyrdb output} [list $report $markers $lone_report $lone_markers] {
            audit::run_tool "KLayout report reader" [list [audit::python] \
                [file join $::pairs_root klayout pairs.py] markers --report $lyrdb \
                --dbu $dbu --top pairs --output $output] $markers_log
        }
        lassign [read_markers $markers] - pair_markers
        lassign [read_markers $lone_markers] - lone_found
    } message]} {
        cannot_run $message
    }

    set reach [expr {round($reach_um / $dbu)}]
    set row [expr {round([dict get $library row_height] / $dbu)}]
    lassign [attribute $junctions $table $pair_markers $lone_found $reach $row] found counts
    set results [compare $junctions $found]

    set total [dict get $abutment total]
    set name [dict get $library name]
    set pairs [llength $results]
    set timing [timing $deck_ms $pairs [dict get $total junctions] [dict get $total check_ms]]
    set arguments [list $timing $pairs [dict get $total junctions] [dict get $total check_ms]]
    set timing_line [timing_line $name {*}$arguments]
    set agree 0
    set classes 0
    foreach result $results {
        incr agree [expr {[dict get $result verdict] eq "agree"}]
        incr classes [expr {[dict get $result kind] eq "fail"}]
    }
    set run [dict create deck_name [file tail $deck] classes $classes \
        clean [expr {$pairs - $classes}] lone [dict size [dict get $table lone]] \
        reach [format %.3f $reach_um] dbu $dbu deck_seconds [expr {$deck_ms / 1000.0}] \
        lone_seconds [expr {$lone_ms / 1000.0}]]
    if {[catch {
        write_tsv $tsv $dbu $results
        write_markdown $markdown $name $run $results $counts [timing_text {*}$arguments]
    } message]} {
        cannot_run $message
    }
    puts "pairs $name: $agree of $pairs junctions agree"
    puts $timing_line
    exit [status $agree $pairs [dict get $library report_only]]
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    audit::pairs::main $argv
}
