# One diffusion strip per row, gates A A B Y B RESET_B and the output inverter.
# nfet nodes from the left: shared, foot, mid, stage, shared, foot, VGND, Y.
# pfet nodes from the left: shared, stage, mid, VPWR, shared, stage, VPWR, Y.

lassign [lmap k {1 2 3 4 5 6 7} {edra::track_y $k}] \
    nfet_low nfet_high band_low band_high band_top pfet_low pfet_high

foreach column {1 2 3 4 5 6 7} nfet {N4 N1 N2 N3 N5 NR N6} pfet {P4 P1 P2 P3 P5 PR P6} {
    edra::device $nfet nfet $column 0.65
    edra::device $pfet pfet $column 0.84
}

# rails
edra::to_rail [edra::contact_x 6] VGND
edra::to_rail [edra::contact_x 3] VPWR
edra::to_rail [edra::contact_x 6] VPWR

# A on columns 1 and 2, one contact between them
edra::gate 1 {}
edra::gate 2 {}
edra::rect poly 0.645 1.315 1.275 1.645
edra::poly_contact [edra::contact_x 1] 1.48

# B on columns 3 and 5, joined on li1 above the Y contact
edra::gate 3 1.745
edra::gate 5 1.745
edra::li_h 1.78 1.68 2.64
edra::li 1.215 1.58 1.765 1.91
edra::li 1.215 1.21 1.485 1.91

# RESET_B on column 6
edra::gate 6 1.48

# shared nodes of the parallel branches
edra::mcon 0.50 $nfet_low
edra::mcon [edra::contact_x 4] $nfet_low
edra::m1_h $nfet_low 0.50 [edra::contact_x 4]
edra::mcon 0.50 $pfet_high
edra::mcon [edra::contact_x 4] $pfet_high
edra::m1_h $pfet_high 0.50 [edra::contact_x 4]

# The foot leaves column 5 on the lower track, so that the met1 above it keeps
# clear of the RESET_B landings.
edra::mcon [edra::contact_x 1] $nfet_high
edra::m1_h $nfet_high [edra::contact_x 1] [edra::contact_x 5]
edra::mcon [edra::contact_x 5] $nfet_low
edra::m1_v [edra::contact_x 5] $nfet_low [expr {$nfet_high + 0.085}]

# stage node to both rows and the inverter gate
# The nfet contact steps left on li1 under the B contact, so that the Y contact
# beside it keeps its spacing.
edra::li 1.715 0.85 1.885 1.38
edra::mcon 1.80 $band_low y
edra::m1_v 1.80 $band_low $pfet_low
edra::mcon [edra::contact_x 1] $pfet_low
edra::mcon [edra::contact_x 5] $pfet_low
edra::m1_h $pfet_low [edra::contact_x 1] 3.885

# The inverter's mcon sits above the track, off the corner of the Y drop's mcon.
edra::gate 7 1.745 3.80
edra::mcon 3.80 1.825 y
edra::m1_v 3.80 1.825 [expr {$pfet_low + 0.085}]

# Y back to column 4, over RESET_B on the top track of the band
edra::gate 4 1.36
edra::li 2.075 1.195 2.335 1.525
edra::mcon 2.25 $band_low y
edra::m1_v 2.25 $band_low [expr {$band_top + 0.085}]
edra::m1_h $band_top 2.165 3.545
edra::m1_v 3.46 $band_low [expr {$band_top + 0.085}]
edra::mcon 3.56 $band_low y

# Y strip round the inverter contact
edra::li 3.735 0.85 3.905 1.38
edra::li 3.375 1.21 4.225 1.38
edra::li 3.735 2.08 4.225 2.25

edra::pin A input 0.155 1.21 1.045 1.75
edra::pin B input 1.215 1.21 1.485 1.91
edra::pin RESET_B input 2.975 1.21 3.205 1.75
edra::pin Y output 4.055 1.21 4.225 2.25
