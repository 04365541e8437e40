package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root char verilog.tcl]
set cases [file join $root tests cases]

proc small_library {} {
    global cases
    edra::liberty::library_body [file join $cases verilog_small.lib]
}

proc inverter_delays {library} {
    set cell_group [edra::liberty::group $library cell edra_inv_1]
    edra::verilog::arc_delays $library $cell_group Y edra_inv_1
}

proc rounded {values} {
    lmap value $values {format %.5f $value}
}

# Liberty reading

test liberty-missing "a missing Liberty file fails" -body {
    edra::liberty::read_file [file join $cases verilog_none.lib]
} -returnCodes error -match glob -result {*verilog_none.lib: no such file}

test liberty-empty "an empty Liberty file fails" -body {
    edra::liberty::read_file [file join $cases verilog_empty.lib]
} -returnCodes error -match glob -result {*verilog_empty.lib: empty file}

test liberty-no-semicolon "an attribute without its ';' fails with its line" -body {
    edra::liberty::read_file [file join $cases verilog_garbled.lib]
} -returnCodes error -match glob -result {*verilog_garbled.lib:5: attribute direction ends without ';'}

test liberty-unclosed "an unclosed group fails" -body {
    edra::liberty::read_file [file join $cases verilog_unclosed.lib]
} -returnCodes error -match glob -result {*is not closed}

test liberty-stray-brace "a stray closing brace fails" -body {
    edra::liberty::parse "library (x) \{ area : 1 ; \} \}" stray
} -returnCodes error -result "liberty: stray:1: unmatched '\}'"

test liberty-two-libraries "a file with two library groups fails" -body {
    set path [file join $root build tests two.lib]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle "library (a) \{ \}\nlibrary (b) \{ \}"
    close $handle
    edra::liberty::library_body $path
} -returnCodes error -match glob -result {liberty: *two.lib holds 2 libraries}

# table lookup

# Rise at slew 0.05 ns, load 0.01 pF, by hand: u = 0.04 / 0.09 between the slews and
# v = 0.005 / 0.015 between the loads, so 0.07333 and 0.09333 on the two rows, 0.08222 between.
# The fall table has its template's variables the other way round, which gives 0.05867.
test lookup-hand "specify delays match a bilinear hand calculation on both edges" -body {
    set delays [inverter_delays [small_library]]
    rounded [list [dict get $delays A rise] [dict get $delays A fall]]
} -result {0.08222 0.05867}

test lookup-corner-point "a point on the index returns the table entry" -body {
    set library [small_library]
    set cell_group [edra::liberty::group $library cell edra_inv_1]
    set pin [edra::liberty::group [dict get $cell_group body] pin Y]
    set timing [lindex [edra::liberty::groups [dict get $pin body] timing] 0]
    set table [edra::liberty::table $library \
        [lindex [edra::liberty::groups [dict get $timing body] cell_rise] 0] rise]
    rounded [list [edra::liberty::lookup $table 0.10 0.02 rise] [edra::liberty::lookup $table 0.01 0.0005 rise]]
} -result {0.16000 0.01000}

test lookup-past-slew "a slew 1 ps past the index fails" -body {
    set table [dict create slews {0.01 0.10} loads {0.0005 0.02} rows {{1 2} {3 4}}]
    edra::liberty::lookup $table 0.101 0.01 arc
} -returnCodes error -result {liberty: arc slew: 0.101 lies outside the index 0.01 to 0.10}

test lookup-inside-slew "a slew at the last index point is read" -body {
    set table [dict create slews {0.01 0.10} loads {0.0005 0.02} rows {{1 2} {3 4}}]
    edra::liberty::lookup $table 0.10 0.0005 arc
} -result 3.0

test lookup-past-load "a load below the index fails" -body {
    set table [dict create slews {0.01 0.10} loads {0.0005 0.02} rows {{1 2} {3 4}}]
    edra::liberty::lookup $table 0.05 0.0004 arc
} -returnCodes error -match glob -result {*load: 0.0004 lies outside the index*}

test table-short-row "a values row shorter than its index fails" -body {
    set text {library (x) {
        lu_table_template (t) { variable_1 : input_net_transition; variable_2 : total_output_net_capacitance; }
        cell_rise (t) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.01"); values ("1, 2", "3"); }
    }}
    set library [dict get [lindex [edra::liberty::parse $text short] 0] body]
    edra::liberty::table $library [lindex [edra::liberty::groups $library cell_rise] 0] arc
} -returnCodes error -result {liberty: arc: a row of 1 values against 2 index_2 points}

