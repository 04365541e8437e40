# The abutment check: every cell against every other cell side by side, in R0 and MY on
# each side and at every row offset where the two overlap, and against the cells of the
# next row across its top and bottom edges. Each edge is checked once against the keep-out
# of each layer group, and only junctions that an edge check cannot clear are built and
# measured.

namespace eval audit::check {}

# The path lets inputs:: name the shared readers from inside the namespace.
namespace eval audit::check::abutment {
    namespace path ::audit::check
    variable sample_seed 1
}

if {[info commands audit::check::inputs::judged] eq ""} {
    source [file join [file dirname [info script]] inputs.tcl]
}

proc audit::check::abutment {library tables} {
    inputs::naming abutment {abutment::judge $library $tables}
}

proc audit::check::abutment::across {libraryA tablesA libraryB tablesB} {
    inputs::naming abutment {judge_across $libraryA $tablesA $libraryB $tablesB}
}

# reading the description

proc audit::check::abutment::rule {library name kind dbu} {
    set rule [inputs::need $library [list rules $name] "the description"]
    if {[catch {dict size $rule}]} {
        error "rule $name is garbled: $rule"
    }
    if {[dict exists $rule kind] && [dict get $rule kind] ne $kind} {
        error "rule $name is a [dict get $rule kind] rule, not a $kind rule"
    }
    inputs::length $library [list rules $name value] $dbu "rule $name"
}

# Groups in the description's order, each as a dict of layers, space, width (0 when the
# group has no width rule), the rule names, and whether it is a frame or has rails.
proc audit::check::abutment::settings {library dbu} {
    set groups [inputs::need $library abutment "the description"]
    if {[catch {dict size $groups} count] || $count == 0} {
        error "the description's abutment groups are garbled or empty: '$groups'"
    }
    set layers [inputs::need $library layers "the description"]
    set result {}
    dict for {name group} $groups {
        if {[catch {dict size $group}]} {
            error "abutment group $name is garbled: '$group'"
        }
        dict for {key value} $group {
            if {$key ni {layers space width rails frame}} {
                error "abutment group $name has an unknown key '$key'"
            }
        }
        foreach key {layers space} {
            if {![dict exists $group $key]} {
                error "abutment group $name has no $key"
            }
        }
        set names [dict get $group layers]
        if {[llength $names] == 0} {
            error "abutment group $name names no layers"
        }
        foreach layer $names {
            if {![dict exists $layers $layer]} {
                error "abutment group $name: layer '$layer' is not a layer of the description"
            }
        }
        set setting [dict create layers $names space_rule [dict get $group space] \
            space [rule $library [dict get $group space] spacing $dbu] \
            width_rule "" width 0 rails 0 frame 0]
        foreach key {rails frame} {
            if {[dict exists $group $key]} {
                set flag [dict get $group $key]
                if {$flag ni {0 1}} {
                    error "abutment group $name: $key must be 0 or 1, not '$flag'"
                }
                dict set setting $key $flag
            }
        }
        if {[dict get $setting rails] && [dict get $setting frame]} {
            error "abutment group $name is a frame and has rails, which it cannot be both"
        }
        if {[dict exists $group width]} {
            dict set setting width_rule [dict get $group width]
            dict set setting width [rule $library [dict get $group width] width $dbu]
            if {[dict get $setting width] > [dict get $setting space]} {
                error "abutment group $name: width rule [dict get $group width] is greater than\
                    its space rule, and the check sees only as deep as the space rule"
            }
        } elseif {[dict get $setting frame] || [dict get $setting rails]} {
            error "abutment group $name reaches the edges and has no width rule"
        }
        if {[dict get $setting space] % 2} {
            error "abutment group $name: space rule [dict get $group space] is an odd number of\
                database units, so half of it is no length"
        }
        dict set result $name $setting
    }
    return $result
}

proc audit::check::abutment::supplies {library} {
    set supplies [inputs::need $library supplies "the description"]
    if {[catch {dict values $supplies} nets] || [llength $nets] == 0} {
        error "the description's supplies are garbled or empty: '$supplies'"
    }
    lsort -unique $nets
}

# y intervals

# the union of intervals as disjoint, sorted intervals
proc audit::check::abutment::union {intervals} {
    set result {}
    foreach interval [lsort -integer -index 0 $intervals] {
        lassign $interval low high
        if {[llength $result] && $low <= [lindex $result end 1]} {
            if {$high > [lindex $result end 1]} {
                lset result end 1 $high
            }
        } else {
            lappend result [list $low $high]
        }
    }
    return $result
}

proc audit::check::abutment::clip_intervals {intervals low high} {
    set result {}
    foreach interval $intervals {
        lassign $interval a b
        set a [expr {max($a, $low)}]
        set b [expr {min($b, $high)}]
        if {$a < $b} {
            lappend result [list $a $b]
        }
    }
    return $result
}

# whether every interval of inner lies inside one of outer; both are disjoint and sorted
proc audit::check::abutment::inside_intervals {inner outer} {
    foreach interval $inner {
        lassign $interval a b
        set found 0
        foreach other $outer {
            if {[lindex $other 0] <= $a && $b <= [lindex $other 1]} {
                set found 1
                break
            }
        }
        if {!$found} {
            return 0
        }
    }
    return 1
}

# pieces of a cell

# A piece is {d0 d1 y0 y1 frame net}: depth from the edge inward (negative past it), y from
# the cell's bottom, whether it is a frame piece, and its supply net or {} for any other.

