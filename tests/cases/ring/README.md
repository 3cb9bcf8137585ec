# tests/cases/ring

Netlists written here for tests/test_ring.py.

| file | what it is |
|---|---|
| garbled.v | an instance line cut short; the census reader must refuse it |
| tiny_ring.v, tiny_ring.sdc | a three-gate loop with one cut, for OpenSTA's levelization |
| sta_report.txt | a report of uvring.ring.loops' OpenSTA script, read by its parser |
| block_dump.txt | a dump of flow/ring/block_dump.tcl with three ring instances and one fill cell |
| route.json | the two detailed-route metrics that uvring.ring.block reads |
| small_block.v | three cells wired by name, ports not in the cells' order, for tests/test_ring_schematic.py |
