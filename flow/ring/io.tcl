# ----------------------------------------------------------------------------------------
# io.tcl  Pin sides of the rings
# ----------------------------------------------------------------------------------------

# one side a ring
set_io_pin_constraint -pin_names [get_ports RTZ_*]  -region left:*
set_io_pin_constraint -pin_names [get_ports RTO_*]  -region right:*
set_io_pin_constraint -pin_names [get_ports TWIN_*] -region top:*

# the two rings of 3-bit stages share the bottom side
set_io_pin_constraint -pin_names [get_ports {RTZ3_* RTO3_*}] -region bottom:*
