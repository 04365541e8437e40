package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests cases block_odb_build.tcl]
set scratch [file join $root build tests block_odb]
set rtl [file join $root block rtl edra_handshake.v]

# A missing OpenROAD or platform is an error, never a skip.
if {[auto_execok openroad] eq ""} {
    error "openroad is not on PATH"
}
if {![info exists ::env(FLOW_HOME)] || $::env(FLOW_HOME) eq ""} {
    error "FLOW_HOME is not set"
}

# Runs the check and returns its exit status, the finding lines in order, the notes
# and the last line. A second call with the same inputs gives the first run's answer.
proc check {odb {netlist ""}} {
    global root rtl scratch checked
    if {$netlist eq ""} {
        set netlist $rtl
    }
    if {[info exists checked($odb,$netlist)]} {
        return $checked($odb,$netlist)
    }
    file mkdir $scratch
    set log [file join $scratch check.log]
    set ::env(EDRA_ODB) $odb
    set ::env(EDRA_RTL) $netlist
    set status 0
    if {[catch {exec openroad -no_init -no_splash -exit [file join $root block check_odb.tcl] >& $log} message options]} {
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            error "the check did not run: $message"
        }
        set status [lindex [dict get $options -errorcode] 2]
    }
    unset ::env(EDRA_ODB) ::env(EDRA_RTL)
    set lines [split [string trimright [block_odb::read_text $log] \n] \n]
    set findings [lsearch -all -inline -regexp $lines {^(cell|supply|row|rtl) }]
    set notes [lsearch -all -inline -glob $lines {note *}]
    set checked($odb,$netlist) [list $status $findings $notes [lindex $lines end]]
}

# Each case is built once a run.
proc odb {name args} {
    global root scratch built
    if {![info exists built($name)]} {
        set case [dict merge [block_odb::clean $root] $args]
        set built($name) [block_odb::make $root $scratch $name $case]
    }
    return $built($name)
}

proc netlist {name text} {
    global scratch
    file mkdir $scratch
    set path [file join $scratch $name.v]
    block_odb::write_text $path $text
    return $path
}

proc rtl_text {} {
    global rtl
    block_odb::read_text $rtl
}

set handshake [block_odb::rtl_instances $root]

# passes

test block-odb-clean "the handshake with a fill passes" -body {
    lrange [check [odb clean]] 0 1
} -result {0 {}}

test block-odb-clean-last-line "a pass ends with the verdict" -body {
    lindex [check [odb clean]] 3
} -result {odb check: PASS}

test block-odb-well-note "the shapeless VPB and VNB of each edra master are a note" -body {
    lindex [check [odb clean]] 2
} -match glob -result [list \
    {note edra_ac2_1: supply pins VNB on pwell, VPB on nwell have no shapes in the ODB*} \
    {note edra_c2_1: *} {note edra_c2r_1: *} {note edra_fill_4: *} {note edra_inv_1: *} \
    {note edra_mutex_1: *}]

test block-odb-tap "the handshake with a tap passes" -body {
    lrange [check [odb tap instances [concat $handshake {tap_0 edra_tap_1}]]] 0 1
} -result {0 {}}

test block-odb-well-pin-dropped "a VPB pin missing from the master is a note" -body {
    lassign [check [odb vpb_dropped lefs {edra_inv_1 {{drop VPB}}}]] status findings notes
    list $status $findings [lsearch -all -inline $notes {note edra_inv_1: *}]
} -result {0 {} {{note edra_inv_1: supply pins VNB on pwell have no shapes in the ODB, as the technology lacks the layer (ODB-0176); their nets are checked} {note edra_inv_1: supply pins VPB on nwell are not in the ODB, as the technology lacks the layer (ODB-0176); they are not checked}}}

# cells

test block-odb-kit-cell "a kit cell is named" -body {
    check [odb kit_cell instances [concat $handshake {kit_inv sky130_fd_sc_hs__inv_1}]]
} -match glob -result {1 {{cell kit_inv: master sky130_fd_sc_hs__inv_1 is not an edra cell}} * {odb check: FAIL (1 findings)}}

# supplies

test block-odb-floating "a floating VGND pin is named with its instance" -body {
    lindex [check [odb floating floating first_1/VGND]] 1
} -result {{supply first_1/VGND: GROUND pin on no net}}

