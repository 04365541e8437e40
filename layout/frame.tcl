# Frame of every edra cell and the routing grid around it. Lengths in um.
# Read by the layout procedures and, later, by the audit's library description.

dict set edra_frame site name edra_unit
dict set edra_frame site width 0.48
dict set edra_frame site height 3.33
dict set edra_frame site symmetry Y
dict set edra_frame site class CORE

dict set edra_frame grid 0.005

# power rails
dict set edra_frame rail met1 VGND {-0.245 0.245}
dict set edra_frame rail met1 VPWR {3.085 3.575}
dict set edra_frame rail li1 VGND {-0.085 0.085}
dict set edra_frame rail li1 VPWR {3.245 3.415}
dict set edra_frame rail mcon pitch 0.48
dict set edra_frame rail mcon offset 0.24

# wells and implants, y ranges; nwell overhangs the cell edges in x
dict set edra_frame well nwell {1.66 3.52}
dict set edra_frame well overhang 0.19
dict set edra_frame implant psdm {1.66 3.52}
dict set edra_frame implant nsdm {-0.19 1.66}

# device rows: nfet diffusion grows up from its bottom, pfet diffusion down from its top
dict set edra_frame device nfet bottom 0.35
dict set edra_frame device pfet top 3.00
dict set edra_frame device length 0.15
dict set edra_frame device pitch 0.48
dict set edra_frame device first_gate 0.24

# routing tracks: direction, pitch, offset
dict set edra_frame tracks li1 {vertical 0.48 0.24}
dict set edra_frame tracks met1 {both 0.37 0.185}
dict set edra_frame tracks met2 {both 0.48 0.24}
dict set edra_frame tracks met3 {both 0.74 0.37}
dict set edra_frame tracks met4 {both 0.96 0.48}
dict set edra_frame tracks met5 {both 3.33 1.665}

# pins
dict set edra_frame pins signal_layer li1
dict set edra_frame pins min_access 2
dict set edra_frame pins supplies {VGND VNB VPB VPWR}
