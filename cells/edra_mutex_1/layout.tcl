# Two strips with two empty columns between them, since one column leaves the
# diffusion 0.23 um apart. Columns 1-2 hold the cross-coupled pfets over the filter
# nfets, columns 5-8 the NAND pull-downs under the request pfets and the filter pfets.
# Diffusion nodes from the left, nfet row: G2 VGND G1 | n2 m2 VGND m1 n1
#                                pfet row: n1 VPWR n2 | G1 n2 VPWR n1 G2
foreach column {1 2} nfet {XN6 XN5} pfet {XP2 XP4} {
    edra::device $nfet nfet $column 0.42
    edra::device $pfet pfet $column 1.03
}
foreach column {5 6 7 8} nfet {XN4 XN3 XN1 XN2} pfet {XP5 XP3 XP1 XP6} {
    edra::device $nfet nfet $column 0.97
    edra::device $pfet pfet $column 0.55
}

# met1 track k at y = 0.185 + 0.37 k. Diffusion node k lies right of gate column k,
# halfway to the next gate where two devices share it and 0.22 um from the gate of
# its device at the end of a strip.
foreach k {1 2 3 4 5 6 7} {
    set track($k) [edra::track_y $k]
}
foreach k {2 8} {
    set gate($k) [edra::geom::gate_x $edra::frame $k]
}
foreach {k shift} {0 0.26 1 0.24 2 0.22 4 0.26 5 0.24 6 0.24 7 0.24} {
    set node($k) [edra::round3 [expr {[edra::geom::gate_x $edra::frame $k] + $shift}]]
}

# internal nets keep their schematic names in the extracted netlist
proc edra::mutex_label {name layer x1 y1 x2 y2} {
    edra::box $x1 $y1 $x2 $y2
    magic::label $name FreeSans 0.1um 0 0 0 c $layer
}

# rails
foreach k {1 6} {
    edra::to_rail $node($k) VGND
    edra::to_rail $node($k) VPWR
}

# gates: n2 on 1 and 8, n1 on 2 and 5, joined by poly across the empty columns
edra::gate 1 1.615
edra::gate 2 1.26
edra::gate 5 {}
edra::rect poly 1.125 1.395 2.715 1.545
edra::gate 6 1.85
edra::gate 7 1.85
edra::gate 8 1.745

# Both input pins reach left of their gates, so that their access points on tracks
# 4 and 5 keep clear of the n1 riser at node 7.
edra::pin R2 input 2.915 1.58 3.205 2.12
edra::pin R1 input 3.385 1.58 3.685 2.12

# G1 on li through the empty columns, from its filter nfet to its filter pfet
edra::li 1.335 0.33 2.005 0.50
edra::li 1.835 2.69 2.505 2.86
edra::pin G1 output 1.835 0.33 2.005 2.86

# n1: track 3 joins the gate contact on column 2 to the pull-down at node 8 and to
# node 7, which rises to the request pfet, and track 5 reaches the cross-coupled pfet.
# The mcons on both request pfets sit 0.03 um above track 6 to keep 0.14 um from the
# access points of R1 and R2 on track 5.
edra::mutex_label n1 locali 1.115 1.095 1.285 1.425
edra::mcon $gate(2) $track(3) y
edra::m1_v $gate(2) $track(3) $track(5)
edra::m1_h $track(5) $node(0) 1.285
edra::mcon $node(0) $track(5)
edra::m1_h $track(3) 1.115 4.285
edra::li 4.115 0.84 4.385 1.01
edra::mcon 4.20 $track(2) y
edra::m1_v 4.20 $track(2) $track(3)
edra::m1_v $node(7) $track(3) 2.435
edra::li 3.735 2.35 3.945 2.45
edra::mcon $node(7) 2.435

# n2: the gate on column 1 reaches its cross-coupled pfet on li. Track 6 joins that
# pfet, the request pfet and the pull-down, and steps up to track 7 left of the n1
# landing. The riser from the gate on column 8 sits 0.135 um right of the gate,
# between that landing and the access points of G2.
edra::li 0.635 1.61 1.505 1.78
edra::li_v $node(2) 1.61 2.10
edra::mutex_label n2 locali 0.90 1.61 1.05 1.78
edra::mcon $node(2) $track(6)
edra::m1_h $track(6) $node(2) 3.555
edra::li 2.775 2.35 2.985 2.45
edra::mcon $node(5) 2.435
edra::li 2.335 1.30 2.505 2.12
edra::mcon $node(4) $track(5) y
edra::m1_v $node(4) $track(5) $track(6)
edra::m1_v 3.47 $track(6) $track(7)
edra::m1_h $track(7) 3.385 4.30
edra::li 3.995 1.58 4.30 1.75
edra::mcon [expr {$gate(8) + 0.135}] $track(4) y
edra::m1_v [expr {$gate(8) + 0.135}] $track(4) $track(7)

# G2 along the bottom and up the right edge to its filter pfet
edra::mcon $node(0) $track(1)
edra::m1_h $track(1) $node(0) 4.685
edra::m1_v 4.60 $track(1) $track(6)
edra::mcon 4.60 $track(6) y
edra::pin G2 output 4.215 2.32 4.685 3.02

