# ----------------------------------------------------------------------------------------
# dont_touch.tcl  Keep every net and instance of uv_ringtop
# ----------------------------------------------------------------------------------------
# ORFS has no dont_touch variable, and eliminate_dead_logic runs right after this hook, so
# the marks are set here and stay in the database for the later stages. The order matters.
# Nets marked after global_connect include VDD and VSS, and pdn then stops on a dont_touch
# net (ODB-0376). Instances marked before global_connect lose their supply pins (ODB-0383).

# signal nets
set_dont_touch [get_nets *]

# supply nets
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

# instances
set_dont_touch [get_cells *]
