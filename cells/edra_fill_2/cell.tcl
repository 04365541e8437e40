dict set cell name edra_fill_2
dict set cell sites 2
dict set cell ports {VGND VNB VPB VPWR}
