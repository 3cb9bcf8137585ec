# ----------------------------------------------------------------------------------------
# config.mk  ORFS configuration of the ring block uv_ringtop
# ----------------------------------------------------------------------------------------
UVRING_ROOT                    := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
RING_FLOW                      := $(UVRING_ROOT)/flow/ring
UV_CELLS                       := uv_c2_1 uv_c2r_1 uv_c2s_1 uv_drreg_r_1 uv_drreg_s_1 uv_c3r_1 \
                                  uv_c3s_1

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
export ADDITIONAL_LEFS         = $(UV_CELLS:%=$(UVRING_ROOT)/lef/%.lef)
export ADDITIONAL_GDS          = $(UV_CELLS:%=$(UVRING_ROOT)/build/gds/%.gds)
export ADDITIONAL_TYP_LIBS     = $(UVRING_ROOT)/lib/uvring_tt.lib
export ADDITIONAL_SLOW_LIBS    = $(UVRING_ROOT)/lib/uvring_ss.lib

# No ff Liberty of the uv cells exists, so the typical one stands in for the fast corner.
export ADDITIONAL_FAST_LIBS    = $(UVRING_ROOT)/lib/uvring_tt.lib

# ----------------------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------------------
# The platform's pdn.tcl puts its TopMetal rings in a 17.5 um margin round the core, so the
# die is 1.75 times the core. Core and die are set on the row grid (CoreSite 0.48 um x 3.78
# um): 280 sites x 35 rows, 134.40 um x 132.30 um, 52.9% filled by the written cells.
export CORE_AREA               = 17.76 18.90 152.16 151.20
export DIE_AREA                = 0 0 169.92 170.10

export PRE_FLOORPLAN_TCL       = $(RING_FLOW)/dont_touch.tcl
export MAKE_TRACKS             = $(RING_FLOW)/make_tracks.tcl
export IO_CONSTRAINTS          = $(RING_FLOW)/io.tcl

# ----------------------------------------------------------------------------------------
# Netlist kept as written
# ----------------------------------------------------------------------------------------
# Every instance must survive to 6_final.v, so ports are not buffered and the repair steps
# that would add or resize cells are skipped.
export DONT_BUFFER_PORTS       = 1
export SKIP_REPAIR_TIE_FANOUT  = 1
export SKIP_CTS_REPAIR_TIMING  = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_LAST_GASP          = 1

# ----------------------------------------------------------------------------------------
# Route and finish
# ----------------------------------------------------------------------------------------
export FILL_CELLS              = sg13g2_fill_1 sg13g2_fill_2
export OR_SEED                 = 42
