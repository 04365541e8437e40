# site width 0.001 um past the grid
source [file join [file dirname [info script]] .. .. layout frame.tcl]
dict set edra_frame site width 0.481