# Rectangles of a group's layers, and of each supply net on them, clipped to a window,
# by net: each supply net the shapes have, then {} for the rest. Shapes are a group's part
# of a cell's shapes, as group_shapes gives them.
proc audit::check::abutment::window_shapes {shapes window} {
    lassign $window wx0 wy0 wx1 wy1
    set drawn {}
    foreach rects [dict get $shapes layers] {
        lappend drawn [clip $rects $wx0 $wy0 $wx1 $wy1]
    }
    set merged [lindex $drawn 0]
    foreach more [lrange $drawn 1 end] {
        set merged [audit::geom::or $merged $more]
    }
    if {[llength $merged] == 0} {
        return {}
    }
    set supply {}
    dict for {net layers} [dict get $shapes nets] {
        foreach rects $layers {
            foreach rect [clip $rects $wx0 $wy0 $wx1 $wy1] {
                lappend supply [list $net $rect]
            }
        }
    }
    if {[llength $supply] == 0} {
        return [list {} $merged]
    }

    # A merged rectangle lies on one net as a rule, so it is taken whole when one supply
    # net covers it and cut only where the nets' shapes cover part of it.
    set result {}
    foreach rect $merged {
        lassign $rect x0 y0 x1 y1
        set area [expr {($x1 - $x0) * ($y1 - $y0)}]
        set covering {}
        foreach item $supply {
            lassign $item net other
            lassign $other ox0 oy0 ox1 oy1
            if {$ox0 >= $x1 || $ox1 <= $x0 || $oy0 >= $y1 || $oy1 <= $y0} {
                continue
            }
            dict lappend covering $net $other
        }
        if {[dict size $covering] == 0} {
            dict lappend result {} $rect
            continue
        }
        set rest [list $rect]
        dict for {net others} $covering {
            set own [audit::geom::and [list $rect] $others]
            if {[dict size $covering] == 1 && [audit::geom::area $own] == $area} {
                dict lappend result $net $rect
                set rest {}
                break
            }
            foreach piece $own {
                dict lappend result $net $piece
            }
            set rest [audit::geom::not $rest $others]
        }
        foreach piece $rest {
            dict lappend result {} $piece
        }
    }
    return $result
}

# A cell's shapes of each group, read once, with the outline's corner at the origin: the
# rectangles of each layer, and of each supply net on each layer.
proc audit::check::abutment::group_shapes {cell data settings supplies origin} {
    lassign $origin ox oy
    set nets [inputs::part $cell $data nets]
    set result {}
    dict for {name group} $settings {
        set layers {}
        foreach layer [dict get $group layers] {
            lappend layers [moved [inputs::layer $cell $data $layer] $ox $oy]
        }
        set by_net {}
        foreach net $supplies {
            if {![dict exists $nets $net]} {
                continue
            }
            set on {}
            foreach layer [dict get $group layers] {
                lappend on [moved [inputs::net_layer $cell $data $net $layer] $ox $oy]
            }
            dict set by_net $net $on
        }
        dict set result $name [dict create layers $layers nets $by_net]
    }
    return $result
}

proc audit::check::abutment::moved {rects ox oy} {
    if {$ox == 0 && $oy == 0} {
        return $rects
    }
    lmap rect $rects {
        lassign $rect x0 y0 x1 y1
        list [expr {$x0 - $ox}] [expr {$y0 - $oy}] [expr {$x1 - $ox}] [expr {$y1 - $oy}]
    }
}

proc audit::check::abutment::clip {rects wx0 wy0 wx1 wy1} {
    set result {}
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        set x0 [expr {max($x0, $wx0)}]
        set x1 [expr {min($x1, $wx1)}]
        if {$x0 >= $x1} {
            continue
        }
        set y0 [expr {max($y0, $wy0)}]
        set y1 [expr {min($y1, $wy1)}]
        if {$y0 < $y1} {
            lappend result [list $x0 $y0 $x1 $y1]
        }
    }
    return $result
}

# The pieces of one edge of a cell of the given width, from shapes by net of a window at
# that edge. A frame group's rectangles that touch or cross the edge are frame pieces, and
# so are a rails group's rectangles on a supply net that do. Every other rectangle is a
# plain piece, a strap that leaves a rail among them.
proc audit::check::abutment::edge_pieces {by_net side width group} {
    set frame_group [dict get $group frame]
    set rails [dict get $group rails]
    set pieces {}
    dict for {net shapes} $by_net {
        set can [expr {$frame_group || ($rails && $net ne "")}]
        foreach rect $shapes {
            lassign $rect x0 y0 x1 y1
            if {$side eq "left"} {
                set d0 $x0
                set d1 $x1
            } else {
                set d0 [expr {$width - $x1}]
                set d1 [expr {$width - $x0}]
            }
            lappend pieces [list $d0 $d1 $y0 $y1 [expr {$can && $d0 <= 0}] $net]
        }
    }
    lsort $pieces
}

# edge checks

