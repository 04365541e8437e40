# site width with its unit written in
source [file join [file dirname [info script]] .. .. layout frame.tcl]
dict set edra_frame site width 0.48um
