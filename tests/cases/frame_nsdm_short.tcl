# nsdm stops one grid step below psdm and nwell
source [file join [file dirname [info script]] .. .. layout frame.tcl]
dict set edra_frame implant nsdm [lreplace [dict get $edra_frame implant nsdm] 1 1 1.655]
