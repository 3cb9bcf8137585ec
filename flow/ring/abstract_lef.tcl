# ----------------------------------------------------------------------------------------
# abstract_lef.tcl  Abstract LEF of the routed block
# ----------------------------------------------------------------------------------------
read_db $::env(BLOCK_ODB)
write_abstract_lef -bloat_occupied_layers $::env(BLOCK_LEF)
