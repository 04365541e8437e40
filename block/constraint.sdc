current_design edra_handshake

# The block has no clock. Every path from a port to a port is bounded on its own.
set port_delay 2.0
set_max_delay $port_delay -from [all_inputs] -to [all_outputs]

set_driving_cell -lib_cell edra_inv_1 -pin Y [all_inputs]
set_load 0.005 [all_outputs]
