dict set cell name edra_fill_1
dict set cell sites 1
dict set cell ports {VGND VNB VPB VPWR}
