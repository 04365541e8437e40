* edra_ac2_1: asymmetric C-element, Y = A | (B & Y)
* A sets Y, A and B low together clear it, and a ratioed keeper holds the stage node
* while A = 0 and B = 1. Sizes are from benches/ac2_sizing.sp.
.subckt edra_ac2_1 A B VGND VNB VPB VPWR Y
XNA stage A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPA mid A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XPB stage B mid VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XNK stage Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.15
XPK stage Y VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.51
XNI Y stage VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPI Y stage VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.35
.ends
