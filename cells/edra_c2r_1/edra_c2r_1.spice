* edra_c2r_1, a Muller C-element with an active-low reset
* The first stage is an inverting majority gate of A, B and the fed-back Y. XNR cuts both
* branches of its pull-down at the foot and XPR pulls it high, so the reset wins over A = B = 1.
.subckt edra_c2r_1 A B RESET_B VGND VNB VPB VPWR Y
XN1 foot A nmid VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 nmid B stage VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN3 stage Y nshared VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN4 nshared A foot VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN5 nshared B foot VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNR foot RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1 stage A pmid VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP2 pmid B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP3 pshared Y VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP4 pshared A stage VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP5 pshared B stage VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPR stage RESET_B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XN6 Y stage VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP6 Y stage VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends
