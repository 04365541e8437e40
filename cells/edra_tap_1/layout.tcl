# ntap under VPWR
edra::tap ntap 0.135 2.40 0.345 2.95
edra::li_v 0.24 2.40 3.33
edra::island nsdm 0 2.275 0.48 3.075

# ptap over VGND
edra::tap ptap 0.135 0.38 0.345 0.93
edra::li_v 0.24 0 0.93
edra::island psdm 0 0.255 0.48 1.055
