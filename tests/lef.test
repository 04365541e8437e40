package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout lef.tcl]

proc pin {body} {
    string trim [join [list "  PIN VPWR" "    PORT" {*}$body "    END" "  END VPWR"] \n]
}

set mixed [pin {
    "      LAYER nwell ;"
    "        RECT -0.190 1.660 0.670 3.520 ;"
    "      LAYER li1 ;"
    "        RECT 0.000 3.245 0.480 3.415 ;"
    "      LAYER met1 ;"
    "        RECT 0.000 3.085 0.480 3.575 ;"
}]

test lef-split-nwell "a well shape leaves the port of the pin's metal" -body {
    edra::lef::split_well_ports $mixed
} -result [string trim [join {
    "  PIN VPWR"
    "    PORT"
    "      LAYER li1 ;"
    "        RECT 0.000 3.245 0.480 3.415 ;"
    "      LAYER met1 ;"
    "        RECT 0.000 3.085 0.480 3.575 ;"
    "    END"
    "    PORT"
    "      LAYER nwell ;"
    "        RECT -0.190 1.660 0.670 3.520 ;"
    "    END"
    "  END VPWR"
} \n]]

test lef-split-pwell "pwell is a well too" -body {
    set text [pin {
        "      LAYER met1 ;"
        "        RECT 0 0 1 1 ;"
        "      LAYER pwell ;"
        "        RECT 0 0 2 2 ;"
    }]
    regexp -all {PORT} [edra::lef::split_well_ports $text]
} -result 2

test lef-well-only "a port of a well alone stays as it is" -body {
    set text [pin {
        "      LAYER nwell ;"
        "        RECT -0.190 1.660 0.670 3.520 ;"
    }]
    expr {[edra::lef::split_well_ports $text] eq $text}
} -result 1

test lef-metal-only "a port of metal alone stays as it is" -body {
    set text [pin {
        "      LAYER li1 ;"
        "        RECT 0 0 1 1 ;"
        "      LAYER met1 ;"
        "        RECT 0 0 1 1 ;"
    }]
    expr {[edra::lef::split_well_ports $text] eq $text}
} -result 1

test lef-shape-before-layer "a shape before any LAYER is refused" -body {
    edra::lef::split_well_ports [pin {"        RECT 0 0 1 1 ;"}]
} -returnCodes error -match glob -result {lef: a shape before any LAYER*}

test lef-port-unclosed "a PORT with no END is refused" -body {
    edra::lef::split_well_ports "  PIN A\n    PORT\n      LAYER li1 ;\n        RECT 0 0 1 1 ;"
} -returnCodes error -result {lef: a PORT has no END}

test lef-committed-tap "the committed tap keeps its supply metal apart from its nwell" -body {
    set handle [open [file join $root lef edra_tap_1.lef]]
    set text [read $handle]
    close $handle
    regexp {PIN VPWR.*?PORT\s+LAYER li1 ;.*?LAYER met1 ;.*?END\s+PORT\s+LAYER nwell ;.*?END\s+END VPWR} $text
} -result 1

cleanupTests
