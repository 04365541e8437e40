* edra_c2_1: Muller C-element, Y follows A when A = B and holds otherwise
* static form: the first stage is an inverting majority gate of A, B and the fed-back Y
.subckt edra_c2_1 A B VGND VNB VPB VPWR Y
XN1 nmid A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 stage B nmid VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN3 stage Y nshared VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN4 nshared A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN5 nshared B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1 pmid A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP2 stage B pmid VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP3 stage Y pshared VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP4 pshared A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP5 pshared B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XN6 Y stage VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP6 Y stage VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends
