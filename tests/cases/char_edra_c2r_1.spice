* edra_c2r_1 stand-in for characterisation tests: the static C-element with RESET_B at the foot
* of the first stage's pull-down and a pull-up that resets the first stage's output
.subckt edra_c2r_1 A B RESET_B VGND VNB VPB VPWR Y
XN1 nmid A nfoot VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 stage B nmid VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN3 stage Y nshared VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN4 nshared A nfoot VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN5 nshared B nfoot VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN7 nfoot RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1 pmid A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP2 stage B pmid VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP3 stage Y pshared VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP4 pshared A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP5 pshared B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP7 stage RESET_B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XN6 Y stage VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP6 Y stage VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends
