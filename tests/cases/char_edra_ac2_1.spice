* edra_ac2_1 stand-in for characterisation tests: A on both stacks of the first stage, B on its
* pull-up only, a long-channel keeper from Y and the output inverter
.subckt edra_ac2_1 A B VGND VNB VPB VPWR Y
XN1 stage A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1 pmid A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP2 stage B pmid VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNK stage Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1
XPK stage Y VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=1
XN6 Y stage VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP6 Y stage VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends
