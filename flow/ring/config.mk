# ----------------------------------------------------------------------------------------
# config.mk  ORFS configuration of the ring block uv_ringtop
# ----------------------------------------------------------------------------------------
UVRING_ROOT                    := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
RING_FLOW                      := $(UVRING_ROOT)/flow/ring

# cell names from the project's Makefile
ifeq ($(strip $(UVRING_CELLS)),)
$(error UVRING_CELLS is empty: run the flow by `make block`, which sets it)
endif

# ----------------------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------------------
export DESIGN_NAME             = uv_ringtop
export DESIGN_NICKNAME         = uv_ringtop
export PLATFORM                = ihp-sg13g2

# Synthesis is skipped, because the netlist that `make ring` writes is structural.
export SYNTH_NETLIST_FILES     = $(UVRING_ROOT)/build/ring/uv_ringtop.v
export SDC_FILE                = $(RING_FLOW)/uv_ringtop.sdc

# ----------------------------------------------------------------------------------------
# Cell views
# ----------------------------------------------------------------------------------------
export ADDITIONAL_LEFS         = $(UVRING_CELLS:%=$(UVRING_ROOT)/lef/%.lef)
export ADDITIONAL_GDS          = $(UVRING_CELLS:%=$(UVRING_ROOT)/build/gds/%.gds)
export ADDITIONAL_TYP_LIBS     = $(UVRING_ROOT)/lib/uvring_tt.lib
export ADDITIONAL_SLOW_LIBS    = $(UVRING_ROOT)/lib/uvring_ss.lib

# No ff Liberty of the uv cells exists, so the typical one stands in for the fast corner.
export ADDITIONAL_FAST_LIBS    = $(UVRING_ROOT)/lib/uvring_tt.lib

# ----------------------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------------------
# The platform's pdn.tcl puts VDD and VSS rings on TopMetal1 and TopMetal2 round the core
# (4.5 um offset, two 5.0 um rings 2.0 um apart), and the platform's CORE_MARGIN of
# 17.5 um leaves room for them. CORE_MARGIN is read only with CORE_UTILIZATION, so core
# and die are set here on the row grid (CoreSite 0.48 um x 3.78 um). The die is the core
# plus 17.5 um on each side, rounded up to 37 sites (17.76 um) left and right and 5 rows
# (18.90 um) below and above. The core is 280 sites x 35 rows, 134.40 um x 132.30 um.
export CORE_AREA               = 17.76 18.90 152.16 151.20
export DIE_AREA                = 0 0 169.92 170.10

export PRE_FLOORPLAN_TCL       = $(RING_FLOW)/dont_touch.tcl
export MAKE_TRACKS             = $(RING_FLOW)/make_tracks.tcl
export IO_CONSTRAINTS          = $(RING_FLOW)/io.tcl

# ----------------------------------------------------------------------------------------
# Netlist kept as written
# ----------------------------------------------------------------------------------------
# Every instance must survive to 6_final.v. dont_touch.tcl keeps them: it marks every net
# and instance dont_touch before eliminate_dead_logic. These steps still run on the marked
# netlist: repair_timing in floorplan.tcl (REMOVE_ABC_BUFFERS is 0), remove_buffers and
# the repair_design of timing-driven global placement (GPL_TIMING_DRIVEN is 1),
# repair_design in 3_4_place_resized (no switch), and antenna repair after global and
# detailed routing. Without the hook, global placement buffers the nets it finds over
# their fan-out limit. `make block` fails when 6_final.v differs from the written netlist.
# The switches below turn off:
#   DONT_BUFFER_PORTS        buffer_ports in global placement
#   SKIP_REPAIR_TIE_FANOUT   repair_tie_fanout in floorplan.tcl
#   SKIP_CTS_REPAIR_TIMING   repair_timing after CTS
#   SKIP_INCREMENTAL_REPAIR  repair_design and repair_timing after global routing
export DONT_BUFFER_PORTS       = 1
export SKIP_REPAIR_TIE_FANOUT  = 1
export SKIP_CTS_REPAIR_TIMING  = 1
export SKIP_INCREMENTAL_REPAIR = 1

# ----------------------------------------------------------------------------------------
# Route and finish
# ----------------------------------------------------------------------------------------
# Fill without the platform's sg13g2_decap_4 and sg13g2_decap_8, because each decap holds
# an sg13_lv_nmos and an sg13_lv_pmos between VDD and VSS that belong to no written
# instance. The detailed router's seed is fixed so that a run of one commit can be
# repeated.
export FILL_CELLS              = sg13g2_fill_1 sg13g2_fill_2
export OR_SEED                 = 42
