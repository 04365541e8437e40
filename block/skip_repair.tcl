# repair_design stops with RSZ-0022 when the library has no buffer, and edra_buf_1 is not
# drawn yet. Every RTL instance is dont_touch, so the repair could change nothing here.
# We replace the flow's helper by a report of what it would have had to repair.
proc repair_design_helper {} {
    puts "edra: no buffer cell, repair_design skipped; slew, capacitance and fanout limits:"
    report_check_types -max_slew -max_capacitance -max_fanout -violators
}
