* char_rc_1: a resistor into the load, whose ramp response has a closed form
.subckt char_rc_1 A VGND VNB VPB VPWR Y
R1 A Y 100k
.ends
