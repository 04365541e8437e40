* edra_fill_4: rails and wells, no devices
.subckt edra_fill_4 VGND VNB VPB VPWR
.ends