# The frame's y intervals at depth 0, and whether the edge breaks the group's keep-out:
# a plain piece nearer than half the space rule, or frame pieces that do not run as
# straight bands from the edge to the space rule. Outward of the edge a frame may be
# narrower than at the edge but never wider.
proc audit::check::abutment::edge_check {pieces space} {
    set frames {}
    set breaks 0
    foreach piece $pieces {
        lassign $piece d0 d1 y0 y1 frame
        if {$frame} {
            lappend frames $piece
        } elseif {2 * $d0 < $space} {
            set breaks 1
        }
    }
    if {[llength $frames] == 0} {
        return [list {} $breaks]
    }
    set depths [list 0 $space]
    foreach piece $frames {
        lassign $piece d0 d1
        if {$d0 < $space} {
            lappend depths $d0
        }
        if {$d1 < $space} {
            lappend depths $d1
        }
    }
    set depths [lsort -integer -unique $depths]
    set edge {}
    set slabs {}
    foreach from [lrange $depths 0 end-1] to [lrange $depths 1 end] {
        set intervals {}
        foreach piece $frames {
            lassign $piece d0 d1 y0 y1
            if {$d0 <= $from && $d1 >= $to} {
                lappend intervals [list $y0 $y1]
            }
        }
        set intervals [union $intervals]
        if {$from == 0} {
            set edge $intervals
        }
        lappend slabs $from $intervals
    }
    foreach {from intervals} $slabs {
        if {$from >= 0 ? $intervals ne $edge : ![inside_intervals $intervals $edge]} {
            set breaks 1
            break
        }
    }
    list $edge $breaks
}

# pair checks

# B's pieces in the junction's frame when B stands k rows up from A, flipped in y or not.
proc audit::check::abutment::lift {pieces height k flip row} {
    set shift [expr {$k * $row}]
    set result {}
    if {$flip} {
        foreach piece $pieces {
            lassign $piece d0 d1 y0 y1 frame net
            lappend result [list $d0 $d1 [expr {$height - $y1 + $shift}] \
                [expr {$height - $y0 + $shift}] $frame $net]
        }
    } else {
        foreach piece $pieces {
            lassign $piece d0 d1 y0 y1 frame net
            lappend result [list $d0 $d1 [expr {$y0 + $shift}] [expr {$y1 + $shift}] $frame $net]
        }
    }
    return $result
}

proc audit::check::abutment::lift_intervals {intervals height k flip row} {
    set shift [expr {$k * $row}]
    if {$flip} {
        set result {}
        foreach interval [lreverse $intervals] {
            lassign $interval low high
            lappend result [list [expr {$height - $high + $shift}] [expr {$height - $low + $shift}]]
        }
        return $result
    }
    lmap interval $intervals {
        lassign $interval low high
        list [expr {$low + $shift}] [expr {$high + $shift}]
    }
}

# The least space or neck between A's pieces, placed at x = -depth, and B's, placed at
# x = +depth, or {} when the junction is clean. Returns {value rule box} with the box in
# the junction's frame; a merge of two cells' pieces on different nets gives 0.
proc audit::check::abutment::pair {a b group} {
    set space [dict get $group space]
    set width [dict get $group width]
    set frame_group [dict get $group frame]
    set rects {}
    set owners {}
    set nets {}
    set frames {}
    foreach piece $a {
        lassign $piece d0 d1 y0 y1 frame net
        lappend rects [list [expr {-$d1}] $y0 [expr {-$d0}] $y1]
        lappend owners 1
        lappend nets $net
        lappend frames $frame
    }
    set count_a [llength $rects]
    foreach piece $b {
        lassign $piece d0 d1 y0 y1 frame net
        lappend rects [list $d0 $y0 $d1 $y1]
        lappend owners 2
        lappend nets $net
        lappend frames $frame
    }
    set count [llength $rects]

    set component {}
    set index 0
    foreach members [audit::geom::groups $rects] {
        foreach member $members {
            dict set component $member $index
        }
        incr index
    }

    set worst {}
    for {set i 0} {$i < $count_a} {incr i} {
        lassign [lindex $rects $i] ax0 ay0 ax1 ay1
        for {set j $count_a} {$j < $count} {incr j} {
            lassign [lindex $rects $j] bx0 by0 bx1 by1
            set dx [expr {max(0, $bx0 - $ax1, $ax0 - $bx1)}]
            set dy [expr {max(0, $by0 - $ay1, $ay0 - $by1)}]
            if {$dx >= $space || $dy >= $space} {
                continue
            }
            if {$dx == 0 && $dy == 0} {
                # Frame shapes are meant to merge, and so are pieces of one supply net.
                if {$frame_group} {
                    continue
                }
                set net [lindex $nets $i]
                if {$net ne "" && $net eq [lindex $nets $j]} {
                    continue
                }
                set box [list [expr {max($ax0, $bx0)}] [expr {max($ay0, $by0)}] \
                    [expr {min($ax1, $bx1)}] [expr {min($ay1, $by1)}]]
                set worst [least $worst [list 0 [dict get $group space_rule] $box]]
                continue
            }
            set distance [expr {hypot($dx, $dy)}]
            if {$distance >= $space} {
                continue
            }
            if {[dict get $component $i] == [dict get $component $j]} {
                # one merged shape: only a notch across empty space counts
                if {$dx > 0 && $dy == 0 && min($ay1, $by1) > max($ay0, $by0)} {
                    set gap [list [expr {min($ax1, $bx1)}] [expr {max($ay0, $by0)}] \
                        [expr {max($ax0, $bx0)}] [expr {min($ay1, $by1)}]]
                } elseif {$dy > 0 && $dx == 0 && min($ax1, $bx1) > max($ax0, $bx0)} {
                    set gap [list [expr {max($ax0, $bx0)}] [expr {min($ay1, $by1)}] \
                        [expr {min($ax1, $bx1)}] [expr {max($ay0, $by0)}]]
                } else {
                    continue
                }
                set open [notch $gap $rects [expr {$dx > 0}]]
                if {$open eq ""} {
                    continue
                }
                set worst [least $worst [list $distance [dict get $group space_rule] $open]]
                continue
            }
            set box [list [expr {min($ax1, $bx1)}] [expr {min($ay1, $by1)}] \
                [expr {max($ax0, $bx0)}] [expr {max($ay0, $by0)}]]
            set box [list [expr {min([lindex $box 0], [lindex $box 2])}] \
                [expr {min([lindex $box 1], [lindex $box 3])}] \
                [expr {max([lindex $box 0], [lindex $box 2])}] \
                [expr {max([lindex $box 1], [lindex $box 3])}]]
            set worst [least $worst [list $distance [dict get $group space_rule] $box]]
        }
    }

    if {$width > 0} {
        set frame_rects {}
        set frame_owners {}
        for {set i 0} {$i < $count} {incr i} {
            if {[lindex $frames $i]} {
                lappend frame_rects [lindex $rects $i]
                lappend frame_owners [lindex $owners $i]
            }
        }
        if {[llength $frame_rects]} {
            set found [necks $frame_rects $frame_owners $width]
            if {[llength $found]} {
                lassign $found value box
                set worst [least $worst [list $value [dict get $group width_rule] $box]]
            }
        }
    }
    return $worst
}

