# unclosed brace
dict set edra_frame site {width 0.48
dict set edra_frame site height 3.33
