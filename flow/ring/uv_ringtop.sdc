# ----------------------------------------------------------------------------------------
# uv_ringtop.sdc  Loop cuts of the self-timed rings
# ----------------------------------------------------------------------------------------
# The rings have no clock. Each cut names instance pins; a ring's loops are its C2 state
# loops (in the twin only), the four pair loops through each acknowledge, and the forward
# loop of the data round the ring.

# ----------------------------------------------------------------------------------------
# Acknowledge inverters
# ----------------------------------------------------------------------------------------
# Cut at each acknowledge input: every pair loop and the backward loop pass one of them.
set_disable_timing [get_pins {rtz_stage*_ack/A}]
set_disable_timing [get_pins {rto_stage*_ack/A}]
set_disable_timing [get_pins {twin_stage*_ack/A}]
set_disable_timing [get_pins {rtz3_stage*_ack/A}]
set_disable_timing [get_pins {rto3_stage*_ack/A}]

# ----------------------------------------------------------------------------------------
# Stage 0 data inputs
# ----------------------------------------------------------------------------------------
# Cut at stage 0's data pins: the forward loop through the four links passes one of them.
set_disable_timing [get_pins {rtz_stage0_c2*/A}]
set_disable_timing [get_pins {rto_stage0_c2*/A}]
set_disable_timing [get_pins {twin_stage0_c2*_xnand/A twin_stage0_c2*_xoai/A1}]
set_disable_timing [get_pins {rtz3_stage0_c2*/A}]
set_disable_timing [get_pins {rto3_stage0_c2*/A}]

# ----------------------------------------------------------------------------------------
# Kit-gate C2 state loops
# ----------------------------------------------------------------------------------------
# Cut at the feedback inverter of each users' C2 in the twin, the pin that its kit-gate form
# declares as its feedback: a21oi Y, inv, a21oi A2 is the loop that holds the C2's state. The
# uv cells hold state inside a statetable and have no such loop.
set_disable_timing [get_pins {twin_*_xinv*/A}]
