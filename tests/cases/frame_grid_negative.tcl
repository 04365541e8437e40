# manufacturing grid one step below zero
source [file join [file dirname [info script]] .. .. layout frame.tcl]
dict set edra_frame grid -0.005
