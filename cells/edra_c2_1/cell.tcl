dict set cell name edra_c2_1
dict set cell sites 8
dict set cell ports {A B VGND VNB VPB VPWR Y}
dict set cell pin A direction input
dict set cell pin B direction input
dict set cell pin Y direction output
dict set cell pin Y function IQ
dict set cell statetable {
    inputs {A B} internal IQ
    rows {
        {L L - L}
        {H H - H}
        {L H - N}
        {H L - N}
    }
}
