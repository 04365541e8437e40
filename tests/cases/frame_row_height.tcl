# row 0.01 um taller than nine met1 pitches
source [file join [file dirname [info script]] .. .. layout frame.tcl]
dict set edra_frame site height 3.34
