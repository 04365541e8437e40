dict set cell name char_rc_1
dict set cell sites 1
dict set cell ports {A VGND VNB VPB VPWR Y}
dict set cell pin A direction input
dict set cell pin Y direction output
dict set cell pin Y function A
dict set cell max_load 0.001