# the lesser of two {value rule box}, the first on a tie; {} stands for none
proc audit::check::abutment::least {worst candidate} {
    if {$worst eq "" || [lindex $candidate 0] < [lindex $worst 0]} {
        return $candidate
    }
    return $worst
}

# The part of a gap between two pieces of one shape that no piece covers and that runs
# the whole way across, or {} when the gap is filled. Across is 1 when the pieces face
# each other along x.
proc audit::check::abutment::notch {gap rects across} {
    lassign $gap gx0 gy0 gx1 gy1
    foreach open [audit::geom::not [list $gap] $rects] {
        lassign $open x0 y0 x1 y1
        if {$across ? ($x0 == $gx0 && $x1 == $gx1) : ($y0 == $gy0 && $y1 == $gy1)} {
            return $open
        }
    }
    return {}
}

# Width of the merged frame where it joins two cells: in each column between x breaks and
# each row between y breaks, a run of the union narrower than the width rule that both
# cells make up, and at each x break a step where the runs on either side overlap only in
# part (a staircase), the overlap being a neck. Returns {value box} of the least, or {}.
proc audit::check::abutment::necks {rects owners width} {
    set worst {}
    foreach turn {0 1} {
        if {$turn} {
            set rects [audit::geom::swap $rects]
        }
        set xs {}
        foreach rect $rects {
            lappend xs [lindex $rect 0] [lindex $rect 2]
        }
        set xs [lsort -integer -unique $xs]
        set previous {}
        foreach from [lrange $xs 0 end-1] to [lrange $xs 1 end] {
            set runs {}
            set count [llength $rects]
            for {set i 0} {$i < $count} {incr i} {
                lassign [lindex $rects $i] x0 y0 x1 y1
                if {$x0 <= $from && $x1 >= $to} {
                    lappend runs [list $y0 $y1 [lindex $owners $i]]
                }
            }
            set merged {}
            foreach run [lsort -integer -index 0 $runs] {
                lassign $run low high owner
                if {[llength $merged] && $low <= [lindex $merged end 1]} {
                    lset merged end 1 [expr {max([lindex $merged end 1], $high)}]
                    lset merged end 2 [expr {[lindex $merged end 2] | $owner}]
                } else {
                    lappend merged [list $low $high $owner]
                }
            }
            foreach run $merged {
                lassign $run low high owner
                if {$owner == 3 && $high - $low < $width} {
                    set box [list $from $low $to $high]
                    set worst [least $worst [list [expr {$high - $low}] [turned $box $turn]]]
                }
            }
            # staircase against the column before, where the two columns meet
            foreach left $previous {
                lassign $left l0 l1 lowner
                foreach right $merged {
                    lassign $right r0 r1 rowner
                    if {($lowner | $rowner) != 3} {
                        continue
                    }
                    if {($l0 < $r0 && $r0 < $l1 && $l1 < $r1) || ($r0 < $l0 && $l0 < $r1 && $r1 < $l1)} {
                        set low [expr {max($l0, $r0)}]
                        set high [expr {min($l1, $r1)}]
                        if {$high - $low < $width} {
                            set worst [least $worst [list [expr {$high - $low}] \
                                [turned [list $from $low $from $high] $turn]]]
                        }
                    }
                }
            }
            set previous $merged
        }
    }
    return $worst
}

proc audit::check::abutment::turned {box turn} {
    if {$turn} {
        lassign $box x0 y0 x1 y1
        return [list $y0 $x0 $y1 $x1]
    }
    return $box
}

# cells and edges

