# VPWR rail top given as a word
source [file join [file dirname [info script]] .. .. layout frame.tcl]
dict set edra_frame rail met1 VPWR [lreplace [dict get $edra_frame rail met1 VPWR] 1 1 top]
