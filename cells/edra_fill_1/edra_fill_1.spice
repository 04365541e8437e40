* edra_fill_1: rails and wells, no devices
.subckt edra_fill_1 VGND VNB VPB VPWR
.ends