test block-odb-floating-well "a floating VPB pin is named though it has no shapes" -body {
    lindex [check [odb floating_well floating arbiter/VPB]] 1
} -result {{supply arbiter/VPB: POWER pin on no net}}

test block-odb-signal-net "a VPWR pin on a signal net is named" -body {
    lindex [check [odb signal_net moves {second_2/VPWR stray}]] 1
} -result {{supply second_2/VPWR: POWER pin on net stray, which is not special}}

test block-odb-wrong-supply "a VGND pin on the power net is named" -body {
    lindex [check [odb wrong_supply moves {hold_1/VGND VPWR}]] 1
} -result {{supply hold_1/VGND: GROUND pin on net VPWR of type POWER}}

test block-odb-vpwr-dropped "a VPWR pin missing from the master is named" -body {
    lrange [check [odb vpwr_dropped lefs {edra_inv_1 {{drop VPWR}}}]] 0 1
} -result {1 {{supply edra_inv_1/VPWR: LEF supply pin on li1, met1 is not in the ODB}}}

test block-odb-vpwr-shapeless "a VPWR pin that lost its metal with a well shape is named" -body {
    lrange [check [odb vpwr_shapeless lefs {edra_inv_1 well_on_vpwr}]] 0 1
} -result {1 {{supply edra_inv_1/VPWR: LEF supply pin on li1, met1 has no shapes in the ODB}}}

# rows

test block-odb-foreign-row "a row of the kit's site is named" -body {
    lindex [check [odb foreign_row rows {edra_unit unit edra_unit}]] 1
} -result {{row ROW_1: site unit, not edra_unit}}

test block-odb-no-rows "a block without rows fails" -body {
    lindex [check [odb no_rows rows {}]] 1
} -result {{row -: the block has no rows}}

# RTL

test block-odb-rtl-missing "an RTL instance missing from the ODB is named" -body {
    lindex [check [odb rtl_missing instances [dict remove $handshake second_1]]] 1
} -result {{rtl second_1: not in the ODB (the RTL has edra_c2r_1)}}

test block-odb-rtl-cell "an RTL instance of another cell is named" -body {
    lindex [check [odb rtl_cell instances [dict replace $handshake first_2 edra_c2r_1]]] 1
} -result {{rtl first_2: master edra_c2r_1, the RTL has edra_c2_1}}

# two faults

# The kit cell comes first in one DEF and last in the other, with the floating pin
# on the other end.
test block-odb-two-faults-kit-first "a kit cell before a floating pin gives two findings" -body {
    set instances [concat {kit_inv sky130_fd_sc_hs__inv_1} $handshake]
    lassign [check [odb kit_first instances $instances floating hold_2/VPWR]] status findings notes last
    list $status [lsort $findings] $last
} -result {1 {{cell kit_inv: master sky130_fd_sc_hs__inv_1 is not an edra cell} {supply hold_2/VPWR: POWER pin on no net}} {odb check: FAIL (2 findings)}}

test block-odb-two-faults-kit-last "a floating pin before a kit cell gives two findings" -body {
    set instances [concat $handshake {kit_inv sky130_fd_sc_hs__inv_1}]
    lassign [check [odb kit_last instances $instances floating arbiter/VPWR]] status findings notes last
    list $status [lsort $findings] $last
} -result {1 {{cell kit_inv: master sky130_fd_sc_hs__inv_1 is not an edra cell} {supply arbiter/VPWR: POWER pin on no net}} {odb check: FAIL (2 findings)}}

test block-odb-two-faults-row-rtl "a foreign row and a missing instance count two" -body {
    set instances [dict remove $handshake arbiter]
    lassign [check [odb row_and_rtl instances $instances rows {unit edra_unit edra_unit}]] status findings
    list $status $findings
} -result {1 {{row ROW_0: site unit, not edra_unit} {rtl arbiter: not in the ODB (the RTL has edra_mutex_1)}}}

# cannot run

test block-odb-missing "a missing ODB cannot run" -body {
    lassign [check [file join $scratch absent.odb]] status findings notes last
    list $status $last
} -match glob -result {2 {odb check: cannot run: *absent.odb is missing}}

