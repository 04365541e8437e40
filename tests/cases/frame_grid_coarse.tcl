# 0.01 um grid that the 0.485 um site width is off
source [file join [file dirname [info script]] .. .. layout frame.tcl]
dict set edra_frame grid 0.01
dict set edra_frame site width 0.485
