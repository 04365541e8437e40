# no site height
source [file join [file dirname [info script]] .. .. layout frame.tcl]
dict unset edra_frame site height
