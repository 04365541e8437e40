dict set cell name edra_c2r_1
dict set cell sites 9
dict set cell ports {A B RESET_B VGND VNB VPB VPWR Y}
dict set cell pin A direction input
dict set cell pin B direction input
dict set cell pin RESET_B direction input
dict set cell pin Y direction output
dict set cell pin Y function IQ
dict set cell statetable {
    inputs {A B RESET_B} internal IQ
    rows {
        {- - L - L}
        {L L H - L}
        {H H H - H}
        {L H H - N}
        {H L H - N}
    }
}
