* edra_tap_1: ntap to VPWR, ptap to VGND; the wells are the supplies' own nets here
.subckt edra_tap_1 VGND VPWR
.ends
