* edra_fill_2: rails and wells, no devices
.subckt edra_fill_2 VGND VNB VPB VPWR
.ends
