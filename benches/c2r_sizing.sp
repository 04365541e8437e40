edra_c2r_1 reset sizing sweep, RESET_B low to Y at 10 % of VDD with A = B = 1, ss 1.6 V 100 C
* ngspice -b benches/c2r_sizing.sp | grep 'wn6 ='   (ngspice expands $PDK_ROOT in .lib)
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.param wn6=0.65 wpr=0.84
.temp 100

* the schematic cells/edra_c2r_1/edra_c2r_1.spice with the widths of the reset pfet
* and the inverter nfet as parameters
.subckt c2r A B RESET_B VGND VNB VPB VPWR Y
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
XPR stage RESET_B VPWR VPB sky130_fd_pr__pfet_01v8 w={wpr} l=0.15
XN6 Y stage VGND VNB sky130_fd_pr__nfet_01v8 w={wn6} l=0.15
XP6 Y stage VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends

VDD vdd 0 1.6
VA a 0 PWL(0 0 2n 0 2.05n 1.6)
VB b 0 PWL(0 0 2n 0 2.05n 1.6)
VR r 0 PWL(0 0 1n 0 1.05n 1.6 5n 1.6 5.05n 0)
Xdut a b r 0 0 vdd vdd y c2r
CL y 0 10f

.control
set num_threads=1
foreach wn6v 0.55 0.65 0.84
 foreach wprv 0.84 1.00
  alterparam wn6=$wn6v
  alterparam wpr=$wprv
  reset
  tran 2p 7n
  meas tran tres trig v(r) val=0.8 fall=1 targ v(y) val=0.16 fall=1
  let ps = tres*1e12
  echo "wn6 = $wn6v wpr = $wprv reset_ps = $&ps"
 end
end
.endc
.end
