# The kit's high-speed library as the flow's sky130hs platform carries it, whose rows
# edra shares. The platform has its LEF and GDS but no SPICE netlist or Liberty of the
# cells, and the geometry checks need neither, so the description names neither.

dict set library name sky130_fd_sc_hs
dict set library report_only 1
dict set library kit sky130A
set platform [file join $::env(FLOW_HOME) platforms sky130hs]
dict set library rules [file join $here .. rules sky130.tcl]
source [file join $here sky130_layers.tcl]

# views
dict set library gds [list [file join $platform gds sky130_fd_sc_hs.gds]]
dict set library lef [list [file join $platform lef sky130_fd_sc_hs_merged.lef]]
dict set library technology_lef [list [file join $platform lef sky130_fd_sc_hs.tlef]]

# site, rows and tracks, as the platform's technology LEF and track script give them
dict set library sites {
    unit {width 0.48 height 3.33 rows 1}
    unitdbl {width 0.48 height 6.66 rows 2}
}
dict set library row_height 3.33
dict set library tracks {
    li1 {vertical 0.48 0.24}
    met1 {both 0.37 0.185}
    met2 {both 0.48 0.24}
    met3 {both 0.74 0.37}
    met4 {both 0.96 0.48}
    met5 {both 3.33 1.85}
}

dict set library pin_access {limit 2 layer li1 cut mcon landing met1}

# wells and implants: y range in one row, and how far past the cell's sides
dict set library wells {
    nwell {y {1.66 3.52} overhang 0.19}
    psdm {y {1.66 3.52} overhang 0}
    nsdm {y {-0.19 1.66} overhang 0}
}

# supplies and taps
dict set library supplies {power VPWR ground VGND nwell VPB pwell VNB}

set bands {psdm {{0.19 1.275} {3.14 3.52}} nsdm {{-0.19 0.19} {2.04 3.14}}}
foreach {cell n p} {
    tapvpwrvgnd_1 VPWR VGND
    tapvgnd_1 VPB VGND
    tapvgnd2_1 VPB VGND
    tap_1 VPB VNB
    tap_2 VPB VNB
    tapmet1_2 VPB VNB
} {
    dict set library tap_cells sky130_fd_sc_hs__$cell [list taps [list n $n p $p] implants $bands]
}