test block-odb-garbage "an ODB of garbage bytes cannot run" -body {
    file mkdir $scratch
    set path [file join $scratch garbage.odb]
    set handle [open $path wb]
    expr {srand(7)}
    for {set byte 0} {$byte < 4096} {incr byte} {
        puts -nonewline $handle [binary format c [expr {int(rand() * 256)}]]
    }
    close $handle
    lassign [check $path] status findings notes last
    list $status $last
} -match glob -result {2 {odb check: cannot run: *garbage.odb could not be read*}}

test block-odb-empty "an empty ODB file cannot run" -body {
    file mkdir $scratch
    set path [file join $scratch empty.odb]
    block_odb::write_text $path ""
    lassign [check $path] status findings notes last
    list $status $last
} -match glob -result {2 {odb check: cannot run: *empty.odb could not be read*}}

test block-odb-truncated "the first half of an ODB cannot run" -body {
    set handle [open [odb clean] rb]
    set bytes [read $handle]
    close $handle
    set path [file join $scratch truncated.odb]
    set handle [open $path wb]
    puts -nonewline $handle [string range $bytes 0 [expr {[string length $bytes] / 2}]]
    close $handle
    lassign [check $path] status findings notes last
    list $status $last
} -match glob -result {2 {odb check: cannot run: *truncated.odb could not be read*}}

test block-odb-no-instances "an ODB without instances cannot run" -body {
    lassign [check [odb no_instances instances {}]] status findings notes last
    list $status $last
} -match glob -result {2 {odb check: cannot run: *no_instances.odb has no instances}}

test block-odb-rtl-absent "a missing RTL file cannot run" -body {
    lassign [check [odb clean] [file join $scratch absent.v]] status findings notes last
    list $status $last
} -match glob -result {2 {odb check: cannot run: *absent.v is missing}}

# Each garbled netlist is the real one with one edit, and the check must name the
# line of the edit.
proc garbled {name from to} {
    set text [rtl_text]
    set at [string first $from $text]
    if {$at < 0} {
        error "the RTL has no \"$from\" to garble"
    }
    set number [llength [split [string range $text 0 $at] \n]]
    list [netlist $name [string map [list $from $to] $text]] $number
}

test block-odb-rtl-comma "an RTL line without a comma between pins cannot run" -body {
    lassign [garbled comma ".B(hold1), .Y(ack1)" ".B(hold1) .Y(ack1)"] path number
    lassign [check [odb clean] $path] status findings notes last
    list $status [string map [list $path:$number RTL:LINE] $last]
} -result {2 {odb check: cannot run: RTL:LINE: not understood: edra_c2_1 first_1 (.A(grant1), .B(hold1) .Y(ack1));}}

test block-odb-rtl-split "an instance over two lines cannot run" -body {
    lassign [garbled split "(.A(req2), " "(.A(req2),\n        "] path number
    lassign [check [odb clean] $path] status findings notes last
    list $status [string map [list $path:$number RTL:LINE] $last]
} -result {2 {odb check: cannot run: RTL:LINE: not understood: edra_ac2_1 request_2 (.A(req2),}}

test block-odb-rtl-assign "an assign statement cannot run" -body {
    lassign [garbled assign "    // client 2\n" "    assign ack2 = grant2;\n"] path number
    lassign [check [odb clean] $path] status findings notes last
    list $status [string map [list $path:$number RTL:LINE] $last]
} -result {2 {odb check: cannot run: RTL:LINE: not understood: assign ack2 = grant2;}}

test block-odb-rtl-empty "a module without instances cannot run" -body {
    set text "module edra_handshake (\n    input a\n);\nendmodule\n"
    lassign [check [odb clean] [netlist no_instances $text]] status findings notes last
    list $status $last
} -match glob -result {2 {odb check: cannot run: *no_instances.v: module edra_handshake has no instances}}

test block-odb-rtl-twice "an instance name used twice cannot run" -body {
    lassign [garbled twice "edra_inv_1 out_req_inv_2 " "edra_inv_1 out_ack_inv_2 "] path number
    lassign [check [odb clean] $path] status findings notes last
    list $status [string map [list $path:$number RTL:LINE] $last]
} -result {2 {odb check: cannot run: RTL:LINE: instance out_ack_inv_2 a second time}}

cleanupTests
