# ----------------------------------------------------------------------------------------
# block_dump.tcl  Die, core and instance boxes of the routed block
# ----------------------------------------------------------------------------------------
read_db $::env(BLOCK_ODB)
set block [ord::get_db_block]

puts "dbu [$block getDefUnits]"
set die [$block getDieArea]
puts "die [$die xMin] [$die yMin] [$die xMax] [$die yMax]"
set core [$block getCoreArea]
puts "core [$core xMin] [$core yMin] [$core xMax] [$core yMax]"

foreach inst [$block getInsts] {
  set box [$inst getBBox]
  puts "inst [$inst getName] [[$inst getMaster] getName] [$box xMin] [$box yMin] [$box xMax] [$box yMax]"
}
puts "end"
