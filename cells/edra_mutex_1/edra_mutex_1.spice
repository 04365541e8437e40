* edra_mutex_1: Seitz mutual exclusion element, the first request is granted
* two cross-coupled NAND2 gates form the latch, and each grant passes through a filter
* that stays off until the latch nodes are a threshold voltage apart
.subckt edra_mutex_1 R1 R2 VGND VNB VPB VPWR G1 G2
XN1 m1 R1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.97 l=0.15
XN2 n1 n2 m1 VNB sky130_fd_pr__nfet_01v8 w=0.97 l=0.15
XP1 n1 R1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XP2 n1 n2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.03 l=0.15
XN3 m2 R2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.97 l=0.15
XN4 n2 n1 m2 VNB sky130_fd_pr__nfet_01v8 w=0.97 l=0.15
XP3 n2 R2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XP4 n2 n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.03 l=0.15
XP5 G1 n1 n2 VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XN5 G1 n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP6 G2 n2 n1 VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XN6 G2 n2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
