dict set cell name edra_fill_8
dict set cell sites 8
dict set cell ports {VGND VNB VPB VPWR}
