* edra_mutex_1 stand-in for characterisation tests: cross-coupled NAND2 latch, and on each side
* a filter whose pfet takes its source from the other latch node
.subckt edra_mutex_1 R1 R2 VGND VNB VPB VPWR G1 G2
XN11 n1 R1 m1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN12 m1 n2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP11 n1 R1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP12 n1 n2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN21 n2 R2 m2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN22 m2 n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP21 n2 R2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP22 n2 n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPG1 G1 n1 n2 VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNG1 G1 n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPG2 G2 n2 n1 VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNG2 G2 n2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
