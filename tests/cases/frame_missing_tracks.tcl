# no met1 tracks
source [file join [file dirname [info script]] .. .. layout frame.tcl]
dict unset edra_frame tracks met1