# The cells that can be judged, each as {name origin width height rows shapes}, and the
# not_run lines of the others.
proc audit::check::abutment::cells {tables settings supplies row dbu} {
    lassign [inputs::judged $tables] judged
    set cells {}
    set not_run {}
    set placed_by_area {}
    foreach cell $judged {
        set data [dict get $tables cells $cell]
        if {![inputs::flag $cell $data gds]} {
            lappend not_run "$cell: no GDS, so its edges are not judged"
            continue
        }
        lassign [inputs::outline $cell $data] outline why source
        if {$why ne ""} {
            set measured [expr {$why eq "none" ? "none" : "$why on $source"}]
            lappend not_run "$cell: its GDS outline is not one rectangle ($measured), so its\
                edges are not judged"
            continue
        }

        # A placer stands a cell by its LEF macro. The kit's isowell level shifters draw a
        # boundary one row high inside an areaid_sc two rows high, as their macros are, so
        # where the two differ the one that agrees with the macro is the outline.
        set marked [inputs::layer $cell $data areaid_sc]
        if {$source eq "boundary" && [llength $marked] == 1 && $marked ne [list $outline]} {
            set macro {}
            if {[dict exists $data lefoutline]} {
                set macro [lindex [inputs::shapes "cell $cell LEF outline" \
                    [list [dict get $data lefoutline]]] 0]
            }
            if {$macro eq [lindex $marked 0]} {
                set outline $macro
                lappend placed_by_area $cell
            } elseif {$macro ne $outline} {
                lappend not_run "$cell: its boundary\
                    ([join [audit::geom::rect_um $outline $dbu] { }]), its areaid_sc\
                    ([join [audit::geom::rect_um [lindex $marked 0] $dbu] { }]) and its LEF\
                    macro differ, so its outline is in doubt and its edges are not judged"
                continue
            }
        }
        lassign $outline x0 y0 x1 y1
        set height [expr {$y1 - $y0}]
        if {$height % $row} {
            lappend not_run "$cell: its height of [audit::geom::to_um $height $dbu] um is not a\
                whole number of [audit::geom::to_um $row $dbu] um rows, so its edges are not judged"
            continue
        }
        set oblique [inputs::part $cell $data oblique]
        dict for {name group} $settings {
            foreach layer [dict get $group layers] {
                if {[dict exists $oblique $layer]} {
                    error "cell $cell: $layer has shapes that are not rectilinear\
                        ([dict get $oblique $layer]), which the abutment check cannot judge exactly"
                }
            }
        }
        set origin [list $x0 $y0]
        lappend cells [list $cell $origin [expr {$x1 - $x0}] $height [expr {$height / $row}] \
            [group_shapes $cell $data $settings $supplies $origin]]
    }
    list $cells $not_run $placed_by_area
}

# How far the shapes of each group reach past a cell's left or right edge, the most of
# any cell. Windows at an edge reach that much deeper than the space rule, so that a
# neighbour's shape past its edge still finds everything within the rule of it.
proc audit::check::abutment::reaches {cells settings} {
    set result {}
    dict for {name group} $settings {
        set reach 0
        foreach record $cells {
            lassign $record cell origin width height rows shapes
            foreach rects [dict get $shapes $name layers] {
                foreach rect $rects {
                    lassign $rect x0 y0 x1
                    set reach [expr {max($reach, -$x0, $x1 - $width)}]
                }
            }
        }
        dict set result $name $reach
    }
    return $result
}

# Edges of the cells, each {cell side rows height profiles}, with profiles one piece list a
# group, in settings' order.
proc audit::check::abutment::edges {cells settings reaches} {
    set far [expr {1 << 40}]
    set edges {}
    foreach record $cells {
        lassign $record cell origin width height rows shapes
        foreach side {left right} {
            set profiles {}
            dict for {name group} $settings {
                set depth [expr {[dict get $group space] + [dict get $reaches $name]}]
                if {$side eq "left"} {
                    set window [list -$far -$far $depth $far]
                } else {
                    set window [list [expr {$width - $depth}] -$far $far $far]
                }
                set by_net [window_shapes [dict get $shapes $name] $window]
                lappend profiles [edge_pieces $by_net $side $width $group]
            }
            lappend edges [list $cell $side $rows $height $profiles]
        }
    }
    return $edges
}

# top and bottom

# Plain pieces of each keep-out group keep half the space rule from the top and the
# bottom edge, except those on the net of the rail that crosses that edge. Returns the
# findings and the count of checks.
proc audit::check::abutment::top_bottom {cells settings dbu} {
    set far [expr {1 << 40}]
    set findings {}
    set checks 0
    foreach record $cells {
        lassign $record cell origin width height rows shapes
        lassign $origin ox oy
        foreach side {top bottom} {
            # the rail's net at this edge
            set rail {}
            dict for {name group} $settings {
                if {![dict get $group rails]} {
                    continue
                }
                set reach [dict get $group space]
                if {$side eq "top"} {
                    set window [list -$far [expr {$height - $reach}] $far $far]
                } else {
                    set window [list -$far -$far $far $reach]
                }
                dict for {net rects} [window_shapes [dict get $shapes $name] $window] {
                    if {$net eq ""} {
                        continue
                    }
                    foreach rect $rects {
                        lassign $rect x0 y0 x1 y1
                        set at [expr {$side eq "top" ? $height : 0}]
                        if {$y0 <= $at && $y1 >= $at && ($x0 <= 0 || $x1 >= $width)} {
                            dict set rail $net 1
                        }
                    }
                }
            }

            dict for {name group} $settings {
                if {[dict get $group frame]} {
                    continue
                }
                incr checks
                set space [dict get $group space]
                set half [expr {$space / 2}]
                if {$side eq "top"} {
                    set window [list -$far [expr {$height - $half}] $far $far]
                } else {
                    set window [list -$far -$far $far $half]
                }
                set worst {}
                dict for {net rects} [window_shapes [dict get $shapes $name] $window] {
                    if {$net ne "" && [dict exists $rail $net]} {
                        continue
                    }
                    foreach rect $rects {
                        lassign $rect x0 y0 x1 y1
                        set distance [expr {$side eq "top" ? $height - $y1 : $y0}]
                        if {$worst eq "" || $distance < [lindex $worst 0]} {
                            set worst [list $distance $rect]
                        }
                    }
                }
                if {$worst ne ""} {
                    lassign $worst distance rect
                    lassign $rect x0 y0 x1 y1
                    set place [list [expr {$x0 + $ox}] [expr {$y0 + $oy}] [expr {$x1 + $ox}] \
                        [expr {$y1 + $oy}]]
                    lappend findings [dict create cell $cell check abutment \
                        item "$side $name [dict get $group space_rule]" \
                        measured [audit::geom::to_um $distance $dbu] \
                        limit [audit::geom::to_um $half $dbu] \
                        place [audit::geom::rect_um $place $dbu]]
                }
            }
        }
    }
    list $findings $checks
}

