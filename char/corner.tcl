namespace eval char {
    # the library's corners, typical first
    variable corners {tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95}
}

# Corner names follow the kit's Liberty files, for example tt_025C_1v80 or ff_n40C_1v95:
# the process, the temperature in Celsius (three digits, or n and two digits below zero) and the
# supply with v for the point.
proc char::corner {name} {
    if {![regexp {^(tt|ss|ff|sf|fs)_(n[0-9]{2}|[0-9]{3})C_([0-9])v([0-9]{2})$} $name -> process degrees volts hundredths]} {
        error "corner $name is not a kit corner name such as tt_025C_1v80"
    }
    if {[string index $degrees 0] eq "n"} {
        scan [string range $degrees 1 end] %d temperature
        set temperature [expr {-$temperature}]
    } else {
        scan $degrees %d temperature
    }
    scan $hundredths %d hundredths
    set voltage [expr {$volts + $hundredths / 100.0}]
    dict create name $name process $process temperature $temperature voltage $voltage section $process
}
