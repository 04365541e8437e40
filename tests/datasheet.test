package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root char datasheet.tcl]
set cases [file join $root tests cases]
set scratch [file join $root build tests datasheet]
file mkdir $scratch

proc write_file {name text} {
    global scratch
    set path [file join $scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc small_liberty {} {
    global cases scratch
    set path [file join $scratch edra_tt_025C_1v80.lib]
    file copy -force [file join $cases verilog_small.lib] $path
    return $path
}

set good_log "char: edra_inv_1     tt_025C_1v80     12.3 s\nchar: 1 cells at 1 corners with 2 workers in 12.5 s\n"

# The small Liberty's rise delay and slew at 50 ps and 10 fF, worked out in tests/verilog.test
# for the delay and here for the slew: 0.08333 and 0.10333 on the two slew rows, 0.09222 between.
test datasheet-small-arc "the arc row reads delay and slew at the datasheet's point" -body {
    set text [edra::datasheet::text [list [small_liberty]] "a test" [write_file good.log $good_log]]
    regexp -inline {A to Y\n     - Y rise\n     - [0-9.]+\n     - [0-9.]+} $text
} -result [list "A to Y\n     - Y rise\n     - 82.2\n     - 92.2"]

test datasheet-small-cell "the cell row gives area, input capacitance and leakage" -body {
    set text [edra::datasheet::text [list [small_liberty]] "a test" [write_file good.log $good_log]]
    regexp -inline {``edra_inv_1``\n     - 4.7952\n     - 2.00\n     - 0.258} $text
} -result [list "``edra_inv_1``\n     - 4.7952\n     - 2.00\n     - 0.258"]

test datasheet-missing-log "a missing characterisation log fails" -body {
    edra::datasheet::text [list [small_liberty]] "a test" [file join $scratch none.log]
} -returnCodes error -match glob -result {datasheet: *none.log: no such file}

test datasheet-no-total "a log without its closing total fails" -body {
    edra::datasheet::text [list [small_liberty]] "a test" \
        [write_file short.log "char: edra_inv_1     tt_025C_1v80     12.3 s\n"]
} -returnCodes error -match glob -result {datasheet: *short.log has no time per cell and corner, or no total}

test datasheet-no-cell-time "a log without a cell's time fails, naming it" -body {
    edra::datasheet::text [list [small_liberty]] "a test" \
        [write_file other.log "char: edra_c2_1     tt_025C_1v80     12.3 s\nchar: 1 cells at 1 corners with 2 workers in 12.5 s\n"]
} -returnCodes error -match glob -result {datasheet: *other.log has no time for edra_inv_1 at tt_025C_1v80}

test datasheet-misnamed "a Liberty not named after its corner fails" -body {
    global cases
    edra::datasheet::text [list [file join $cases verilog_small.lib]] "a test" [write_file good.log $good_log]
} -returnCodes error -match glob -result {datasheet: *verilog_small.lib is not named edra_CORNER.lib}

proc two_pins {first second} {
    set text "cell (c) \{ pin (A) \{ direction : input; capacitance : $first; \}
        pin (B) \{ direction : input; capacitance : $second; \}
        pin (Y) \{ direction : output; \} \}"
    edra::datasheet::input_capacitance [lindex [edra::liberty::parse $text pins] 0]
}

test datasheet-largest-second "the larger input capacitance is kept when it comes second" -body {
    two_pins 0.002 0.003
} -result 0.003

test datasheet-largest-first "the larger input capacitance is kept when it comes first" -body {
    two_pins 0.003 0.002
} -result 0.003

test datasheet-capacitance-text "an input capacitance that is no number fails" -body {
    two_pins 0.003 high
} -returnCodes error -result {datasheet: pin B capacitance 'high'}

cleanupTests