test table-text-value "a value that is no number fails" -body {
    set text {library (x) {
        lu_table_template (t) { variable_1 : input_net_transition; variable_2 : total_output_net_capacitance; }
        cell_rise (t) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.01"); values ("1, 2", "3, nan0"); }
    }}
    set library [dict get [lindex [edra::liberty::parse $text text] 0] body]
    edra::liberty::table $library [lindex [edra::liberty::groups $library cell_rise] 0] arc
} -returnCodes error -result {liberty: arc values: 'nan0' is not a number}

# slowest of several timing groups

proc two_groups {first second} {
    set text "library (x) \{
        lu_table_template (t) \{ variable_1 : input_net_transition; variable_2 : total_output_net_capacitance; \}
        cell (c) \{ pin (Y) \{
            timing () \{ related_pin : A; cell_rise (t) \{ index_1 (\"0.01, 0.1\"); index_2 (\"0.001, 0.02\");
                values (\"$first, $first\", \"$first, $first\"); \} \}
            timing () \{ related_pin : A; cell_rise (t) \{ index_1 (\"0.01, 0.1\"); index_2 (\"0.001, 0.02\");
                values (\"$second, $second\", \"$second, $second\"); \} \}
        \} \}
    \}"
    set library [dict get [lindex [edra::liberty::parse $text two] 0] body]
    set delays [edra::verilog::arc_delays $library [edra::liberty::group $library cell c] Y c]
    format %.3f [dict get $delays A rise]
}

test slowest-second "the slower of two timing groups is kept when it comes second" -body {
    two_groups 0.10 0.12
} -result 0.120

test slowest-first "the slower of two timing groups is kept when it comes first" -body {
    two_groups 0.12 0.10
} -result 0.120

# models

test model-c2 "the C-element model sets and clears its node and holds otherwise" -body {
    set cell [edra::verilog::description $root edra_c2_1]
    edra::verilog::state_block [dict get $cell statetable] edra_c2_1
} -result [list {    initial IQ = 1'b0;} {} {    always @(A or B) begin} \
    {        if (!A && !B) begin} {            IQ = 1'b0;} {        end} \
    {        else if (A && B) begin} {            IQ = 1'b1;} {        end} {    end}]

test model-tie "a tie row gives x on both nodes" -body {
    set table {inputs {R1 R2} internal {IQ1 IQ2} rows {
        {L L - - L L} {H L - - H L} {L H - - L H} {H H L L X X} {H H H L H L} {H H L H L H}}}
    set lines [edra::verilog::state_block $table mutex]
    list [lsearch -all -inline $lines {*1'bx*}] [lindex $lines 0]
} -result [list [list {            IQ1 = 1'bx;} {            IQ2 = 1'bx;}] {    initial IQ1 = 1'b0;}]

test model-overlap "overlapping statetable rows fail" -body {
    set table {inputs {A B} internal IQ rows {{H - - H} {- L - L}}}
    edra::verilog::state_block $table overlap
} -returnCodes error -result {verilog: overlap: statetable rows 'H - - H' and '- L - L' overlap}

test model-short-row "a statetable row with an entry missing fails" -body {
    set table {inputs {A B} internal IQ rows {{H H H} {L L - L}}}
    edra::verilog::state_block $table short
} -returnCodes error -result {verilog: short: statetable row 'H H H' has 3 entries, not 4}

test model-no-power-up "no initial value where no row fixes the state with inputs low" -body {
    set table {inputs {A B} internal IQ rows {{H H - H} {L L H N}}}
    lindex [edra::verilog::state_block $table free] 0
} -result {    always @(A or B) begin}

test model-unknown-name "a function naming no pin fails" -body {
    edra::verilog::expression {!C} {A B} inv
} -returnCodes error -result {verilog: inv: 'C' is no pin or internal node}

test model-garbled-function "a function with a stray sign fails" -body {
    edra::verilog::expression {A & > B} {A B} and
} -returnCodes error -match glob -result {verilog: and: cannot read the function "A & > B"*}

test model-function-precedence "a function keeps Liberty's precedence in Verilog" -body {
    edra::verilog::expression {!A | B & C'} {A B C} mixed
} -result {(~A | (B & ~C))}

test model-no-arc "an output with no arc in the Liberty fails" -body {
    set text {library (x) { cell (edra_inv_1) { pin (Y) { direction : output; } } }}
    set library [dict get [lindex [edra::liberty::parse $text none] 0] body]
    edra::verilog::module_text $library [edra::liberty::group $library cell edra_inv_1] \
        [edra::verilog::description $root edra_inv_1] none.lib
} -returnCodes error -result {verilog: edra_inv_1: no timing arc ends at Y in none.lib}

test model-no-description "a Liberty cell with no description fails" -body {
    edra::verilog::description $root edra_nocell_1
} -returnCodes error -match glob -result {verilog: edra_nocell_1: *cell.tcl: no cell description}

cleanupTests
