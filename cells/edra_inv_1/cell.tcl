dict set cell name edra_inv_1
dict set cell sites 3
dict set cell ports {A VGND VNB VPB VPWR Y}
dict set cell pin A direction input
dict set cell pin Y direction output
dict set cell pin Y function "!A"
