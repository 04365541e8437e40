* edra_fill_8: rails and wells, no devices
.subckt edra_fill_8 VGND VNB VPB VPWR
.ends
