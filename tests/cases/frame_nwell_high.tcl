# nwell starts one grid step above the implants' boundary
source [file join [file dirname [info script]] .. .. layout frame.tcl]
dict set edra_frame well nwell [lreplace [dict get $edra_frame well nwell] 0 0 1.665]