# junctions

# Profiles of one group by id. Each edge gets the id of its profile in every group, and
# an edge class, the id of its whole list of profiles. Returns {ids classes table} with
# table holding, for each group, id -> {pieces edge breaks}.
proc audit::check::abutment::profiles {edges settings} {
    set groups [dict keys $settings]
    set table {}
    foreach name $groups {
        dict set table $name {}
    }
    set known {}
    set ids {}
    set classes {}
    set class_ids {}
    foreach edge $edges {
        lassign $edge cell side rows height profiles
        set list {}
        foreach name $groups pieces $profiles {
            set key [list $height $pieces]
            if {![dict exists $known $name $key]} {
                set id [dict size [dict get $table $name]]
                dict set known $name $key $id
                lassign [edge_check $pieces [dict get $settings $name space]] edge_intervals breaks
                dict set table $name $id [list $pieces $edge_intervals $breaks]
            }
            lappend list [dict get $known $name $key]
        }
        lappend ids $list
        if {![dict exists $class_ids $list]} {
            dict set class_ids $list [dict size $class_ids]
        }
        lappend classes [dict get $class_ids $list]
    }
    list $ids $classes $table
}

# The junctions of edges on the left (facing right) against edges on the right (facing
# left), at every row offset. lefts and rights are lists of edge indexes. Returns
# {count checks failing} with failing a dict {left right k} -> {group {value rule box} ...}.
proc audit::check::abutment::junctions {edges ids table settings row lefts rights} {
    set by_rows {}
    foreach side {lefts rights} {
        set grouped {}
        foreach index [set $side] {
            dict lappend grouped [lindex $edges $index 2] $index
        }
        dict set by_rows $side $grouped
    }
    set count 0
    set checks 0
    set failing {}
    set groups [dict keys $settings]
    dict for {rows_a on_left} [dict get $by_rows lefts] {
        dict for {rows_b on_right} [dict get $by_rows rights] {
            set height_b [expr {$rows_b * $row}]
            foreach placement [placements $rows_a $rows_b] {
                lassign $placement k flip
                incr count [expr {[llength $on_left] * [llength $on_right]}]
                set low [expr {max(0, $k * $row)}]
                set high [expr {min($rows_a * $row, ($k + $rows_b) * $row)}]
                set position 0
                foreach name $groups {
                    set group [dict get $settings $name]
                    set profiles [dict get $table $name]

                    # edges of each side by profile id, and the ids by breaking or by frame
                    set left_edges [by_id $on_left $ids $position]
                    set right_edges [by_id $on_right $ids $position]
                    lassign [sorted_ids $left_edges $profiles $low $high] left_breaking left_frames
                    lassign [sorted_ids $right_edges $profiles $low $high \
                        [list $height_b $k $flip $row]] right_breaking right_frames

                    # the pairs that need a check
                    set pairs {}
                    foreach a $left_breaking {
                        foreach b [dict keys $right_edges] {
                            lappend pairs $a $b
                        }
                    }
                    dict for {frame left_ids} $left_frames {
                        foreach a $left_ids {
                            foreach b $right_breaking {
                                lappend pairs $a $b
                            }
                        }
                        dict for {other right_ids} $right_frames {
                            if {$other eq $frame} {
                                continue
                            }
                            foreach a $left_ids {
                                foreach b $right_ids {
                                    lappend pairs $a $b
                                }
                            }
                        }
                    }

                    foreach {a b} $pairs {
                        incr checks
                        set pieces_b [lindex [dict get $profiles $b] 0]
                        if {$k != 0 || $flip} {
                            set pieces_b [lift $pieces_b $height_b $k $flip $row]
                        }
                        set found [pair [lindex [dict get $profiles $a] 0] $pieces_b $group]
                        if {$found eq ""} {
                            continue
                        }
                        foreach left [dict get $left_edges $a] {
                            foreach right [dict get $right_edges $b] {
                                dict set failing [list $left $right $k $flip] $name $found
                            }
                        }
                    }
                    incr position
                }
            }
        }
    }
    list $count $checks $failing
}

# edge indexes by their profile id in one group
proc audit::check::abutment::by_id {indexes ids position} {
    set result {}
    foreach index $indexes {
        dict lappend result [lindex $ids $index $position] $index
    }
    return $result
}

# The profile ids of one side that break the group's keep-out, and the others by their
# frame at the edge over the rows both cells share, B's lifted into A's rows by lift
# ({height k flip row}, empty for A).
proc audit::check::abutment::sorted_ids {edges profiles low high {lift {}}} {
    set breaking {}
    set frames {}
    foreach id [dict keys $edges] {
        lassign [dict get $profiles $id] pieces intervals breaks
        if {$breaks} {
            lappend breaking $id
            continue
        }
        if {[llength $lift]} {
            set intervals [lift_intervals $intervals {*}$lift]
        }
        dict lappend frames [clip_intervals $intervals $low $high] $id
    }
    list $breaking $frames
}

# findings, classes and the rows of abutment.tsv

proc audit::check::abutment::orient {side flip} {
    if {$side eq "left"} {
        return [expr {$flip ? "MX" : "R0"}]
    }
    expr {$flip ? "R180" : "MY"}
}

