dict set cell name edra_tap_1
dict set cell sites 1
dict set cell ports {VGND VPWR}
