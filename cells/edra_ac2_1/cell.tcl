dict set cell name edra_ac2_1
dict set cell sites 6
dict set cell ports {A B VGND VNB VPB VPWR Y}
dict set cell pin A direction input
dict set cell pin B direction input
dict set cell pin Y direction output
dict set cell pin Y function IQ
dict set cell statetable {
    inputs {A B} internal IQ
    rows {
        {H - - H}
        {L L - L}
        {L H - N}
    }
}
