# Supplies are connected before the RTL instances become dont_touch, because
# global_connect skips dont_touch instances and would leave their supply pins floating.
# The net names are the platform's, so that its power grid script finds them.
add_global_connection -net VDD -inst_pattern .* -pin_pattern {^VPWR$} -power
add_global_connection -net VDD -inst_pattern .* -pin_pattern {^VPB$}
add_global_connection -net VSS -inst_pattern .* -pin_pattern {^VGND$} -ground
add_global_connection -net VSS -inst_pattern .* -pin_pattern {^VNB$}
global_connect

# The flow's placement removes buffers and its repair passes resize cells, and the
# routed block must hold each cell as the RTL names it.
foreach inst [get_cells *] {
    set_dont_touch $inst
}
