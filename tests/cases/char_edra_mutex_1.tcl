dict set cell name edra_mutex_1
dict set cell sites 10
dict set cell ports {R1 R2 VGND VNB VPB VPWR G1 G2}
dict set cell pin R1 direction input
dict set cell pin R2 direction input
dict set cell pin G1 direction output
dict set cell pin G1 function IQ1
dict set cell pin G2 direction output
dict set cell pin G2 function IQ2
dict set cell statetable {
    inputs {R1 R2} internal {IQ1 IQ2}
    rows {
        {L L - - L L}
        {H L - - H L}
        {L H - - L H}
        {H H L L X X}
        {H H H L H L}
        {H H L H L H}
    }
}
