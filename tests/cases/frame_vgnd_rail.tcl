# VGND met1 rail lifted one grid step clear of y = 0
source [file join [file dirname [info script]] .. .. layout frame.tcl]
dict set edra_frame rail met1 VGND [lreplace [dict get $edra_frame rail met1 VGND] 0 0 0.005]
