# manufacturing grid of zero
source [file join [file dirname [info script]] .. .. layout frame.tcl]
dict set edra_frame grid 0
