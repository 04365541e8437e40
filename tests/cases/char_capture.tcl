# Refreshes tests/fixtures/char_edra_inv_1_tt.out, the ngspice output that the parsing tests
# read, from a deck of two slews and two loads on the captured extracted netlist of edra_inv_1.
# Run it with tclsh from the project's root after a change to the deck writer.
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
foreach part {corner model tables deck results} {
    source [file join $root char $part.tcl]
}
set char::points 2

set cell [char::read_cell [file join $root cells edra_inv_1 cell.tcl]]
set corner [char::corner tt_025C_1v80]
set models [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
set deck [char::deck $cell [char::explore $cell] $corner \
    [file join $root tests fixtures char_edra_inv_1.spice] $models]

set folder [file join $root build tests char_capture]
char::write_folder $folder $deck

cd $folder
set env(OMP_NUM_THREADS) 1
exec stdbuf -oL ngspice -b deck.sp > [file join $root tests fixtures char_edra_inv_1_tt.out] 2>@1
