edra::device MN nfet 1 0.42
edra::device MP pfet 1 1.03
edra::gate 1 1.48 0.56

# sources to the rails
edra::to_rail 0.50 VGND
edra::to_rail 0.50 VPWR

# output
edra::li_v 0.94 0.40 2.95

edra::pin A input 0.155 1.21 0.645 1.75
edra::pin Y output 0.855 0.40 1.025 2.95
