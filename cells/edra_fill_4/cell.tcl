dict set cell name edra_fill_4
dict set cell sites 4
dict set cell ports {VGND VNB VPB VPWR}