# A junction box in A's own coordinates: A's right edge faces right in R0, its left edge
# in MY.
proc audit::check::abutment::own_box {box side width origin} {
    lassign $box x0 y0 x1 y1
    lassign $origin ox oy
    if {$side eq "right"} {
        return [list [expr {$width + $x0 + $ox}] [expr {$y0 + $oy}] [expr {$width + $x1 + $ox}] \
            [expr {$y1 + $oy}]]
    }
    list [expr {$ox - $x1}] [expr {$y0 + $oy}] [expr {$ox - $x0}] [expr {$y1 + $oy}]
}

# Findings of the failing junctions, their classes, and the junction lines. Classes are
# numbered from 1 in the order of the junctions, by left edge, right edge and offset.
proc audit::check::abutment::failures {failing edges classes settings origins widths dbu} {
    set keys [dict keys $failing]
    set keys [lsort -integer -index 3 $keys]
    set keys [lsort -integer -index 2 $keys]
    set keys [lsort -integer -index 1 $keys]
    set keys [lsort -integer -index 0 $keys]
    set numbers {}
    set findings {}
    set rows {}
    set members {}
    foreach key $keys {
        lassign $key left right k mirrored
        set class_key [list [lindex $classes $left] [lindex $classes $right] $k $mirrored]
        if {![dict exists $numbers $class_key]} {
            dict set numbers $class_key [expr {[dict size $numbers] + 1}]
        }
        set number [dict get $numbers $class_key]
        lassign [lindex $edges $left] cell_a side_a
        lassign [lindex $edges $right] cell_b side_b
        set flip [expr {$side_a eq "right" ? "R0" : "MY"}]
        set orient [orient $side_b $mirrored]
        set item_tail "$flip | $cell_b $orient"
        if {$k != 0} {
            append item_tail " row $k"
        }
        foreach name [dict keys $settings] {
            if {![dict exists $failing $key $name]} {
                continue
            }
            lassign [dict get $failing $key $name] value rule box
            set group [dict get $settings $name]
            set limit [expr {$rule eq [dict get $group space_rule] ? [dict get $group space] \
                : [dict get $group width]}]
            set place [own_box $box $side_a [dict get $widths $cell_a] [dict get $origins $cell_a]]
            set measured [audit::geom::to_um $value $dbu]
            lappend findings [dict create cell $cell_a check abutment \
                item "$name $rule $item_tail" measured $measured \
                limit [audit::geom::to_um $limit $dbu] place [audit::geom::rect_um $place $dbu]]
            lappend rows [list junction fail $number $cell_a $flip $cell_b $orient $k $name $rule \
                $measured]
            dict lappend members $number [list $cell_a $flip $cell_b $orient $k $name $rule $measured]
        }
    }
    list $findings $rows [dict size $numbers] $members
}

# A draw of clean junctions with a fixed seed, so that the second method builds the same
# pairs every run: max(50, 400 - failing classes) of them, or all when there are fewer.
# A pair of edges is drawn at random and then one of its placements in rows.
proc audit::check::abutment::clean_draw {edges lefts rights failing total class_count} {
    variable sample_seed
    set target [expr {max(50, 400 - $class_count)}]
    set clean [expr {$total - [dict size $failing]}]
    set rows {}
    set picked {}
    if {$clean <= $target} {
        foreach left $lefts {
            foreach right $rights {
                foreach placement [placements [lindex $edges $left 2] [lindex $edges $right 2]] {
                    set key [list $left $right {*}$placement]
                    if {![dict exists $failing $key]} {
                        dict set picked $key 1
                    }
                }
            }
        }
    } else {
        set state $sample_seed
        set count_l [llength $lefts]
        set count_r [llength $rights]
        while {[dict size $picked] < $target} {
            set state [expr {($state * 1103515245 + 12345) % 2147483648}]
            set left [lindex $lefts [expr {($state >> 8) % $count_l}]]
            set state [expr {($state * 1103515245 + 12345) % 2147483648}]
            set right [lindex $rights [expr {($state >> 8) % $count_r}]]
            set choices [placements [lindex $edges $left 2] [lindex $edges $right 2]]
            set state [expr {($state * 1103515245 + 12345) % 2147483648}]
            set key [list $left $right {*}[lindex $choices [expr {($state >> 8) % [llength $choices]}]]]
            if {![dict exists $failing $key]} {
                dict set picked $key 1
            }
        }
    }
    foreach key [dict keys $picked] {
        lassign $key left right k flip
        lassign [lindex $edges $left] cell_a side_a
        lassign [lindex $edges $right] cell_b side_b
        lappend rows [list junction clean - $cell_a [expr {$side_a eq "right" ? "R0" : "MY"}] \
            $cell_b [orient $side_b $flip] $k - - -]
    }
    return $rows
}

# Where B can stand beside A, which stands in its own rows unflipped, as {k flip}: k rows
# up wherever the two overlap. Rows alternate from a ground rail at row 0, so B stands
# unflipped at even k, and flipped in y where its top rail, ground for an even number of
# rows, meets the row line k. A two-row cell thus stands only at even k, both ways.
proc audit::check::abutment::placements {rows_a rows_b} {
    set result {}
    for {set k [expr {1 - $rows_b}]} {$k < $rows_a} {incr k} {
        if {$k % 2 == 0} {
            lappend result [list $k 0]
        }
        if {($k - $rows_b) % 2 == 0} {
            lappend result [list $k 1]
        }
    }
    return $result
}

# the check

