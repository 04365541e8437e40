# One diffusion strip per row, gates A A B Y B and the output inverter.
# Diffusion nodes from the left: shared, rail, mid, stage, shared, rail, Y.
foreach column {1 2 3 4 5 6} nfet {N4 N1 N2 N3 N5 N6} pfet {P4 P1 P2 P3 P5 P6} {
    edra::device $nfet nfet $column 0.65
    edra::device $pfet pfet $column 0.84
}

# rails
foreach x {0.96 2.88} {
    edra::to_rail $x VGND
    edra::to_rail $x VPWR
}

# A on columns 1 and 2, one contact between them
edra::gate 1 {}
edra::gate 2 {}
edra::rect poly 0.645 1.315 1.275 1.645
edra::poly_contact 0.96 1.48

# B on columns 3 and 5, joined on li1 above the Y contact
edra::gate 3 1.70
edra::gate 5 1.70
edra::li_h 1.78 1.68 2.64
edra::li 1.215 1.21 1.765 1.865

# Y back to column 4; its contact sits left of the gate so the mcon clears the stage strap
edra::gate 4 1.36 2.16
edra::li 2.075 1.195 2.335 1.525
edra::mcon 2.25 1.295 y
edra::m1_h 1.295 2.25 3.46
edra::mcon 3.46 1.295

# output inverter, its Y strap stepped right through the gate band
edra::gate 6 1.645
edra::li_v 3.34 0.40 1.02
edra::li_v 3.34 1.98 2.95
edra::li 3.375 0.85 3.545 2.15

# shared nodes of the parallel branches
edra::mcon 0.50 0.555
edra::mcon 2.40 0.555
edra::m1_h 0.555 0.50 2.40
edra::mcon 0.50 2.775
edra::mcon 2.40 2.775
edra::m1_h 2.775 0.50 2.40

# stage node to both rows and the inverter gate
edra::mcon 1.90 0.925
edra::mcon 1.90 2.405
edra::m1_v 1.90 0.925 2.405
edra::m1_h 1.665 1.90 3.12
edra::mcon 3.12 1.665

edra::pin A input 0.155 1.21 1.045 1.75
edra::pin B input 1.215 1.21 1.765 1.865
edra::pin Y output 3.375 0.85 3.545 2.15
