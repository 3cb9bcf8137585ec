# ----------------------------------------------------------------------------------------
# io.tcl  Pin sides of the three rings
# ----------------------------------------------------------------------------------------

# one side a ring
set_io_pin_constraint -pin_names [get_ports RTZ_*]  -region left:*
set_io_pin_constraint -pin_names [get_ports RTO_*]  -region right:*
set_io_pin_constraint -pin_names [get_ports TWIN_*] -region top:*