proc audit::check::abutment::setup {library tables} {
    set dbu [inputs::dbu $tables]
    set row [inputs::length $library row_height $dbu]
    set settings [settings $library $dbu]
    set supplies [supplies $library]
    lassign [cells $tables $settings $supplies $row $dbu] cells not_run placed_by_area
    list $dbu $row $settings $supplies $cells $not_run $placed_by_area
}

proc audit::check::abutment::judge {library tables} {
    set start [clock milliseconds]
    lassign [setup $library $tables] dbu row settings supplies cells not_run placed_by_area
    set reaches [reaches $cells $settings]
    set edges [edges $cells $settings $reaches]
    set all {}
    for {set index 0} {$index < [llength $edges]} {incr index} {
        lappend all $index
    }
    lassign [top_bottom $cells $settings $dbu] top_findings top_checks
    set result [verdicts $edges $all $all $settings $row $cells $dbu $start]
    dict set result findings [concat $top_findings [dict get $result findings]]
    dict set result junctions top_bottom_checks $top_checks
    dict set result junctions milliseconds [expr {[clock milliseconds] - $start}]
    dict set result ran [concat [dict get $result ran] [list "[llength $cells] cells, each of\
        whose top and bottom edges keeps every plain piece of a keep-out group half the space\
        rule away, except pieces on the net of the rail that crosses that edge\
        ($top_checks checks of an edge and group)."]]
    if {[llength $placed_by_area]} {
        dict lappend result ran "placed by their areaid_sc and LEF macro, which differ from\
            their boundary:\
            [join [lsort $placed_by_area] {, }]"
    }
    set frames {}
    dict for {name group} $settings {
        if {[dict get $group frame]} {
            lappend frames $name
        }
    }
    set not_run [concat $not_run [list "Frame groups ([join $frames {, }]) are not judged at\
        the top and bottom edges, where the wells check places nwell, psdm and nsdm."]]
    dict set result not_run [concat $not_run [dict get $result not_run]]
    return $result
}

proc audit::check::abutment::judge_across {libraryA tablesA libraryB tablesB} {
    set start [clock milliseconds]
    lassign [setup $libraryA $tablesA] dbu row settings supplies cells not_run
    lassign [setup $libraryB $tablesB] dbu_b row_b settings_b supplies_b cells_b not_run_b
    if {$dbu != $dbu_b} {
        error "the two libraries' tables have database units of $dbu and $dbu_b um"
    }
    if {$row != $row_b} {
        error "the two libraries' rows are [audit::geom::to_um $row $dbu] and\
            [audit::geom::to_um $row_b $dbu] um high, so their cells cannot share a row"
    }
    if {$settings ne $settings_b} {
        error "the two libraries' descriptions give different abutment groups or rules"
    }
    set names {}
    foreach record [concat $cells $cells_b] {
        set name [lindex $record 0]
        if {[dict exists $names $name]} {
            error "cell $name is in both libraries"
        }
        dict set names $name 1
    }
    set reaches [reaches [concat $cells $cells_b] $settings]
    set edges [edges [concat $cells $cells_b] $settings $reaches]
    set first [expr {2 * [llength $cells]}]
    set a {}
    set b {}
    for {set index 0} {$index < [llength $edges]} {incr index} {
        if {$index < $first} {
            lappend a $index
        } else {
            lappend b $index
        }
    }
    set result [verdicts $edges $a $b $settings $row [concat $cells $cells_b] $dbu $start \
        [list $b $a]]
    dict set result junctions top_bottom_checks 0
    dict set result junctions milliseconds [expr {[clock milliseconds] - $start}]
    dict set result not_run [concat $not_run $not_run_b [list "Top and bottom edges are judged\
        by each library's own run."] [dict get $result not_run]]
    return $result
}

# The side junctions of lefts against rights, and of each further pair of lists, judged
# and reported.
proc audit::check::abutment::verdicts {edges lefts rights settings row cells dbu start {more {}}} {
    lassign [profiles $edges $settings] ids classes table
    set origins {}
    set widths {}
    foreach record $cells {
        lassign $record cell origin width
        dict set origins $cell $origin
        dict set widths $cell $width
    }
    set count 0
    set checks 0
    set failing {}
    set sides [list $lefts $rights {*}$more]
    foreach {on_left on_right} $sides {
        lassign [junctions $edges $ids $table $settings $row $on_left $on_right] n c f
        incr count $n
        incr checks $c
        set failing [dict merge $failing $f]
    }
    lassign [failures $failing $edges $classes $settings $origins $widths $dbu] \
        findings rows class_count members
    foreach {on_left on_right} $sides {
        lappend rows {*}[clean_draw $edges $on_left $on_right $failing $count $class_count]
    }

    set breaking 0
    foreach list $ids {
        foreach name [dict keys $settings] id $list {
            if {[lindex [dict get $table $name $id] 2]} {
                incr breaking
                break
            }
        }
    }
    set edge_checks [llength $edges]
    set ran [list "$edge_checks edge checks, each edge once against the keep-outs of all\
        [dict size $settings] layer groups, $breaking edges breaking at least one." "$count\
        junctions covered, every ordered pair of edges in every placement in rows where the two\
        cells overlap, with $checks pair checks of a group where an edge breaks its keep-out or\
        the two frames differ at the edge." "[dict size $failing]\
        failing junctions in $class_count classes of equal edge profiles."]
    dict create findings $findings ran $ran not_run {} \
        junctions [dict create dbu $dbu junctions $count edges [llength $edges] edge_checks $edge_checks \
            breaking $breaking pair_checks $checks top_bottom_checks 0 classes $class_count \
            failing [dict size $failing] milliseconds [expr {[clock milliseconds] - $start}]] \
        junction_rows $rows classes $members
}
